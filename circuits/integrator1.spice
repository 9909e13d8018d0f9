* First integrator: rc1 around ota1

* The 0 V sources are stability probes. They carry no signal, and the loop benches inject
* into them, so that every bench measures this same wiring. Each probe sits at a pin of
* ota1_core, so the drawn wires' loads go on the other side.

.include $ROOT/circuits/int1_wires.spice

.subckt integrator1 inp inn outp outn yp yn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd vss
XRC inp inn sp sn outp outn yp yn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vdd vss rc1
VSTBP ap sp 0
VSTBN an sn 0
XOTA ap an outp outn vcm vbn vbp vdd vss ota1
XWIRES sp sn outp outn vss integrator1_wires
.ends integrator1

* OTA1: the amplifier and its two CMFB amplifiers, each a drawn leaf cell
.subckt ota1 inp inn outp outn vcm vbn vbp vdd vss
XCORE inp inn outp outn sense1 ctl1 sense2 ctl2 vbn vbp vdd vss ota1_core
VSTB1 ctl1 cmfb1 0
VSTB2 ctl2 cmfb2 0
XCMFB1 sense1 vcm cmfb1 vbn vdd vss ota1_cmfb
XCMFB2 sense2 vcm cmfb2 vbn vdd vss ota1_cmfb
XWIRES sense1 cmfb1 sense2 cmfb2 vcm vbn vdd vss ota1_wires
.ends ota1
