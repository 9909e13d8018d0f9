* tumctsd whole circuit: power-up from a supply ramp to a valid decimated output

.include $ROOT/circuits/integrator1.spice
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/tumctsd.spice

.options abstol=1e-10 vntol=1e-5 chgtol=1e-13
* KLU in place of the default sparse solver runs a whole-circuit clock about 1.4 times faster.
.option klu
.csparam supply={vdd}

* supply and references ramp from zero in 2 us
vdd vdd_s 0 pwl(0 0 2u {vdd})
rvdd vdd_s vdd 0.1
vrefp vrefp_s 0 pwl(0 0 2u 1.4)
vrefn vrefn_s 0 pwl(0 0 2u 0.4)
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10

* 64 MHz clock from a driver on the same supply, 100 ps edges through 50 Ohm
vclk clk_unit 0 pulse(0 1 0 100p 100p 7.7125n 15.625n)
bclk clk_s 0 v = v(vdd_s)*v(clk_unit)
rclk clk_s clk 50

* reset released on the falling edge of clock 448, 5 us after the ramp ends
vrst rst_s 0 pwl(0 0 7.00768u 0 7.00778u {vdd})
rrst rst_s rst_n 50

* +0.5 V differential at 0.9 V common mode, ramped with the supply
vsigp inp_s 0 pwl(0 0 2u 1.15)
vsign inn_s 0 pwl(0 0 2u 0.65)
rsigp inp_s inp 50
rsign inn_s inn 50

XTOP inp inn vrefp vrefn clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ cal_clk rep_reset rep_charge rep_strobe code4 code3 code2 code1 code0 int_reset comp vdd 0 tumctsd

* calibration logic in Icarus, bridges as in the whole-circuit fixture
aadc [cal_clk rst_n comp] [clk_d rst_n_d comp_d] bridge_in
asar [clk_d rst_n_d comp_d] [code4_d code3_d code2_d code1_d code0_d done_d reset_d charge_d strobe_d hold_d] sar
adac [code4_d code3_d code2_d code1_d code0_d done_d reset_d charge_d strobe_d hold_d]
+ [code4_b code3_b code2_b code1_b code0_b done_b rep_reset_b rep_charge_b rep_strobe_b int_reset_b] bridge_out
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar.vvp"] delay=1n
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* The bridge drives a fixed level, so kit buffers on the ramping supply carry the logic's outputs
* and no control sits above VDD during the ramp.
XB0 code4_b 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
XB1 code3_b 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
XB2 code2_b 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
XB3 code1_b 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
XB4 code0_b 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
XB5 rep_reset_b 0 0 vdd vdd rep_reset sky130_fd_sc_hd__buf_2
XB6 rep_charge_b 0 0 vdd vdd rep_charge sky130_fd_sc_hd__buf_2
XB7 rep_strobe_b 0 0 vdd vdd rep_strobe sky130_fd_sc_hd__buf_2
XB8 int_reset_b 0 0 vdd vdd int_reset sky130_fd_sc_hd__buf_2
XDONE done_b 0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_2

* output loads, one kit inverter a bit
XLOAD0 dout0 0 0 vdd vdd nout0 sky130_fd_sc_hd__inv_1
XLOAD1 dout1 0 0 vdd vdd nout1 sky130_fd_sc_hd__inv_1
XLOAD2 dout2 0 0 vdd vdd nout2 sky130_fd_sc_hd__inv_1
XLOAD3 dout3 0 0 vdd vdd nout3 sky130_fd_sc_hd__inv_1
XLOAD4 dout4 0 0 vdd vdd nout4 sky130_fd_sc_hd__inv_1
XLOAD5 dout5 0 0 vdd vdd nout5 sky130_fd_sc_hd__inv_1
XLOAD6 dout6 0 0 vdd vdd nout6 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(clk) v(rst_n) v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(xtop.x1p) v(xtop.x1n) v(xtop.yp) v(xtop.yn)
tran 0.9765625n 9.58u

* calibration time from the release, as the cal bench counts it
let half = supply/2
meas tran release_at when v(rst_n)=$&half rise=1
meas tran done_at when v(cal_done)=$&half rise=1
if done_at < release_at
  echo "error: calibration done before the reset was released"
  quit 1
end
let cal_clocks = (done_at - release_at)/15.625e-9
echo "cal_clocks = $&cal_clocks"

* bank code 8 clocks after calibration, MSB first
let code_at = done_at + 125e-9
meas tran bit4 find v(code4) at=$&code_at
meas tran bit3 find v(code3) at=$&code_at
meas tran bit2 find v(code2) at=$&code_at
meas tran bit1 find v(code1) at=$&code_at
meas tran bit0 find v(code0) at=$&code_at
let cal_code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
echo "cal_code = $&cal_code"

* peak excursion of each OTA output from 0.9 V while converting
let x1dev = abs(v(xtop.x1p)-0.9)
let x1ndev = abs(v(xtop.x1n)-0.9)
let ydev = abs(v(xtop.yp)-0.9)
let yndev = abs(v(xtop.yn)-0.9)
meas tran ota1_swing_p max x1dev from=$&done_at to=9.58u
meas tran ota1_swing_n max x1ndev from=$&done_at to=9.58u
meas tran ota2_swing_p max ydev from=$&done_at to=9.58u
meas tran ota2_swing_n max yndev from=$&done_at to=9.58u
echo "ota1_swing_v = $&ota1_swing_p"
echo "ota1_swing_v = $&ota1_swing_n"
echo "ota2_swing_v = $&ota2_swing_p"
echo "ota2_swing_v = $&ota2_swing_n"

linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
wrdata powerup_dout.dat v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
.endc
.end
