* Second integrator: rc2 around ota2

* The 0 V sources are stability probes, as in integrator1.

.subckt integrator2 inp inn outp outn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd vss
XRC inp inn sp sn outp outn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vdd vss rc2
VSTBP ap sp 0
VSTBN an sn 0
XOTA ap an outp outn vcm vbn vbp vdd vss ota2
.ends integrator2
