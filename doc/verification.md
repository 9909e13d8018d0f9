# Verification

Every figure of the specification is judged by `signoff run signoff/tumctsd.toml`, which runs the
benches below at the corners of the locked limits (tt at 1.8 V and 27 C, ss at 1.71 V and -40 C with
high passives, ff at 1.89 V and 85 C with low passives) and five fixed-seed mismatch samples where a
row asks for them. All figures so far come from schematics with estimated wire loads. Nothing is drawn
or extracted yet. The planted fault `tests/faults/ota1_feedforward_uncrossed.patch` must turn the
ota1_pm row from met to missed.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| loop1 | ota1 in its integrator with int2 as load, Tian-style injection for the differential loop and each CMFB loop, bank codes 0 and 31 | ota1_gain, ota1_ugf, ota1_pm, ota1_cm_pm |
| loop2 | ota2 in its integrator with the seven comparators as load, codes 0 and 31 | ota2_pm, ota2_cm_pm |
| noise | .noise of both integrators with the DACs held at a balanced code, input-referred at the quantizer input, 1 kHz to 1 MHz | noise_in |
| comp | ladder, seven comparators and the retiming latches, +5 mV and -5 mV around each threshold | comp_delay |
| startup | 10 us supply ramp from zero with the OTAs as load | bias_startup |
| cal | cal_sar in Icarus through d_cosim against the replica, then a step into int1 at the chosen code | rc_cal, cal_time |
| top | whole circuit: reset, calibration, then 1024 samples of a -2.5 dBFS sine at 312.5 kHz (bin 5) | tran_sndr, power |
| steps | whole circuit: calibration, then +0.5 V and -0.3 V DC, sinc2-decimated over 100 samples each | tran_dc_error |

The whole-circuit benches have no device noise, because ngspice's devices are silent in transient.
Their clock has no jitter. The noise figure is a .noise estimate of the linear loop filter, which
ngspice can give because it has no periodic noise analysis.

`benches/measure.py` holds the measurements that the project writes itself (loop margins, the SNDR of
a sampled record, the decimated DC error). Its tests in `tests/test_measure.py` use signals with known
answers and garbled inputs.

## Results

Figures from `signoff run signoff/tumctsd.toml` in a fresh clone with an empty HOME, started
2026-12-20 19:20, unless a row says otherwise. All are schematic figures.

| Bench | tt | ss | ff |
|---|---|---|---|
| noise, vn_in_uv | 37.8 | 35.7 | 38.8 |
| cal, worst rc_error_pct of 5 seeds (code) | 0.83 (12) | 1.62 (3) | 3.52 (25) |
| cal, cal_clocks | 32.33 | 32.34 | 32.33 |
| cal, worst skew_ns between charge start and strobe | 0.033 | 0.055 | 0.036 |
| loop1, gain_db | 58.8 | 59.4 | 57.8 |
| loop1, ugf_mhz at codes 0 and 31 | 283.5, 293.4 | 268.6, 270.6 | 332.4, 346.0 |
| loop1, pm_deg at codes 0 and 31 | 86.8, 85.7 | 88.7, 87.0 | 85.2, 84.4 |
| loop1, lowest cm_pm_deg | 69.3 | 70.6 | 71.5 |
| loop2, pm_deg at codes 0 and 31 | 62.2, 61.2 | 59.5, 58.4 | 63.8, 63.0 |
| loop2, lowest cm_pm_deg | 80.4 | 80.5 | 80.5 |
| comp, slowest delay_ns of 14 | | 0.635 | |
| startup, settle_us | 0 | 0 | 0 |
| steps, dc_error_pct at +0.5 V and -0.3 V | 0.387, 0.129 | 0.398, 0.095 | 0.398, 0.140 |
| steps, peak OTA2 output excursion (V) | 0.50 | 0.43 | 0.38 |

During the step to +0.5 V at tt, OTA2's output moved 0.50 V from 0.9 V, beyond the 0.45 V that its
output stage was sized for. The decimated output still met its limit there.

The steps figures above were taken with ngspice's default tolerances. The bench now runs with
looser absolute tolerances (see CPU time below), and `signoff sim` of the steps deck with them (2026-12-20, started 20:09) gave 0.387 and 0.129% at tt,
0.420 and 0.095% at ss, and 0.398 and 0.129% at ff, with peak OTA2 excursions of 0.39, 0.39 and
0.38 V. The tt DC errors are the same as at the default tolerances, and the runs took about 23
minutes instead of 37.

The cal figures measure the RC on int1 itself after the search. The replica tracks int1 less well at
ff, where every switched-on replica unit adds its switch junction to a moving node and the search
lands 1.7 LSB low. A smaller replica unit (side 4.899 um with the fixed plate at 22.861 um) brought ff
to 2.0% in a two-seed trial, which is not in the design yet.

The fresh-clone run's top bench used ngspice's default tolerances and ran at about 6.7 s a clock,
so it could not have finished inside its 110-minute cut. It was stopped, and the run ended SIGNOFF FAIL on the
two rows of that bench alone. Its control script also had a fault in the power line (a `{vdd}`
parameter inside `.control`), which is fixed: a `signoff sim` of the top deck cut to 1.5 us ran the
whole script and printed power_mw = 2.79 over 13 clocks.

`signoff sim signoff/tumctsd.toml top --corner tt` with the looser tolerances (started 2026-12-20
20:09, 57 minutes) completed its transient and record before the old power line failed. Its record
gives 71.3 dB SNDR (by `benches/measure.py sndr` run by hand), 2.80 mW from its measured currents,
and peak excursions of 0.30 V at the OTA1 outputs and 0.47 V at the OTA2 outputs. The ideal loop in
`model/modulator.py` gives 80 to 85 dB for the same record, so the transistors lose 9 to 14 dB, and
the margin to the 70 dB limit is 1.3 dB.

## CPU time

Each ngspice run takes one core. Times are wall-clock from the run's files in the fresh-clone run
above, on the eight-core machine, with up to eight runs at once.

| Bench | Runs | Minutes a run |
|---|---|---|
| noise | 3 | 0.1 to 0.2 |
| startup | 3 | 0.1 |
| loop1 | 3 | 0.3 to 0.5 |
| loop2 | 3 | 0.8 to 1.0 |
| comp | 1 | 1.3 |
| cal | 15 | 3.9 to 4.1 |
| steps | 3 | about 37 at ngspice's default tolerances, 23 with the looser ones |
| top | 1 | 57 with the looser tolerances (3.1 s a clock), about 124 at the default ones |

The whole-circuit benches cost about 6 s of CPU a clock at the default tolerances (146 time points a
clock during calibration and about 130 after it). Loosening abstol, vntol and chgtol tenfold cut a
57-clock run from 286 s to 210 s. A 100 ps maximum step had doubled the cost before. A looser reltol (3e-3) saved only 10%, and a
larger trtol or Gear integration ran slower. The fresh-clone run took 93.5 minutes of wall time, of which the top bench was 87 (it started
after 8 minutes, behind the cal samples, and was stopped). With the looser tolerances the whole run
is expected at about 70 minutes on eight cores (8 minutes before the top bench starts, then its 57),
but it has not been timed whole.
