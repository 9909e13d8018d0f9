* Flash comparator: 4-input preamp, StrongARM latch, NAND SR latch

.subckt comparator inp inn tp tn clk q qb vbn vdd vss

* preamp input pairs
* Low-threshold devices, because a pair sitting at t1 (0.675 V) still needs room for its tail at ss.
* W*L = 6 um^2 a device sets the offset (4.5 mV rms for the four, by mismatch sampling) and the input
* capacitance (about 29 fF); offset goes with 1/sqrt(W*L), so a smaller input costs offset.
XMI1 pa inp sa vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMI2 pb tp sa vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMI3 pb inn sb vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMI4 pa tn sb vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* preamp tails, 20 uA each
XMT1 sa vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 sb vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamp loads
* 35 kOhm for a gain near 5; the latch inputs sit near 1.0 V at ss
XRA vdd pa vss sky130_fd_pr__res_high_po w=0.69 l=73
XRB vdd pb vss sky130_fd_pr__res_high_po w=0.69 l=73

* StrongARM
* Longer than minimum throughout to keep the latch offset small; the decision still takes well under 3 ns at ss.
XMC ts clk vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1 x1 pb ts vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XML2 x2 pa ts vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN1 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset
XMR1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch
* The StrongARM outputs drive the bottom of each stack so their load does not depend on the held state,
* which would otherwise favour the last decision.
XSP1 q o1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1 s1 o1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 q qb s1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 qb o2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP4 qb q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3 s2 o2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN4 qb q s2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load, estimated
C_pa pa vss 3f
C_pb pb vss 3f
C_o1 o1 vss 2f
C_o2 o2 vss 2f
C_q q vss 3f
C_qb qb vss 3f

.ends comparator
