* Calibration logic: cal_sar in Icarus between its bridges, and CAL_DONE through a kit buffer

* One threshold on the input bridge, because a band between two thresholds gives X and Icarus
* counts 1 to X to 0 as two edges. The 1 ns output delay is longer than any time step, so
* d_cosim never cuts back a step it has taken. The replica retimes every control on CLK, so
* neither setting enters the charge window.
aadc [cal_clk rst_n comp] [clk_d rst_n_d comp_d] bridge_in
asar [clk_d rst_n_d comp_d] [code4_d code3_d code2_d code1_d code0_d done_d reset_d charge_d strobe_d hold_d] sar
adac [code4_d code3_d code2_d code1_d code0_d done_d reset_d charge_d strobe_d hold_d]
+ [code4 code3 code2 code1 code0 done_a rep_reset rep_charge rep_strobe int_reset] bridge_out
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar.vvp"] delay=1n
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
XDONE done_a 0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_2
