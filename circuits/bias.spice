* Constant-gm bias reference with start-up

.subckt bias vbn vbp vdd vss

* core
* MN2 is 4x MN1, so gm(MN1) = 1/R at every corner
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 vbp vbn src vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* RS sets 10 uA at tt. Every gm follows it, so it is drawn 1.41 um wide for a smaller random
* spread (0.27% sigma).
XRS src vss vss sky130_fd_pr__res_high_po w=1.41 l=41.34

* start-up
* MS1A and MS1B make a weak pull-up (well under 1 uA) that stays on; MS2 overrides it once vbn is up
* two L=8 devices in series, because the pfet model fails its parameter check at L=20 at ss
XMS1A pull vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1B kick vss pull vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 kick vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 vbp kick vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load, estimated
C_vbn vbn vss 20f
C_vbp vbp vss 20f

.ends bias
