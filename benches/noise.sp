* In-band input-referred noise of the loop filter (.noise estimate)

.include $ROOT/circuits/integrator1.spice
.include $ROOT/circuits/integrator2.spice
.include $ROOT/benches/loopfilter.inc
.options sparse
.csparam supply={vdd}

.control
set num_threads=1

* bank code 13, the typical calibration result
let high = supply
alter vb3 dc = $&high
alter vb2 dc = $&high
alter vb0 dc = $&high

alter @vinp[acmag] = 1
noise v(yp,yn) vinp dec 20 1k 1Meg
* density for the datasheet (noise1 holds the spectrum, noise2 the totals)
setplot noise1
wrdata noise_spectrum.dat inoise_spectrum
setplot noise2
let vn_in_uv = inoise_total*1e6
echo "vn_in_uv = $&vn_in_uv"
.endc
.end
