* Fixture of the integrator gain benches: supply, bias, common mode, DAC ends, bank code, and the
* DC gain from the opened loop's probes ap, an to the outputs outp, outn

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

* DAC ends at the common mode through the drivers' on-resistance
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

* bank code 0, reset off, and the next stage's virtual ground
vbits bits 0 0
vrst rst 0 0
vvg vg 0 0.9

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
