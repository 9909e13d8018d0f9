* Loop filter at a balanced DAC code: both integrators, their DAC drivers and the quantizer load

* Every operating point of this filter needs gmin stepping, so the plain Newton attempt is skipped.
.option noopiter

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp_s 0 1.4
vrefn vrefn_s 0 0.4
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10

.include $ROOT/circuits/quantizer_wires.spice

XBIAS vbn vbp vdd 0 bias
XLADDER vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vcm 0 ladder

* input, 50 Ohm a side as in the top bench
* The DACs hold code 4 (+1/7 of full scale), so the input carries the same DC to keep the
* integrators balanced. The noise bench turns vinp's AC on, which is a differential input of the same size;
* the loop benches keep it off.
vinp inp_s 0 dc {0.9 + 0.5/7} ac 0
vinn inn_s 0 dc {0.9 - 0.5/7}
rsp inp_s inp 50
rsn inn_s inn 50

* DAC drivers held at code 4
vhi hi 0 {vdd}
XDAC1 hi hi hi hi 0 0 0 0 0 0 0 hi hi hi
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vrefp vrefn vdd 0 dac_drv
XDAC2 hi hi hi hi 0 0 0 0 0 0 0 hi hi hi
+ ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7 vrefp vrefn vdd 0 dac_drv

* bank code, one source a bit, and reset off
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vrst rst 0 0

* both integrators, the resonator closed through R_fb as on chip
XINT1 inp inn x1p x1n yp yn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd 0 integrator1
XINT2 x1p x1n yp yn ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd 0 integrator2

* quantizer input load, comparators in their reset phase
vck ck 0 0
XCMP1 yp yn t1 t7 ck q1 qb1 vbn vdd 0 comparator
XCMP2 yp yn t2 t6 ck q2 qb2 vbn vdd 0 comparator
XCMP3 yp yn t3 t5 ck q3 qb3 vbn vdd 0 comparator
XCMP4 yp yn t4 t4 ck q4 qb4 vbn vdd 0 comparator
XCMP5 yp yn t5 t3 ck q5 qb5 vbn vdd 0 comparator
XCMP6 yp yn t6 t2 ck q6 qb6 vbn vdd 0 comparator
XCMP7 yp yn t7 t1 ck q7 qb7 vbn vdd 0 comparator
XQWIRES yp yn t1 t2 t3 t4 t5 t6 t7 ck vbn 0 quantizer_wires
