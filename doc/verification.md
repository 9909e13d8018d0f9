# Verification

Every figure of the specification is judged by `signoff run signoff/tumctsd.toml`, which runs the
benches below at the corners of the locked limits (tt at 1.8 V and 27 C, ss at 1.71 V and -40 C with
high passives, ff at 1.89 V and 85 C with low passives) and five fixed-seed mismatch samples where a
row asks for them. The first integrator's leaf cells (ota1_core, ota1_cmfb and rc1 with its banks)
are drawn by `layout/int1.py`. `signoff run signoff/int1.toml` checks them for DRC and LVS, and every
bench that holds int1 simulates their extraction (capacitance only). Every other block is a schematic
with estimated wire loads. `make check` runs both configurations, and `.ci/run` calls it.

Two planted faults must each turn a met row into a missed one: `tests/faults/ota1_feedforward_uncrossed.patch`
(ota1_pm) and the layout slip `tests/faults/rc1_bank_bit0_same_side.patch` (LVS of rc1).

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| top | whole circuit: reset, calibration, then 1024 samples of a -2.5 dBFS sine at 312.5 kHz (bin 5) | tran_sndr, power |
| loop1 | both integrators at DAC code 4 with the input balanced, resonator closed, quantizer as load; double injection at int1's stability probes and at each CMFB probe; bank codes 0 and 31 | ota1_gain, ota1_ugf, ota1_pm, ota1_cm_pm |
| loop2 | the same netlist, injected at int2's probes | ota2_pm, ota2_cm_pm |
| noise | .noise of the same netlist at bank code 13, input-referred at the quantizer input, 1 kHz to 1 MHz | noise_in |
| passives | the drawn resistor geometries and one DAC1 unit line with the kit's models | none, so `signoff run` leaves it out and `signoff sim` runs it |
| comp | ladder, seven comparators and the retiming flops, +5 mV and -5 mV around each threshold | comp_delay |
| retime | every bit toggled up and down through the comparators, flops and DAC drivers into both integrators; charge-equivalent DAC1 edge of each bit | dac_edge_skew |
| startup | 10 us supply ramp from zero with the OTAs as load | bias_startup |
| cal | cal_sar in Icarus through d_cosim against the replica, then a step into int1 at the chosen code | rc_cal, cal_time, rc_sweep |
| steps | whole circuit: calibration, then +0.5 V and -0.3 V DC, sinc2-decimated over 100 samples each | tran_dc_error |
| overload | whole circuit: calibration, +1.3 V then -1.3 V for 50 clocks each, back to +0.5 V, decimated from 64 clocks after the return | overload_recovery |
| gain (int1.toml) | ota1 in its integrator on the extraction, DC gain | ota1_gain |

The loop and noise benches share `benches/loopfilter.inc`, so they measure one netlist. Its DAC ends
come from dac_drv at code 4 on the real references, the input carries +1/7 of full scale through
50 Ohm to balance it, and the resonator closes through R_fb. The stability probes are 0 V sources
in the integrator and OTA parents, so the benches inject into the same wiring that every other bench
includes. The differential margins are taken from the loop gain's peak above 2 MHz, because the
resonator adds a notch near 0.6 MHz to the loop gain seen at either OTA.

rc_sweep runs the cal bench at tt at 27, 36.5, 46, 55.5 and 65 C. res_high_po's temperature
coefficient moves the RC by 1.95% over those 38 K, which is one bank LSB at the typical code.

The whole-circuit benches have no device noise, because ngspice's devices are silent in transient.
Their clock has no jitter. The noise figure is a .noise estimate of the linear loop filter, because
ngspice has no periodic noise analysis.

`benches/measure.py` holds the measurements that the project writes itself (loop margins, the SNDR of
a sampled record, the decimated DC error). Its tests in `tests/test_measure.py` use signals with known
answers and garbled inputs.

## Results

Figures from `.ci/run` in a fresh clone with an empty HOME and the shared folder beside it, started
2026-12-21 02:28 on the eight-core machine, with the crossings run beside it on one more core. int1
is the extraction in every bench that holds it.

| Bench | tt | ss | ff |
|---|---|---|---|
| top, sndr_db | 81.97 | | |
| top, power_mw | 2.83 | | |
| top, hd2_dbc and hd3_dbc | -88.6, -85.7 | | |
| top, peak OTA1 and OTA2 swing (V) | 0.33, 0.46 | | |
| noise, vn_in_uv | 38.0 | 36.2 | 39.3 |
| loop1, gain_db | 59.7 | 60.0 | 59.2 |
| loop1, lowest ugf_mhz (codes 0 and 31) | 133.2 | 123.9 | 155.9 |
| loop1, lowest pm_deg | 72.0 | 74.8 | 69.0 |
| loop1, lowest cm_pm_deg | 71.2 | 72.2 | 70.0 |
| loop2, lowest pm_deg | 60.9 | 58.0 | 63.5 |
| loop2, lowest cm_pm_deg | 56.4 | 63.6 | 58.0 |
| comp, slowest delay_ns of 14 | | 0.634 | |
| retime, edge_skew_ps | 5.90 (missed) | 8.60 (missed) | 4.03 |
| startup, settle_us | 0 | 0 | 0 |
| cal, worst rc_error_pct of 5 seeds (codes) | 1.66 (12) | 1.09 (2) | 2.77 (26, 27) |
| cal, cal_clocks | 32.33 | 32.34 | 32.33 |
| cal, worst skew_ns between charge start and strobe | 0.033 | 0.055 | 0.036 |
| rc_sweep, rc_error_pct at 27, 36.5, 46, 55.5, 65 C (codes) | 1.09, 1.56, 0.62, 1.13, 1.66 (12, 12, 11, 11, 11) | | |
| steps, dc_error_pct at +0.5 V and -0.3 V | 0.297, 0.174 | 0.297, 0.163 | 0.308, 0.174 |
| steps, peak OTA1 and OTA2 swing (V) | 0.24, 0.35 | 0.27, 0.44 | 0.23, 0.42 |
| overload, dc_error_pct | 0.297 | 0.308 | 0.308 |
| overload, peak OTA1 and OTA2 swing during overload (V) | 0.79, 0.88 | 0.80, 0.85 | 0.73, 0.94 |
| int1 gain bench, gain_db (`signoff run signoff/int1.toml`) | 56.1 | 56.4 | 55.6 |

That run ended SIGNOFF FAIL for tumctsd on the dac_edge_skew row alone, because its open items did
not list that row yet. Every other failing item was an open item, and the planted ota1 fault was
caught on the extraction. The row is now listed, with the figures above. `signoff run signoff/int1.toml` in the same run ended SIGNOFF PASS: DRC clean in KLayout's deck and Magic, LVS matched for
ota1_core, ota1_cmfb and rc1, and the planted layout fault caught by LVS. The cell areas are 1,203,
20,334 and 133,590 um^2.

On the extraction, OTA1's loop unity-gain frequency is about half the schematic's (283 MHz at tt),
because of the wiring capacitance on the summing nodes and the outputs (see the design notes). The
DAC1 edge difference is the one row that the extraction moves past its limit. On the schematic the
retime bench gives 0.74 ps at tt (`signoff sim signoff/tumctsd.toml retime --corner tt --schematic`,
2026-12-21 03:00), and on the extraction bit 7 is the worst, with its falling edge 5.9 ps after its
rising one at tt. It stands in the open items until the DAC1 lines of rc1 are drawn symmetric.

## Runs outside CI

Each make target below calls `signoff sim` on the same configuration. All of these runs but the
crossings used the schematic of int1, because they were started before the layout was merged, and they ran on
2026-12-20 and 21 on an eight-core machine with six to nine runs at once.

| Run | Command | Started | Result |
|---|---|---|---|
| top at ss | `make top CORNER=ss` | 12-21 00:03 | 77.1 dB SNDR (hd2 -103.3, hd3 -78.0 dBc), 2.16 mW, peak swings OTA1 0.32 V, OTA2 0.49 V, 87 min |
| top at ff | `make top CORNER=ff` | 12-21 00:03 | 82.5 dB SNDR (hd2 -98.0, hd3 -83.8 dBc), 3.88 mW, peak swings OTA1 0.28 V, OTA2 0.44 V, 80 min |
| top at tt, mismatch seed 1 | `make top-mismatch` | 12-21 00:03 | 76.0 dB SNDR (hd2 -79.9, hd3 -79.1 dBc), 2.73 mW |
| top at tt, mismatch seed 2 | `make top-mismatch` | 12-21 00:03 | 79.9 dB SNDR (hd2 -85.6, hd3 -83.0 dBc), 2.48 mW |
| power-up at ss | `make powerup` | 12-21 01:14 | calibration done 32.1 clocks after RST_N rises (code 2), decimated error 0.31% at +0.5 V, no bubbles, peak swings OTA1 0.23 V, OTA2 0.35 V, 40 min |
| crossings | `make crossings JOBS=1` | 12-21 02:28 | table below |

The ss and ff top runs, the mismatch runs and the power-up run were made with OTA2's first common-mode
fix only, which left its output common mode 45 mV below VCM at ss. The second fix (a wider CMFB pair)
brings that to 18 mV below in the loop2 bench's operating point, but the top bench at ss has not been
run since, so its 0.49 V swing and -78 dBc third harmonic are the figures before that fix.

With mismatch, the harmonics rise to -80 dBc and the SNDR falls by 1 to 5 dB against the nominal run.
The two seeds differ by 4 dB. The mismatch covers every device, so the DAC1
units, the comparator offsets and the bank units all carry their own draw.

### Crossings

`make crossings JOBS=1`, started 2026-12-21 02:28 on the final circuit with the extracted int1,
each bench once on the nominal models. Every row is met at every crossing except the DAC1 edge
difference, which misses as it does at the corners. At ff with high passives the cal bench printed a
charge-to-strobe skew of 46.9 ns, where every other run gives under 0.06 ns, while its calibration
time and code are normal. That points at a wrong edge in the bench's skew measure rather than at
the circuit, but it has not been looked into yet.

| Figure | ss, 85 C, 1.71 V | ff, 85 C, 1.71 V | ss transistors, low passives | ff transistors, high passives |
|---|---|---|---|---|
| comp, slowest delay_ns of 14 | 0.825 | 0.646 | 0.665 | 0.449 |
| retime, edge_skew_ps | 7.70 | 4.46 | 9.23 | 3.90 |
| loop1, gain_db | 59.5 | 58.7 | 60.2 | 58.9 |
| loop1, lowest ugf_mhz | 114.0 | 152.8 | 180.6 | 101.8 |
| loop1, lowest pm_deg and cm_pm_deg | 73.7, 73.8 | 69.3, 70.3 | 69.2, 69.8 | 75.2, 69.8 |
| loop2, lowest pm_deg and cm_pm_deg | 60.2, 66.5 | 63.6, 60.8 | 59.6, 67.2 | 61.9, 54.4 |
| noise, vn_in_uv | 46.3 | 39.2 | 29.5 | 47.9 |
| startup, settle_us | 0 | 0 | 0 | 0 |
| cal, code and rc_error_pct | 0, 0.39 | 27, 2.49 | 31, 0.89 | 0, 0.13 |
| cal, cal_clocks | 32.34 | 32.33 | 32.34 | 32.33 |

### Calibration range

The bank spans 0.6 C_nom (0.76 to 1.36 C_nom), as the specification sets it. The RC that it must
correct spans the passives' corners and the temperature range together. The slowest RC (high
passives at 85 C) needs about 0.765 C_nom, and the fastest (low passives at -40 C) about 1.365 C_nom,
so the spread alone is 0.60 C_nom and fills the bank. The three corners land two or more codes inside
the range (ss on code 2, tt on 12, ff on 27), but the crossings with high passives land on code 0
and the one with low passives when cold lands on 31 or just below. Every such case is still within
the 5% limit, because the needed value lies within half an LSB of the end code. Two codes of margin
at every crossing would need a bank of about 0.68 C_nom, which the specification does not allow, so
this case stays as it is and is recorded here.

## CPU time

Each ngspice run takes one core. The minutes below are wall-clock times of each run in the CI run
above, from its files, with up to eight runs at once and one more run beside them.

| Bench | Runs | Minutes a run |
|---|---|---|
| noise | 3 | 0.2 to 0.3 |
| startup | 3 | 0.4 to 0.5 |
| loop1 | 3 | 2.3 to 3.1 |
| loop2 | 3 | 2.3 to 3.2 |
| comp | 1 | 2.6 |
| retime | 3 | 5.4 to 6.2 |
| cal (rc_cal, cal_time, rc_sweep) | 20 | 6.0 to 7.1 |
| steps | 3 | 22.6 to 24.2 |
| overload | 3 | 20.5 to 23.0 |
| top | 1 | 64.7 |

signoff starts the runs in the order of the locked rows, so the top bench starts after the cal
samples and the loop benches, about 14 minutes into the run, although it comes first in the
configuration. The whole-circuit benches run on the KLU solver, which took 6.0 minutes of CPU for
the first 96 clocks of the top bench where the default sparse solver had not finished after 8.7
(the same deck, run side by side on 2026-12-21). The sense-amplifier flops made a clock about 27%
dearer to simulate than the old latches (3.61 against 2.85 s a clock over the first 100 clocks, same
number of time points). `signoff run signoff/int1.toml` takes about half a minute and runs beside
the main configuration. The whole `.ci/run` took 82 minutes (4,935 s).
