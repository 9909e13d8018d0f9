* tumctsd whole circuit: decimated output at two DC levels, then overload and recovery

.include $ROOT/circuits/integrator1.spice
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/tumctsd.spice
.include $ROOT/benches/fixture.inc

* Absolute tolerances ten times looser than ngspice's defaults cut the run time by about
* a quarter, which keeps this bench inside CI's time.
.options abstol=1e-10 vntol=1e-5 chgtol=1e-13
* KLU in place of the default sparse solver runs a whole-circuit clock about 1.4 times faster.
.option klu

* input in clocks: +0.5 V to 191, -0.3 V to 336, +1.3 V to 386, -1.3 V to 436, then +0.5 V
* The overload starts after the steps record has ended, so that record sees the same run as
* a deck that stops at 5.19 us.
vsigp inp_s 0 pwl(0 1.15 2.984u 1.15 2.994u 0.75
+ 5.245u 0.75 5.255u 1.55 6.0325u 1.55 6.0425u 0.25 6.8075u 0.25 6.8175u 1.15)
vsign inn_s 0 pwl(0 0.65 2.984u 0.65 2.994u 1.05
+ 5.245u 1.05 5.255u 0.25 6.0325u 0.25 6.0425u 1.55 6.8075u 1.55 6.8175u 0.65)
rsigp inp_s inp 50
rsign inn_s inn 50

.control
set num_threads=1
save v(clk) v(cal_done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(xtop.x1p) v(xtop.x1n) v(xtop.yp) v(xtop.yn)
tran 0.9765625n 9.39u

meas tran cal_at when v(cal_done)=0.9 rise=1

if cal_at > 1.25e-6
  echo "error: calibration not done before the record"
  quit 1
end

* peak excursion of each OTA output from 0.9 V, at the two levels and during overload
let x1dev = abs(v(xtop.x1p)-0.9)
let x1ndev = abs(v(xtop.x1n)-0.9)
let ydev = abs(v(xtop.yp)-0.9)
let yndev = abs(v(xtop.yn)-0.9)
meas tran ota1_swing_p max x1dev from=1.25u to=5.19u
meas tran ota1_swing_n max x1ndev from=1.25u to=5.19u
meas tran ota2_swing_p max ydev from=1.25u to=5.19u
meas tran ota2_swing_n max yndev from=1.25u to=5.19u
meas tran overload_ota1_swing_p max x1dev from=5.25u to=6.8125u
meas tran overload_ota1_swing_n max x1ndev from=5.25u to=6.8125u
meas tran overload_ota2_swing_p max ydev from=5.25u to=6.8125u
meas tran overload_ota2_swing_n max yndev from=5.25u to=6.8125u
echo "ota1_swing_v = $&ota1_swing_p"
echo "ota1_swing_v = $&ota1_swing_n"
echo "ota2_swing_v = $&ota2_swing_p"
echo "ota2_swing_v = $&ota2_swing_n"
echo "overload_ota1_swing_v = $&overload_ota1_swing_p"
echo "overload_ota1_swing_v = $&overload_ota1_swing_n"
echo "overload_ota2_swing_v = $&overload_ota2_swing_p"
echo "overload_ota2_swing_v = $&overload_ota2_swing_n"

linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
wrdata steps_dout.dat v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
.endc
.end
