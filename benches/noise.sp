* In-band input-referred noise of the loop filter (.noise estimate)

.include $ROOT/circuits/integrator1.spice
.options sparse

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp_s 0 1.4
vrefn vrefn_s 0 0.4
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10

XBIAS vbn vbp vdd 0 bias
XLADDER vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vcm 0 ladder

* input, 50 Ohm a side
* The DAC holds code 4 (+1/7 of full scale), so the input carries the same DC to keep the
* integrators balanced.
vcmin inn_s 0 0.9
vin inp_s inn_s dc {1/7} ac 1
rsp inp_s inp 50
rsn inn_s inn 50

* DAC drive held at code 4
vhi hi 0 {vdd}
XDAC1 hi hi hi hi 0 0 0 0 0 0 0 hi hi hi
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vrefp vrefn vdd 0 dac_drv
XDAC2 hi hi hi hi 0 0 0 0 0 0 0 hi hi hi
+ ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7 vrefp vrefn vdd 0 dac_drv

* loop filter at bank code 13, the typical calibration result
XINT1 inp inn x1p x1n yp yn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ 0 hi hi 0 hi 0 vcm vbn vbp vdd 0 integrator1
XRC2 x1p x1n s2p s2n yp yn ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7
+ 0 hi hi 0 hi 0 vdd 0 rc2
XOTA2 s2p s2n yp yn vcm vbn vbp vdd 0 ota2

* quantizer input load, seven preamp inputs a side
XCMP1 yp yn t1 t7 0 q1 qb1 vbn vdd 0 comparator
XCMP2 yp yn t2 t6 0 q2 qb2 vbn vdd 0 comparator
XCMP3 yp yn t3 t5 0 q3 qb3 vbn vdd 0 comparator
XCMP4 yp yn t4 t4 0 q4 qb4 vbn vdd 0 comparator
XCMP5 yp yn t5 t3 0 q5 qb5 vbn vdd 0 comparator
XCMP6 yp yn t6 t2 0 q6 qb6 vbn vdd 0 comparator
XCMP7 yp yn t7 t1 0 q7 qb7 vbn vdd 0 comparator

.control
set num_threads=1
noise v(yp,yn) vin dec 20 1k 1Meg
setplot noise2
let vn_in_uv = inoise_total*1e6
echo "vn_in_uv = $&vn_in_uv"
.endc
.end
