* Second integrator as drawn: rc2, ota2_core and its two CMFB amplifiers, wired directly

.subckt int2 xp xn outp outn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd vss
XRC xp xn sp sn outp outn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vdd vss rc2
XCORE sp sn outp outn sense1 ctl1 sense2 ctl2 vbn vbp vdd vss ota2_core
XCMFB1 sense1 vcm ctl1 vbn vdd vss ota2_cmfb
XCMFB2 sense2 vcm ctl2 vbn vdd vss ota2_cmfb
.ends int2
