* Loop-filter passives as the kit gives them: resistor values and the DAC1 unit line capacitance

vt t 0 0.9

* R_in1, two segments
XRIN1 t rin1 0 sky130_fd_pr__res_high_po w=2.85 l=42.58
XRIN2 rin1 rin 0 sky130_fd_pr__res_high_po w=2.85 l=42.58
vrin rin 0 0.85

* R_u1, four segments
XRU1 t ru1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
XRU2 ru1 ru2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
XRU3 ru2 ru3 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
XRU4 ru3 ru 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
vru ru 0 0.85

* R_fb, four segments
XRFB1 t rfb1 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFB2 rfb1 rfb2 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFB3 rfb2 rfb3 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFB4 rfb3 rfb 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
vrfb rfb 0 0.85

* one DAC1 unit with both ends driven, for its capacitance to substrate
vc c 0 dc 0.9 ac 1
XCU1 c cu1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
XCU2 cu1 cu2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
XCU3 cu2 cu3 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
XCU4 cu3 c 0 sky130_fd_pr__res_high_po w=2.85 l=152.15

.control
set num_threads=1
op
let r_in1_kohm = 0.05/i(vrin)/1e3
let r_u1_kohm = 0.05/i(vru)/1e3
let r_fb_mohm = 0.05/i(vrfb)/1e6
echo "r_in1_kohm = $&r_in1_kohm"
echo "r_u1_kohm = $&r_u1_kohm"
echo "r_fb_mohm = $&r_fb_mohm"

ac lin 1 1meg 1meg
let c_unit1_ff = imag(-i(vc))/(2*pi*1e6)*1e15
echo "c_unit1_ff = $&c_unit1_ff"
.endc
.end
