* OTA1 DC gain in the first integrator, drawn cells only

.include $ROOT/circuits/integrator1.spice
.include $ROOT/layout/gain.inc

* signal source at the input common mode, 10 kOhm source impedance
vsig sig 0 0.9
rsigp sig inp 10k
rsign sig inn 10k

* resonator input held at the second integrator's output common mode
vy y 0 0.9

* loop opened between the summing nodes and the OTA inputs
xrc1 inp inn sp sn outp outn y y dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ bits bits bits bits bits rst vdd 0 rc1
vbkp ap sp dc 0 ac 0.5
vbkn an sn dc 0 ac 0.5 180
xota1 ap an outp outn vcm vbn vbp vdd 0 ota1
xwires sp sn outp outn 0 integrator1_wires

* next stage: R2 of the second integrator into its virtual ground
XR2P1 outp r2p 0 sky130_fd_pr__res_high_po w=2.85 l=60.50
XR2P2 r2p vg 0 sky130_fd_pr__res_high_po w=2.85 l=60.50
XR2N1 outn r2n 0 sky130_fd_pr__res_high_po w=2.85 l=60.50
XR2N2 r2n vg 0 sky130_fd_pr__res_high_po w=2.85 l=60.50

.end
