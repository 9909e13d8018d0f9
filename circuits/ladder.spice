* Reference ladder for the flash quantizer and VCM

.subckt ladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vcm vss

* string
* 40 units of 1.2 kOhm (25 mV each at 21 uA); taps at units 11, 14, .. 29 counted from vrefn
XR1 n1 vrefn vss sky130_fd_pr__res_high_po w=1.41 l=4
XR2 n2 n1 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR3 n3 n2 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR4 n4 n3 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR5 n5 n4 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR6 n6 n5 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR7 n7 n6 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR8 n8 n7 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR9 n9 n8 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR10 n10 n9 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR11 t1 n10 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR12 n12 t1 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR13 n13 n12 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR14 t2 n13 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR15 n15 t2 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR16 n16 n15 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR17 t3 n16 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR18 n18 t3 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR19 n19 n18 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR20 t4 n19 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR21 n21 t4 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR22 n22 n21 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR23 t5 n22 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR24 n24 t5 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR25 n25 n24 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR26 t6 n25 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR27 n27 t6 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR28 n28 n27 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR29 t7 n28 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR30 n30 t7 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR31 n31 n30 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR32 n32 n31 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR33 n33 n32 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR34 n34 n33 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR35 n35 n34 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR36 n36 n35 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR37 n37 n36 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR38 n38 n37 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR39 n39 n38 vss sky130_fd_pr__res_high_po w=1.41 l=4
XR40 vrefp n39 vss sky130_fd_pr__res_high_po w=1.41 l=4

* vcm output
* One unit isolates t4 from the CMFB loads, which draw no DC current.
XRCM vcm t4 vss sky130_fd_pr__res_high_po w=1.41 l=4
XCCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* tap decoupling
* About 0.5 pF a tap; the comparator clock edges still kick each tap by a few mV, which settles long before the next decision
XCT1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCT2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCT3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCT4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCT5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCT6 t6 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCT7 t7 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends ladder
