* First integrator OTA without its CMFB amplifiers

* A leaf cell of its own, because the loop1 bench opens each CMFB loop between it and
* ota1_cmfb, and a drawn cell can't be opened inside.
.subckt ota1_core inp inn outp outn sense1 ctl1 sense2 ctl2 vbn vbp vdd vss

* first stage, 100 uA
* W*L = 20 um^2 a device keeps the input-referred flicker noise near 5 uV in band
XM1P x1p inp tail1 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM1N x1n inn tail1 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* first-stage loads, 30 uA fixed and 20 uA from the CMFB
XML1P x1p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XML1N x1n vbp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMC1P x1p ctl1 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC1N x1n ctl1 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* first-stage common-mode sense, 500 kOhm a side
* the bypass capacitors cancel the pole of the long sense resistors in the CMFB loop
XRS1P x1p sense1 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRS1N x1n sense1 vss sky130_fd_pr__res_high_po w=0.35 l=500
XCS1P sense1 x1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS1N sense1 x1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* compensation
* About 1 pF a side puts the feed-forward zero well below the loop's unity gain and
* slows the first CMFB loop. Plates to vss rather than across, so both loops see it.
XCXP x1p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCXN x1n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* second stage, 160 uA
* low-threshold pair, so its tail keeps some drain voltage at ss with the gates at 0.9 V
XM2P outp x1p tail2 vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2N outn x1n tail2 vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMT2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* feed-forward pair, 200 uA
* crossed onto the outputs, so it adds to the two-stage path in phase
XMFP outp inn tailf vss sky130_fd_pr__nfet_01v8_lvt W=30 L=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMFN outn inp tailf vss sky130_fd_pr__nfet_01v8_lvt W=30 L=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTF tailf vbn vss vss sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* output loads, 60 uA fixed and 120 uA from the CMFB
XML2P outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XML2N outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMC2P outp ctl2 vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=1 ad=27.84 as=27.84 pd=192.6 ps=192.6
XMC2N outn ctl2 vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=1 ad=27.84 as=27.84 pd=192.6 ps=192.6

* output common-mode sense, 100 kOhm a side
XRS2P outp sense2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRS2N outn sense2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XCS2P sense2 outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCS2N sense2 outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends ota1_core
