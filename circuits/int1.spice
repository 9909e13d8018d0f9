* First integrator as drawn: rc1, ota1_core and its two CMFB amplifiers, wired directly

.subckt int1 inp inn outp outn yp yn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd vss
XRC inp inn sp sn outp outn yp yn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vdd vss rc1
XCORE sp sn outp outn sense1 ctl1 sense2 ctl2 vbn vbp vdd vss ota1_core
XCMFB1 sense1 vcm ctl1 vbn vdd vss ota1_cmfb
XCMFB2 sense2 vcm ctl2 vbn vdd vss ota1_cmfb
.ends int1
