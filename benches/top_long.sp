* tumctsd whole circuit: calibration, then 2048 samples of the top bench's input

.include $ROOT/benches/top.inc

.control
set num_threads=1
save v(clk) v(cal_done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(xtop.yp) v(xtop.yn) v(xtop.x1p) v(xtop.x1n) v(xtop.ckc)
+ v(xtop.t1) v(xtop.t2) v(xtop.t3) v(xtop.t4) v(xtop.t5) v(xtop.t6) v(xtop.t7)
+ v(xtop.c1) v(xtop.c2) v(xtop.c3) v(xtop.c4) v(xtop.c5) v(xtop.c6) v(xtop.c7)
+ v(xtop.xcmp4.o1) v(xtop.xcmp4.o2) v(xtop.xcmp4.pa) v(xtop.xcmp4.pb)
* 81 clocks of reset and calibration, then the record
tran 0.9765625n 33.28u

meas tran cal_at when v(cal_done)=0.9 rise=1

if cal_at > 1.25e-6
  echo "error: calibration not done before the record"
  quit 1
end

* The quantizer's input and the ladder are kept unlinearized, to read them at the comparators'
* sampling instants.
set filetype=binary
write top_long.raw

linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
wrdata top_long_dout.dat v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
.endc
.end
