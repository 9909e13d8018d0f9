* The loop's cells in one fixed order, for the model decks and the retime bench

* The kit draws mismatch in the order in which devices are instantiated, so every deck that
* instantiates model_cells first draws the same die from the same seed. The decks differ only in
* what they connect to its ports, and an ideal source draws nothing. Draws of a prefix of the
* order are the same, so a deck may leave out a tail: dac1_cells holds DAC1's driver and rc1,
* which come first, and only the decks that clock the comparators add the retiming block after
* model_cells.

.include $ROOT/circuits/integrator1.spice
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/quantizer_wires.spice

.subckt model_cells vdd vrefp vrefn vcm
+ cp1 cp2 cp3 cp4 cp5 cp6 cp7 cn1 cn2 cn3 cn4 cn5 cn6 cn7 ck
+ c1 c2 c3 c4 c5 c6 c7 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+ a1 a2 a3 a4 a5 a6 a7 ab1 ab2 ab3 ab4 ab5 ab6 ab7 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ e1 e2 e3 e4 e5 e6 e7 eb1 eb2 eb3 eb4 eb5 eb6 eb7 ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7
+ inp inn x1p x1n yp yn b4 b3 b2 b1 b0 rst

* DAC1 and the first integrator, as in dac1_cells
xdac1 a1 a2 a3 a4 a5 a6 a7 ab1 ab2 ab3 ab4 ab5 ab6 ab7
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vrefp vrefn vdd 0 dac_drv
xint1 inp inn x1p x1n yp yn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd 0 integrator1

* bias and ladder
xbias vbn vbp vdd 0 bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vcm 0 ladder

* comparators, each on its own input pair
xcmp1 cp1 cn1 t1 t7 ck c1 cb1 vbn vdd 0 comparator
xcmp2 cp2 cn2 t2 t6 ck c2 cb2 vbn vdd 0 comparator
xcmp3 cp3 cn3 t3 t5 ck c3 cb3 vbn vdd 0 comparator
xcmp4 cp4 cn4 t4 t4 ck c4 cb4 vbn vdd 0 comparator
xcmp5 cp5 cn5 t5 t3 ck c5 cb5 vbn vdd 0 comparator
xcmp6 cp6 cn6 t6 t2 ck c6 cb6 vbn vdd 0 comparator
xcmp7 cp7 cn7 t7 t1 ck c7 cb7 vbn vdd 0 comparator
* The input wires hang on the second integrator's outputs, which drive the comparators in the loop.
xqwires yp yn t1 t2 t3 t4 t5 t6 t7 ck vbn 0 quantizer_wires

* DAC2 and the second integrator
xdac2 e1 e2 e3 e4 e5 e6 e7 eb1 eb2 eb3 eb4 eb5 eb6 eb7
+ ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7 vrefp vrefn vdd 0 dac_drv
xint2 x1p x1n yp yn ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd 0 integrator2

.ends model_cells

.subckt dac1_cells vdd vrefp vrefn
+ a1 a2 a3 a4 a5 a6 a7 ab1 ab2 ab3 ab4 ab5 ab6 ab7 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ inp inn x1p x1n yp yn b4 b3 b2 b1 b0 rst
xdac1 a1 a2 a3 a4 a5 a6 a7 ab1 ab2 ab3 ab4 ab5 ab6 ab7
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vrefp vrefn vdd 0 dac_drv
xint1 inp inn x1p x1n yp yn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vdd 0 integrator1_rc1
.ends dac1_cells

* integrator1 up to its rc1, which it instantiates first
.subckt integrator1_rc1 inp inn outp outn yp yn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vdd vss
XRC inp inn sp sn outp outn yp yn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vdd vss rc1
.ends integrator1_rc1
