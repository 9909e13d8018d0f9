* Second integrator: rc2 around ota2

* The 0 V sources are stability probes, as in integrator1. Each probe sits at a pin of ota2_core,
* so the drawn wires' loads go on the other side.

.include $ROOT/circuits/int2_wires.spice

.subckt integrator2 inp inn outp outn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd vss
XRC inp inn sp sn outp outn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vdd vss rc2
VSTBP ap sp 0
VSTBN an sn 0
XOTA ap an outp outn vcm vbn vbp vdd vss ota2
XWIRES sp sn outp outn vss integrator2_wires
.ends integrator2

* OTA2: the amplifier and its two CMFB amplifiers, each a drawn leaf cell
.subckt ota2 inp inn outp outn vcm vbn vbp vdd vss
XCORE inp inn outp outn sense1 ctl1 sense2 ctl2 vbn vbp vdd vss ota2_core
VSTB1 ctl1 cmfb1 0
VSTB2 ctl2 cmfb2 0
XCMFB1 sense1 vcm cmfb1 vbn vdd vss ota2_cmfb
XCMFB2 sense2 vcm cmfb2 vbn vdd vss ota2_cmfb
XWIRES sense1 cmfb1 sense2 cmfb2 vcm vbn vdd vss ota2_wires
.ends ota2
