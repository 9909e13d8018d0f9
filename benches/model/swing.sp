* Output swing of both OTAs, each open loop in its integrator, at the corner without mismatch

.include $ROOT/benches/model/cells.inc

vdd vdd 0 {vdd}
vrefp vrefp 0 1.4
vrefn vrefn 0 0.4

* input at 0.9 V through 50 Ohm, DACs at code 4, bank code 0, reset off
vin in_s 0 0.9
rinp in_s inp 50
rinn in_s inn 50
vhi hi 0 {vdd}
vlow low 0 0

* Each OTA's summing nodes are held 0.9 V +/- vd/2 apart, so the DC sweeps of vd1 and vd2 run
* each OTA open loop with its integrator's own loads on the output. The OTA that is not swept
* rests at 20 mV, because two open-loop OTAs near balance at once take gmin stepping at nearly
* every point of a sweep.
vsum sum 0 0.9
vd1 d1 0 20m
vd2 d2 0 20m
es1p xcells.xint1.sp sum d1 0 0.5
es1n xcells.xint1.sn sum d1 0 -0.5
es2p xcells.xint2.sp sum d2 0 0.5
es2n xcells.xint2.sn sum d2 0 -0.5

* comparators in reset on y
vck ck 0 0

xcells vdd vrefp vrefn vcm
+ yp yp yp yp yp yp yp yn yn yn yn yn yn yn ck
+ c1 c2 c3 c4 c5 c6 c7 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+ hi hi hi hi 0 0 0 0 0 0 0 hi hi hi dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ hi hi hi hi 0 0 0 0 0 0 0 hi hi hi ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7
+ inp inn x1p x1n yp yn low low low low low low model_cells

.control
set num_threads=1

* A coarse sweep finds where the output crosses zero, a fine one covers the linear range around
* it. The model bench runs this deck without mismatch and without ngspice's HSPICE compatibility,
* under which every point of a DC sweep of these cells starts again with gmin stepping (about 3 s
* a point).
dc vd1 -20m 20m 0.5m
let out = v(x1p) - v(x1n)
let mid = 1e99
meas dc mid when out=0
if abs(mid) > 1
  echo "error: the output does not cross zero in the coarse sweep"
end
let from = mid - 3m
let to = mid + 3m
dc vd1 $&from $&to 20u
let vin = v(d1)
let out = v(x1p) - v(x1n)
wrdata swing_int1.dat vin out
dc vd2 -20m 20m 0.5m
let out = v(yp) - v(yn)
let mid = 1e99
meas dc mid when out=0
if abs(mid) > 1
  echo "error: the output does not cross zero in the coarse sweep"
end
let from = mid - 3m
let to = mid + 3m
dc vd2 $&from $&to 20u
let vin = v(d2)
let out = v(yp) - v(yn)
wrdata swing_int2.dat vin out

.endc
.end
