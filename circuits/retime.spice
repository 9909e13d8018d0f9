* Retiming latches and comparator clock buffer

.subckt retime clk d1 d2 d3 d4 d5 d6 d7 q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 ckc vdd vss

* clock buffer
* ckc carries the seven StrongARM clocks and the latches; cb is its complement for the latches
XIN1 ck1 clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 ck1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 ckc ck1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP2 ckc ck1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIN3 cb ckc vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3 cb ckc vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Each latch is transparent while clk is low and holds while it is high.
* The comparators settle within about 1 ns of the rising edge, so an open latch only passes a steady level
* and the DACs change once, just after the falling edge.

* bit 1
XTN1a x1 cb d1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP1a x1 ckc d1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN1a qb1 x1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLP1a qb1 x1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN1b q1 qb1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLP1b q1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN1b x1 ckc q1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP1b x1 cb q1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
XTN2a x2 cb d2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP2a x2 ckc d2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2a qb2 x2 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLP2a qb2 x2 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN2b q2 qb2 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLP2b q2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN2b x2 ckc q2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP2b x2 cb q2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3
XTN3a x3 cb d3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP3a x3 ckc d3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN3a qb3 x3 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLP3a qb3 x3 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN3b q3 qb3 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLP3b q3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN3b x3 ckc q3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP3b x3 cb q3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4
XTN4a x4 cb d4 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP4a x4 ckc d4 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN4a qb4 x4 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLP4a qb4 x4 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN4b q4 qb4 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLP4b q4 qb4 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN4b x4 ckc q4 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP4b x4 cb q4 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 5
XTN5a x5 cb d5 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP5a x5 ckc d5 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN5a qb5 x5 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLP5a qb5 x5 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN5b q5 qb5 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLP5b q5 qb5 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN5b x5 ckc q5 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP5b x5 cb q5 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 6
XTN6a x6 cb d6 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP6a x6 ckc d6 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN6a qb6 x6 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLP6a qb6 x6 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN6b q6 qb6 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLP6b q6 qb6 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN6b x6 ckc q6 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP6b x6 cb q6 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 7
XTN7a x7 cb d7 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP7a x7 ckc d7 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN7a qb7 x7 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLP7a qb7 x7 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN7b q7 qb7 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLP7b q7 qb7 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN7b x7 ckc q7 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP7b x7 cb q7 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load, estimated
C_ckc ckc vss 20f
C_cb cb vss 10f
C_q1 q1 vss 5f
C_qb1 qb1 vss 5f
C_q2 q2 vss 5f
C_qb2 qb2 vss 5f
C_q3 q3 vss 5f
C_qb3 qb3 vss 5f
C_q4 q4 vss 5f
C_qb4 qb4 vss 5f
C_q5 q5 vss 5f
C_qb5 qb5 vss 5f
C_q6 q6 vss 5f
C_qb6 qb6 vss 5f
C_q7 q7 vss 5f
C_qb7 qb7 vss 5f

.ends retime
