* retime: up/down skew of the differential DAC1 edge, comparators to rc1 and rc2

.include $ROOT/benches/model/cells.inc

* KLU runs this deck about 1.5 times faster than the default solver; the edges agree within 1 fs.
.option klu

* supply and references as in the whole-circuit fixture
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.1
vrefp vrefp_s 0 1.4
vrefn vrefn_s 0 0.4
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10

* clock, 64 MHz, 100 ps edges through 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 8.0n 100p 100p 7.7125n 15.625n)
rclk clk_s clk 50

* comparator inputs
* Each comparator gets its own pair, 10 mV a side around its thresholds, whose sign flips 0.5 ns
* after every falling clock edge. Odd bits are positive on clock edges 1, 3 and 5 and even bits on 2, 4
* and 6, so every bit switches each clock while the DAC code only moves between 3 and 4.
vinp1 sp1 0 pulse(0.6850 0.6650 16.3125n 200p 200p 15.425n 31.25n)
rinp1 sp1 inp1 500
vinn1 sn1 0 pulse(1.1150 1.1350 16.3125n 200p 200p 15.425n 31.25n)
rinn1 sn1 inn1 500
vinp2 sp2 0 pulse(0.7400 0.7600 16.3125n 200p 200p 15.425n 31.25n)
rinp2 sp2 inp2 500
vinn2 sn2 0 pulse(1.0600 1.0400 16.3125n 200p 200p 15.425n 31.25n)
rinn2 sn2 inn2 500
vinp3 sp3 0 pulse(0.8350 0.8150 16.3125n 200p 200p 15.425n 31.25n)
rinp3 sp3 inp3 500
vinn3 sn3 0 pulse(0.9650 0.9850 16.3125n 200p 200p 15.425n 31.25n)
rinn3 sn3 inn3 500
vinp4 sp4 0 pulse(0.8900 0.9100 16.3125n 200p 200p 15.425n 31.25n)
rinp4 sp4 inp4 500
vinn4 sn4 0 pulse(0.9100 0.8900 16.3125n 200p 200p 15.425n 31.25n)
rinn4 sn4 inn4 500
vinp5 sp5 0 pulse(0.9850 0.9650 16.3125n 200p 200p 15.425n 31.25n)
rinp5 sp5 inp5 500
vinn5 sn5 0 pulse(0.8150 0.8350 16.3125n 200p 200p 15.425n 31.25n)
rinn5 sn5 inn5 500
vinp6 sp6 0 pulse(1.0400 1.0600 16.3125n 200p 200p 15.425n 31.25n)
rinp6 sp6 inp6 500
vinn6 sn6 0 pulse(0.7600 0.7400 16.3125n 200p 200p 15.425n 31.25n)
rinn6 sn6 inn6 500
vinp7 sp7 0 pulse(1.1350 1.1150 16.3125n 200p 200p 15.425n 31.25n)
rinp7 sp7 inp7 500
vinn7 sn7 0 pulse(0.6650 0.6850 16.3125n 200p 200p 15.425n 31.25n)
rinn7 sn7 inn7 500

* integrators as in the whole circuit, input held at 0.9 V through 50 Ohm, bank at mid code
* Reset holds both integrators for the first 24 ns, so they start from zero whatever state the
* flops took at the operating point.
vin in_s 0 0.9
rinp in_s inp 50
rinn in_s inn 50
vhigh high_s 0 {vdd}
rhigh high_s high 1k
vlow low_s 0 0
rlow low_s low 1k
vrst rst_s 0 pwl(0 {vdd} 24n {vdd} 24.2n 0)
rrst rst_s rst 1k
* every cell of the loop, then the retiming block, which clocks the comparators and drives both DACs
xcells vdd vrefp vrefn vcm
+ inp1 inp2 inp3 inp4 inp5 inp6 inp7 inn1 inn2 inn3 inn4 inn5 inn6 inn7 ckc
+ c1 c2 c3 c4 c5 c6 c7 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+ q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ q1 q2 q3 q4 q5 q6 q7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7
+ inp inn x1p x1n yp yn high low low low low rst model_cells
xretime clk c1 c2 c3 c4 c5 c6 c7 cb1 cb2 cb3 cb4 cb5 cb6 cb7 q1 q2 q3 q4 q5 q6 q7
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 dout1 dout2 dout3 dout4 dout5 dout6 dout7 ckc vdd 0 retime

.control
set num_threads=1
save v(clk) v(vdd) v(dp1) v(dn1) v(dp2) v(dn2) v(dp3) v(dn3) v(dp4) v(dn4) v(dp5) v(dn5) v(dp6) v(dn6) v(dp7) v(dn7)
* The 20 ps step limit sets the time points (3,996). At tt it puts every edge 1.3 ps later than a
* 10 ps limit does, at half the cost, and moves each bit's skew by less than 0.01 ps.
tran 10p 78n 0 20p

let half = 0.5*v(vdd)[0]
let failed = 0

* falling clock edges at the clock pin
let fall3 = -1
let fall4 = -1
meas tran fall3 when v(clk)=$&half fall=3
meas tran fall4 when v(clk)=$&half fall=4
if fall3 < 0 or fall4 < 0
  echo "error: clock edges not found"
  let failed = 1
end

* charge-equivalent edge of dp - dn after each falling edge
* The units are linear, so the time at which an ideal step of dp - dn would carry the same charge
* is also the edge of the current that reaches the summing nodes, less a delay common to both directions.
let worst = 0

* bit 1
let diff1 = v(dp1) - v(dn1)
let from1_3 = fall3 - 1n
let to1_3 = fall3 + 10n
let pre1_3 = fall3 - 2n
let post1_3 = fall3 + 9n
let v0_1_3 = 1e99
let v1_1_3 = 1e99
let q1_3 = 1e99
meas tran v0_1_3 avg diff1 from=$&pre1_3 to=$&from1_3
meas tran v1_1_3 avg diff1 from=$&post1_3 to=$&to1_3
meas tran q1_3 integ diff1 from=$&from1_3 to=$&to1_3
let from1_4 = fall4 - 1n
let to1_4 = fall4 + 10n
let pre1_4 = fall4 - 2n
let post1_4 = fall4 + 9n
let v0_1_4 = 1e99
let v1_1_4 = 1e99
let q1_4 = 1e99
meas tran v0_1_4 avg diff1 from=$&pre1_4 to=$&from1_4
meas tran v1_1_4 avg diff1 from=$&post1_4 to=$&to1_4
meas tran q1_4 integ diff1 from=$&from1_4 to=$&to1_4
if abs(v0_1_3) > 1e90 or abs(v1_1_3) > 1e90 or abs(q1_3) > 1e90 or abs(v0_1_4) > 1e90 or abs(v1_1_4) > 1e90 or abs(q1_4) > 1e90
  echo "error: bit 1 edge not measured"
  let failed = 1
else
  if abs(v1_1_3 - v0_1_3) < 1.5 or abs(v1_1_4 - v0_1_4) < 1.5 or (v1_1_3 - v0_1_3)*(v1_1_4 - v0_1_4) > 0
    echo "error: bit 1 did not switch up and down"
    let failed = 1
  else
    let edge1_3 = (to1_3 - fall3 - (q1_3 - v0_1_3*(to1_3 - from1_3))/(v1_1_3 - v0_1_3))*1e12
    let edge1_4 = (to1_4 - fall4 - (q1_4 - v0_1_4*(to1_4 - from1_4))/(v1_1_4 - v0_1_4))*1e12
    let up1 = edge1_3
    let down1 = edge1_4
    let skew1 = down1 - up1
    echo "info: bit 1 up $&up1 ps, down $&down1 ps after the falling edge"
    if abs(skew1) > worst
      let worst = abs(skew1)
    end
  end
end

* bit 2
let diff2 = v(dp2) - v(dn2)
let from2_3 = fall3 - 1n
let to2_3 = fall3 + 10n
let pre2_3 = fall3 - 2n
let post2_3 = fall3 + 9n
let v0_2_3 = 1e99
let v1_2_3 = 1e99
let q2_3 = 1e99
meas tran v0_2_3 avg diff2 from=$&pre2_3 to=$&from2_3
meas tran v1_2_3 avg diff2 from=$&post2_3 to=$&to2_3
meas tran q2_3 integ diff2 from=$&from2_3 to=$&to2_3
let from2_4 = fall4 - 1n
let to2_4 = fall4 + 10n
let pre2_4 = fall4 - 2n
let post2_4 = fall4 + 9n
let v0_2_4 = 1e99
let v1_2_4 = 1e99
let q2_4 = 1e99
meas tran v0_2_4 avg diff2 from=$&pre2_4 to=$&from2_4
meas tran v1_2_4 avg diff2 from=$&post2_4 to=$&to2_4
meas tran q2_4 integ diff2 from=$&from2_4 to=$&to2_4
if abs(v0_2_3) > 1e90 or abs(v1_2_3) > 1e90 or abs(q2_3) > 1e90 or abs(v0_2_4) > 1e90 or abs(v1_2_4) > 1e90 or abs(q2_4) > 1e90
  echo "error: bit 2 edge not measured"
  let failed = 1
else
  if abs(v1_2_3 - v0_2_3) < 1.5 or abs(v1_2_4 - v0_2_4) < 1.5 or (v1_2_3 - v0_2_3)*(v1_2_4 - v0_2_4) > 0
    echo "error: bit 2 did not switch up and down"
    let failed = 1
  else
    let edge2_3 = (to2_3 - fall3 - (q2_3 - v0_2_3*(to2_3 - from2_3))/(v1_2_3 - v0_2_3))*1e12
    let edge2_4 = (to2_4 - fall4 - (q2_4 - v0_2_4*(to2_4 - from2_4))/(v1_2_4 - v0_2_4))*1e12
    let up2 = edge2_4
    let down2 = edge2_3
    let skew2 = down2 - up2
    echo "info: bit 2 up $&up2 ps, down $&down2 ps after the falling edge"
    if abs(skew2) > worst
      let worst = abs(skew2)
    end
  end
end

* bit 3
let diff3 = v(dp3) - v(dn3)
let from3_3 = fall3 - 1n
let to3_3 = fall3 + 10n
let pre3_3 = fall3 - 2n
let post3_3 = fall3 + 9n
let v0_3_3 = 1e99
let v1_3_3 = 1e99
let q3_3 = 1e99
meas tran v0_3_3 avg diff3 from=$&pre3_3 to=$&from3_3
meas tran v1_3_3 avg diff3 from=$&post3_3 to=$&to3_3
meas tran q3_3 integ diff3 from=$&from3_3 to=$&to3_3
let from3_4 = fall4 - 1n
let to3_4 = fall4 + 10n
let pre3_4 = fall4 - 2n
let post3_4 = fall4 + 9n
let v0_3_4 = 1e99
let v1_3_4 = 1e99
let q3_4 = 1e99
meas tran v0_3_4 avg diff3 from=$&pre3_4 to=$&from3_4
meas tran v1_3_4 avg diff3 from=$&post3_4 to=$&to3_4
meas tran q3_4 integ diff3 from=$&from3_4 to=$&to3_4
if abs(v0_3_3) > 1e90 or abs(v1_3_3) > 1e90 or abs(q3_3) > 1e90 or abs(v0_3_4) > 1e90 or abs(v1_3_4) > 1e90 or abs(q3_4) > 1e90
  echo "error: bit 3 edge not measured"
  let failed = 1
else
  if abs(v1_3_3 - v0_3_3) < 1.5 or abs(v1_3_4 - v0_3_4) < 1.5 or (v1_3_3 - v0_3_3)*(v1_3_4 - v0_3_4) > 0
    echo "error: bit 3 did not switch up and down"
    let failed = 1
  else
    let edge3_3 = (to3_3 - fall3 - (q3_3 - v0_3_3*(to3_3 - from3_3))/(v1_3_3 - v0_3_3))*1e12
    let edge3_4 = (to3_4 - fall4 - (q3_4 - v0_3_4*(to3_4 - from3_4))/(v1_3_4 - v0_3_4))*1e12
    let up3 = edge3_3
    let down3 = edge3_4
    let skew3 = down3 - up3
    echo "info: bit 3 up $&up3 ps, down $&down3 ps after the falling edge"
    if abs(skew3) > worst
      let worst = abs(skew3)
    end
  end
end

* bit 4
let diff4 = v(dp4) - v(dn4)
let from4_3 = fall3 - 1n
let to4_3 = fall3 + 10n
let pre4_3 = fall3 - 2n
let post4_3 = fall3 + 9n
let v0_4_3 = 1e99
let v1_4_3 = 1e99
let q4_3 = 1e99
meas tran v0_4_3 avg diff4 from=$&pre4_3 to=$&from4_3
meas tran v1_4_3 avg diff4 from=$&post4_3 to=$&to4_3
meas tran q4_3 integ diff4 from=$&from4_3 to=$&to4_3
let from4_4 = fall4 - 1n
let to4_4 = fall4 + 10n
let pre4_4 = fall4 - 2n
let post4_4 = fall4 + 9n
let v0_4_4 = 1e99
let v1_4_4 = 1e99
let q4_4 = 1e99
meas tran v0_4_4 avg diff4 from=$&pre4_4 to=$&from4_4
meas tran v1_4_4 avg diff4 from=$&post4_4 to=$&to4_4
meas tran q4_4 integ diff4 from=$&from4_4 to=$&to4_4
if abs(v0_4_3) > 1e90 or abs(v1_4_3) > 1e90 or abs(q4_3) > 1e90 or abs(v0_4_4) > 1e90 or abs(v1_4_4) > 1e90 or abs(q4_4) > 1e90
  echo "error: bit 4 edge not measured"
  let failed = 1
else
  if abs(v1_4_3 - v0_4_3) < 1.5 or abs(v1_4_4 - v0_4_4) < 1.5 or (v1_4_3 - v0_4_3)*(v1_4_4 - v0_4_4) > 0
    echo "error: bit 4 did not switch up and down"
    let failed = 1
  else
    let edge4_3 = (to4_3 - fall3 - (q4_3 - v0_4_3*(to4_3 - from4_3))/(v1_4_3 - v0_4_3))*1e12
    let edge4_4 = (to4_4 - fall4 - (q4_4 - v0_4_4*(to4_4 - from4_4))/(v1_4_4 - v0_4_4))*1e12
    let up4 = edge4_4
    let down4 = edge4_3
    let skew4 = down4 - up4
    echo "info: bit 4 up $&up4 ps, down $&down4 ps after the falling edge"
    if abs(skew4) > worst
      let worst = abs(skew4)
    end
  end
end

* bit 5
let diff5 = v(dp5) - v(dn5)
let from5_3 = fall3 - 1n
let to5_3 = fall3 + 10n
let pre5_3 = fall3 - 2n
let post5_3 = fall3 + 9n
let v0_5_3 = 1e99
let v1_5_3 = 1e99
let q5_3 = 1e99
meas tran v0_5_3 avg diff5 from=$&pre5_3 to=$&from5_3
meas tran v1_5_3 avg diff5 from=$&post5_3 to=$&to5_3
meas tran q5_3 integ diff5 from=$&from5_3 to=$&to5_3
let from5_4 = fall4 - 1n
let to5_4 = fall4 + 10n
let pre5_4 = fall4 - 2n
let post5_4 = fall4 + 9n
let v0_5_4 = 1e99
let v1_5_4 = 1e99
let q5_4 = 1e99
meas tran v0_5_4 avg diff5 from=$&pre5_4 to=$&from5_4
meas tran v1_5_4 avg diff5 from=$&post5_4 to=$&to5_4
meas tran q5_4 integ diff5 from=$&from5_4 to=$&to5_4
if abs(v0_5_3) > 1e90 or abs(v1_5_3) > 1e90 or abs(q5_3) > 1e90 or abs(v0_5_4) > 1e90 or abs(v1_5_4) > 1e90 or abs(q5_4) > 1e90
  echo "error: bit 5 edge not measured"
  let failed = 1
else
  if abs(v1_5_3 - v0_5_3) < 1.5 or abs(v1_5_4 - v0_5_4) < 1.5 or (v1_5_3 - v0_5_3)*(v1_5_4 - v0_5_4) > 0
    echo "error: bit 5 did not switch up and down"
    let failed = 1
  else
    let edge5_3 = (to5_3 - fall3 - (q5_3 - v0_5_3*(to5_3 - from5_3))/(v1_5_3 - v0_5_3))*1e12
    let edge5_4 = (to5_4 - fall4 - (q5_4 - v0_5_4*(to5_4 - from5_4))/(v1_5_4 - v0_5_4))*1e12
    let up5 = edge5_3
    let down5 = edge5_4
    let skew5 = down5 - up5
    echo "info: bit 5 up $&up5 ps, down $&down5 ps after the falling edge"
    if abs(skew5) > worst
      let worst = abs(skew5)
    end
  end
end

* bit 6
let diff6 = v(dp6) - v(dn6)
let from6_3 = fall3 - 1n
let to6_3 = fall3 + 10n
let pre6_3 = fall3 - 2n
let post6_3 = fall3 + 9n
let v0_6_3 = 1e99
let v1_6_3 = 1e99
let q6_3 = 1e99
meas tran v0_6_3 avg diff6 from=$&pre6_3 to=$&from6_3
meas tran v1_6_3 avg diff6 from=$&post6_3 to=$&to6_3
meas tran q6_3 integ diff6 from=$&from6_3 to=$&to6_3
let from6_4 = fall4 - 1n
let to6_4 = fall4 + 10n
let pre6_4 = fall4 - 2n
let post6_4 = fall4 + 9n
let v0_6_4 = 1e99
let v1_6_4 = 1e99
let q6_4 = 1e99
meas tran v0_6_4 avg diff6 from=$&pre6_4 to=$&from6_4
meas tran v1_6_4 avg diff6 from=$&post6_4 to=$&to6_4
meas tran q6_4 integ diff6 from=$&from6_4 to=$&to6_4
if abs(v0_6_3) > 1e90 or abs(v1_6_3) > 1e90 or abs(q6_3) > 1e90 or abs(v0_6_4) > 1e90 or abs(v1_6_4) > 1e90 or abs(q6_4) > 1e90
  echo "error: bit 6 edge not measured"
  let failed = 1
else
  if abs(v1_6_3 - v0_6_3) < 1.5 or abs(v1_6_4 - v0_6_4) < 1.5 or (v1_6_3 - v0_6_3)*(v1_6_4 - v0_6_4) > 0
    echo "error: bit 6 did not switch up and down"
    let failed = 1
  else
    let edge6_3 = (to6_3 - fall3 - (q6_3 - v0_6_3*(to6_3 - from6_3))/(v1_6_3 - v0_6_3))*1e12
    let edge6_4 = (to6_4 - fall4 - (q6_4 - v0_6_4*(to6_4 - from6_4))/(v1_6_4 - v0_6_4))*1e12
    let up6 = edge6_4
    let down6 = edge6_3
    let skew6 = down6 - up6
    echo "info: bit 6 up $&up6 ps, down $&down6 ps after the falling edge"
    if abs(skew6) > worst
      let worst = abs(skew6)
    end
  end
end

* bit 7
let diff7 = v(dp7) - v(dn7)
let from7_3 = fall3 - 1n
let to7_3 = fall3 + 10n
let pre7_3 = fall3 - 2n
let post7_3 = fall3 + 9n
let v0_7_3 = 1e99
let v1_7_3 = 1e99
let q7_3 = 1e99
meas tran v0_7_3 avg diff7 from=$&pre7_3 to=$&from7_3
meas tran v1_7_3 avg diff7 from=$&post7_3 to=$&to7_3
meas tran q7_3 integ diff7 from=$&from7_3 to=$&to7_3
let from7_4 = fall4 - 1n
let to7_4 = fall4 + 10n
let pre7_4 = fall4 - 2n
let post7_4 = fall4 + 9n
let v0_7_4 = 1e99
let v1_7_4 = 1e99
let q7_4 = 1e99
meas tran v0_7_4 avg diff7 from=$&pre7_4 to=$&from7_4
meas tran v1_7_4 avg diff7 from=$&post7_4 to=$&to7_4
meas tran q7_4 integ diff7 from=$&from7_4 to=$&to7_4
if abs(v0_7_3) > 1e90 or abs(v1_7_3) > 1e90 or abs(q7_3) > 1e90 or abs(v0_7_4) > 1e90 or abs(v1_7_4) > 1e90 or abs(q7_4) > 1e90
  echo "error: bit 7 edge not measured"
  let failed = 1
else
  if abs(v1_7_3 - v0_7_3) < 1.5 or abs(v1_7_4 - v0_7_4) < 1.5 or (v1_7_3 - v0_7_3)*(v1_7_4 - v0_7_4) > 0
    echo "error: bit 7 did not switch up and down"
    let failed = 1
  else
    let edge7_3 = (to7_3 - fall3 - (q7_3 - v0_7_3*(to7_3 - from7_3))/(v1_7_3 - v0_7_3))*1e12
    let edge7_4 = (to7_4 - fall4 - (q7_4 - v0_7_4*(to7_4 - from7_4))/(v1_7_4 - v0_7_4))*1e12
    let up7 = edge7_3
    let down7 = edge7_4
    let skew7 = down7 - up7
    echo "info: bit 7 up $&up7 ps, down $&down7 ps after the falling edge"
    if abs(skew7) > worst
      let worst = abs(skew7)
    end
  end
end

* report
if failed = 0
  echo "edge_skew_ps = $&worst"
else
  echo "error: a measurement failed, so no edge_skew_ps is printed"
end
.endc
.end
