* Retiming flops, DAC drive and DOUT buffers, comparator clock buffer

.subckt retime clk d1 d2 d3 d4 d5 d6 d7
+ db1 db2 db3 db4 db5 db6 db7
+ q1 q2 q3 q4 q5 q6 q7
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7
+ out1 out2 out3 out4 out5 out6 out7 ckc vdd vss

* clock buffer
* ckc clocks the seven StrongARMs; cb rises on the falling CLK edge and clocks the flops
XIN1 ck1 clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 ck1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 ckc ck1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP2 ckc ck1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIN3 cb ckc vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP3 cb ckc vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Each bit is a sense-amplifier flop and a NAND latch. Rise and fall take mirror-image paths from the
* same edge of cb, and q and qb are each one inverter from the latch, so the two DAC ends of a bit
* switch together in both directions.
* The DOUT buffer loads q alone, which delays both edges of dn alike and so leaves no up/down skew.

* bit 1
* sense amplifier
XT1 s1 cb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIA1 ya1 d1 s1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB1 yb1 db1 s1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA1 ra1 rb1 ya1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 rb1 ra1 yb1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA1 ra1 rb1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1 rb1 ra1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA1 ra1 cb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB1 rb1 cb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch
XSP1a h1 ra1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP1b h1 hb1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1a m1 ra1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN1b h1 hb1 m1 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSP1c hb1 rb1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP1d hb1 h1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1c mb1 rb1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN1d hb1 h1 mb1 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* DAC drive
XBN1a q1 hb1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP1a q1 hb1 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN1b qb1 h1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP1b qb1 h1 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* DOUT buffer, two stages so that the DOUT load never reaches q
XON1a ob1 q1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOP1a ob1 q1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON1b out1 ob1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP1b out1 ob1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2
* sense amplifier
XT2 s2 cb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIA2 ya2 d2 s2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB2 yb2 db2 s2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 ra2 rb2 ya2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 rb2 ra2 yb2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 ra2 rb2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 rb2 ra2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA2 ra2 cb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB2 rb2 cb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch
XSP2a h2 ra2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2b h2 hb2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2a m2 ra2 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN2b h2 hb2 m2 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSP2c hb2 rb2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2d hb2 h2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2c mb2 rb2 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN2d hb2 h2 mb2 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* DAC drive
XBN2a q2 hb2 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP2a q2 hb2 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN2b qb2 h2 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP2b qb2 h2 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* DOUT buffer, two stages so that the DOUT load never reaches q
XON2a ob2 q2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOP2a ob2 q2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON2b out2 ob2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP2b out2 ob2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3
* sense amplifier
XT3 s3 cb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIA3 ya3 d3 s3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB3 yb3 db3 s3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA3 ra3 rb3 ya3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB3 rb3 ra3 yb3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA3 ra3 rb3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB3 rb3 ra3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA3 ra3 cb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB3 rb3 cb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch
XSP3a h3 ra3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP3b h3 hb3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN3a m3 ra3 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN3b h3 hb3 m3 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSP3c hb3 rb3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP3d hb3 h3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN3c mb3 rb3 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN3d hb3 h3 mb3 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* DAC drive
XBN3a q3 hb3 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP3a q3 hb3 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN3b qb3 h3 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP3b qb3 h3 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* DOUT buffer, two stages so that the DOUT load never reaches q
XON3a ob3 q3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOP3a ob3 q3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON3b out3 ob3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP3b out3 ob3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4
* sense amplifier
XT4 s4 cb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIA4 ya4 d4 s4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB4 yb4 db4 s4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA4 ra4 rb4 ya4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB4 rb4 ra4 yb4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA4 ra4 rb4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB4 rb4 ra4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA4 ra4 cb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB4 rb4 cb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch
XSP4a h4 ra4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP4b h4 hb4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN4a m4 ra4 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN4b h4 hb4 m4 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSP4c hb4 rb4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP4d hb4 h4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN4c mb4 rb4 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN4d hb4 h4 mb4 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* DAC drive
XBN4a q4 hb4 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP4a q4 hb4 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN4b qb4 h4 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP4b qb4 h4 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* DOUT buffer, two stages so that the DOUT load never reaches q
XON4a ob4 q4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOP4a ob4 q4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON4b out4 ob4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP4b out4 ob4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 5
* sense amplifier
XT5 s5 cb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIA5 ya5 d5 s5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB5 yb5 db5 s5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA5 ra5 rb5 ya5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB5 rb5 ra5 yb5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA5 ra5 rb5 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB5 rb5 ra5 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA5 ra5 cb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB5 rb5 cb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch
XSP5a h5 ra5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP5b h5 hb5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN5a m5 ra5 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN5b h5 hb5 m5 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSP5c hb5 rb5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP5d hb5 h5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN5c mb5 rb5 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN5d hb5 h5 mb5 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* DAC drive
XBN5a q5 hb5 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP5a q5 hb5 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN5b qb5 h5 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP5b qb5 h5 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* DOUT buffer, two stages so that the DOUT load never reaches q
XON5a ob5 q5 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOP5a ob5 q5 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON5b out5 ob5 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP5b out5 ob5 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 6
* sense amplifier
XT6 s6 cb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIA6 ya6 d6 s6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB6 yb6 db6 s6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA6 ra6 rb6 ya6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB6 rb6 ra6 yb6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA6 ra6 rb6 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB6 rb6 ra6 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA6 ra6 cb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB6 rb6 cb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch
XSP6a h6 ra6 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP6b h6 hb6 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN6a m6 ra6 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN6b h6 hb6 m6 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSP6c hb6 rb6 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP6d hb6 h6 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN6c mb6 rb6 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN6d hb6 h6 mb6 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* DAC drive
XBN6a q6 hb6 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP6a q6 hb6 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN6b qb6 h6 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP6b qb6 h6 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* DOUT buffer, two stages so that the DOUT load never reaches q
XON6a ob6 q6 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOP6a ob6 q6 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON6b out6 ob6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP6b out6 ob6 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 7
* sense amplifier
XT7 s7 cb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIA7 ya7 d7 s7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB7 yb7 db7 s7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA7 ra7 rb7 ya7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB7 rb7 ra7 yb7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA7 ra7 rb7 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB7 rb7 ra7 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA7 ra7 cb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB7 rb7 cb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch
XSP7a h7 ra7 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP7b h7 hb7 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN7a m7 ra7 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN7b h7 hb7 m7 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSP7c hb7 rb7 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP7d hb7 h7 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN7c mb7 rb7 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN7d hb7 h7 mb7 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* DAC drive
XBN7a q7 hb7 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP7a q7 hb7 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN7b qb7 h7 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP7b qb7 h7 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* DOUT buffer, two stages so that the DOUT load never reaches q
XON7a ob7 q7 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOP7a ob7 q7 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON7b out7 ob7 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP7b out7 ob7 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load, estimated
C_ckc ckc vss 20f
C_cb cb vss 15f
C_q1 q1 vss 5f
C_qb1 qb1 vss 5f
C_out1 out1 vss 10f
C_q2 q2 vss 5f
C_qb2 qb2 vss 5f
C_out2 out2 vss 10f
C_q3 q3 vss 5f
C_qb3 qb3 vss 5f
C_out3 out3 vss 10f
C_q4 q4 vss 5f
C_qb4 qb4 vss 5f
C_out4 out4 vss 10f
C_q5 q5 vss 5f
C_qb5 qb5 vss 5f
C_out5 out5 vss 10f
C_q6 q6 vss 5f
C_qb6 qb6 vss 5f
C_out6 out6 vss 10f
C_q7 q7 vss 5f
C_qb7 qb7 vss 5f
C_out7 out7 vss 10f

.ends retime
