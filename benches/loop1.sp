* OTA1 loop gain in the first integrator, bank codes 0 and 31

.include $ROOT/circuits/integrator1.spice

.csparam supply={vdd}
vdd vdd 0 {vdd}
vrefp vrefp 0 1.4
vrefn vrefn 0 0.4
vsig sig 0 0.9
vdac dac 0 0.9

* Bias, common-mode reference, input and DAC ends of one copy. Each copy gets its own,
* so that no signal passes between the copies.
.subckt drive sig dac vrefp vrefn vbn vbp vcm inp inn
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vdd vss
xbias vbn vbp vdd vss bias

* common-mode reference from the references, as on chip
XRCM1 vrefp vcm vss sky130_fd_pr__res_high_po w=1 l=60
XRCM2 vcm vrefn vss sky130_fd_pr__res_high_po w=1 l=60
XCCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* signal source at the input common mode, 10 kOhm source impedance
rsigp sig inp 10k
rsign sig inn 10k

* DAC ends at the common mode through the drivers' on-resistance
rdp1 dac dp1 150
rdp2 dac dp2 150
rdp3 dac dp3 150
rdp4 dac dp4 150
rdp5 dac dp5 150
rdp6 dac dp6 150
rdp7 dac dp7 150
rdn1 dac dn1 150
rdn2 dac dn2 150
rdn3 dac dn3 150
rdn4 dac dn4 150
rdn5 dac dn5 150
rdn6 dac dn6 150
rdn7 dac dn7 150
.ends drive

* bank code and reset
vbits bits 0 0
vrst rst 0 0

* resonator input from the second integrator, held at its output common mode
vy y 0 0.9

* second integrator as the load of OTA1
.subckt int2load inp inn vcm vbn vbp bits rst y vdd vss
vdac2 dac2 vss 0.9
xrc2 inp inn sp sn outp outn dac2 dac2 dac2 dac2 dac2 dac2 dac2 dac2 dac2 dac2 dac2 dac2 dac2 dac2
+ bits bits bits bits bits rst vdd vss rc2
xota2 sp sn outp outn vcm vbn vbp vdd vss ota2
XRFP outp y vss sky130_fd_pr__res_high_po w=0.35 l=1777
XRFN outn y vss sky130_fd_pr__res_high_po w=0.35 l=1777
.ends int2load

* differential loop: integrator1's own wiring, opened between the summing nodes and the OTA inputs
xdrive sig dac vrefp vrefn vbn vbp vcm inp inn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ vdd 0 drive
xrc1 inp inn sp sn outp outn y y dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ bits bits bits bits bits rst vdd 0 rc1
vbkp ap sp dc 0 ac 0
vbkn an sn dc 0 ac 0 180
ibkp 0 ap dc 0 ac 0
ibkn 0 an dc 0 ac 0 180
xota1 ap an outp outn vcm vbn vbp vdd 0 ota1
xload outp outn vcm vbn vbp bits rst y vdd 0 int2load

* common-mode loops: a second copy, with ota1's parts wired as in ota1 and opened at each
* CMFB output; every break source is 0 V at DC, so both copies sit at integrator1's operating point
xdrivec sig dac vrefp vrefn cvbn cvbp cvcm cinp cinn cdp1 cdp2 cdp3 cdp4 cdp5 cdp6 cdp7
+ cdn1 cdn2 cdn3 cdn4 cdn5 cdn6 cdn7 vdd 0 drive
xrc1c cinp cinn cp cn coutp coutn y y cdp1 cdp2 cdp3 cdp4 cdp5 cdp6 cdp7 cdn1 cdn2 cdn3 cdn4 cdn5 cdn6 cdn7
+ bits bits bits bits bits rst vdd 0 rc1
xcore cp cn coutp coutn sense1 c1x sense2 c2x cvbn cvbp vdd 0 ota1_core
xcmfb1 sense1 cvcm c1y cvbn vdd 0 ota1_cmfb
xcmfb2 sense2 cvcm c2y cvbn vdd 0 ota1_cmfb
vbk1 c1x c1y dc 0 ac 0
ibk1 0 c1x dc 0 ac 0
vbk2 c2x c2y dc 0 ac 0
ibk2 0 c2x dc 0 ac 0
xloadc coutp coutn cvcm cvbn cvbp bits rst y vdd 0 int2load

.control
set num_threads=1
save v(ap) v(an) v(sp) v(sn) v(outp) v(outn) v(coutp) v(c1x) v(c1y) v(c2x) v(c2y)
+ i(vbkp) i(vbkn) i(vbk1) i(vbk2)
let high = supply

foreach code 0 31
  if $code = 31
    alter vbits dc = $&high
  end

  * operating point
  * a failed operating point would leave the AC results meaningless, so its output level is checked
  op
  echo "op code $code: outp $&v(outp) outn $&v(outn) sp $&v(sp)"
  if (abs(v(outp) - 0.9) > 0.1) or (abs(v(coutp) - 0.9) > 0.1)
    echo "operating point off"
    quit 1
  end

  * Each loop is measured with a voltage and then a current injection at its break, and
  * combined as T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection).

  * differential loop
  alter @vbkp[acmag] = 0.5
  alter @vbkn[acmag] = 0.5
  ac dec 20 10 10g
  let tv = -(v(sp) - v(sn))/(v(ap) - v(an))
  let gain = (v(outp) - v(outn))/(v(ap) - v(an))
  set dmv = $curplot
  alter @vbkp[acmag] = 0
  alter @vbkn[acmag] = 0
  alter @ibkp[acmag] = 0.5
  alter @ibkn[acmag] = 0.5
  ac dec 20 10 10g
  let iy = i(vbkp) - i(vbkn)
  let ti = iy/(1 - iy)
  let tv = {$dmv}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db({$dmv}.gain[0])
  echo "gain_db = $&gain_db"

  * The integrator's loop gain rises from zero at DC, so the margins are taken
  * on a second sweep that starts at its peak, where it is well above one.
  let tmag = mag(t)
  let tpeak = vecmax(tmag)
  let k = 0
  let kpeak = 0
  while k < length(tmag)
    if tmag[k] = tpeak
      let kpeak = k
    end
    let k = k + 1
  end
  let fstart = real(frequency)[kpeak]
  set fstart = "$&fstart"
  alter @ibkp[acmag] = 0
  alter @ibkn[acmag] = 0
  alter @vbkp[acmag] = 0.5
  alter @vbkn[acmag] = 0.5
  ac dec 40 $fstart 10g
  let tv = -(v(sp) - v(sn))/(v(ap) - v(an))
  set dmv = $curplot
  alter @vbkp[acmag] = 0
  alter @vbkn[acmag] = 0
  alter @ibkp[acmag] = 0.5
  alter @ibkn[acmag] = 0.5
  ac dec 40 $fstart 10g
  let iy = i(vbkp) - i(vbkn)
  let ti = iy/(1 - iy)
  let tv = {$dmv}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop1_dm_code{$code}.dat real(t) imag(t)
  alter @ibkp[acmag] = 0
  alter @ibkn[acmag] = 0

  * first-stage CMFB loop
  alter @vbk1[acmag] = 1
  ac dec 20 10 10g
  let tv = -v(c1y)/v(c1x)
  set cmv = $curplot
  alter @vbk1[acmag] = 0
  alter @ibk1[acmag] = 1
  ac dec 20 10 10g
  let ti = i(vbk1)/(1 - i(vbk1))
  let tv = {$cmv}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop1_cm1_code{$code}.dat real(t) imag(t)
  alter @ibk1[acmag] = 0

  * output CMFB loop
  alter @vbk2[acmag] = 1
  ac dec 20 10 10g
  let tv = -v(c2y)/v(c2x)
  set cmv = $curplot
  alter @vbk2[acmag] = 0
  alter @ibk2[acmag] = 1
  ac dec 20 10 10g
  let ti = i(vbk2)/(1 - i(vbk2))
  let tv = {$cmv}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop1_cm2_code{$code}.dat real(t) imag(t)
  alter @ibk2[acmag] = 0
end
.endc
.end
