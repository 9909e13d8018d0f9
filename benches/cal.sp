* RC calibration: cal_sar in Icarus against the replica, then the RC of int1 and int2 from a step

.param period=15.625n
.option klu
.param release=68.4n
.param tstep=620n

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp_src 0 1.4
rrefp vrefp_src vrefp 10
crefp vrefp 0 20p
vrefn vrefn_src 0 0.4
rrefn vrefn_src vrefn 10
crefn vrefn 0 20p
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vcm 0 ladder
xbias vbn vbp vdd 0 bias

* clock and reset
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
rclk clk_src clk 50
vrst rst_src 0 pulse(0 {vdd} {release} 200p 200p 10u 20u)
rrst rst_src rst_n 50
crst rst_n 0 5f

.include $ROOT/benches/cal_logic.inc
cdone cal_done 0 10f

* replica, retiming and code drivers
xrep clk cal_clk rst_n rep_reset rep_charge rep_strobe code4 code3 code2 code1 code0 int_reset comp b4 b3 b2 b1 b0 rst vrefp vrefn vbn vdd 0 replica

* int1 with its DAC ends, resonator inputs and R2 loads held at VCM
vinp inp_src 0 pwl(0 0.9 {tstep} 0.9 {tstep+100p} 0.95)
rinp inp_src inp 50
vinn inn_src 0 pwl(0 0.9 {tstep} 0.9 {tstep+100p} 0.85)
rinn inn_src inn 50
xint inp inn outp outn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd 0 integrator1
XR2P1 outp r2p 0 sky130_fd_pr__res_high_po w=2.85 l=60.50
XR2P2 r2p vcm 0 sky130_fd_pr__res_high_po w=2.85 l=60.50
XR2N1 outn r2n 0 sky130_fd_pr__res_high_po w=2.85 l=60.50
XR2N2 r2n vcm 0 sky130_fd_pr__res_high_po w=2.85 l=60.50
.include $ROOT/circuits/integrator1.spice

* int2 with its DAC ends at VCM, R_fb and the quantizer in its reset phase as loads
* It stands after every other block, so that int1 and the replica keep their mismatch draws.
vxp xp_src 0 pwl(0 0.9 {tstep} 0.9 {tstep+100p} 0.95)
rxp xp_src xp 50
vxn xn_src 0 pwl(0 0.9 {tstep} 0.9 {tstep+100p} 0.85)
rxn xn_src xn 50
xint2 xp xn yp yn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd 0 integrator2
.include $ROOT/circuits/integrator2.spice
XRFBP1 yp fp1 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBP2 fp1 fp2 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBP3 fp2 fp3 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBP4 fp3 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN1 yn fn1 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN2 fn1 fn2 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN3 fn2 fn3 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
XRFBN4 fn3 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=444.2
vck ck 0 0
XCMP1 yp yn t1 t7 ck q1 qb1 vbn vdd 0 comparator
XCMP2 yp yn t2 t6 ck q2 qb2 vbn vdd 0 comparator
XCMP3 yp yn t3 t5 ck q3 qb3 vbn vdd 0 comparator
XCMP4 yp yn t4 t4 ck q4 qb4 vbn vdd 0 comparator
XCMP5 yp yn t5 t3 ck q5 qb5 vbn vdd 0 comparator
XCMP6 yp yn t6 t2 ck q6 qb6 vbn vdd 0 comparator
XCMP7 yp yn t7 t1 ck q7 qb7 vbn vdd 0 comparator
XQWIRES yp yn t1 t2 t3 t4 t5 t6 t7 ck vbn 0 quantizer_wires
.include $ROOT/circuits/quantizer_wires.spice

.control
set num_threads=1
save vdd clk rst_n cal_done b4 b3 b2 b1 b0 inp inn outp outn xint.sp xint.sn xrep.charge xrep.charge_n xrep.strobe xrep.a xrep.b comp xp xn yp yn xint2.sp xint2.sn
* TMAX 250p is for int1's output in the first 10 ns after the input step, which bends while
* OTA1 settles. At 1 ns steps its value at 625 ns was 50 uV off, which put rc_ns 0.05% low.
* The calibration's edges take shorter steps of their own.
tran 1n 670n 0 250p

let half = 0.5*v(vdd)[0]
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
meas tran t_charge when v(xrep.charge)=$&half rise=5
* charge_n's edge of the same trial, counted from charge's, since an edge of charge_n while the
* supplies settle would shift its count
let td_n = t_charge - 5e-9
meas tran t_charge_n when v(xrep.charge_n)=$&half fall=1 td=$&td_n
meas tran t_strobe when v(xrep.strobe)=$&half rise=5
meas tran bit4 find v(b4) at=610n
meas tran bit3 find v(b3) at=610n
meas tran bit2 find v(b2) at=610n
meas tran bit1 find v(b1) at=610n
meas tran bit0 find v(b0) at=610n

* int1 RC from the step
* The seven DAC units and R_fb per side also reach the summing node, with 1.0056 times the
* conductance of R_in1, so their current is added as a voltage across R_in1. Without it the
* OTA offset alone would move the result by several percent.
let vout = v(outp) - v(outn)
let vsum = v(xint.sp) - v(xint.sn)
meas tran out_start find vout at=625n
meas tran out_end find vout at=665n
let drive = v(inp) - v(inn) - 2.0056*vsum
meas tran drive_area integ drive from=625n to=665n

* int2 RC from the same step
* R_z steps the output with the input, and OTA2 rings from it, so the window starts 20 ns after
* the step. From 10 ns the figure came out 0.7% high at tt, and from 12 to 30 ns within 0.1%.
* The seven DAC2 units per side conduct 0.545 times as much as R2.
let yout = v(yp) - v(yn)
let vsum2 = v(xint2.sp) - v(xint2.sn)
meas tran yout_start find yout at=640n
meas tran yout_end find yout at=665n
let drive2 = v(xp) - v(xn) - 1.545*vsum2
meas tran drive2_area integ drive2 from=640n to=665n

* replica margin on the last trial
let ab = v(xrep.a) - v(xrep.b)
meas tran rep_ab find ab at=$&t_strobe

let window = 4*15.625e-9
let cal_clocks = (t_done - t_release)/15.625e-9
let skew_ns = (t_strobe - 0.5*(t_charge + t_charge_n) - window)*1e9
let skew_charge_ns = (t_strobe - t_charge - window)*1e9
let skew_charge_n_ns = (t_strobe - t_charge_n - window)*1e9
let code_value = 16*floor(bit4/v(vdd)[0]+0.5) + 8*floor(bit3/v(vdd)[0]+0.5) + 4*floor(bit2/v(vdd)[0]+0.5) + 2*floor(bit1/v(vdd)[0]+0.5) + floor(bit0/v(vdd)[0]+0.5)
let rc_ns = drive_area/abs(out_end - out_start)*1e9
let rep_ab_mv = rep_ab*1e3
let rc_error_pct = abs(rc_ns/32 - 1)*100
let rc2_ns = drive2_area/abs(yout_end - yout_start)*1e9
let rc2_error_pct = abs(rc2_ns/14.09 - 1)*100
if t_done > 610e-9
  echo "calibration not done before the step"
  quit 1
end
echo "cal_clocks = $&cal_clocks"
echo "code = $&code_value"
echo "rc_ns = $&rc_ns"
echo "rc_error_pct = $&rc_error_pct"
echo "rc2_ns = $&rc2_ns"
echo "rc2_error_pct = $&rc2_error_pct"
echo "skew_ns = $&skew_ns"
echo "skew_charge_ns = $&skew_charge_ns"
echo "skew_charge_n_ns = $&skew_charge_n_ns"
echo "rep_ab_mv = $&rep_ab_mv"
.endc
.end
