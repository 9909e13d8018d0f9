* Calibration code of the model's die: cal_sar against the replica, after the loop's cells

.include $ROOT/benches/model/cells.inc

.option klu

* supply, references, clock and reset as in the whole-circuit fixture
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.1
vrefp vrefp_s 0 1.4
vrefn vrefn_s 0 0.4
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 7.7125n 15.625n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 54.6n 0 54.7n {vdd})
rrst rst_s rst_n 50

* loop held still
* The loop's cells and the retiming block are here for the die alone, because the whole circuit
* instantiates the replica after them. Comparators and DACs sit at fixed levels, and the bank
* code and reset come from the replica as in the whole circuit.
vin in_s 0 0.9
rinp in_s inp 50
rinn in_s inn 50
vhigh high 0 {vdd}
vlow low 0 0
xcells vdd vrefp vrefn vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm low
+ c1 c2 c3 c4 c5 c6 c7 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+ low low low low high high high high high high high low low low dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ low low low low high high high high high high high low low low ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7
+ inp inn x1p x1n yp yn b4 b3 b2 b1 b0 rst model_cells
xretime low c1 c2 c3 c4 c5 c6 c7 cb1 cb2 cb3 cb4 cb5 cb6 cb7 q1 q2 q3 q4 q5 q6 q7
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 out1 out2 out3 out4 out5 out6 out7 ckc vdd 0 retime

* replica on the loop's own bias
* The bias sits inside model_cells, and its vbn is reached by the name ngspice gives it there.
xrep clk cal_clk rst_n rep_reset rep_charge rep_strobe code4 code3 code2 code1 code0 int_reset comp
+ b4 b3 b2 b1 b0 rst vrefp vrefn xcells.vbn vdd 0 replica
.include $ROOT/benches/cal_logic.inc

.control
set num_threads=1
save v(vdd) v(cal_done) v(b4) v(b3) v(b2) v(b1) v(b0) v(xcells.vbn)
tran 1n 580n

let half = 0.5*v(vdd)[0]
let done_at = 1
meas tran done_at when v(cal_done)=$&half rise=1
if done_at > 570e-9
  echo "error: calibration not done"
  quit 1
end
meas tran bit4 find v(b4) at=575n
meas tran bit3 find v(b3) at=575n
meas tran bit2 find v(b2) at=575n
meas tran bit1 find v(b1) at=575n
meas tran bit0 find v(b0) at=575n
let high = v(vdd)[0]
let cal_code = 16*floor(bit4/high+0.5) + 8*floor(bit3/high+0.5) + 4*floor(bit2/high+0.5) + 2*floor(bit1/high+0.5) + floor(bit0/high+0.5)
let done_ns = done_at*1e9
echo "cal_done_ns = $&done_ns"
echo "cal_code = $&cal_code"
.endc
.end
