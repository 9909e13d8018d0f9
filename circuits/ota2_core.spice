* Second integrator OTA without its CMFB amplifiers

* A leaf cell of its own, because the loop2 bench opens each CMFB loop between it and
* ota2_cmfb, and a drawn cell can't be opened inside.
* Every finger of the layout is its own instance, so the schematic simulates what is drawn.

.subckt ota2_core inp inn outp outn sense1 ctl1 sense2 ctl2 vbn vbp vdd vss

* first stage, 50 uA
* A small pair keeps the summing-node capacitance, and so the feedback factor through R_z,
* high. Its noise is shaped by int1.
XM1P x1p inp tail1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1N x1n inn tail1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first-stage loads, 15 uA fixed and 10 uA from the CMFB
XML1P x1p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML1N x1n vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMC1P x1p ctl1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC1N x1n ctl1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first-stage common-mode sense, 500 kOhm a side in eight strips
* the bypass capacitors cancel the pole of the long sense resistors in the CMFB loop
XRS1P1 x1p r1p1 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1P2 r1p1 r1p2 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1P3 r1p2 r1p3 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1P4 r1p3 r1p4 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1P5 r1p4 r1p5 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1P6 r1p5 r1p6 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1P7 r1p6 r1p7 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1P8 r1p7 sense1 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1N1 x1n r1n1 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1N2 r1n1 r1n2 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1N3 r1n2 r1n3 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1N4 r1n3 r1n4 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1N5 r1n4 r1n5 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1N6 r1n5 r1n6 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1N7 r1n6 r1n7 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XRS1N8 r1n7 sense1 vss sky130_fd_pr__res_high_po w=0.35 l=62.5
XCS1P sense1 x1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS1N sense1 x1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* compensation, 26 x 26 um a side in four units
* About 1.4 pF a side puts the feed-forward zero well below the loop's unity gain and
* slows the first CMFB loop. Plates to vss rather than across, so both loops see it.
XCXP1 x1p vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCXP2 x1p vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCXP3 x1p vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCXP4 x1p vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCXN1 x1n vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCXN2 x1n vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCXN3 x1n vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCXN4 x1n vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* second stage, 100 uA
* low-threshold pair, so its tail keeps some drain voltage at ss with the gates at 0.9 V
XM2P1 outp x1p tail2 vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2P2 outp x1p tail2 vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N1 outn x1n tail2 vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N2 outn x1n tail2 vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMT2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* feed-forward pair, 360 uA
* crossed onto the outputs, so it adds to the two-stage path in phase
* Its gm sets the loop's unity gain through R_z. That is 83 MHz at ss on the extraction, against
* 153 MHz on the schematic, because of the drawn wiring on the outputs and summing nodes.
XMFP1 outp inn tailf vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMFP2 outp inn tailf vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMFN1 outn inp tailf vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMFN2 outn inp tailf vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTF1 tailf vbn vss vss sky130_fd_pr__nfet_01v8 W=18 L=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMTF2 tailf vbn vss vss sky130_fd_pr__nfet_01v8 W=18 L=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMTF3 tailf vbn vss vss sky130_fd_pr__nfet_01v8 W=18 L=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMTF4 tailf vbn vss vss sky130_fd_pr__nfet_01v8 W=18 L=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* output loads, 170 uA fixed and 60 uA from the CMFB
* a small CMFB share keeps the CMFB loops above 55 deg of phase margin
XML2P1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=39 L=1 ad=11.31 as=11.31 pd=78.58 ps=78.58
XML2P2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=39 L=1 ad=11.31 as=11.31 pd=78.58 ps=78.58
XML2P3 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=39 L=1 ad=11.31 as=11.31 pd=78.58 ps=78.58
XML2P4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=39 L=1 ad=11.31 as=11.31 pd=78.58 ps=78.58
XML2N1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=39 L=1 ad=11.31 as=11.31 pd=78.58 ps=78.58
XML2N2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=39 L=1 ad=11.31 as=11.31 pd=78.58 ps=78.58
XML2N3 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=39 L=1 ad=11.31 as=11.31 pd=78.58 ps=78.58
XML2N4 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=39 L=1 ad=11.31 as=11.31 pd=78.58 ps=78.58
XMC2P1 outp ctl2 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMC2P2 outp ctl2 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMC2N1 outn ctl2 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMC2N2 outn ctl2 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* output common-mode sense, 100 kOhm a side in four strips
XRS2P1 outp r2p1 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRS2P2 r2p1 r2p2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRS2P3 r2p2 r2p3 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRS2P4 r2p3 sense2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRS2N1 outn r2n1 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRS2N2 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRS2N3 r2n2 r2n3 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRS2N4 r2n3 sense2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XCS2P sense2 outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS2N sense2 outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends ota2_core
