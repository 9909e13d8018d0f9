* comp: quantizer row, clock to decision at 5 mV overdrive

* supplies, one source a block so each current can be read
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddr vddr 0 {vdd}
vrefp refp 0 1.4
rrefp refp vrefp 1
vrefn refn 0 0.4
rrefn refn vrefn 1

* clock, 64 MHz, 100 ps edges through 50 Ohm
vclk clksrc 0 pulse(0 {vdd} 20.0n 100p 100p 7.7125n 15.625n)
rclk clksrc clk 50

* bias and ladder
.include $ROOT/circuits/quantizer_wires.spice

xbias vbn vbp vdd 0 bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vcm 0 ladder

* inputs
* Every comparator has its own input pair at +2.5 or -2.5 mV a side around its thresholds (5 mV differential).
* The sign flips 0.5 ns after every falling clock edge and is positive on clock edges 1, 3 and 5.
* The 500 Ohm sources stand in for the OTA2 outputs.
vinp1 sp1 0 pulse(0.6775 0.6725 28.3125n 200p 200p 15.425n 31.25n)
rinp1 sp1 inp1 500
vinn1 sn1 0 pulse(1.1225 1.1275 28.3125n 200p 200p 15.425n 31.25n)
rinn1 sn1 inn1 500
vinp2 sp2 0 pulse(0.7525 0.7475 28.3125n 200p 200p 15.425n 31.25n)
rinp2 sp2 inp2 500
vinn2 sn2 0 pulse(1.0475 1.0525 28.3125n 200p 200p 15.425n 31.25n)
rinn2 sn2 inn2 500
vinp3 sp3 0 pulse(0.8275 0.8225 28.3125n 200p 200p 15.425n 31.25n)
rinp3 sp3 inp3 500
vinn3 sn3 0 pulse(0.9725 0.9775 28.3125n 200p 200p 15.425n 31.25n)
rinn3 sn3 inn3 500
vinp4 sp4 0 pulse(0.9025 0.8975 28.3125n 200p 200p 15.425n 31.25n)
rinp4 sp4 inp4 500
vinn4 sn4 0 pulse(0.8975 0.9025 28.3125n 200p 200p 15.425n 31.25n)
rinn4 sn4 inn4 500
vinp5 sp5 0 pulse(0.9775 0.9725 28.3125n 200p 200p 15.425n 31.25n)
rinp5 sp5 inp5 500
vinn5 sn5 0 pulse(0.8225 0.8275 28.3125n 200p 200p 15.425n 31.25n)
rinn5 sn5 inn5 500
vinp6 sp6 0 pulse(1.0525 1.0475 28.3125n 200p 200p 15.425n 31.25n)
rinp6 sp6 inp6 500
vinn6 sn6 0 pulse(0.7475 0.7525 28.3125n 200p 200p 15.425n 31.25n)
rinn6 sn6 inn6 500
vinp7 sp7 0 pulse(1.1275 1.1225 28.3125n 200p 200p 15.425n 31.25n)
rinp7 sp7 inp7 500
vinn7 sn7 0 pulse(0.6725 0.6775 28.3125n 200p 200p 15.425n 31.25n)
rinn7 sn7 inn7 500

* comparators
xcomp1 inp1 inn1 t1 t7 ckc cq1 cqb1 vbn vddc 0 comparator
xcomp2 inp2 inn2 t2 t6 ckc cq2 cqb2 vbn vddc 0 comparator
xcomp3 inp3 inn3 t3 t5 ckc cq3 cqb3 vbn vddc 0 comparator
xcomp4 inp4 inn4 t4 t4 ckc cq4 cqb4 vbn vddc 0 comparator
xcomp5 inp5 inn5 t5 t3 ckc cq5 cqb5 vbn vddc 0 comparator
xcomp6 inp6 inn6 t6 t2 ckc cq6 cqb6 vbn vddc 0 comparator
xcomp7 inp7 inn7 t7 t1 ckc cq7 cqb7 vbn vddc 0 comparator
* Each comparator has inputs of its own here, so the input wires hang on comparator 4's.
xqwires inp4 inn4 t1 t2 t3 t4 t5 t6 t7 ckc vbn 0 quantizer_wires

* retiming
xretime clk cq1 cq2 cq3 cq4 cq5 cq6 cq7 cqb1 cqb2 cqb3 cqb4 cqb5 cqb6 cqb7 q1 q2 q3 q4 q5 q6 q7
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 out1 out2 out3 out4 out5 out6 out7 ckc vddr 0 retime

* DAC1 and DAC2 drivers, each output into a 70 kOhm unit of four segments
* The units of one side meet at a summing node held at 0.9 V through a small poly resistor.
xdac1 q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 dp1_1 dp2_1 dp3_1 dp4_1 dp5_1 dp6_1 dp7_1 dn1_1 dn2_1 dn3_1 dn4_1 dn5_1 dn6_1 dn7_1 vrefp vrefn vdd 0 dac_drv
xdac2 q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 dp1_2 dp2_2 dp3_2 dp4_2 dp5_2 dp6_2 dp7_2 dn1_2 dn2_2 dn3_2 dn4_2 dn5_2 dn6_2 dn7_2 vrefp vrefn vdd 0 dac_drv
vsum sum 0 0.9
xrsp1 sump_1 sum 0 sky130_fd_pr__res_high_po w=5.73 l=2
xrsn1 sumn_1 sum 0 sky130_fd_pr__res_high_po w=5.73 l=2
xrsp2 sump_2 sum 0 sky130_fd_pr__res_high_po w=5.73 l=2
xrsn2 sumn_2 sum 0 sky130_fd_pr__res_high_po w=5.73 l=2
xrup1_1_0 dp1_1 up1_1_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup1_1_1 up1_1_0 up1_1_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup1_1_2 up1_1_1 up1_1_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup1_1_3 up1_1_2 sump_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun1_1_0 dn1_1 un1_1_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun1_1_1 un1_1_0 un1_1_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun1_1_2 un1_1_1 un1_1_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun1_1_3 un1_1_2 sumn_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup2_1_0 dp2_1 up2_1_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup2_1_1 up2_1_0 up2_1_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup2_1_2 up2_1_1 up2_1_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup2_1_3 up2_1_2 sump_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun2_1_0 dn2_1 un2_1_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun2_1_1 un2_1_0 un2_1_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun2_1_2 un2_1_1 un2_1_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun2_1_3 un2_1_2 sumn_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup3_1_0 dp3_1 up3_1_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup3_1_1 up3_1_0 up3_1_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup3_1_2 up3_1_1 up3_1_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup3_1_3 up3_1_2 sump_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun3_1_0 dn3_1 un3_1_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun3_1_1 un3_1_0 un3_1_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun3_1_2 un3_1_1 un3_1_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun3_1_3 un3_1_2 sumn_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup4_1_0 dp4_1 up4_1_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup4_1_1 up4_1_0 up4_1_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup4_1_2 up4_1_1 up4_1_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup4_1_3 up4_1_2 sump_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun4_1_0 dn4_1 un4_1_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun4_1_1 un4_1_0 un4_1_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun4_1_2 un4_1_1 un4_1_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun4_1_3 un4_1_2 sumn_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup5_1_0 dp5_1 up5_1_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup5_1_1 up5_1_0 up5_1_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup5_1_2 up5_1_1 up5_1_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup5_1_3 up5_1_2 sump_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun5_1_0 dn5_1 un5_1_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun5_1_1 un5_1_0 un5_1_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun5_1_2 un5_1_1 un5_1_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun5_1_3 un5_1_2 sumn_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup6_1_0 dp6_1 up6_1_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup6_1_1 up6_1_0 up6_1_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup6_1_2 up6_1_1 up6_1_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup6_1_3 up6_1_2 sump_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun6_1_0 dn6_1 un6_1_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun6_1_1 un6_1_0 un6_1_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun6_1_2 un6_1_1 un6_1_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun6_1_3 un6_1_2 sumn_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup7_1_0 dp7_1 up7_1_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup7_1_1 up7_1_0 up7_1_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup7_1_2 up7_1_1 up7_1_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup7_1_3 up7_1_2 sump_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun7_1_0 dn7_1 un7_1_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun7_1_1 un7_1_0 un7_1_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun7_1_2 un7_1_1 un7_1_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun7_1_3 un7_1_2 sumn_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup1_2_0 dp1_2 up1_2_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup1_2_1 up1_2_0 up1_2_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup1_2_2 up1_2_1 up1_2_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup1_2_3 up1_2_2 sump_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun1_2_0 dn1_2 un1_2_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun1_2_1 un1_2_0 un1_2_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun1_2_2 un1_2_1 un1_2_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun1_2_3 un1_2_2 sumn_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup2_2_0 dp2_2 up2_2_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup2_2_1 up2_2_0 up2_2_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup2_2_2 up2_2_1 up2_2_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup2_2_3 up2_2_2 sump_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun2_2_0 dn2_2 un2_2_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun2_2_1 un2_2_0 un2_2_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun2_2_2 un2_2_1 un2_2_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun2_2_3 un2_2_2 sumn_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup3_2_0 dp3_2 up3_2_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup3_2_1 up3_2_0 up3_2_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup3_2_2 up3_2_1 up3_2_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup3_2_3 up3_2_2 sump_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun3_2_0 dn3_2 un3_2_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun3_2_1 un3_2_0 un3_2_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun3_2_2 un3_2_1 un3_2_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun3_2_3 un3_2_2 sumn_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup4_2_0 dp4_2 up4_2_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup4_2_1 up4_2_0 up4_2_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup4_2_2 up4_2_1 up4_2_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup4_2_3 up4_2_2 sump_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun4_2_0 dn4_2 un4_2_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun4_2_1 un4_2_0 un4_2_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun4_2_2 un4_2_1 un4_2_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun4_2_3 un4_2_2 sumn_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup5_2_0 dp5_2 up5_2_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup5_2_1 up5_2_0 up5_2_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup5_2_2 up5_2_1 up5_2_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup5_2_3 up5_2_2 sump_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun5_2_0 dn5_2 un5_2_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun5_2_1 un5_2_0 un5_2_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun5_2_2 un5_2_1 un5_2_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun5_2_3 un5_2_2 sumn_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup6_2_0 dp6_2 up6_2_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup6_2_1 up6_2_0 up6_2_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup6_2_2 up6_2_1 up6_2_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup6_2_3 up6_2_2 sump_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun6_2_0 dn6_2 un6_2_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun6_2_1 un6_2_0 un6_2_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun6_2_2 un6_2_1 un6_2_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun6_2_3 un6_2_2 sumn_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup7_2_0 dp7_2 up7_2_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup7_2_1 up7_2_0 up7_2_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup7_2_2 up7_2_1 up7_2_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrup7_2_3 up7_2_2 sump_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun7_2_0 dn7_2 un7_2_0 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun7_2_1 un7_2_0 un7_2_1 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun7_2_2 un7_2_1 un7_2_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15
xrun7_2_3 un7_2_2 sumn_2 0 sky130_fd_pr__res_high_po w=2.85 l=152.15

.control
set num_threads=1
save v(clk) v(vdd) v(cq1) v(cq2) v(cq3) v(cq4) v(cq5) v(cq6) v(cq7) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) i(vddc) i(vddr) i(vdd) i(vrefp)
* A 5 ps step stopped at a clock edge with 'timestep too small' here; 10 ps runs at every corner.
tran 10p 90n

let half = 0.5*v(vdd)[0]
let failed = 0

* clock edges at the clock pin
let edge3 = -1
let edge4 = -1
let edge5 = -1
let clkfall3 = -1
meas tran edge3 when v(clk)=$&half rise=3
meas tran edge4 when v(clk)=$&half rise=4
meas tran edge5 when v(clk)=$&half rise=5
meas tran clkfall3 when v(clk)=$&half fall=3
if edge3 < 0 or edge4 < 0 or edge5 < 0 or clkfall3 < 0
  echo "error: clock edges not found"
  let failed = 1
end

* decisions, rising after edge 3 (+5 mV) and falling after edge 4 (-5 mV)
let up1 = -1
let down1 = -1
meas tran up1 when v(cq1)=$&half rise=1 td=$&edge3
meas tran down1 when v(cq1)=$&half fall=1 td=$&edge4
if up1 < 0 or down1 < 0
  echo "error: comparator 1 did not decide"
  let failed = 1
end
let up2 = -1
let down2 = -1
meas tran up2 when v(cq2)=$&half rise=1 td=$&edge3
meas tran down2 when v(cq2)=$&half fall=1 td=$&edge4
if up2 < 0 or down2 < 0
  echo "error: comparator 2 did not decide"
  let failed = 1
end
let up3 = -1
let down3 = -1
meas tran up3 when v(cq3)=$&half rise=1 td=$&edge3
meas tran down3 when v(cq3)=$&half fall=1 td=$&edge4
if up3 < 0 or down3 < 0
  echo "error: comparator 3 did not decide"
  let failed = 1
end
let up4 = -1
let down4 = -1
meas tran up4 when v(cq4)=$&half rise=1 td=$&edge3
meas tran down4 when v(cq4)=$&half fall=1 td=$&edge4
if up4 < 0 or down4 < 0
  echo "error: comparator 4 did not decide"
  let failed = 1
end
let up5 = -1
let down5 = -1
meas tran up5 when v(cq5)=$&half rise=1 td=$&edge3
meas tran down5 when v(cq5)=$&half fall=1 td=$&edge4
if up5 < 0 or down5 < 0
  echo "error: comparator 5 did not decide"
  let failed = 1
end
let up6 = -1
let down6 = -1
meas tran up6 when v(cq6)=$&half rise=1 td=$&edge3
meas tran down6 when v(cq6)=$&half fall=1 td=$&edge4
if up6 < 0 or down6 < 0
  echo "error: comparator 6 did not decide"
  let failed = 1
end
let up7 = -1
let down7 = -1
meas tran up7 when v(cq7)=$&half rise=1 td=$&edge3
meas tran down7 when v(cq7)=$&half fall=1 td=$&edge4
if up7 < 0 or down7 < 0
  echo "error: comparator 7 did not decide"
  let failed = 1
end

* retimed outputs
* Each must still be low 1 ns before the falling edge and rise after it, so the flop held through clk high.
let probe = clkfall3 - 1n
let held1 = -1
let dac1 = -1
meas tran held1 find v(q1) at=$&probe
meas tran dac1 when v(q1)=$&half rise=1 td=$&clkfall3
if held1 < -0.5 or held1 > half or dac1 < 0
  echo "error: retime bit 1 did not hold or did not update"
  let failed = 1
end
let held2 = -1
let dac2 = -1
meas tran held2 find v(q2) at=$&probe
meas tran dac2 when v(q2)=$&half rise=1 td=$&clkfall3
if held2 < -0.5 or held2 > half or dac2 < 0
  echo "error: retime bit 2 did not hold or did not update"
  let failed = 1
end
let held3 = -1
let dac3 = -1
meas tran held3 find v(q3) at=$&probe
meas tran dac3 when v(q3)=$&half rise=1 td=$&clkfall3
if held3 < -0.5 or held3 > half or dac3 < 0
  echo "error: retime bit 3 did not hold or did not update"
  let failed = 1
end
let held4 = -1
let dac4 = -1
meas tran held4 find v(q4) at=$&probe
meas tran dac4 when v(q4)=$&half rise=1 td=$&clkfall3
if held4 < -0.5 or held4 > half or dac4 < 0
  echo "error: retime bit 4 did not hold or did not update"
  let failed = 1
end
let held5 = -1
let dac5 = -1
meas tran held5 find v(q5) at=$&probe
meas tran dac5 when v(q5)=$&half rise=1 td=$&clkfall3
if held5 < -0.5 or held5 > half or dac5 < 0
  echo "error: retime bit 5 did not hold or did not update"
  let failed = 1
end
let held6 = -1
let dac6 = -1
meas tran held6 find v(q6) at=$&probe
meas tran dac6 when v(q6)=$&half rise=1 td=$&clkfall3
if held6 < -0.5 or held6 > half or dac6 < 0
  echo "error: retime bit 6 did not hold or did not update"
  let failed = 1
end
let held7 = -1
let dac7 = -1
meas tran held7 find v(q7) at=$&probe
meas tran dac7 when v(q7)=$&half rise=1 td=$&clkfall3
if held7 < -0.5 or held7 > half or dac7 < 0
  echo "error: retime bit 7 did not hold or did not update"
  let failed = 1
end

* currents over two clock periods
let icomp = 0
let iretime = 0
let ibias = 0
let irefp = 0
meas tran icomp avg i(vddc) from=$&edge3 to=$&edge5
meas tran iretime avg i(vddr) from=$&edge3 to=$&edge5
meas tran ibias avg i(vdd) from=$&edge3 to=$&edge5
meas tran irefp avg i(vrefp) from=$&edge3 to=$&edge5

* tap kickback
let kick1 = 0
meas tran kick1 pp v(t1) from=$&edge3 to=$&edge5
let kick2 = 0
meas tran kick2 pp v(t2) from=$&edge3 to=$&edge5
let kick3 = 0
meas tran kick3 pp v(t3) from=$&edge3 to=$&edge5
let kick4 = 0
meas tran kick4 pp v(t4) from=$&edge3 to=$&edge5
let kick5 = 0
meas tran kick5 pp v(t5) from=$&edge3 to=$&edge5
let kick6 = 0
meas tran kick6 pp v(t6) from=$&edge3 to=$&edge5
let kick7 = 0
meas tran kick7 pp v(t7) from=$&edge3 to=$&edge5

* report
if failed = 0
  let rise1 = (up1 - edge3)*1e9
  let fall1 = (down1 - edge4)*1e9
  echo "comparator 1 at +5 mV, q rising"
  echo "delay_ns = $&rise1"
  echo "comparator 1 at -5 mV, q falling"
  echo "delay_ns = $&fall1"
  let rise2 = (up2 - edge3)*1e9
  let fall2 = (down2 - edge4)*1e9
  echo "comparator 2 at +5 mV, q rising"
  echo "delay_ns = $&rise2"
  echo "comparator 2 at -5 mV, q falling"
  echo "delay_ns = $&fall2"
  let rise3 = (up3 - edge3)*1e9
  let fall3 = (down3 - edge4)*1e9
  echo "comparator 3 at +5 mV, q rising"
  echo "delay_ns = $&rise3"
  echo "comparator 3 at -5 mV, q falling"
  echo "delay_ns = $&fall3"
  let rise4 = (up4 - edge3)*1e9
  let fall4 = (down4 - edge4)*1e9
  echo "comparator 4 at +5 mV, q rising"
  echo "delay_ns = $&rise4"
  echo "comparator 4 at -5 mV, q falling"
  echo "delay_ns = $&fall4"
  let rise5 = (up5 - edge3)*1e9
  let fall5 = (down5 - edge4)*1e9
  echo "comparator 5 at +5 mV, q rising"
  echo "delay_ns = $&rise5"
  echo "comparator 5 at -5 mV, q falling"
  echo "delay_ns = $&fall5"
  let rise6 = (up6 - edge3)*1e9
  let fall6 = (down6 - edge4)*1e9
  echo "comparator 6 at +5 mV, q rising"
  echo "delay_ns = $&rise6"
  echo "comparator 6 at -5 mV, q falling"
  echo "delay_ns = $&fall6"
  let rise7 = (up7 - edge3)*1e9
  let fall7 = (down7 - edge4)*1e9
  echo "comparator 7 at +5 mV, q rising"
  echo "delay_ns = $&rise7"
  echo "comparator 7 at -5 mV, q falling"
  echo "delay_ns = $&fall7"
else
  echo "error: a measurement failed, so no delay_ns is printed"
end

* for information
let lag1 = (dac1 - clkfall3)*1e9
let mkick1 = kick1*1e3
echo "info: bit 1 retimed $&lag1 ns after the falling edge, tap 1 kickback $&mkick1 mV pp"
let lag2 = (dac2 - clkfall3)*1e9
let mkick2 = kick2*1e3
echo "info: bit 2 retimed $&lag2 ns after the falling edge, tap 2 kickback $&mkick2 mV pp"
let lag3 = (dac3 - clkfall3)*1e9
let mkick3 = kick3*1e3
echo "info: bit 3 retimed $&lag3 ns after the falling edge, tap 3 kickback $&mkick3 mV pp"
let lag4 = (dac4 - clkfall3)*1e9
let mkick4 = kick4*1e3
echo "info: bit 4 retimed $&lag4 ns after the falling edge, tap 4 kickback $&mkick4 mV pp"
let lag5 = (dac5 - clkfall3)*1e9
let mkick5 = kick5*1e3
echo "info: bit 5 retimed $&lag5 ns after the falling edge, tap 5 kickback $&mkick5 mV pp"
let lag6 = (dac6 - clkfall3)*1e9
let mkick6 = kick6*1e3
echo "info: bit 6 retimed $&lag6 ns after the falling edge, tap 6 kickback $&mkick6 mV pp"
let lag7 = (dac7 - clkfall3)*1e9
let mkick7 = kick7*1e3
echo "info: bit 7 retimed $&lag7 ns after the falling edge, tap 7 kickback $&mkick7 mV pp"
let ucomp = -icomp*1e6
let uretime = -iretime*1e6
let ubias = -ibias*1e6
let urefp = -irefp*1e6
echo "info: supply current in uA, seven comparators $&ucomp, retime $&uretime, bias $&ubias"
echo "info: vrefp current in uA (ladder and both DAC loads) $&urefp"
.endc
.end
