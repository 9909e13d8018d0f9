* Whole circuit with the top bench's input, shared by the top and long benches

.include $ROOT/circuits/integrator1.spice
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/tumctsd.spice
.include $ROOT/benches/fixture.inc

* Absolute tolerances ten times looser than ngspice's defaults cut the run time by about
* a quarter, which keeps this bench inside CI's time.
.options abstol=1e-10 vntol=1e-5 chgtol=1e-13
* KLU in place of the default sparse solver runs a whole-circuit clock about 1.4 times faster.
.option klu

* input: bin 5 of 1024 at 64 MHz, so the second and third harmonics fall in band
* -2.5 dBFS of 1.0 V peak differential is 0.375 V a side
vsigp inp_s 0 sin(0.9 0.37494 312.5k)
vsign inn_s 0 sin(0.9 -0.37494 312.5k)
rsigp inp_s inp 50
rsign inn_s inn 50
