* tumctsd whole circuit: calibration, then 2048 samples of the top bench's input

.include $ROOT/benches/top.inc

.control
set num_threads=1
save v(clk) v(cal_done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
* 81 clocks of reset and calibration, then the record
tran 0.9765625n 33.28u

meas tran cal_at when v(cal_done)=0.9 rise=1

if cal_at > 1.25e-6
  echo "error: calibration not done before the record"
  quit 1
end

linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
wrdata top_long_dout.dat v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
.endc
.end
