* tumctsd: second-order CT sigma-delta modulator, whole circuit

.include $ROOT/circuits/quantizer_wires.spice

* The kit draws mismatch in the order in which devices are instantiated. The blocks stand in the
* order of the model's decks (benches/model/cells.inc), with the retiming block after them as in
* the model's retime deck, so that a mismatch seed draws the same die here as in the model.

.subckt tumctsd inp inn vrefp vrefn clk rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ cal_clk rep_reset rep_charge rep_strobe code4 code3 code2 code1 code0 int_reset comp
+ vdd vss

* DAC1 driver and the first integrator
XDAC1 q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vrefp vrefn vdd vss dac_drv
XINT1 inp inn x1p x1n yp yn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd vss integrator1

* bias and references
XBIAS vbn vbp vdd vss bias
XLADDER vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vcm vss ladder

* flash quantizer
* comparator k compares yp with tap k and yn with tap 8-k
XCMP1 yp yn t1 t7 ckc c1 cb1 vbn vdd vss comparator
XCMP2 yp yn t2 t6 ckc c2 cb2 vbn vdd vss comparator
XCMP3 yp yn t3 t5 ckc c3 cb3 vbn vdd vss comparator
XCMP4 yp yn t4 t4 ckc c4 cb4 vbn vdd vss comparator
XCMP5 yp yn t5 t3 ckc c5 cb5 vbn vdd vss comparator
XCMP6 yp yn t6 t2 ckc c6 cb6 vbn vdd vss comparator
XCMP7 yp yn t7 t1 ckc c7 cb7 vbn vdd vss comparator
XQWIRES yp yn t1 t2 t3 t4 t5 t6 t7 ckc vbn vss quantizer_wires

* DAC2 driver and the second integrator
XDAC2 q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7
+ ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7 vrefp vrefn vdd vss dac_drv
XINT2 x1p x1n yp yn ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd vss integrator2

* retiming on the falling edge
XRETIME clk c1 c2 c3 c4 c5 c6 c7 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+ q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 ckc vdd vss retime

* calibration: replica RC, its comparator, control retiming and the bank code drivers
* cal_sar itself sits outside, as synthesised logic will, on the ports above
XREPLICA clk cal_clk rst_n rep_reset rep_charge rep_strobe code4 code3 code2 code1 code0 int_reset comp
+ b4 b3 b2 b1 b0 rst vrefp vrefn vbn vdd vss replica

.ends tumctsd
