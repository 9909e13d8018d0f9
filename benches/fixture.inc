* Whole-circuit fixture: supplies, references, clock, reset and the calibration logic

* supply through 0.1 Ohm, references through 10 Ohm of bond wire and board
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.1
vrefp vrefp_s 0 1.4
vrefn vrefn_s 0 0.4
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10

* 64 MHz clock, 100 ps edges through 50 Ohm
* duty is the high time over the period, taken between the edges' midpoints
.param duty = 0.5
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p {duty*15.625n-100p} 15.625n)
rclk clk_s clk 50

* reset released on the fourth clock's falling edge
vrst rst_s 0 pwl(0 0 54.6n 0 54.7n {vdd})
rrst rst_s rst_n 50

XTOP inp inn vrefp vrefn clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ cal_clk rep_reset rep_charge rep_strobe code4 code3 code2 code1 code0 int_reset comp vdd 0 tumctsd

.include $ROOT/benches/cal_logic.inc

* output loads, one kit inverter a bit
XLOAD0 dout0 0 0 vdd vdd nout0 sky130_fd_sc_hd__inv_1
XLOAD1 dout1 0 0 vdd vdd nout1 sky130_fd_sc_hd__inv_1
XLOAD2 dout2 0 0 vdd vdd nout2 sky130_fd_sc_hd__inv_1
XLOAD3 dout3 0 0 vdd vdd nout3 sky130_fd_sc_hd__inv_1
XLOAD4 dout4 0 0 vdd vdd nout4 sky130_fd_sc_hd__inv_1
XLOAD5 dout5 0 0 vdd vdd nout5 sky130_fd_sc_hd__inv_1
XLOAD6 dout6 0 0 vdd vdd nout6 sky130_fd_sc_hd__inv_1
