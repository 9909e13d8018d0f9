* Common-mode loop gain at one 0 V probe, by double injection
* Variables: stb (probe), inj (current source onto the amplifier side), amp (amplifier side),
* ret (return side), result (file).
alter @{$stb}[acmag] = 1
ac dec 20 10 10g
let tv = -v({$ret})/v({$amp})
set stb_voltage_plot = $curplot
alter @{$stb}[acmag] = 0
alter @{$inj}[acmag] = 1
ac dec 20 10 10g
let ti = i({$stb})/(1 - i({$stb}))
let tv = {$stb_voltage_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata $result real(t) imag(t)
alter @{$inj}[acmag] = 0
