* Replica comparator: low-offset preamp, StrongARM latch, SR latch

.subckt repcomp inp inn clk q qb vbn vdd vss

* preamp
* W/L 12/1: sigma of the pair offset near 1 mV, and its gate load stays small next to the replica caps
XMP1 on inp ps vss sky130_fd_pr__nfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP2 op inn ps vss sky130_fd_pr__nfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* about 35 uA at tt, mirrored from vbn
XMT ps vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 26 kOhm loads: gain near 7 against the latch offset, output lag under 1 ns
* 0.69 um wide, as in the flash comparators, for little capacitance on the preamp outputs
XRL1 vdd on vss sky130_fd_pr__res_high_po w=0.69 l=54.87
XRL2 vdd op vss sky130_fd_pr__res_high_po w=0.69 l=54.87

* StrongARM latch
XML0 tail clk vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML1 dn op tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML2 dp on tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML3 outn outp dn vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML4 outp outn dp vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML5 outn outp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML6 outp outn vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge
XMR1 outn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 outp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 dn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 dp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch
* Inverters keep the SR gates off the latch nodes, because their Miller charge depends on the
* held state and would load outn and outp unequally.
XIS outn vss vss vdd vdd set sky130_fd_sc_hd__inv_1
XIR outp vss vss vdd vdd clear sky130_fd_sc_hd__inv_1
XSR1 clear qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
XSR2 set q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1

* wire load, estimated
C_on on vss 3f
C_op op vss 3f
C_outn outn vss 2f
C_outp outp vss 2f

.ends repcomp
