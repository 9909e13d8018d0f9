* Quantizer sampling instant: comparator clock buffer delay and each preamp's lag behind its input

vdd vdd 0 {vdd}
vrefp vrefp 0 1.4
vrefn vrefn 0 0.4
XBIAS vbn vbp vdd 0 bias
XLADDER vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vcm 0 ladder

* one clock edge through the retiming block's buffer, which clocks the comparators in the loop
vclk clk_s 0 pwl(0 0 10n 0 10.1n {vdd})
rclk clk_s clk 50
vlow low 0 0
XRETIME clk low low low low low low low low low low low low low low
+ q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7
+ out1 out2 out3 out4 out5 out6 out7 ckc vdd 0 retime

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
XCMP1 yp1 yn1 t1 t7 ck c1 cb1 vbn vdd 0 comparator
XCMP2 yp2 yn2 t2 t6 ck c2 cb2 vbn vdd 0 comparator
XCMP3 yp3 yn3 t3 t5 ck c3 cb3 vbn vdd 0 comparator
XCMP4 yp4 yn4 t4 t4 ck c4 cb4 vbn vdd 0 comparator
XCMP5 yp5 yn5 t5 t3 ck c5 cb5 vbn vdd 0 comparator
XCMP6 yp6 yn6 t6 t2 ck c6 cb6 vbn vdd 0 comparator
XCMP7 yp7 yn7 t7 t1 ck c7 cb7 vbn vdd 0 comparator

.control
set num_threads=1
save v(vdd) v(clk) v(ckc) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
+ v(xcmp1.pa) v(xcmp1.pb) v(xcmp2.pa) v(xcmp2.pb) v(xcmp3.pa) v(xcmp3.pb) v(xcmp4.pa) v(xcmp4.pb)
+ v(xcmp5.pa) v(xcmp5.pb) v(xcmp6.pa) v(xcmp6.pb) v(xcmp7.pa) v(xcmp7.pb)
tran 20p 90n 0 50p
let half = 0.5*v(vdd)[0]
meas tran clock_pin when v(clk)=$&half rise=1
meas tran clock_comparators when v(ckc)=$&half rise=1
let buffer_ps = (clock_comparators - clock_pin)*1e12
echo "clock_buffer_ps = $&buffer_ps"
foreach k 1 2 3 4 5 6 7
  let pre = v(xcmp{$k}.pa) - v(xcmp{$k}.pb)
  meas tran pre_up when pre=0 cross=1
  meas tran pre_down when pre=0 cross=2
  let lag_up = (pre_up - 30n)*1e12
  let lag_down = (pre_down - 60n)*1e12
  echo "preamp{$k}_up_ps = $&lag_up"
  echo "preamp{$k}_down_ps = $&lag_down"
end
.endc
.end
