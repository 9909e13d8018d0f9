* Second integrator OTA without its CMFB amplifiers

* A leaf cell of its own, because the loop2 bench opens each CMFB loop between it and
* ota2_cmfb, and a drawn cell can't be opened inside.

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

* first-stage common-mode sense, 500 kOhm a side
* the bypass capacitors cancel the pole of the long sense resistors in the CMFB loop
XRS1P x1p sense1 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRS1N x1n sense1 vss sky130_fd_pr__res_high_po w=0.35 l=500
XCS1P sense1 x1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS1N sense1 x1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* compensation
* About 1.4 pF a side puts the feed-forward zero well below the loop's unity gain and
* slows the first CMFB loop. Plates to vss rather than across, so both loops see it.
XCXP x1p vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCXN x1n vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* second stage, 100 uA
* low-threshold pair, so its tail keeps some drain voltage at ss with the gates at 0.9 V
XM2P outp x1p tail2 vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2N outn x1n tail2 vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMT2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* feed-forward pair, 360 uA
* crossed onto the outputs, so it adds to the two-stage path in phase
* its gm sets the loop's unity gain through R_z, about 150 MHz at ss (130 MHz at ss, 85 C)
XMFP outp inn tailf vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFN outn inp tailf vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTF tailf vbn vss vss sky130_fd_pr__nfet_01v8 W=72 L=1 ad=20.88 as=20.88 pd=144.6 ps=144.6

* output loads, 170 uA fixed and 60 uA from the CMFB
* a small CMFB share keeps the CMFB loops above 55 deg of phase margin
XML2P outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=156 L=1 ad=45.24 as=45.24 pd=312.6 ps=312.6
XML2N outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=156 L=1 ad=45.24 as=45.24 pd=312.6 ps=312.6
XMC2P outp ctl2 vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMC2N outn ctl2 vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* output common-mode sense, 100 kOhm a side
XRS2P outp sense2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRS2N outn sense2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XCS2P sense2 outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS2N sense2 outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* wire load, estimated
C_x1p x1p vss 5f
C_x1n x1n vss 5f
C_outp outp vss 10f
C_outn outn vss 10f

.ends ota2_core
