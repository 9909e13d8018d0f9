* Loop filter on transistors: one clock's pulse on DAC1, DAC2 or the input, the quantizer input recorded

.include $ROOT/benches/model/cells.inc
.include $ROOT/benches/model/loopfilter.inc
.csparam supply={vdd}
.include $ROOT/benches/model/servo_dc.inc
* KLU runs the transients about 1.5 times faster than the default solver, with the same result.
.option klu

.control
set num_threads=1
let high = supply
set high = "$&high"
let bits = bank
let weight = 16
foreach source vb4 vb3 vb2 vb1 vb0
  if bits >= weight
    alter $source dc = $high
    let bits = bits - weight
  end
  let weight = weight/2
end

.include $ROOT/benches/model/servo.inc

* Everything rests at code 4 (+1/7 of full scale) with the input at the same level, and one
* source drops to -1/7 for one clock from 15.8125 ns with 100 ps ramps, so each pulse moves its
* path by 2/7. The filter holds its operating point (y within 0.2 uV), so 8 ns of rest come
* before sampling edge 0, and each run ends just after the five clocks that the model reads
* (86 ns). The three runs share one operating point of the servo.
save v(yp) v(yn) v(x1p) v(x1n) v(dp4) v(dn4) v(ep4) v(en4)

* DAC1, bit 4 low for one clock
alter @va4[pwl] = [ 0 $high 15.8125n $high 15.9125n 0 31.4375n 0 31.5375n $high ]
alter @vab4[pwl] = [ 0 0 15.8125n 0 15.9125n $high 31.4375n $high 31.5375n 0 ]
tran 50p 90n 0 100p
let y = v(yp) - v(yn)
let x1 = v(x1p) - v(x1n)
let d1 = v(dp4) - v(dn4)
let d2 = v(ep4) - v(en4)
wrdata pulse_dac1.dat y x1 d1 d2
alter @va4[pwl] = [ 0 $high ]
alter @vab4[pwl] = [ 0 0 ]

* DAC2, bit 4 low for one clock
alter @ve4[pwl] = [ 0 $high 15.8125n $high 15.9125n 0 31.4375n 0 31.5375n $high ]
alter @veb4[pwl] = [ 0 0 15.8125n 0 15.9125n $high 31.4375n $high 31.5375n 0 ]
tran 50p 90n 0 100p
let y = v(yp) - v(yn)
let x1 = v(x1p) - v(x1n)
let d1 = v(dp4) - v(dn4)
let d2 = v(ep4) - v(en4)
wrdata pulse_dac2.dat y x1 d1 d2
alter @ve4[pwl] = [ 0 $high ]
alter @veb4[pwl] = [ 0 0 ]

* input, from 0.9 +/- 0.5/7 V to 0.9 -/+ 0.5/7 V for one clock
alter @vinp[pwl] = [ 0 0.9714285714285714 15.8125n 0.9714285714285714 15.9125n 0.8285714285714286 31.4375n 0.8285714285714286 31.5375n 0.9714285714285714 ]
alter @vinn[pwl] = [ 0 0.8285714285714286 15.8125n 0.8285714285714286 15.9125n 0.9714285714285714 31.4375n 0.9714285714285714 31.5375n 0.8285714285714286 ]
tran 50p 90n 0 100p
let y = v(yp) - v(yn)
let x1 = v(x1p) - v(x1n)
let d1 = v(dp4) - v(dn4)
let d2 = v(ep4) - v(en4)
wrdata pulse_input.dat y x1 d1 d2
.endc
.end
