* Flash comparator: 4-input preamp, StrongARM latch, NAND SR latch

.subckt comparator inp inn tp tn clk q qb vbn vdd vss

* Every finger is its own instance, as the layout draws it and Magic extracts it, and stays in the
* model bin of the single device it replaced. Half widths would have left those bins.

* preamp input pairs
* Low-threshold devices, because a pair sitting at t1 (0.675 V) still needs room for its tail at ss.
* Two 7 um fingers a device, the narrowest common-centroid pair in the bin from 7 um up. W*L = 7 um^2
* a device sets the offset and the input capacitance (about 34 fF). Offset goes with 1/sqrt(W*L), so
* the 4.5 mV rms sampled at 6 um^2 becomes about 4.2 mV, and a smaller input would cost offset.
XMI1A pa inp sa vss sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMI1B pa inp sa vss sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMI2A pb tp sa vss sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMI2B pb tp sa vss sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMI3A pb inn sb vss sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMI3B pb inn sb vss sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMI4A pa tn sb vss sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMI4B pa tn sb vss sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58

* preamp tails, 20 uA each
XMT1 sa vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 sb vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamp loads
* About 21 kOhm in four drawn strips, for a gain near 3. With the drawn wiring on pa and pb, 35 kOhm
* left the preamp still settling from a full quantizer step when the clock rose at ss, which turned
* 5 mV decisions the wrong way.
XRA1 vdd ra1 vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRA2 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRA3 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRA4 ra3 pa vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRB1 vdd rb1 vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.69 l=10.45
XRB4 rb3 pb vss sky130_fd_pr__res_high_po w=0.69 l=10.45

* StrongARM
* Longer than minimum throughout to keep the latch offset small. Two fingers a device at the narrowest
* width of each bin (ML 5 to 7 um, MN and MP 3 to 5 um), which leaves every pair wider than before.
* The wider ML couples more of the latch's swing back through the preamp into the taps.
XMC ts clk vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1A x1 pb ts vss sky130_fd_pr__nfet_01v8 W=5 L=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XML1B x1 pb ts vss sky130_fd_pr__nfet_01v8 W=5 L=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XML2A x2 pa ts vss sky130_fd_pr__nfet_01v8 W=5 L=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XML2B x2 pa ts vss sky130_fd_pr__nfet_01v8 W=5 L=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1A o1 o2 x1 vss sky130_fd_pr__nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN1B o1 o2 x1 vss sky130_fd_pr__nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2A o2 o1 x2 vss sky130_fd_pr__nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2B o2 o1 x2 vss sky130_fd_pr__nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1A o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1B o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2A o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2B o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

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

.ends comparator
