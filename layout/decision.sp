* Quantizer decision time at 5 mV overdrive, drawn quantizer only

.include $ROOT/circuits/bias.spice

vdd vdd 0 {vdd}
vrefp vrefp 0 1.4
vrefn vrefn 0 0.4
xbias vbn vbp vdd 0 bias

* comparator clock, 64 MHz with 100 ps edges, as the retiming block's buffer gives it
vclk ckc 0 pulse(0 {vdd} 20n 100p 100p 7.7125n 15.625n)

* input, through 500 Ohm a side in place of the OTA2 outputs
* The differential input walks up through every threshold at +5 mV, then down at -5 mV, a step
* 0.5 ns after each falling edge. Every comparator flips once each way at exactly 5 mV while the
* others see at least 145 mV, and each side sits 2.5 mV from its own tap.
vyp ypi 0 pwl(0 0.6725
+ 28.3125n 0.6725 28.5125n 0.6775 43.9375n 0.6775 44.1375n 0.7525 59.5625n 0.7525 59.7625n 0.8275
+ 75.1875n 0.8275 75.3875n 0.9025 90.8125n 0.9025 91.0125n 0.9775 106.4375n 0.9775 106.6375n 1.0525
+ 122.0625n 1.0525 122.2625n 1.1275 137.6875n 1.1275 137.8875n 1.1225 153.3125n 1.1225 153.5125n 1.0475
+ 168.9375n 1.0475 169.1375n 0.9725 184.5625n 0.9725 184.7625n 0.8975 200.1875n 0.8975 200.3875n 0.8225
+ 215.8125n 0.8225 216.0125n 0.7475 231.4375n 0.7475 231.6375n 0.6725)
vyn yni 0 pwl(0 1.1275
+ 28.3125n 1.1275 28.5125n 1.1225 43.9375n 1.1225 44.1375n 1.0475 59.5625n 1.0475 59.7625n 0.9725
+ 75.1875n 0.9725 75.3875n 0.8975 90.8125n 0.8975 91.0125n 0.8225 106.4375n 0.8225 106.6375n 0.7475
+ 122.0625n 0.7475 122.2625n 0.6725 137.6875n 0.6725 137.8875n 0.6775 153.3125n 0.6775 153.5125n 0.7525
+ 168.9375n 0.7525 169.1375n 0.8275 184.5625n 0.8275 184.7625n 0.9025 200.1875n 0.9025 200.3875n 0.9775
+ 215.8125n 0.9775 216.0125n 1.0525 231.4375n 1.0525 231.6375n 1.1275)
ryp ypi yp 500
ryn yni yn 500

xq yp yn vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vcm ckc
+ c1 c2 c3 c4 c5 c6 c7 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vbn vdd 0 quantizer

.control
set num_threads=1
save v(vdd) v(ckc) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
tran 10p 260n 0 10p

let half = 0.5*v(vdd)[0]
let failed = 0

* edge 1 leaves every comparator low; comparator k rises on edge k+1 and falls on edge 16-k
let k = 1
while k <= 7
  let up_edge = k + 1
  let down_edge = 16 - k
  let clock_up = -1
  let clock_down = -1
  let up = -1
  let down = -1
  meas tran clock_up when v(ckc)=$&half rise=$&up_edge
  meas tran clock_down when v(ckc)=$&half rise=$&down_edge
  meas tran up when v(c$&k)=$&half rise=1 td=$&clock_up
  meas tran down when v(c$&k)=$&half fall=1 td=$&clock_down
  if clock_up < 0 or clock_down < 0 or up < clock_up or down < clock_down
    echo "error: comparator $&k did not decide on its edges"
    let failed = 1
  end
  let rise_ns = (up - clock_up)*1e9
  let fall_ns = (down - clock_down)*1e9
  echo "decision_ns = $&rise_ns"
  echo "decision_ns = $&fall_ns"
  let k = k + 1
end

if failed > 0
  quit 1
end
.endc

.end
