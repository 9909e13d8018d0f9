* tumctsd whole circuit: overload at both polarities, then recovery to a DC level

.include $ROOT/circuits/integrator1.spice
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/tumctsd.spice
.include $ROOT/benches/fixture.inc

* Absolute tolerances ten times looser than ngspice's defaults, as in the steps bench.
.options abstol=1e-10 vntol=1e-5 chgtol=1e-13
* KLU in place of the default sparse solver runs a whole-circuit clock about 1.4 times faster.
.option klu

* input in clocks: 0 V to 80, +1.3 V to 130, -1.3 V to 180, then +0.5 V
vsigp inp_s 0 pwl(0 0.9 1.245u 0.9 1.255u 1.55 2.0325u 1.55 2.0425u 0.25 2.8075u 0.25 2.8175u 1.15)
vsign inn_s 0 pwl(0 0.9 1.245u 0.9 1.255u 0.25 2.0325u 0.25 2.0425u 1.55 2.8075u 1.55 2.8175u 0.65)
rsigp inp_s inp 50
rsign inn_s inn 50

.control
set num_threads=1
save v(clk) v(cal_done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(xtop.x1p) v(xtop.x1n) v(xtop.yp) v(xtop.yn)
tran 0.9765625n 5.39u

meas tran cal_at when v(cal_done)=0.9 rise=1

if cal_at > 1.25e-6
  echo "error: calibration not done before the overload"
  quit 1
end

* peak excursion of each OTA output from 0.9 V during overload
let x1dev = abs(v(xtop.x1p)-0.9)
let x1ndev = abs(v(xtop.x1n)-0.9)
let ydev = abs(v(xtop.yp)-0.9)
let yndev = abs(v(xtop.yn)-0.9)
meas tran ota1_swing_p max x1dev from=1.25u to=2.8125u
meas tran ota1_swing_n max x1ndev from=1.25u to=2.8125u
meas tran ota2_swing_p max ydev from=1.25u to=2.8125u
meas tran ota2_swing_n max yndev from=1.25u to=2.8125u
echo "ota1_swing_v = $&ota1_swing_p"
echo "ota1_swing_v = $&ota1_swing_n"
echo "ota2_swing_v = $&ota2_swing_p"
echo "ota2_swing_v = $&ota2_swing_n"

linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
wrdata overload_dout.dat v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
.endc
.end
