* Loop filter on transistors: one clock's pulse on DAC1, DAC2 or the input, the quantizer input recorded

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp_s 0 1.4
vrefn vrefn_s 0 0.4
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10

XBIAS vbn vbp vdd 0 bias
XLADDER vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vcm 0 ladder

* Everything rests at code 4 (+1/7 of full scale) with the input at the same level, and the chosen
* source drops to -1/7 for one clock from edge_ns, so each pulse moves its path by 2/7.
.param edge=15.8125n width=15.625n ramp=100p
.param side_high={0.5/7} side_low={0.5/7 - pulse_input/7}
vinp inp_s 0 pwl(0 {0.9 + side_high} {edge} {0.9 + side_high} {edge + ramp} {0.9 + side_low}
+ {edge + width} {0.9 + side_low} {edge + width + ramp} {0.9 + side_high})
vinn inn_s 0 pwl(0 {0.9 - side_high} {edge} {0.9 - side_high} {edge + ramp} {0.9 - side_low}
+ {edge + width} {0.9 - side_low} {edge + width + ramp} {0.9 - side_high})
rsp inp_s inp 50
rsn inn_s inn 50

* DAC inputs: bits 1 to 4 high, bit 4 pulsed low on the chosen DAC
vhi hi 0 {vdd}
.param drop1={vdd*pulse_dac1} drop2={vdd*pulse_dac2}
va4 a4 0 pwl(0 {vdd} {edge} {vdd} {edge + ramp} {vdd - drop1} {edge + width} {vdd - drop1} {edge + width + ramp} {vdd})
vab4 ab4 0 pwl(0 0 {edge} 0 {edge + ramp} {drop1} {edge + width} {drop1} {edge + width + ramp} 0)
ve4 e4 0 pwl(0 {vdd} {edge} {vdd} {edge + ramp} {vdd - drop2} {edge + width} {vdd - drop2} {edge + width + ramp} {vdd})
veb4 eb4 0 pwl(0 0 {edge} 0 {edge + ramp} {drop2} {edge + width} {drop2} {edge + width + ramp} 0)
XDAC1 hi hi hi a4 0 0 0 0 0 0 ab4 hi hi hi
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vrefp vrefn vdd 0 dac_drv
XDAC2 hi hi hi e4 0 0 0 0 0 0 eb4 hi hi hi
+ ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7 vrefp vrefn vdd 0 dac_drv

* bank code from the run, reset off
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vrst rst 0 0

.include $ROOT/circuits/integrator1.spice
.include $ROOT/circuits/integrator2.spice
XINT1 inp inn x1p x1n yp yn dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd 0 integrator1
XINT2 x1p x1n yp yn ep1 ep2 ep3 ep4 ep5 ep6 ep7 en1 en2 en3 en4 en5 en6 en7
+ b4 b3 b2 b1 b0 rst vcm vbn vbp vdd 0 integrator2

* quantizer load, comparators in their reset phase
vck ck 0 0
XCMP1 yp yn t1 t7 ck q1 qb1 vbn vdd 0 comparator
XCMP2 yp yn t2 t6 ck q2 qb2 vbn vdd 0 comparator
XCMP3 yp yn t3 t5 ck q3 qb3 vbn vdd 0 comparator
XCMP4 yp yn t4 t4 ck q4 qb4 vbn vdd 0 comparator
XCMP5 yp yn t5 t3 ck q5 qb5 vbn vdd 0 comparator
XCMP6 yp yn t6 t2 ck q6 qb6 vbn vdd 0 comparator
XCMP7 yp yn t7 t1 ck q7 qb7 vbn vdd 0 comparator

.csparam supply={vdd}
.include $ROOT/benches/model/servo_dc.inc
* Every operating point of this filter needs gmin stepping, so the plain Newton attempt is skipped.
* KLU runs its transient about 1.5 times faster than the default solver, with the same result.
.option noopiter klu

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

save v(yp) v(yn) v(x1p) v(x1n) v(dp4) v(dn4) v(ep4) v(en4)
* The filter holds its operating point (y within 0.2 uV), so 8 ns of rest come before sampling
* edge 0, and the run ends just after the five clocks that the model reads (86 ns).
tran 50p 90n 0 100p
let y = v(yp) - v(yn)
let x1 = v(x1p) - v(x1n)
let d1 = v(dp4) - v(dn4)
let d2 = v(ep4) - v(en4)
wrdata pulse.dat y x1 d1 d2
.endc
.end
