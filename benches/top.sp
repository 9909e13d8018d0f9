* tumctsd whole circuit: calibration, then 1024 samples of a -2.5 dBFS sine at 312.5 kHz

.include $ROOT/benches/top.inc

.control
set num_threads=1
save v(clk) v(cal_done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(xtop.x1p) v(xtop.x1n) v(xtop.yp) v(xtop.yn) v(vdd_s) i(vdd) i(vrefp) i(vrefn)
* 80 clocks of reset and calibration, then the record
tran 0.9765625n 17.28u

* calibration must be done before the record starts at 80 clocks
meas tran cal_at when v(cal_done)=0.9 rise=1

if cal_at > 1.25e-6
  echo "error: calibration not done before the record"
  quit 1
end

* power while converting, supplies and references
meas tran ivdd avg i(vdd) from=1.25u to=17.25u
meas tran irefp avg i(vrefp) from=1.25u to=17.25u
meas tran irefn avg i(vrefn) from=1.25u to=17.25u
meas tran vsupply avg v(vdd_s) from=1.25u to=17.25u
let power_mw = -(ivdd*vsupply + irefp*1.4 + irefn*0.4)*1e3
echo "power_mw = $&power_mw"

* peak excursion of each OTA output from 0.9 V
let x1dev = abs(v(xtop.x1p)-0.9)
let x1ndev = abs(v(xtop.x1n)-0.9)
let ydev = abs(v(xtop.yp)-0.9)
let yndev = abs(v(xtop.yn)-0.9)
meas tran ota1_swing_p max x1dev from=1.25u to=17.25u
meas tran ota1_swing_n max x1ndev from=1.25u to=17.25u
meas tran ota2_swing_p max ydev from=1.25u to=17.25u
meas tran ota2_swing_n max yndev from=1.25u to=17.25u
echo "ota1_swing_v = $&ota1_swing_p"
echo "ota1_swing_v = $&ota1_swing_n"
echo "ota2_swing_v = $&ota2_swing_p"
echo "ota2_swing_v = $&ota2_swing_n"

linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
wrdata top_dout.dat v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
.endc
.end
