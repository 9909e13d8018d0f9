* Both integrators' differential loop gains at the run's bank code, and the input-referred noise

.include $ROOT/benches/model/cells.inc
.include $ROOT/benches/model/loopfilter.inc
.options sparse
.csparam supply={vdd}
.include $ROOT/benches/model/servo_dc.inc

iinj1p 0 xcells.xint1.ap dc 0 ac 0
iinj1n 0 xcells.xint1.an dc 0 ac 0
iinj2p 0 xcells.xint2.ap dc 0 ac 0
iinj2n 0 xcells.xint2.an dc 0 ac 0

.control
set num_threads=1
let high = supply
let bits = bank
let weight = 16
foreach source vb4 vb3 vb2 vb1 vb0
  if bits >= weight
    alter $source dc = $&high
    let bits = bits - weight
  end
  let weight = weight/2
end

.include $ROOT/benches/model/servo.inc
let dm1 = v(x1p) - v(x1n)
echo "int1 output at rest $&dm1 V"
if abs(dm1) > 0.6
  echo "error: operating point off"
  quit 1
end

* input-referred noise over the band
alter @vinp[acmag] = 1
noise v(yp,yn) vinp dec 20 1k 1Meg
* The noise plots are numbered with the other plots, so they are reached by order: the totals
* are the current plot and the spectrum the one before.
let vn_in_v = inoise_total
echo "vn_in_v = $&vn_in_v"
setplot previous
wrdata noise_input.dat inoise_spectrum

* resonator: the open filter's gain from the input peaks where the NTF has its zeros
ac lin 601 200k 1.4Meg
let gain = mag(v(yp) - v(yn))
wrdata resonance.dat gain
alter @vinp[acmag] = 0

* first integrator
set stb_p = v.xcells.xint1.vstbp
set stb_n = v.xcells.xint1.vstbn
set inj_p = iinj1p
set inj_n = iinj1n
set amp_p = xcells.xint1.ap
set amp_n = xcells.xint1.an
set ret_p = xcells.xint1.sp
set ret_n = xcells.xint1.sn
set out_p = x1p
set out_n = x1n
set result = loop_int1.dat
.include $ROOT/benches/stb_dm.inc
echo "int1_gain_db = $gain_db"

* second integrator
set stb_p = v.xcells.xint2.vstbp
set stb_n = v.xcells.xint2.vstbn
set inj_p = iinj2p
set inj_n = iinj2n
set amp_p = xcells.xint2.ap
set amp_n = xcells.xint2.an
set ret_p = xcells.xint2.sp
set ret_n = xcells.xint2.sn
set out_p = yp
set out_n = yn
set result = loop_int2.dat
.include $ROOT/benches/stb_dm.inc
echo "int2_gain_db = $gain_db"

.endc
.end
