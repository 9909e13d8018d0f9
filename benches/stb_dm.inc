* Differential loop gain at a pair of 0 V probes, by double injection
* Variables: stb_p stb_n (probes), inj_p inj_n (current sources onto the amplifier side),
* amp_p amp_n (amplifier side), ret_p ret_n (return side), out_p out_n (amplifier outputs),
* result (file). Writes T(f) from the loop gain's peak up, and sets the variable gain_db.

* A voltage and then a current injection at the break, combined as
* T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection).
alter @{$stb_n}[acphase] = 180
alter @{$inj_n}[acphase] = 180
alter @{$stb_p}[acmag] = 0.5
alter @{$stb_n}[acmag] = 0.5
ac dec 40 10 10g
let tv = -(v({$ret_p}) - v({$ret_n}))/(v({$amp_p}) - v({$amp_n}))
let gain = (v({$out_p}) - v({$out_n}))/(v({$amp_p}) - v({$amp_n}))
set stb_voltage_plot = $curplot
alter @{$stb_p}[acmag] = 0
alter @{$stb_n}[acmag] = 0
alter @{$inj_p}[acmag] = 0.5
alter @{$inj_n}[acmag] = 0.5
ac dec 40 10 10g
let iy = i({$stb_p}) - i({$stb_n})
let ti = iy/(1 - iy)
let tv = {$stb_voltage_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db({$stb_voltage_plot}.gain[0])
set gain_db = "$&gain_db"

* The integrator's loop gain rises from zero at DC, so the margins are taken from its peak up,
* where it is well above one. The peak is sought above 2 MHz, because the resonator through the
* other integrator adds a notch near 0.6 MHz that is part of the noise transfer, not of this loop.
* Each sweep needs its own operating point, so both are taken once, at 40 points a decade, and
* the part from the peak up is written through a plot of its own, whose scale starts there.
let tmag = mag(t)
let freq = real(frequency)
let tpeak = 0
let k = 0
let kpeak = 0
while k < length(tmag)
  if (freq[k] >= 2e6) and (tmag[k] > tpeak)
    let tpeak = tmag[k]
    let kpeak = k
  end
  let k = k + 1
end
let last = length(tmag) - 1
let t_above = t[kpeak, last]
let f_above = freq[kpeak, last]
set stb_plot = $curplot
setplot new
let frequency = {$stb_plot}.f_above
let t_real = real({$stb_plot}.t_above)
let t_imag = imag({$stb_plot}.t_above)
setscale frequency
wrdata $result t_real t_imag
setplot $stb_plot
alter @{$inj_p}[acmag] = 0
alter @{$inj_n}[acmag] = 0
