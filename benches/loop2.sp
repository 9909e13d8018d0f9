* OTA2 loop gain in the second integrator, bank codes 0 and 31

.include $ROOT/circuits/integrator1.spice
.include $ROOT/circuits/integrator2.spice
.include $ROOT/benches/loopfilter.inc
.csparam supply={vdd}

* current injection onto the amplifier side of each probe
iinjp 0 xint2.ap dc 0 ac 0
iinjn 0 xint2.an dc 0 ac 0
iinj1 0 xint2.xota.ctl1 dc 0 ac 0
iinj2 0 xint2.xota.ctl2 dc 0 ac 0

.control
set num_threads=1
let high = supply

foreach code 0 31
  if $code = 31
    alter vb4 dc = $&high
    alter vb3 dc = $&high
    alter vb2 dc = $&high
    alter vb1 dc = $&high
    alter vb0 dc = $&high
  end

  * operating point
  * A failed operating point would leave the AC results meaningless, so each OTA's output common
  * mode must sit near VCM. The resonator holds the differential outputs where the DACs balance.
  op
  echo "op code $code: x1p $&v(x1p) x1n $&v(x1n) yp $&v(yp) yn $&v(yn) vcm $&v(vcm)"
  let cm1 = (v(x1p) + v(x1n))/2 - v(vcm)
  let cm2 = (v(yp) + v(yn))/2 - v(vcm)
  let dm1 = v(x1p) - v(x1n)
  let dm2 = v(yp) - v(yn)
  if (abs(cm1) > 0.05) or (abs(cm2) > 0.05) or (abs(dm1) > 0.3) or (abs(dm2) > 0.3)
    echo "error: operating point off"
    quit 1
  end

  * differential loop
  set stb_p = v.xint2.vstbp
  set stb_n = v.xint2.vstbn
  set inj_p = iinjp
  set inj_n = iinjn
  set amp_p = xint2.ap
  set amp_n = xint2.an
  set ret_p = xint2.sp
  set ret_n = xint2.sn
  set out_p = yp
  set out_n = yn
  set result = loop2_dm_code{$code}.dat
.include $ROOT/benches/stb_dm.inc
  echo "gain_db = $gain_db"

  * first-stage CMFB loop
  set stb = v.xint2.xota.vstb1
  set inj = iinj1
  set amp = xint2.xota.ctl1
  set ret = xint2.xota.cmfb1
  set result = loop2_cm1_code{$code}.dat
.include $ROOT/benches/stb_cm.inc

  * output CMFB loop
  set stb = v.xint2.xota.vstb2
  set inj = iinj2
  set amp = xint2.xota.ctl2
  set ret = xint2.xota.cmfb2
  set result = loop2_cm2_code{$code}.dat
.include $ROOT/benches/stb_cm.inc
end
.endc
.end
