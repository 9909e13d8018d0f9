* First integrator passives: input and DAC1 resistors, resonator, C1 with its bank, reset

.subckt rc1 inp inn sp sn outp outn yp yn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vdd vss

* input resistors, 10 kOhm
* W = 2.85 um, like the DAC units, so R_in1 and R_u1 track
XRINP1 inp inp1 vss sky130_fd_pr__res_high_po w=2.85 l=42.58
XRINP2 inp1 sp vss sky130_fd_pr__res_high_po w=2.85 l=42.58
XRINN1 inn inn1 vss sky130_fd_pr__res_high_po w=2.85 l=42.58
XRINN2 inn1 sn vss sky130_fd_pr__res_high_po w=2.85 l=42.58

* DAC1 units, 70 kOhm each in four segments so that ngspice sees the line's delay
* The units cross over (dp to sn, dn to sp), so a high code subtracts from the input.
XRUP1a dp1 up1a vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP1b up1a up1b vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP1c up1b up1c vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP1d up1c sn vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP2a dp2 up2a vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP2b up2a up2b vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP2c up2b up2c vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP2d up2c sn vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP3a dp3 up3a vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP3b up3a up3b vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP3c up3b up3c vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP3d up3c sn vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP4a dp4 up4a vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP4b up4a up4b vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP4c up4b up4c vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP4d up4c sn vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP5a dp5 up5a vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP5b up5a up5b vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP5c up5b up5c vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP5d up5c sn vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP6a dp6 up6a vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP6b up6a up6b vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP6c up6b up6c vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP6d up6c sn vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP7a dp7 up7a vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP7b up7a up7b vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP7c up7b up7c vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUP7d up7c sn vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN1a dn1 un1a vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN1b un1a un1b vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN1c un1b un1c vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN1d un1c sp vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN2a dn2 un2a vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN2b un2a un2b vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN2c un2b un2c vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN2d un2c sp vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN3a dn3 un3a vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN3b un3a un3b vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN3c un3b un3c vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN3d un3c sp vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN4a dn4 un4a vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN4b un4a un4b vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN4c un4b un4c vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN4d un4c sp vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN5a dn5 un5a vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN5b un5a un5b vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN5c un5b un5c vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN5d un5c sp vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN6a dn6 un6a vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN6b un6a un6b vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN6c un6b un6c vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN6d un6c sp vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN7a dn7 un7a vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN7b un7a un7b vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN7c un7b un7c vss sky130_fd_pr__res_high_po w=2.85 l=152.15
XRUN7d un7c sp vss sky130_fd_pr__res_high_po w=2.85 l=152.15

* resonator from the second integrator, 1.78 MOhm, crossed for negative feedback
* narrow poly keeps the 1.78 MOhm to 1.8 mm
XRFBP1 yp fp1 vss sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBP2 fp1 fp2 vss sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBP3 fp2 fp3 vss sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBP4 fp3 sn vss sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN1 yn fn1 vss sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN2 fn1 fn2 vss sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN3 fn2 fn3 vss sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN4 fn3 sp vss sky130_fd_pr__res_high_po w=0.35 l=444.2

* C1: fixed 0.76 C_nom (2.43 pF) plus the bank's 0.6 C_nom in 31 LSBs of 61.9 fF
XC1P1 sp outn sky130_fd_pr__cap_mim_m3_1 w=24.51 l=24.51
XC1P2 sp outn sky130_fd_pr__cap_mim_m3_1 w=24.51 l=24.51
XC1N1 sn outp sky130_fd_pr__cap_mim_m3_1 w=24.51 l=24.51
XC1N2 sn outp sky130_fd_pr__cap_mim_m3_1 w=24.51 l=24.51
XBANKP sp outn b4 b3 b2 b1 b0 vdd vss bank w=5.415 sw=0.5
XBANKN sn outp b4 b3 b2 b1 b0 vdd vss bank w=5.415 sw=0.5
* The banks' wiring is drawn: it comes with the extraction, and a schematic run leaves it out.

* reset across C1
XMRSTP sp rst outn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSTN sn rst outp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rc1
