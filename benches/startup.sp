* Bias start-up from a slow and a fast supply ramp, loaded by both integrators

.include $ROOT/circuits/integrator1.spice
.include $ROOT/circuits/integrator2.spice
.param ramp=10u

* Gear integration, because with the trapezoidal rule the currents ring after the fast ramp's
* corner: the p mirror's current swings by 2 uA (20%) from one 20 ns step to the next and still
* by 1.5 uA 100 us later, while its mean and every node have settled within 1 us.
.option method=gear

* supply and references ramp from zero together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vrefp vrefp 0 pwl(0 0 {ramp} 1.4)
vrefn vrefn 0 pwl(0 0 {ramp} 0.4)

* each load draws its supply through its own ammeter
vsbias vdd vdd_bias 0
vsint1 vdd vdd_int1 0
vsint2 vdd vdd_int2 0
xbias vbn vbp vdd_bias 0 bias

* user mirrors, as sized in the interface
XMUN dun vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmun vdd dun 0
XMUP dup vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmup dup 0 0

* common mode from the ladder, as in the modulator
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vcm 0 ladder

* integrators held in reset, as at power-up
rrst vdd rst 1k
vbits bits 0 0
xint1 vcm vcm o1p o1n vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ bits bits bits bits bits rst vcm vbn vbp vdd_int1 0 integrator1
xrc2 o1p o1n s2p s2n o2p o2n vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ bits bits bits bits bits rst vdd_int2 0 rc2
xota2 s2p s2n o2p o2n vcm vbn vbp vdd_int2 0 ota2

.control
set num_threads=1
save i(vmun) i(vmup) i(vsint1) i(vsint2) i(vsbias) v(vbn) v(vbp)

* The settling time counts from the ramp's end and is not clamped, so a negative value means
* that every current had settled before the supply was at its final value.
foreach ramp_end 10e-6 100e-9
  alterparam ramp=$ramp_end
  reset
  tran 10n 30u 0 20n

  * error of each current against its final value, worst of all
  let last = length(time) - 1
  let in_end = i(vmun)[last]
  let ip_end = i(vmup)[last]
  let i1_end = i(vsint1)[last]
  let i2_end = i(vsint2)[last]
  let i0_end = i(vsbias)[last]
  echo "ramp $ramp_end s, final currents: mirror n $&in_end, mirror p $&ip_end, bias $&i0_end, int1 $&i1_end, int2 $&i2_end"
  let en = abs(i(vmun)/in_end - 1)
  let ep = abs(i(vmup)/ip_end - 1)
  let e1 = abs(i(vsint1)/i1_end - 1)
  let e2 = abs(i(vsint2)/i2_end - 1)
  let e0 = abs(i(vsbias)/i0_end - 1)
  let ea = (en + ep + abs(en - ep))/2
  let eb = (e1 + e2 + abs(e1 - e2))/2
  let ec = (ea + eb + abs(ea - eb))/2
  let err = (ec + e0 + abs(ec - e0))/2

  * a reference stuck at zero would look settled, so its final current is checked first
  let ibias_n_ua = in_end*1e6
  let ibias_p_ua = ip_end*1e6
  echo "ibias_n_ua = $&ibias_n_ua"
  echo "ibias_p_ua = $&ibias_p_ua"
  if (ibias_n_ua < 2) or (ibias_p_ua < 2)
    echo "bias did not start after the $ramp_end s ramp"
    quit 1
  end

  * every current starts at zero, so the error always crosses 2% at least once
  meas tran tsettle when err=0.02 cross=last
  let settle_us = (tsettle - $ramp_end)*1e6
  echo "settle_us = $&settle_us"

  * Each run's vectors go, so that a measure that fails in the second run finds no value from
  * the first.
  destroy all
end
.endc
.end
