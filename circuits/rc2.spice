* Second integrator passives: R2, DAC2 units, R_z in series with C2 and its bank, reset

.subckt rc2 xp xn sp sn outp outn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vdd vss

* R2, 14.1 kOhm
XR2P1 xp rp1 vss sky130_fd_pr__res_high_po w=2.85 l=60.50
XR2P2 rp1 sp vss sky130_fd_pr__res_high_po w=2.85 l=60.50
XR2N1 xn rn1 vss sky130_fd_pr__res_high_po w=2.85 l=60.50
XR2N2 rn1 sn vss sky130_fd_pr__res_high_po w=2.85 l=60.50

* DAC2 units, 181 kOhm each, crossed like DAC1
* The narrowest kit width is enough, because int1 shapes DAC2's mismatch. It halves the units'
* capacitance to substrate, and so their delay, against a 0.5 um unit.
XRUP1a dp1 up1 vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUP1b up1 sn vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUP2a dp2 up2 vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUP2b up2 sn vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUP3a dp3 up3 vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUP3b up3 sn vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUP4a dp4 up4 vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUP4b up4 sn vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUP5a dp5 up5 vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUP5b up5 sn vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUP6a dp6 up6 vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUP6b up6 sn vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUP7a dp7 up7 vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUP7b up7 sn vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUN1a dn1 un1 vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUN1b un1 sp vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUN2a dn2 un2 vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUN2b un2 sp vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUN3a dn3 un3 vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUN3b un3 sp vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUN4a dn4 un4 vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUN4b un4 sp vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUN5a dn5 un5 vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUN5b un5 sp vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUN6a dn6 un6 vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUN6b un6 sp vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUN7a dn7 un7 vss sky130_fd_pr__res_high_po w=0.35 l=89.76
XRUN7b un7 sp vss sky130_fd_pr__res_high_po w=0.35 l=89.76

* R_z, 13.1 kOhm in series with C2: the DAC2 current through it is the direct path
* that compensates the half-sample loop delay
* Two strips a side, so that the row joins them at one end. Each strip's end term makes them
* 56.25 um, not half of the single strip's 113.76 um (refitted at tt).
XRZP1 sp zp1 vss sky130_fd_pr__res_high_po w=2.85 l=56.25
XRZP2 zp1 zp vss sky130_fd_pr__res_high_po w=2.85 l=56.25
XRZN1 sn zn1 vss sky130_fd_pr__res_high_po w=2.85 l=56.25
XRZN2 zn1 zn vss sky130_fd_pr__res_high_po w=2.85 l=56.25

* C2: fixed 0.76 pF plus the bank's 0.6 pF in 31 LSBs of 19.35 fF, as the summing node sees them
* Two plates a side, for a common-centroid array. The drawn wiring adds 33 fF across C2 and 0.46 fF
* a unit, and OTA2's feed-forward pair 11.6 fF from gate to drain, so the plates are 13.22 um and
* the units 2.92 um. A schematic run of int2, which has no wiring, reads C2 about 4% low.
XC2P1 zp outn sky130_fd_pr__cap_mim_m3_1 w=13.22 l=13.22
XC2P2 zp outn sky130_fd_pr__cap_mim_m3_1 w=13.22 l=13.22
XC2N1 zn outp sky130_fd_pr__cap_mim_m3_1 w=13.22 l=13.22
XC2N2 zn outp sky130_fd_pr__cap_mim_m3_1 w=13.22 l=13.22
XBANKP zp outn b4 b3 b2 b1 b0 vdd vss bank w=2.92 sw=0.42
XBANKN zn outp b4 b3 b2 b1 b0 vdd vss bank w=2.92 sw=0.42

* reset across R_z and C2
XMRSTP sp rst outn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSTN sn rst outp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rc2
