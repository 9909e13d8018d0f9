* OTA2 loop gain in the second integrator, bank codes 0 and 31

.csparam supply={vdd}
vdd vdd 0 {vdd}
vrefp vrefp 0 1.4
vrefn vrefn 0 0.4
vsig sig 0 0.9
vdac dac 0 0.9

* Bias, common-mode reference, quantizer ladder, input and DAC ends of one copy. Each copy
* gets its own, so that no signal passes between the copies.
.subckt drive sig dac vrefp vrefn vbn vbp vcm inp inn t1 t2 t3 t4 t5 t6 t7
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vdd vss
xbias vbn vbp vdd vss bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vcmq vss ladder

* common-mode reference from the references, as on chip
XRCM1 vrefp vcm vss sky130_fd_pr__res_high_po w=1 l=60
XRCM2 vcm vrefn vss sky130_fd_pr__res_high_po w=1 l=60
XCCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* int1 output at the common mode, through OTA1's closed-loop output impedance
rsigp sig inp 100
rsign sig inn 100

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

* comparators stay in their reset phase, so only the preamps load OTA2
vclk clk 0 0

* int1 summing node, held at the common mode
vsum1 sum1 0 0.9

* quantizer and resonator resistor as the load of OTA2
.subckt quantload outp outn t1 t2 t3 t4 t5 t6 t7 clk sum1 vbn vdd vss
xcmp1 outp outn t1 t7 clk q1 qb1 vbn vdd vss comparator
xcmp2 outp outn t2 t6 clk q2 qb2 vbn vdd vss comparator
xcmp3 outp outn t3 t5 clk q3 qb3 vbn vdd vss comparator
xcmp4 outp outn t4 t4 clk q4 qb4 vbn vdd vss comparator
xcmp5 outp outn t5 t3 clk q5 qb5 vbn vdd vss comparator
xcmp6 outp outn t6 t2 clk q6 qb6 vbn vdd vss comparator
xcmp7 outp outn t7 t1 clk q7 qb7 vbn vdd vss comparator
XRFP outp sum1 vss sky130_fd_pr__res_high_po w=0.35 l=1777
XRFN outn sum1 vss sky130_fd_pr__res_high_po w=0.35 l=1777
.ends quantload

* differential loop: rc2 around ota2, opened between the summing nodes and the OTA inputs
xdrive sig dac vrefp vrefn vbn vbp vcm inp inn t1 t2 t3 t4 t5 t6 t7
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vdd 0 drive
xrc2 inp inn sp sn outp outn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ bits bits bits bits bits rst vdd 0 rc2
vbkp ap sp dc 0 ac 0
vbkn an sn dc 0 ac 0 180
ibkp 0 ap dc 0 ac 0
ibkn 0 an dc 0 ac 0 180
xota2 ap an outp outn vcm vbn vbp vdd 0 ota2
xload outp outn t1 t2 t3 t4 t5 t6 t7 clk sum1 vbn vdd 0 quantload

* common-mode loops: a second copy, with ota2's parts wired as in ota2 and opened at each
* CMFB output; every break source is 0 V at DC, so both copies sit at the same operating point
xdrivec sig dac vrefp vrefn cvbn cvbp cvcm cinp cinn ct1 ct2 ct3 ct4 ct5 ct6 ct7
+ cdp1 cdp2 cdp3 cdp4 cdp5 cdp6 cdp7 cdn1 cdn2 cdn3 cdn4 cdn5 cdn6 cdn7 vdd 0 drive
xrc2c cinp cinn cp cn coutp coutn cdp1 cdp2 cdp3 cdp4 cdp5 cdp6 cdp7 cdn1 cdn2 cdn3 cdn4 cdn5 cdn6 cdn7
+ bits bits bits bits bits rst vdd 0 rc2
xcore cp cn coutp coutn sense1 c1x sense2 c2x cvbn cvbp vdd 0 ota2_core
xcmfb1 sense1 cvcm c1y cvbn vdd 0 ota2_cmfb
xcmfb2 sense2 cvcm c2y cvbn vdd 0 ota2_cmfb
vbk1 c1x c1y dc 0 ac 0
ibk1 0 c1x dc 0 ac 0
vbk2 c2x c2y dc 0 ac 0
ibk2 0 c2x dc 0 ac 0
xloadc coutp coutn ct1 ct2 ct3 ct4 ct5 ct6 ct7 clk sum1 cvbn vdd 0 quantload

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
  wrdata loop2_dm_code{$code}.dat real(t) imag(t)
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
  wrdata loop2_cm1_code{$code}.dat real(t) imag(t)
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
  wrdata loop2_cm2_code{$code}.dat real(t) imag(t)
  alter @ibk2[acmag] = 0
end
.endc
.end
