* Quantizer sampling instant: comparator clock buffer delay and each preamp's lag behind its input

.include $ROOT/benches/model/cells.inc

vdd vdd 0 {vdd}
vrefp vrefp 0 1.4
vrefn vrefn 0 0.4

* one clock edge through the retiming block's buffer, which clocks the comparators in the loop
vclk clk_s 0 pwl(0 0 10n 0 10.1n {vdd})
rclk clk_s clk 50

* Each comparator gets its own triangle, 10 mV/ns, through its threshold upward at exactly 30 ns
* and downward at 60 ns. The comparators stay in reset, so each preamp follows its input.
.param slope=1e7
.param thr1=-0.45 thr2=-0.30 thr3=-0.15 thr4=0 thr5=0.15 thr6=0.30 thr7=0.45
vs1 s1 0 pwl(0 {thr1 - 30n*slope} 45n {thr1 + 15n*slope} 90n {thr1 - 30n*slope})
vs2 s2 0 pwl(0 {thr2 - 30n*slope} 45n {thr2 + 15n*slope} 90n {thr2 - 30n*slope})
vs3 s3 0 pwl(0 {thr3 - 30n*slope} 45n {thr3 + 15n*slope} 90n {thr3 - 30n*slope})
vs4 s4 0 pwl(0 {thr4 - 30n*slope} 45n {thr4 + 15n*slope} 90n {thr4 - 30n*slope})
vs5 s5 0 pwl(0 {thr5 - 30n*slope} 45n {thr5 + 15n*slope} 90n {thr5 - 30n*slope})
vs6 s6 0 pwl(0 {thr6 - 30n*slope} 45n {thr6 + 15n*slope} 90n {thr6 - 30n*slope})
vs7 s7 0 pwl(0 {thr7 - 30n*slope} 45n {thr7 + 15n*slope} 90n {thr7 - 30n*slope})
ep1 yp1 vcm s1 0 0.5
en1 yn1 vcm s1 0 -0.5
ep2 yp2 vcm s2 0 0.5
en2 yn2 vcm s2 0 -0.5
ep3 yp3 vcm s3 0 0.5
en3 yn3 vcm s3 0 -0.5
ep4 yp4 vcm s4 0 0.5
en4 yn4 vcm s4 0 -0.5
ep5 yp5 vcm s5 0 0.5
en5 yn5 vcm s5 0 -0.5
ep6 yp6 vcm s6 0 0.5
en6 yn6 vcm s6 0 -0.5
ep7 yp7 vcm s7 0 0.5
en7 yn7 vcm s7 0 -0.5
vck ck 0 0

* integrators: input at 0.9 V through 50 Ohm, DACs at code 4, bank code 0
vin in_s 0 0.9
rinp in_s inp 50
rinn in_s inn 50
vhi hi 0 {vdd}
vlow low 0 0

* both integrators held in reset
vrst rst 0 {vdd}

xcells vdd vrefp vrefn vcm
+ yp1 yp2 yp3 yp4 yp5 yp6 yp7 yn1 yn2 yn3 yn4 yn5 yn6 yn7 ck
+ c1 c2 c3 c4 c5 c6 c7 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+ hi hi hi hi 0 0 0 0 0 0 0 hi hi hi dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ hi hi hi hi 0 0 0 0 0 0 0 hi hi hi ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7
+ inp inn x1p x1n yp yn low low low low low rst model_cells
xretime clk c1 c2 c3 c4 c5 c6 c7 cb1 cb2 cb3 cb4 cb5 cb6 cb7 q1 q2 q3 q4 q5 q6 q7
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 out1 out2 out3 out4 out5 out6 out7 ckc vdd 0 retime

.control
set num_threads=1

save v(vdd) v(clk) v(ckc) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
+ v(xcells.xcmp1.pa) v(xcells.xcmp1.pb) v(xcells.xcmp2.pa) v(xcells.xcmp2.pb)
+ v(xcells.xcmp3.pa) v(xcells.xcmp3.pb) v(xcells.xcmp4.pa) v(xcells.xcmp4.pb)
+ v(xcells.xcmp5.pa) v(xcells.xcmp5.pb) v(xcells.xcmp6.pa) v(xcells.xcmp6.pb)
+ v(xcells.xcmp7.pa) v(xcells.xcmp7.pb)
tran 20p 90n 0 50p
let half = 0.5*v(vdd)[0]
let clock_pin = 1e99
let clock_comparators = 1e99
meas tran clock_pin when v(clk)=$&half rise=1
meas tran clock_comparators when v(ckc)=$&half rise=1
if clock_pin > 1 or clock_comparators > 1
  echo "error: clock edge not found"
end
let buffer_ps = (clock_comparators - clock_pin)*1e12
echo "clock_buffer_ps = $&buffer_ps"
foreach k 1 2 3 4 5 6 7
  let pre = v(xcells.xcmp{$k}.pa) - v(xcells.xcmp{$k}.pb)
  let pre_up = 1e99
  let pre_down = 1e99
  meas tran pre_up when pre=0 cross=1
  meas tran pre_down when pre=0 cross=2
  if pre_up > 1 or pre_down > 1
    echo "error: preamp $k does not cross zero twice"
  end
  let lag_up = (pre_up - 30n)*1e12
  let lag_down = (pre_down - 60n)*1e12
  echo "preamp{$k}_up_ps = $&lag_up"
  echo "preamp{$k}_down_ps = $&lag_down"
end
.endc
.end
