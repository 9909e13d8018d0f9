* OTA2 DC gain in the second integrator, drawn cells only

.include $ROOT/circuits/integrator2.spice
.include $ROOT/layout/gain.inc

* first integrator's outputs at the common mode, through OTA1's closed-loop output resistance
vx x 0 0.9
rxp x xp 100
rxn x xn 100

* loop opened between the summing nodes and the OTA inputs
xrc2 xp xn sp sn outp outn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ bits bits bits bits bits rst vdd 0 rc2
vbkp ap sp dc 0 ac 0.5
vbkn an sn dc 0 ac 0.5 180
xota2 ap an outp outn vcm vbn vbp vdd 0 ota2
xwires sp sn outp outn 0 integrator2_wires

* next stage: the resonator resistors into the first integrator's virtual ground
XRFBP1 outp fp1 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBP2 fp1 fp2 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBP3 fp2 fp3 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBP4 fp3 vg 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN1 outn fn1 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN2 fn1 fn2 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN3 fn2 fn3 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN4 fn3 vg 0 sky130_fd_pr__res_high_po w=0.35 l=444.2

.end
