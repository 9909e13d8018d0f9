* Binary capacitor bank, 5 bits of cap_mim_m3_1, switched at the virtual ground

.subckt bank vg out b4 b3 b2 b1 b0 vdd vss w=5.4 sw=0.5

* The MIM bottom plate of every unit sits on the OTA output. An off unit has its top plate
* shorted to the output too, so it loads the OTA with its parasitics only.

* bit 0
XC0_0 t0 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
* low-threshold switches, because the 0.9 V virtual ground leaves 0.9 V of gate drive
XMON0 vg b0 t0 vss sky130_fd_pr__nfet_01v8_lvt W={sw} L=0.35 ad={0.29*sw} as={0.29*sw} pd={2*sw+0.58} ps={2*sw+0.58}
XMOP0 vg n0 t0 vdd sky130_fd_pr__pfet_01v8_lvt W={2*sw} L=0.35 ad={0.58*sw} as={0.58*sw} pd={4*sw+0.58} ps={4*sw+0.58}
XMFN0 out n0 t0 vss sky130_fd_pr__nfet_01v8_lvt W={sw} L=0.35 ad={0.29*sw} as={0.29*sw} pd={2*sw+0.58} ps={2*sw+0.58}
XMFP0 out b0 t0 vdd sky130_fd_pr__pfet_01v8_lvt W={2*sw} L=0.35 ad={0.58*sw} as={0.58*sw} pd={4*sw+0.58} ps={4*sw+0.58}
XMIN0 n0 b0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP0 n0 b0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit 1
XC1_0 t1 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC1_1 t1 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XMON1 vg b1 t1 vss sky130_fd_pr__nfet_01v8_lvt W={2*sw} L=0.35 ad={0.58*sw} as={0.58*sw} pd={4*sw+0.58} ps={4*sw+0.58}
XMOP1 vg n1 t1 vdd sky130_fd_pr__pfet_01v8_lvt W={4*sw} L=0.35 ad={1.16*sw} as={1.16*sw} pd={8*sw+0.58} ps={8*sw+0.58}
XMFN1 out n1 t1 vss sky130_fd_pr__nfet_01v8_lvt W={2*sw} L=0.35 ad={0.58*sw} as={0.58*sw} pd={4*sw+0.58} ps={4*sw+0.58}
XMFP1 out b1 t1 vdd sky130_fd_pr__pfet_01v8_lvt W={4*sw} L=0.35 ad={1.16*sw} as={1.16*sw} pd={8*sw+0.58} ps={8*sw+0.58}
XMIN1 n1 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP1 n1 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit 2
XC2_0 t2 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC2_1 t2 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC2_2 t2 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC2_3 t2 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XMON2 vg b2 t2 vss sky130_fd_pr__nfet_01v8_lvt W={4*sw} L=0.35 ad={1.16*sw} as={1.16*sw} pd={8*sw+0.58} ps={8*sw+0.58}
XMOP2 vg n2 t2 vdd sky130_fd_pr__pfet_01v8_lvt W={8*sw} L=0.35 ad={2.32*sw} as={2.32*sw} pd={16*sw+0.58} ps={16*sw+0.58}
XMFN2 out n2 t2 vss sky130_fd_pr__nfet_01v8_lvt W={4*sw} L=0.35 ad={1.16*sw} as={1.16*sw} pd={8*sw+0.58} ps={8*sw+0.58}
XMFP2 out b2 t2 vdd sky130_fd_pr__pfet_01v8_lvt W={8*sw} L=0.35 ad={2.32*sw} as={2.32*sw} pd={16*sw+0.58} ps={16*sw+0.58}
XMIN2 n2 b2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP2 n2 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit 3
XC3_0 t3 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC3_1 t3 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC3_2 t3 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC3_3 t3 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC3_4 t3 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC3_5 t3 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC3_6 t3 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC3_7 t3 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XMON3 vg b3 t3 vss sky130_fd_pr__nfet_01v8_lvt W={8*sw} L=0.35 ad={2.32*sw} as={2.32*sw} pd={16*sw+0.58} ps={16*sw+0.58}
XMOP3 vg n3 t3 vdd sky130_fd_pr__pfet_01v8_lvt W={16*sw} L=0.35 ad={4.64*sw} as={4.64*sw} pd={32*sw+0.58} ps={32*sw+0.58}
XMFN3 out n3 t3 vss sky130_fd_pr__nfet_01v8_lvt W={8*sw} L=0.35 ad={2.32*sw} as={2.32*sw} pd={16*sw+0.58} ps={16*sw+0.58}
XMFP3 out b3 t3 vdd sky130_fd_pr__pfet_01v8_lvt W={16*sw} L=0.35 ad={4.64*sw} as={4.64*sw} pd={32*sw+0.58} ps={32*sw+0.58}
XMIN3 n3 b3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP3 n3 b3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit 4
XC4_0 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_1 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_2 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_3 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_4 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_5 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_6 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_7 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_8 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_9 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_10 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_11 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_12 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_13 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_14 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XC4_15 t4 out sky130_fd_pr__cap_mim_m3_1 w={w} l={w}
XMON4 vg b4 t4 vss sky130_fd_pr__nfet_01v8_lvt W={16*sw} L=0.35 ad={4.64*sw} as={4.64*sw} pd={32*sw+0.58} ps={32*sw+0.58}
XMOP4 vg n4 t4 vdd sky130_fd_pr__pfet_01v8_lvt W={32*sw} L=0.35 ad={9.28*sw} as={9.28*sw} pd={64*sw+0.58} ps={64*sw+0.58}
XMFN4 out n4 t4 vss sky130_fd_pr__nfet_01v8_lvt W={16*sw} L=0.35 ad={4.64*sw} as={4.64*sw} pd={32*sw+0.58} ps={32*sw+0.58}
XMFP4 out b4 t4 vdd sky130_fd_pr__pfet_01v8_lvt W={32*sw} L=0.35 ad={9.28*sw} as={9.28*sw} pd={64*sw+0.58} ps={64*sw+0.58}
XMIN4 n4 b4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP4 n4 b4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* The wiring inside the bank is its user's: estimated beside an undrawn bank, extracted from a drawn one.

.ends bank
