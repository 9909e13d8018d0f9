* OTA2 DC gain in the second integrator, drawn cells only

.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/bias.spice

.csparam supply={vdd}
vdd vdd 0 {vdd}
vrefp vrefp 0 1.4
vrefn vrefn 0 0.4
xbias vbn vbp vdd 0 bias

* common-mode reference from the references, as on chip
XRCM1 vrefp vcm 0 sky130_fd_pr__res_high_po w=1.41 l=60
XRCM2 vcm vrefn 0 sky130_fd_pr__res_high_po w=1.41 l=60
XCCM vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* first integrator's outputs at the common mode, through OTA1's closed-loop output resistance
vx x 0 0.9
rxp x xp 100
rxn x xn 100

* DAC2 ends at the common mode through the drivers' on-resistance
vdac dac 0 0.9
rdp1 dac dp1 150
rdp2 dac dp2 150
rdp3 dac dp3 150
rdp4 dac dp4 150
rdp5 dac dp5 150
rdp6 dac dp6 150
rdp7 dac dp7 150
rdn1 dac dn1 150
rdn2 dac dn2 150
rdn3 dac dn3 150
rdn4 dac dn4 150
rdn5 dac dn5 150
rdn6 dac dn6 150
rdn7 dac dn7 150

* bank code 0, reset off
vbits bits 0 0
vrst rst 0 0

* loop opened between the summing nodes and the OTA inputs
xrc2 xp xn sp sn outp outn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ bits bits bits bits bits rst vdd 0 rc2
vbkp ap sp dc 0 ac 0.5
vbkn an sn dc 0 ac 0.5 180
xota2 ap an outp outn vcm vbn vbp vdd 0 ota2
xwires sp sn outp outn 0 integrator2_wires

* next stage: the resonator resistors into the first integrator's virtual ground
vvg vg 0 0.9
XRFBP1 outp fp1 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBP2 fp1 fp2 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBP3 fp2 fp3 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBP4 fp3 vg 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN1 outn fn1 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN2 fn1 fn2 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN3 fn2 fn3 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN4 fn3 vg 0 sky130_fd_pr__res_high_po w=0.35 l=444.2

.control
set num_threads=1
save v(ap) v(an) v(outp) v(outn)
op
echo "op: outp $&v(outp) outn $&v(outn)"
if abs(v(outp) - 0.9) > 0.1
  echo "operating point off"
  quit 1
end
ac dec 10 10 100
let gain = (v(outp) - v(outn))/(v(ap) - v(an))
let gain_db = db(gain[0])
echo "gain_db = $&gain_db"
.endc
.end
