* Loop filter at DAC code 4 for the model's loop and pulse decks, on the model's cells

* Every operating point of this filter needs gmin stepping, so the plain Newton attempt is skipped.
.option noopiter

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp_s 0 1.4
vrefn vrefn_s 0 0.4
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10

* input at +1/7 of full scale, 50 Ohm a side as in the top bench
* The DACs hold code 4, so the input carries the same level to keep the integrators balanced. The
* noise analysis turns vinp's AC on, and the pulse deck gives the PWL sources their pulses.
vinp inp_s 0 dc {0.9 + 0.5/7} pwl(0 {0.9 + 0.5/7}) ac 0
vinn inn_s 0 dc {0.9 - 0.5/7} pwl(0 {0.9 - 0.5/7})
rsp inp_s inp 50
rsn inn_s inn 50

* DAC inputs at code 4, bit 4 of each DAC on its own sources
vhi hi 0 {vdd}
va4 a4 0 dc {vdd} pwl(0 {vdd})
vab4 ab4 0 dc 0 pwl(0 0)
ve4 e4 0 dc {vdd} pwl(0 {vdd})
veb4 eb4 0 dc 0 pwl(0 0)

* bank code, one source a bit, and reset off
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vrst rst 0 0

* comparators on the quantizer input in their reset phase
vck ck 0 0

xcells vdd vrefp vrefn vcm
+ yp yp yp yp yp yp yp yn yn yn yn yn yn yn ck
+ c1 c2 c3 c4 c5 c6 c7 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+ hi hi hi a4 0 0 0 0 0 0 ab4 hi hi hi dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ hi hi hi e4 0 0 0 0 0 0 eb4 hi hi hi ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7
+ inp inn x1p x1n yp yn b4 b3 b2 b1 b0 rst model_cells
