* DAC drivers on the reference rails

.subckt dac_drv q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 dp1 dp2 dp3 dp4 dp5 dp6 dp7
+ dn1 dn2 dn3 dn4 dn5 dn6 dn7 vrefp vrefn vdd vss

* Every output is an inverter from vrefn to vrefp, about 150 Ohm at ss, under 0.3% of a 70 kOhm unit.
* The pfets sit in an n-well tied to vrefp to avoid body effect on their on-resistance.
* With the rails 1 V apart and 1.8 V gate swings, the two devices of an output conduct together only briefly.

* bit 1
XPP1 dp1 qb1 vrefp vrefp sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNP1 dp1 qb1 vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN1 dn1 q1 vrefp vrefp sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNN1 dn1 q1 vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 2
XPP2 dp2 qb2 vrefp vrefp sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNP2 dp2 qb2 vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN2 dn2 q2 vrefp vrefp sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNN2 dn2 q2 vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 3
XPP3 dp3 qb3 vrefp vrefp sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNP3 dp3 qb3 vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN3 dn3 q3 vrefp vrefp sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNN3 dn3 q3 vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 4
XPP4 dp4 qb4 vrefp vrefp sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNP4 dp4 qb4 vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN4 dn4 q4 vrefp vrefp sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNN4 dn4 q4 vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 5
XPP5 dp5 qb5 vrefp vrefp sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNP5 dp5 qb5 vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN5 dn5 q5 vrefp vrefp sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNN5 dn5 q5 vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 6
XPP6 dp6 qb6 vrefp vrefp sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNP6 dp6 qb6 vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN6 dn6 q6 vrefp vrefp sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNN6 dn6 q6 vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 7
XPP7 dp7 qb7 vrefp vrefp sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNP7 dp7 qb7 vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN7 dn7 q7 vrefp vrefp sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNN7 dn7 q7 vrefn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference decoupling
XCP1 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP2 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCN1 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCN2 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire load, estimated
C_dp1 dp1 vss 5f
C_dn1 dn1 vss 5f
C_dp2 dp2 vss 5f
C_dn2 dn2 vss 5f
C_dp3 dp3 vss 5f
C_dn3 dn3 vss 5f
C_dp4 dp4 vss 5f
C_dn4 dn4 vss 5f
C_dp5 dp5 vss 5f
C_dn5 dn5 vss 5f
C_dp6 dp6 vss 5f
C_dn6 dn6 vss 5f
C_dp7 dp7 vss 5f
C_dn7 dn7 vss 5f

.ends dac_drv
