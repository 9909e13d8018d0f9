* Replica RC pair, its comparator, and the retiming of the calibration controls

.subckt replica clk cal_clk rst_n rep_reset rep_charge rep_strobe code4 code3 code2 code1 code0 int_reset comp b4 b3 b2 b1 b0 rst vrefp vrefn vbn vdd vss
+ unit=4.899 fixed=22.861

* Each side is three R_in1 (six of its W=2.85, L=42.58 segments) on 0.9393 of the int1 capacitance,
* so it reaches VCM at 4 T when the int1 RC is 32 ns. unit is smaller than 0.9393 of bank1's unit,
* because an on unit's switch junctions sit on the moving replica node and add to its LSB. With
* the scaled unit the search landed 1.7 LSB low at ff (code 25), and this size lands ff on code 27.
* The fixed part is half an LSB smaller than the scaled C1 fixed part. A kept bit means the replica
* is still short, so the search stops on the largest code at or below target, and the half LSB
* makes that the nearest code for int1. Half an LSB larger would make the search land low.
* fixed also takes up the comparator gates, switch junctions and wiring, and was set at tt against
* int1 with ota1, where the summing-node parasitics do not add to C1. It is drawn as two plates
* like those of C1, because the MIM edge term moves with the corner and small units would not
* track the C1 plates.

* control retiming
* Strobe, charge and reset pass identical flops and buffers on the same clock edge, and the
* buffer loads are balanced, so the charge window is exactly 4 T.
* The kit's latch-based clock gate stops the calibration clock once the search is done, so
* the idle retiming flops and the search logic draw no clock power. The search takes the
* same gated clock. The gate is held open while RST_N is low whatever the logic's state,
* so the search always sees the clock edges it needs to leave reset.
XGEN int_reset rst_n vss vss vdd vdd clock_enable sky130_fd_sc_hd__nand2b_1
XCKG clk clock_enable vss vss vdd vdd cal_clk sky130_fd_sc_hd__dlclkp_4
XINR rep_reset vss vss vdd vdd reset_d_n sky130_fd_sc_hd__inv_1
XINC rep_charge vss vss vdd vdd charge_d_n sky130_fd_sc_hd__inv_1
XFR cal_clk rep_reset vss vss vdd vdd reset_q sky130_fd_sc_hd__dfxtp_1
XFRN cal_clk reset_d_n vss vss vdd vdd reset_n_q sky130_fd_sc_hd__dfxtp_1
XFC cal_clk rep_charge vss vss vdd vdd charge_q sky130_fd_sc_hd__dfxtp_1
XFCN cal_clk charge_d_n vss vss vdd vdd charge_n_q sky130_fd_sc_hd__dfxtp_1
XFS cal_clk rep_strobe vss vss vdd vdd strobe_q sky130_fd_sc_hd__dfxtp_1
XBR reset_q vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
XBRN reset_n_q vss vss vdd vdd reset_n sky130_fd_sc_hd__buf_2
XBC charge_q vss vss vdd vdd charge sky130_fd_sc_hd__buf_2
XBCN charge_n_q vss vss vdd vdd charge_n sky130_fd_sc_hd__buf_2
XBS strobe_q vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2

* load balance
* The comparator clock is lighter than the charge switch gates, so strobe gets a dummy gate
* and charge_n a small one.
XMDS vss strobe vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDC vdd charge_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* code and integrator reset drivers
XBB4 code4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_4
XBB3 code3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_4
XBB2 code2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_4
XBB1 code1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_4
XBB0 code0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_4
XBRST int_reset vss vss vdd vdd rst sky130_fd_sc_hd__buf_4

* replica A, reset to VREFN, charged toward VREFP
* 20/0.15 pfet: about 60 Ohm, 0.2% of R_rep, and it follows the corners
XSCA vrefp charge_n ta vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRA1 ta ra1 vss sky130_fd_pr__res_high_po w=2.85 l=42.58
XRA2 ra1 ra2 vss sky130_fd_pr__res_high_po w=2.85 l=42.58
XRA3 ra2 ra3 vss sky130_fd_pr__res_high_po w=2.85 l=42.58
XRA4 ra3 ra4 vss sky130_fd_pr__res_high_po w=2.85 l=42.58
XRA5 ra4 ra5 vss sky130_fd_pr__res_high_po w=2.85 l=42.58
XRA6 ra5 a vss sky130_fd_pr__res_high_po w=2.85 l=42.58
* reset settles 4.4 pF to 0.1 mV within one clock
XSRA a reset vrefn vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBKA a vss b4 b3 b2 b1 b0 vdd vss bank w={unit} sw=0.5
* the bank's own wiring at its switches, estimated
C_bka a vss 5f
* A fixed capacitor
XCFA1 a vss sky130_fd_pr__cap_mim_m3_1 w={fixed} l={fixed}
XCFA2 a vss sky130_fd_pr__cap_mim_m3_1 w={fixed} l={fixed}

* replica B, reset to VREFP, charged toward VREFN
XSCB vrefn charge tb vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRB1 tb rb1 vss sky130_fd_pr__res_high_po w=2.85 l=42.58
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=2.85 l=42.58
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=2.85 l=42.58
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po w=2.85 l=42.58
XRB5 rb4 rb5 vss sky130_fd_pr__res_high_po w=2.85 l=42.58
XRB6 rb5 b vss sky130_fd_pr__res_high_po w=2.85 l=42.58
XSRB b reset_n vrefp vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBKB b vss b4 b3 b2 b1 b0 vdd vss bank w={unit} sw=0.5
* the bank's own wiring at its switches, estimated
C_bkb b vss 5f
* B fixed capacitor
XCFB1 b vss sky130_fd_pr__cap_mim_m3_1 w={fixed} l={fixed}
XCFB2 b vss sky130_fd_pr__cap_mim_m3_1 w={fixed} l={fixed}

* comparator, high once A has crossed above B (RC short)
XCMP a b strobe comp comp_b vbn vdd vss repcomp

* wire load, estimated
C_a a vss 10f
C_b b vss 10f
C_charge charge vss 5f
C_charge_n charge_n vss 5f
C_strobe strobe vss 5f
C_code4 b4 vss 60f
C_code3 b3 vss 60f
C_code2 b2 vss 60f
C_code1 b1 vss 60f
C_code0 b0 vss 60f
C_rst rst vss 60f

.ends replica
