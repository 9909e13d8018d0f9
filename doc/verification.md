# Verification

Every figure of the specification is judged by `signoff run signoff/tumctsd.toml`, which runs the
benches below at the corners of the locked limits (tt at 1.8 V and 27 C, ss at 1.71 V and -40 C with
high passives, ff at 1.89 V and 85 C with low passives) and five fixed-seed mismatch samples where a
row asks for them. Both integrators and the quantizer are drawn. The leaf cells of the first
integrator (ota1_core, ota1_cmfb and rc1 with its banks) are drawn and wired by `layout/int1.py`,
those of the second (ota2_core, ota2_cmfb and rc2 with its banks) by `layout/int2.py`, and the
quantizer's (the comparator, placed seven times, and the ladder) by `layout/quantizer.py` with
`layout/comparator.py`, all with the helpers of `layout/draw.py`. `signoff run signoff/int1.toml`,
`signoff/int2.toml` and `signoff/quantizer.toml` check each drawn block for DRC and LVS, leaf cells
and assembly. Every bench that holds one of these blocks simulates its leaf cells' extraction
(capacitance only) with the loads of the wires between them, which the layout scripts write into
circuits/int1_wires.spice, circuits/int2_wires.spice and circuits/quantizer_wires.spice. Every other
block (bias, retiming, DAC drivers, replica and its comparator) is a schematic with estimated wire
loads. `make check` runs the four configurations, and `.ci/run` calls it.

Six planted faults must each turn a met row into a missed one: `tests/faults/ota1_feedforward_uncrossed.patch`
(ota1_pm), the layout slip `tests/faults/rc1_bank_bit0_same_side.patch` (LVS of rc1), the layout slip
`tests/faults/rc2_dac2_unit_wrong_side.patch` (LVS of rc2 and int2, in signoff/int2.toml), the layout
slip `tests/faults/quantizer_cmp3_taps_swapped.patch` (LVS of the quantizer, in
signoff/quantizer.toml), the layout slip `tests/faults/rc1_dac1_unit_short.patch` (sndr_peak, through the model's DAC1 weights) and the
logic slip `tests/faults/cal_sar_comp_inverted.patch` (rtl_bench). The DAC1 unit fault is a command fault:
signoff runs `make model-check`, which is `signoff sim` of the model bench at tt with two mismatch
samples, on the faulty copy, where it must print 'row sndr_peak, missed', and on a clean copy, where
it must pass. Aimed at the row itself, it would rerun the model at all 15 corners and samples, two
runs at a time beside the other faults.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| model | calibration of the sample's die against the replica, block decks of benches/model at the code it lands on, at each corner and seed, then the model for 16,384 clocks at -2.5 dBFS, 324.2 kHz (see Model below) | sndr_peak, sndr_peak_stretch |
| pulse | the same block decks but the retiming and swing ones, nominal models, and one DAC1 pulse against the model | model_agreement |
| top | whole circuit: reset, calibration, then 1024 samples of a -2.5 dBFS sine at 312.5 kHz (bin 5) | tran_sndr, power |
| loop1 | both integrators at DAC code 4 with the input balanced, resonator closed, quantizer as load; double injection at int1's stability probes and at each CMFB probe; bank codes 0 and 31 | ota1_gain, ota1_ugf, ota1_pm, ota1_cm_pm |
| loop2 | the same netlist, injected at int2's probes | ota2_pm, ota2_cm_pm |
| noise | .noise of the same netlist at bank code 13, input-referred at the quantizer input, 1 kHz to 1 MHz | noise_in |
| passives | the drawn resistor geometries and one DAC1 unit line with the kit's models | none, so `signoff run` leaves it out and `signoff sim` runs it |
| comp | ladder, seven comparators and the retiming flops, +5 mV and -5 mV around each threshold | comp_delay |
| decision (quantizer.toml) | the drawn quantizer alone, its input walked up through every threshold at +5 mV and down at -5 mV, one full step between decisions, 500 Ohm a side | quantizer_decision (own row, at most 3 ns at ss) |
| retime | every bit toggled up and down through the comparators, flops and DAC drivers into both integrators; charge-equivalent DAC1 edge of each bit | dac_edge_skew |
| startup | supply ramps from zero over 10 us and over 100 ns, VCM from the ladder, the OTAs as load; settling counted from each ramp's end | bias_startup |
| cal | cal_sar in Icarus through d_cosim against the replica, then a step into int1 and one into int2 at the chosen code, int2 loaded by R_fb and the quantizer in its reset phase, time step at most 250 ps | rc_cal, cal_time, rc_sweep, rc2_cal (own row, int2's RC within 5% of R2 C_nom2 = 14.09 ns at every corner and sample) |
| steps | whole circuit: calibration, then +0.5 V and -0.3 V DC, sinc2-decimated over 100 samples each; from 5.25 us +1.3 V then -1.3 V for 50 clocks each, back to +0.5 V, decimated from 64 clocks after the return | tran_dc_error, overload_recovery |
| gain (int1.toml) | ota1 in its integrator on the extraction, DC gain | ota1_gain |
| gain (int2.toml) | ota2 in its integrator on the extraction, loaded by the resonator resistors, DC gain | ota2_gain (own row, at least 50 dB) |
| rtl | cal_sar in Icarus against a behavioural replica and comparator, 31 cases, and the reset test | rtl_bench, rtl_reset |
| flow | cal_sar through the stock OpenROAD flow on sky130hd, KLayout DRC of the GDS, OpenSTA at the slow and fast corners | flow_routed, flow_setup, flow_hold |

The loop and noise benches share `benches/loopfilter.inc`, so they measure one netlist. Its DAC ends
come from dac_drv at code 4 on the real references, the input carries +1/7 of full scale through
50 Ohm to balance it, and the resonator closes through R_fb. The stability probes are 0 V sources
in the integrator and OTA parents, so the benches inject into the same wiring that every other bench
includes. The differential margins are taken from the loop gain's peak above 2 MHz, because the
resonator adds a notch near 0.6 MHz to the loop gain seen at either OTA.

The steps deck runs its two DC levels first, up to 5.19 us, and the overload sequence after
them, so one calibration serves both rows. Up to 5.19 us its DOUT is the same, bit for bit, as
that of the steps deck before the overload was added, and the overload figure came out the same
to six digits as that of the overload deck that it replaced (both at tt, 2026-12-22).

The start-up bench runs Gear integration, because after the fast ramp's corner the trapezoidal
rule rings on the ammeter currents (see the design notes). A negative settle_us means that every
current had settled before the supply reached its final value, so the bench lists the figure in
`as_printed`.

rc_sweep runs the cal bench at tt at 27, 36.5, 46, 55.5 and 65 C. res_high_po's temperature
coefficient moves the RC by 1.95% over those 38 K, which is one bank LSB at the typical code.
The bank code is held until the next reset, so the same rate sets how far the temperature may move
after calibration. The worst error after calibration at a corner is 2.77% (rc_cal at ff), which
leaves 2.23% of the 5%, or 43 K at 1.95% over 38 K. The datasheet asks for a new reset after 40 K.

The cal bench integrates each integrator's input voltage, less the summing node's voltage times one
plus the conductance ratio of the other resistors on it (1.0056 for int1's DAC1 units and R_fb, 0.545
for int2's DAC2 units), and divides by the output's change. int1's window runs from 5 to 45 ns after
the input step. int2's starts 20 ns after it, because R_z steps OTA2's output at once and it rings
for about 12 ns.

The whole-circuit benches have no device noise, because ngspice's devices are silent in transient.
Their clock has no jitter. The noise figure is a .noise estimate of the linear loop filter, because
ngspice has no periodic noise analysis.

`benches/measure.py` holds the measurements that the project writes itself (loop margins, the SNDR of
a sampled record, the decimated DC error). Its tests in `tests/test_measure.py` use signals with known
answers and garbled inputs.

## Results

Figures from `.ci/run` in a fresh clone with an empty HOME and the shared folder beside it, started
2026-12-23 19:22 on the eight-core machine, at commit 4e47971, with nothing else running. Both
integrators and the quantizer are the extraction in every bench that holds them, with their wires'
loads from the layout scripts; the startup bench holds the ladder but no comparator, and the cal
bench holds int1, int2 and the quantizer in its reset phase. The run took 3,745 s.

| Bench | tt | ss | ff |
|---|---|---|---|
| model, lowest sndr_db of 5 seeds | 75.31 | 75.03 | 75.67 |
| model, highest sndr_db of 5 seeds | 79.78 | 79.44 | 78.97 |
| model, highest hd2_dbc and hd3_dbc of 5 seeds | -77.8, -92.5 | -76.8, -89.5 | -78.4, -91.0 |
| pulse, error_pct | 2.80 | 2.77 | 1.96 |
| top, sndr_db | 81.74 | | |
| top, power_mw | 3.015 | | |
| top, hd2_dbc and hd3_dbc | -92.0, -91.4 | | |
| top, peak OTA1 and OTA2 swing (V) | 0.30, 0.45 | | |
| noise, vn_in_uv | 37.7 | 36.0 | 38.9 |
| loop1, gain_db | 58.8 | 59.4 | 57.9 |
| loop1, lowest ugf_mhz (codes 0 and 31) | 134.6 | 126.7 | 156.0 |
| loop1, lowest pm_deg | 70.4 | 72.8 | 67.9 |
| loop1, lowest cm_pm_deg | 66.1 | 68.6 | 65.8 |
| loop2, gain_db | 55.7 | 56.2 | 54.9 |
| loop2, lowest ugf_mhz (codes 0 and 31) | 67.7 | 65.9 | 73.8 |
| loop2, lowest pm_deg | 66.9 | 66.0 | 67.7 |
| loop2, lowest cm_pm_deg | 55.1 | 62.1 | 54.0 |
| comp, slowest delay_ns of 14 | | 1.196 | |
| retime, edge_skew_ps | 1.15 | 1.88 | 0.76 |
| startup, settle_us after the 10 us and the 100 ns ramp | -0.21, 0.49 | -0.19, 0.66 | -0.23, 0.46 |
| cal, worst rc_error_pct of 5 seeds (codes) | 1.64 (12) | 0.88 (2) | 2.77 (26, 27) |
| cal, worst rc2_error_pct of 5 seeds, signed range | 0.53 (-0.53 to -0.10) | 1.20 (-1.20 to -0.50) | 2.17 (-2.17 to -0.59) |
| cal, cal_clocks | 32.33 | 32.34 | 32.33 |
| rc_sweep, rc_error_pct at 27, 36.5, 46, 55.5, 65 C (codes) | 1.30, 1.77, 0.75, 1.25, 1.77 (12, 12, 11, 11, 11) | | |
| rc_sweep, rc2_error_pct at the same temperatures (not a row) | 0.08, 0.42, 1.01, 0.48, 0.08 | | |
| steps, dc_error_pct at +0.5 V and -0.3 V | 0.308, 0.185 | 0.308, 0.196 | 0.319, 0.196 |
| steps, peak OTA1 and OTA2 swing (V) | 0.23, 0.40 | 0.32, 0.59 | 0.22, 0.43 |
| steps, overload_dc_error_pct | 0.319 | 0.308 | 0.319 |
| steps, peak OTA1 and OTA2 swing during overload (V) | 0.81, 0.89 | 0.81, 0.84 | 0.75, 0.95 |
| int1 gain bench, gain_db (`signoff run signoff/int1.toml`) | 55.2 | 55.8 | 54.3 |
| int2 gain bench, gain_db (`signoff run signoff/int2.toml`) | 55.6 | 56.1 | 54.7 |
| quantizer decision bench, slowest decision_ns of 14 (`signoff run signoff/quantizer.toml`) | | 1.488 | |
| rtl, failures and reset_unknowns | 0, 0 | | |
| flow, violations, setup_slack_ns, hold_slack_ns (slow and fast Liberty) | 0, 2.104, 0.179 | | |

tumctsd ended SIGNOFF PASS: every one of its 25 spec items passed (every locked row, the stretch
row too, and the own rows), and all three planted faults were caught (556 s). `signoff run` of
signoff/int1.toml, signoff/int2.toml and signoff/quantizer.toml in the same run ended SIGNOFF
PASS: DRC clean in KLayout's deck and Magic, LVS matched for each assembly and its leaf cells, and
each planted layout fault caught. The cell areas are 1,124 (ota1_cmfb), 26,805 (ota1_core), 139,976
(rc1) and 174,775 um^2 (int1), 1,284 (ota2_cmfb), 31,623 (ota2_core), 65,639 (rc2) and 106,093
um^2 (int2), and 3,614 (comparator), 7,344 (ladder) and 38,733 um^2 (quantizer). rc2 grew from
50,764 um^2 with its shield spines and tracks.

Against the run of 2026-12-23 03:58 (commit 7e7c996), before rc2's shields and the rc2_cal row:

- int2's RC at the calibrated code is 0.10 to 2.17% below nominal over the corners and samples. On
  the layout before, the same bench gave 5.27 to 7.57% above (`signoff sim signoff/tumctsd.toml cal
  --corner tt,ss,ff`, started 2026-12-23 19:04; see the design notes, second integrator layout).
  int1's codes are the same and its errors within 0.06% of RC, because int2 and its load stand
  after int1 and the replica in the deck and leave their mismatch draws alone.
- OTA2's loop unity-gain frequency fell from 80.9, 78.0 and 89.1 MHz to 67.7, 65.9 and 73.8 MHz,
  and its phase margins rose from 61.6 to 66.0 deg or more, while its CMFB margins fell to 54.0 deg
  at ff (58.4 before). rc2's extraction now carries 53 and 72 fF more on outp and outn, 12 and 14 fF
  on sp and sn and 40 and 33 fF on zp and zn, and C2 is 5% smaller; which of them sets the fall was
  not measured.
- The model's worst seed is still sample 3 at every corner, 0.2 to 0.5 dB higher (75.03 dB at ss),
  and the pulse agreement moved from 2.50, 2.72 and 1.42% to 2.80, 2.77 and 1.96% at tt, ss and ff.
- The top bench's record gave 81.74 dB (80.88 dB before), one draw from its spread over the tone's
  phase, and 3.015 mW (3.009 mW).
- The steps bench's peak OTA2 swing at ss rose from 0.38 to 0.59 V. It comes 31 ns after the
  input's 0.8 V step from +0.5 to -0.3 V at 2.994 us, and the decimated error at both levels is
  within 0.02% of before. Which change moved the peak was not measured.

The crossings of the cal bench with the rc2_cal row are under the runs outside CI.

## Model

The model signs off the SNDR over corners and mismatch (sndr_peak and its stretch row), because a
transient of the whole circuit long enough for a 16,384-point spectrum would take days. The command
bench `model` (`python3 model/bench.py model`) runs once for each corner and seed. It runs the block
decks of `benches/model` on the netlist that signoff gives it (int1 extracted, the rest schematics),
with that sample's mismatch, turns their results into one parameter file (`model_params.json` in
the run's folder), and then runs the clock-by-clock modulator of `model/modulator.py` for 16,384
clocks after 512 of settling, with a -2.5 dBFS tone at 324.2 kHz (bin 83), so that the second and
third harmonics fall in band and count.

| Parameter | Block run | Deck |
|---|---|---|
| bank code | cal_sar in Icarus through d_cosim against the sample's replica, after the loop's cells and the retiming block, in the whole circuit's order | cal.sp |
| k1 = T/(R_in1 C1) | operating point of rc1 (extracted) and dac_drv, and C1 at the code that calibration chose, by AC | dac1.sp |
| DAC1 unit weights | operating point with each bit flipped alone, against the input path's current | dac1.sp |
| DAC1 line lag | all seven units stepped into held summing nodes, charge-equivalent edge of the current against that of dp - dn | dac1.sp |
| OTA gains and unity-gain frequencies | double injection at each integrator's probes, as in the loop benches | loops.sp |
| input-referred noise density | .noise from 1 kHz to 1 MHz, the spectrum's own integral as a white density | loops.sp |
| k_fb | the open filter's gain from the input peaks where the NTF has its zeros | loops.sp |
| k_b, k_c, k_z | least-squares fit to one clock's pulse of DAC2 and of the input, five clocks, quantizer load in place; the three pulses run in one ngspice process | pulses.sp |
| loop delay, DAC1 rise and fall per bit | the retime bench's deck itself, each bit's up and down edge after the falling clock | retime.sp |
| sampling lag, flash thresholds | a 10 mV/ns triangle through every threshold, each preamp's zero crossing, and the clock buffer | sampling.sp |
| OTA1 and OTA2 output swing | each OTA open loop in its integrator, its summing nodes swept by DC, the differential output where the gain has fallen by 6 dB, on the corner's nominal models | swing.sp |
| clock jitter | 5 ps rms on the DAC edges, seeded by the sample | |

Every block deck of a sample draws the same die. The kit draws mismatch in the order in which
devices are instantiated, so every deck instantiates the loop's cells through one subcircuit,
`model_cells` in `benches/model/cells.inc`, and differs from the others only in what it connects to
the cells' ports (ideal sources draw nothing). The DAC1 deck instantiates only the first two cells of
that order (`dac1_cells`), and the decks that clock the comparators add the retiming block after
them, so every deck's draws for the cells it shares are the same. The retime bench uses the same
cells. Each deck prints the resistance of one DAC1 unit segment and the threshold shift of
comparator 4's input device to 12 digits, and the bench fails when two decks of one sample differ. In
tt sample 1 of a two-sample run (`signoff sim signoff/tumctsd.toml model --corner tt --samples 2`,
2026-12-22 04:47) every deck printed the segment as 1.735770010903e+04 Ohm, and every deck with
comparators printed -1.89417858447e-03 V. The swing deck is the one exception. It runs on the
corner's nominal models and without signoff's HSPICE compatibility mode, because under that mode
every point of its DC sweeps starts again with gmin stepping (about 3 s a point), so the swing that
clips the model is the corner's and not the sample's own.

The modulator holds each OTA output within that swing and counts the clocks in which it does, and
the bench prints the counts. At -2.5 dBFS nothing clips. At tt the swing deck gave -0.815 to
0.819 V for OTA1 and -0.881 to 0.881 V for OTA2, and the sweep of `make model` peaked at 80.7 dB at
-1.5 dBFS, with OTA2 held in 4 clocks at -0.5 dBFS, in 1,327 at 0 dBFS and both OTAs held from +0.5 dBFS (79 and 5,280 clocks)
(`make model` in a clean clone, 2026-12-22 05:03, which took 4 minutes 49 seconds with other
runs on the machine).

Both block decks that hold the open loop filter first hold y at zero, because only R_fb holds that
filter's DC: one operating point with a current from int1's positive summing node into its negative
one, 0.1 S times y and at most 2 uA (`servo_dc.inc`), which leaves y within microvolts of zero;
then the control script freezes that current in a DC source and turns the feedback off
(`servo.inc`), and the run fails if y is more than 10 mV from zero.

The command bench `pulse` runs the same decks except the retiming and swing ones at each corner on
the nominal models. It fits the coefficients from the DAC2 and input pulses only and then predicts the response
to one pulse of DAC1 bit 4, which the fit has not seen. error_pct is the largest difference at the
four clock edges after the pulse as a percentage of the largest transistor value there.

### Model against transistors at tt

This comparison was made on the circuit of 2026-12-21, with the first layout of int1. The long
record under the runs outside CI repeats it on the present circuit over 2,048 samples, with the
model at the code that calibration chose. There the CI record is that of the run started 2026-12-21 at
21:13 (89.45 dB). The model bench of the present run prints top_record_sndr_db, the model's figure
for the top bench's record, at 78.75 to 79.80 dB for the five tt mismatch samples at the model's
bank code (10), against 85.25 dB on transistors with the nominal models at code 12.

The top bench's record (1024 samples, -2.5 dBFS at 312.5 kHz, no device noise and no jitter) was run
through the model with the same timing: integrators released 556 ns into the run, record from
1.265625 us, tone phase from the start of the run. The model's figure below uses the tt parameters
with the top bench's own calibration code (12). They come from `model/extract.py` run by hand
(`extract(..., code=12)`) on the header and netlist that `signoff sim signoff/tumctsd.toml model
--corner tt --samples 0` wrote on 2026-12-21 at 08:57, because the model bench itself takes the
code nearest the nominal RC (10). A second transistor record with the tone's phase moved
by 90 degrees was run as a scratch copy of the top bench (`signoff sim` of build/scratch/top_phase,
started 2026-12-21 08:54, 66 minutes), calibrated to the same code.

| Record at tt | Transistors (top bench) | Model, same record | Model, 200 records with 1 nV/rtHz of seeded input noise |
|---|---|---|---|
| tone phase 0, the CI record | 89.45 dB | 84.78 dB | 82.9 dB mean, 2.3 dB sigma, 86.2 dB highest |
| tone phase 90 degrees | 82.33 dB | 83.15 dB | 83.1 dB mean, 1.9 dB sigma, 86.6 dB highest |

On the CI record the two differ by 4.7 dB, so the 2 dB agreement asked for is not met there. On the
second record they agree within 0.8 dB. The two transistor records of the same circuit differ by
7.1 dB themselves, and a 1024-sample record puts only 13 in-band bins of quantization noise into the
figure, so one record is a draw from a spread of about 2 dB sigma that the model reproduces. The
out-of-band spectrum is a steadier comparison. Averaged over 11 record starts, the model at code 10
puts within 2 dB of the CI record's noise into each band from 1 to 32 MHz (1 to 4, 4 to 8, 8 to 16,
16 to 25 and 25 to 32 MHz). The other transistor records on file give 82.3 dB (the record with the
phase moved), and 82.0, 83.9, 82.5, 76.0 and 79.9 dB (tt before the DAC track change, ss, ff and two
mismatch seeds at tt, four of them on earlier versions of the circuit), against 76.7 to 87.4 dB for
the model's 200 draws of the CI record at tt with code 10.

Three attempts were made to bring the model to the CI record before the second transistor record was
run:

| Attempt | Change | Model, CI record |
|---|---|---|
| 1 | k_b, k_c, k_z and k_fb fitted to the DAC2 and input pulses, loop delay from the DAC drivers alone (code 10) | 84.7 dB |
| 2 | k_fb from the resonance, the retimed DAC edge and the comparators' sampling lag in the delay (code 10) | 80.3 dB |
| 3 | as 2, at the top bench's calibration code 12 | 84.8 dB |

Attempt 2 brought the out-of-band noise into line with the transistors' (see the design notes), and
attempt 3 put the model on the same bank code. What remains on the CI record is within the spread
that the model shows for records of this length, so we compare on the two records together and take
no further mechanism from this gap.

## Runs outside CI

Each make target below calls `signoff sim` on the same configuration. The runs of the table below ran
on the circuit before int2 was drawn (int1 drawn with its wires, centroid DAC1 units, every
res_high_po at a kit width), at commit d5d917b unless the row names 6037afa, started 2026-12-22
between 15:12 and 17:32 on an eight-core
machine with up to eight runs at once, each make target in a worktree of its own and each hand run
in a folder of its own. The hand runs named below are the same decks that the make
target wrote, run by ngspice with signoff's spiceinit and the sources' phase or the named resistors
changed. Where a run makes resistors ideal, the kit's instances stay in the netlist in their place,
tied to ground, so that every other device draws the same mismatch.

The mismatch runs started before 17:00 drew other dies than the model's samples of the same seed,
because the whole circuit then instantiated its blocks in another order than the model's decks (a
DAC1 unit segment of 17,382.56 Ohm in the top bench's seed 1 against 17,390.66 Ohm in the model's,
printed by hand runs of both decks). From commit 6037afa the whole circuit instantiates its blocks in
the model's order, and the same segment and comparator 4's threshold shift then print the same
values to twelve digits in the top bench's seed 1 and the model's sample 1. The corner runs have no
mismatch, and the new order changes no device in them.

| Run | Command | Started | Result |
|---|---|---|---|
| top at ss | `make top CORNER=ss` | 15:12 | 78.35 dB SNDR (hd2 -92.7, hd3 -79.1 dBc), 2.154 mW, peak swings OTA1 0.300 V, OTA2 0.436 V |
| top at ff | `make top CORNER=ff` | 15:12 | 81.14 dB SNDR (hd2 -92.9, hd3 -82.9 dBc), 3.906 mW, peak swings OTA1 0.284 V, OTA2 0.442 V, 30 min |
| top at ff, tone at 90 degrees | hand run of the ff deck | 15:14 | 84.90 dB SNDR (hd2 -90.7, hd3 -89.6 dBc), 3.907 mW, peak swings OTA1 0.279 V, OTA2 0.439 V |
| top at ff, tone at 180 degrees | hand run of the ff deck | 15:14 | 75.87 dB SNDR (hd2 -94.7, hd3 -76.2 dBc), 3.906 mW, peak swings OTA1 0.283 V, OTA2 0.430 V |
| top at tt, mismatch seed 1 | `make top-mismatch` | 15:12 | 80.13 dB SNDR (hd2 -86.4, hd3 -82.6 dBc), 2.731 mW, peak swings OTA1 0.324 V, OTA2 0.487 V |
| top at tt, mismatch seed 2 | `make top-mismatch` | 15:12 | 79.14 dB SNDR (hd2 -90.7, hd3 -82.7 dBc), 2.490 mW, peak swings OTA1 0.310 V, OTA2 0.460 V |
| top at tt, mismatch seed 1, tone at 180 degrees | hand run of the seed-1 deck | 15:44 | 79.88 dB SNDR (hd2 -84.3, hd3 -86.1 dBc), 2.730 mW, peak swings OTA1 0.308 V, OTA2 0.433 V |
| top at tt, mismatch seed 2, tone at 180 degrees | hand run of the seed-2 deck | 15:44 | 79.49 dB SNDR (hd2 -96.3, hd3 -80.6 dBc), 2.490 mW, peak swings OTA1 0.308 V, OTA2 0.451 V |
| seed 1, DAC2 units as ideal resistors | hand run of the seed-1 deck | 16:08 | 79.38 dB SNDR (hd2 -85.5, hd3 -81.1 dBc), 2.729 mW |
| seed 1, DAC1 units as ideal resistors | hand run of the seed-1 deck | 16:08 | 80.72 dB SNDR (hd2 -92.2, hd3 -81.9 dBc), 2.727 mW |
| seed 1, DAC1 units as ideal resistors with the kit's end capacitances | hand run of the seed-1 deck | 16:28 | 79.92 dB SNDR (hd2 -91.6, hd3 -81.0 dBc), 2.730 mW |
| top at tt, mismatch seed 1, on the model's die | `make top-mismatch` at commit 6037afa | 17:00 | 81.34 dB SNDR (hd2 -93.3, hd3 -84.7 dBc), 2.980 mW, peak swings OTA1 0.311 V, OTA2 0.407 V |
| top at tt, mismatch seed 2, on the model's die | `make top-mismatch` at commit 6037afa | 17:00 | 82.53 dB SNDR (hd2 -95.0, hd3 -86.2 dBc), 2.728 mW, peak swings OTA1 0.291 V, OTA2 0.456 V |
| top at tt, mismatch seed 3, on the model's die | `signoff sim` of a scratch mismatch configuration with three samples, at commit 6037afa | 17:32 | 76.88 dB SNDR (hd2 -77.7, hd3 -87.0 dBc), 3.227 mW, peak swings OTA1 0.305 V, OTA2 0.407 V; seeds 1 and 2 gave the figures above again |
| top at tt, 45% duty cycle | `make top-duty` | 15:13 | 80.68 dB SNDR (hd2 -95.0, hd3 -82.8 dBc), 2.846 mW, peak swings OTA1 0.298 V, OTA2 0.419 V |
| top at tt, 55% duty cycle | `make top-duty` | 15:13 | 81.18 dB SNDR (hd2 -98.3, hd3 -83.3 dBc), 2.847 mW, peak swings OTA1 0.333 V, OTA2 0.498 V |
| power-up at ss | `make powerup` | 15:47 | calibration done 32.1 clocks after RST_N rises (code 2), decimated error 0.32% at +0.5 V, no bubbles, peak swings OTA1 0.23 V, OTA2 0.33 V |
| crossings | `make crossings JOBS=4` | 15:47 | every row met (the crossings table below is the latest run, with the quantizer drawn) |

With both integrators drawn, the top bench ran at ss and ff beside the CI run of 23:02
(`signoff sim signoff/tumctsd.toml top --corner ss` and `--corner ff`, started 2026-12-22 23:14 on the
circuit of commit 3cb57be):

| Run | Result |
|---|---|
| top at ss | 78.75 dB SNDR (hd2 -92.9, hd3 -79.5 dBc), 2.147 mW, peak swings OTA1 0.290 V, OTA2 0.378 V |
| top at ff | 82.67 dB SNDR (hd2 -97.2, hd3 -85.8 dBc), 3.909 mW, peak swings OTA1 0.282 V, OTA2 0.432 V |

OTA2's peak swing at ss is 0.378 V, against 0.436 V before int2 was drawn.

With the quantizer drawn too (`signoff sim signoff/tumctsd.toml top --corner ss,ff -j 2`, started
2026-12-23 04:52 on the circuit of commit 7e7c996, beside `make crossings`):

| Run | Result |
|---|---|
| top at ss | 84.95 dB SNDR (hd2 -95.7, hd3 -90.6 dBc), 2.296 mW, peak swings OTA1 0.293 V, OTA2 0.378 V |
| top at ff | 79.70 dB SNDR (hd2 -92.1, hd3 -83.0 dBc), 4.100 mW, peak swings OTA1 0.280 V, OTA2 0.451 V |

Each is one record of the spread over the tone's phase. OTA2 reached 0.451 V at ff, at the 0.45 V
that its output stage is sized for (design review, G5). The power rose by 0.15 and 0.19 mW at ss and
ff, as at tt, with the comparators' larger latch and drawn capacitance. The top bench at the
duty-cycle ends and on mismatch seeds, and the power-up run, were not repeated with int2 or the
quantizer drawn.

### Long record against the model

`make long` runs the whole circuit at tt on the top bench's input over 2,048 samples after
calibration (32 bins in band, the first 1,024 being the top bench's own record), runs the model
bench at tt beside it, puts the model through the same record (same timing and tone phase, no noise
or jitter, as in the transient) and through 64 other tone phases, and prints the PSD of both in band,
with the tone and its harmonics taken out, and octave by octave from 1 to 32 MHz (levels in dBFS,
difference transistors minus model, and the model's spread over the phases).

On the circuit with the quantizer drawn (`make long` started 2026-12-23 03:51 at commit 7da883c's
circuit, which is the circuit of 7e7c996, 54 minutes on the shared machine; the transistors gave
80.80 dB on the record, the model 81.36 dB on the same record and 79.36 dB on its own 16,384-clock
record, on the nominal die at its calibrated code 12):

| Band | Bins | Transistors | Model, same record | Difference | Model over 64 phases, mean | Standard deviation |
|---|---|---|---|---|---|---|
| in band | 22 | -84.68 | -84.13 | -0.55 | -85.74 | 1.91 |
| 1-2 MHz | 32 | -67.04 | -65.51 | -1.53 | -66.38 | 1.57 |
| 2-4 MHz | 64 | -50.06 | -49.98 | -0.07 | -50.29 | 0.92 |
| 4-8 MHz | 128 | -35.33 | -34.24 | -1.09 | -34.78 | 0.61 |
| 8-16 MHz | 256 | -17.87 | -17.83 | -0.04 | -17.51 | 0.49 |
| 16-32 MHz | 512 | -13.99 | -14.25 | +0.26 | -14.02 | 0.29 |

Every band of the transistors lies within 0.9 standard deviations of the model's spread, and in band
and at 1 to 2 MHz the model's same record carries more noise than the transistors, so the model is
not optimistic there.

Before the model calibrated its own die, on the circuit before the quantizer was drawn (commit
c706691), the same comparison gave the table below. The transistor record is `signoff sim` of the
long deck started 2026-12-23 01:22, and the model is that of `signoff sim signoff/tumctsd.toml model
--corner tt --samples 0` at 01:23, which took bank code 10 while calibration on transistors lands on
12. Two more transistor records with the tone started at 90 and 180 degrees (hand runs of the long
deck, 02:11 to 02:45) were compared with the model's spread too.

| Band | Transistors | Model at code 10, same record | Difference | Model at code 12, same record | Difference |
|---|---|---|---|---|---|
| in band | -87.04 | -87.57 | +0.53 | -85.19 | -1.84 |
| 1-2 MHz | -64.11 | -66.33 | +2.22 | -66.61 | +2.50 |
| 2-4 MHz | -49.69 | -49.57 | -0.11 | -49.23 | -0.46 |
| 4-8 MHz | -35.03 | -33.94 | -1.09 | -35.65 | +0.62 |
| 8-16 MHz | -18.76 | -17.88 | -0.89 | -19.19 | +0.43 |
| 16-32 MHz | -13.57 | -14.40 | +0.83 | -13.98 | +0.41 |

Averaged over the three transistor records, the transistors stood +1.04, +0.40, +0.43, +0.25, -0.75
and +0.19 dB (in band, then each octave from 1 MHz) from the model's 64-phase mean at code 10, and
+1.00, -0.18, +0.48, -0.18, -0.02 and +0.23 dB at code 12. The in-band +1.0 dB is about one standard
error of a three-record mean. The first 1,024 samples of that long record are the top bench's own
record, where the review had found the 3.3 dB at 1 to 4 MHz (+4.67 and +2.42 dB against the model at
code 10 on those samples alone), so most of the difference that the review saw is one record's
spread. The loop itself, measured as the transistors' NTF (the output over the quantization error
e = v - G y read at the sampling instants, bin by bin), stood 0.5 to 0.75 dB over the model's from 1
to 4 MHz and 0.9 dB under it at 12 to 16 MHz with the model at code 10, and within 0.3 dB from 1 to
32 MHz at code 12, which is the cause the design notes give.

### One record's spread

The top bench's record is 1024 samples, so its 1 MHz band holds 16 bins and the third harmonic's
bins (14 to 16) are the band's edge, where the second-order shaped quantization noise is highest.
The record's SNDR and harmonics are therefore one draw from a spread over the tone's starting phase,
which the three ff records above show: 75.9 to 84.9 dB, hd3 from -89.6 to -76.2 dBc, for one die at
one corner. The model, on each run's parameters and with no device noise as in the transient, gives
the same record's spread over 64 starting phases (`model/run.py PARAMS --clocks 1024 --tone-bin 5
--phases 64`, parameters from `signoff sim signoff/tumctsd.toml model` at each corner with
`--samples 0`, and at tt with `--samples 2`, 2026-12-22 15:19 to 15:46; sample 3's from the .ci/run of
17:00), beside its own 16,384-clock record with device noise:

| Die | Transistors, 1024 samples: SNDR (dB), hd2, hd3 (dBc) | Model, 1024 samples, 64 phases: SNDR (dB), highest hd2, highest hd3 (dBc) | Model, 16,384 clocks: SNDR (dB), hd2, hd3 (dBc) |
|---|---|---|---|
| tt | 79.73, -91.6, -81.0 (the .ci/run of 17:00) | 77.7 to 89.3, -91.2, -78.1 | 79.40, -102.4, -97.8 |
| ss | 78.35, -92.7, -79.1 | 76.7 to 89.9, -91.5, -77.3 | 80.24, -99.7, -96.4 |
| ff, three phases | 75.87 to 84.90, -94.7 to -90.7, -89.6 to -76.2 | 77.9 to 90.6, -91.9, -79.0 | 79.92, -102.3, -98.2 |
| tt sample 1, the same die in both | 81.34, -93.3, -84.7 | 76.4 to 87.8, -91.3, -76.7 | 79.72, -97.5, -95.6 |
| tt sample 2, the same die in both | 82.53, -95.0, -86.2 | 76.5 to 87.9, -89.7, -76.8 | 79.28, -95.8, -93.8 |
| tt sample 3, the same die in both, the model's worst at tt | 76.88, -77.7, -87.0 | 73.9 to 79.3, hd2 -80.1 to -77.2, -76.1 | 76.07, -78.8, -93.4 |

Every transistor figure lies inside the model's spread for its die but two at ff: the record at 180
degrees is 2.0 dB below the model's lowest phase and 2.8 dB above its highest hd3, and the record at
90 degrees has hd2 1.2 dB above the model's highest. The harmonics that
the model's long records give are 10 to 20 dB below the short record's bins, so the short record
cannot show distortion at that level, and the specification leaves linearity to the model's long
records. Where a die's distortion is above that level, the record shows it and the model agrees:
sample 3, the model's worst seed at tt, whose DAC1 units give hd2 at -78.8 dBc on the model's long
record, gave hd2 at -77.7 dBc on the transistors, inside the model's -80.1 to -77.2 dBc for the
same record, and 76.88 dB where the model, at the top bench's own phase, gives 77.12 dB (the model
bench's top_record_sndr_db). The scratch configuration is the one `make top-mismatch` writes, with
three samples (`scripts/scratch_config.py mismatch FILE --bench top --samples 3`).

The mismatch runs before the new instantiation order drew other dies. On that seed 1, the second
harmonic held at -86.4 and -84.3 dBc on two phases, so it was that die's distortion. On that die it came from DAC1's units: as ideal
resistors they gave -92.2 dBc, and -91.6 dBc with the kit's end capacitances kept, while ideal DAC2
units left -85.5 dBc (the hand runs above). The model takes each sample's DAC1 unit weights from its
own DAC1 deck, so it sees such a die's units only when it draws the same die, which it now does.

### Crossings

`make crossings JOBS=3`, started 2026-12-23 04:52 with both integrators and the quantizer drawn (the
circuit of commit 7e7c996), each bench once on the nominal models. Every row is met at every
crossing. The runs of 2026-12-22 23:14 (int2 drawn) and 15:47 (before) met every row too.

| Figure | ss, 85 C, 1.71 V | ff, 85 C, 1.71 V | ss transistors, low passives | ff transistors, high passives |
|---|---|---|---|---|
| comp, slowest delay_ns of 14 | 1.249 | 0.959 | 1.192 | 0.800 |
| retime, edge_skew_ps | 1.24 | 0.88 | 1.93 | 0.76 |
| loop1, gain_db | 58.3 | 57.5 | 59.4 | 57.8 |
| loop1, lowest ugf_mhz | 114.8 | 153.3 | 184.6 | 102.4 |
| loop1, lowest pm_deg and cm_pm_deg | 72.6, 72.4 | 68.1, 67.2 | 67.9, 69.9 | 73.7, 65.6 |
| loop2, gain_db | 55.2 | 54.5 | 56.6 | 54.5 |
| loop2, lowest ugf_mhz | 69.7 | 87.6 | 101.7 | 66.7 |
| loop2, lowest pm_deg and cm_pm_deg | 62.9, 67.3 | 65.0, 60.7 | 62.9, 63.1 | 64.0, 58.6 |
| noise, vn_in_uv | 47.1 | 39.4 | 32.7 | 45.2 |
| startup, latest settle_us of the two ramps | 0.58 | 0.47 | 0.48 | 0.53 |
| cal, code and rc_error_pct | 0, 0.18 | 27, 2.51 | 31, 0.92 | 0, 0.10 |
| cal, cal_clocks | 32.34 | 32.33 | 32.34 | 32.33 |
| cal, skew_ns between charge start and strobe | 0.036 | 0.025 | 0.045 | 0.028 |

OTA2's loop unity-gain frequency is lowest at the crossings with high passives (66.7 MHz at ff and
69.7 MHz at ss, 85 C), where R_z and C2 are largest, and its phase margins stay above 58 deg there.

With rc2's shields (commit 3fa53e0 and the crossings' rc2 row), the cal, loop2 and noise benches
were run again at the crossings on the nominal models (`signoff sim build/scratch/crossings.toml cal
--corner ss_hot,ff_low_supply,ss_low_passives,ff_high_passives --samples 0`, started 2026-12-23
20:50, and the same with `loop2 noise`, 20:53). Every row is met. The other benches of `make
crossings` were not run again.

| Figure | ss, 85 C, 1.71 V | ff, 85 C, 1.71 V | ss transistors, low passives | ff transistors, high passives |
|---|---|---|---|---|
| cal, code and rc_error_pct | 0, 0.16 | 27, 2.51 | 31, 0.93 | 0, 0.10 |
| cal, rc2_error_pct (signed) | 0.00 | 0.67 (-0.67) | 2.31 (-2.31) | 0.55 (+0.55) |
| cal, cal_clocks | 32.34 | 32.33 | 32.34 | 32.33 |
| loop2, gain_db | 55.2 | 54.5 | 56.6 | 54.5 |
| loop2, lowest ugf_mhz | 58.9 | 72.6 | 85.0 | 56.0 |
| loop2, lowest pm_deg and cm_pm_deg | 66.8, 63.2 | 68.5, 55.8 | 67.2, 59.0 | 67.6, 56.1 |
| noise, vn_in_uv | 45.1 | 38.8 | 29.2 | 47.2 |

OTA2's loop unity-gain frequency falls to 56.0 MHz at ff with high passives and 58.9 MHz at ss,
85 C, with its phase margins at 66.8 deg or more there.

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

## Calibration logic

cal_sar is judged by two command benches, `tests/rtl/run.sh` (bench rtl) and `flow/run.sh` (bench
flow), which run once each because no process corner bears on them. Both are in CI.

### Testbench

`tests/rtl/cal_sar_tb.sv` reads its cases from `tests/cases/cal_sar_cases.txt`. Each case gives the
needed code (the fractional bank code at which the replica RC is nominal) and the comparator's offset
as a shift of that code in LSBs. The behavioural replica retimes the controls on the rising edge like
the real one, starts charging when the retimed rep_charge rises, and crosses after
4 T (39.27 + code - 0.5) / (39.27 + needed + offset), where 39.27 LSB is the bank's fixed part
(0.76 C_nom) and the half LSB is the replica's smaller fixed part. The comparator is strobed on the
edge at which the retimed rep_strobe rises and goes high when the replica has crossed. The expected
code is then the code nearest to needed + offset, clamped to 0 and 31, which the reference takes by
comparing all 32 codes rather than by a search.

After every falling edge from the release of RST_N, the bench compares all outputs with a reference
sequence: two clocks of the release synchronizer, one that loads the first trial, then five trials of
one replica-reset clock and five charge clocks with the strobe on the fifth. Each trial shows the bits
decided so far and its own bit. cal_done rises on the 33rd falling edge (the specification allows 64
clocks), int_reset is its inverse, and every output holds for 35 clocks after it. The replica also
checks that each strobe comes exactly four clocks after its charge started. Every mismatch counts once
in `failures`.

| Comparator | Output after the strobe |
|---|---|
| prompt | settles 1 ns after the strobing edge and holds |
| late | holds its last decision until 0.3 ns before the falling edge that samples it |
| wrong | shows the opposite decision until 0.3 ns before the sampling edge |
| chatter | toggles at random every 0.7 ns (fixed seed), except from 0.3 ns before to 0.5 ns after the sampling edge |

The cases cover both ends of the bank (needed codes -6, -0.3 and 0.6, and 30.4, 31.45 and 45), the
typical code 12 with offsets of +0.4 and -0.4 LSB, codes 2 and 27 as at ss and ff, a spread of eight
more, the late, wrong and chattering comparators, and five cases in which RST_N falls again 4 ns after
falling edge 1, 3, 14, 30 or 32. There the bench checks that every output is at its reset value 1 ns
later and after each of three clocks, releases RST_N and checks the whole calibration again.

### Reset test

`tests/rtl/cal_sar_reset_tb.sv` holds four instances, each from power-up with comp unknown. In three
of them RST_N goes from unknown to low with the clock running, stopped low and stopped high. In the
fourth the clock stops high during a charge phase of a running calibration and RST_N then falls.
Every output bit is checked 1 ns after RST_N falls and then every quarter period (ten clocks later
for the fourth). `reset_unknowns` counts the output bits that were X or Z in any check, summed over
the four instances, and the test ends with `$fatal` when it is not zero.

Note that RST_N must fall from X or 1 in these benches. Held low from time zero it gives the
flops' asynchronous reset no edge, and Icarus leaves every output unknown.

### Flow

`flow/config.mk` takes cal_sar through ORFS at `$FLOW_HOME` on sky130hd with the slang front end, a
70 by 70 um die, CORNERS = slow fast (ss_n40C_1v60 and ff_n40C_1v95), and 0.1 ns of setup and hold
margin. Timing is repaired after clock tree synthesis in `flow/post_cts.tcl`, which reads the SDC
again with the tree built, so the port budgets count from the mean clock arrival at the registers.
`flow/constraint.sdc` sets the 64 MHz clock, a derate of 0.95 early and 1.05 late on cells and nets,
buf_2 drivers and 5 fF loads.

| Port | Budget against the rising edge | Reason |
|---|---|---|
| comp | arrives 0.3 to 4.0 ns after it | the comparator and its latch are given 3.5 ns at ss, and the search samples comp on the falling edge |
| code, cal_done, rep_reset, rep_charge, rep_strobe, int_reset | 1.5 ns setup and 0.2 ns hold at the next one | the replica's flops and the bank drivers take them on the rising edge after the falling edge that sets them |
| rst_n | at most 5 ns to every reset pin, no hold check | asynchronous; only the release pair times its rise |

`flow/run.sh` runs `make` and `make drc` of the flow with WORK_HOME in its own output folder, then
one OpenROAD session for each corner on 6_final.odb and 6_final.spef, with only that corner's
Liberty and the same SDC. `violations` is the detailed router's last count, plus the antenna nets and
pins it reports, plus the count of the KLayout deck on 6_final.gds. A missing report or line stops the
script with an error. The SPEF is the flow's one OpenRCX extraction with the platform's rules, so
both corners are timed on nominal parasitics and not on max and min RC.

### Results

Run on 2026-12-21 with `signoff sim signoff/tumctsd.toml rtl --corner tt` and
`signoff sim signoff/tumctsd.toml flow --corner tt` (both started 08:30). The synthesised block
has 74 cells (16 dfrtn_1 and one dfstp_1 among them), 1,031 um^2 after clock tree synthesis at 29%
utilization. The flow bench took 2.5 minutes, of which the flow and its DRC took 146 s.

| Figure | Limit | Result |
|---|---|---|
| failures, 31 cases | 0 | 0 |
| reset_unknowns | 0 | 0 |
| violations (routing, antennas, KLayout DRC) | 0 | 0 (0, 0, 0) |
| setup_slack_ns | at least 0 | 2.104 (ss, comp to code[3]); 3.311 at ff |
| hold_slack_ns | at least 0 | 0.179 (ff, release_sync[0] to release_sync[1]); 0.592 at ss |

The planted fault `tests/faults/cal_sar_comp_inverted.patch` clears the trial bit on a high comp.
Applied with `patch -p1` to a copy of the project, it gave `failures = 1943` with `reset_unknowns = 0`,
so rtl_bench is missed. `signoff run --only faults` was not run for it, because that group can't be
narrowed to one fault and would rerun the ota1 fault's loop benches too.

## CPU time

Each ngspice run takes one core, and signoff runs up to eight at once on the eight-core machine, so
a run's wall-clock time stands for its CPU time. The minutes below come from the files of each run
folder, from the command file to the last file written (`python3 scripts/run_minutes.py
build/signoff/tumctsd/spec` on a finished run).

### The run with int2's RC row

`.ci/run` in a fresh clone with an empty HOME and CI=true, started 2026-12-23 19:22 at commit
4e47971, took 3,745 s (62.4 minutes) and ended SIGNOFF PASS for the four configurations, with
nothing else running on the machine. That is over the hour that CI must stay inside on this
machine, and it stands in signoff/pending (ci_time).

| Bench | Runs | Minutes a run | Run-minutes |
|---|---|---|---|
| model | 15 | 7.7 to 9.6 | 129.8 |
| steps | 3 | 29.8 to 32.8 | 94.5 |
| cal (rc_cal, cal_time, rc_sweep, rc2_cal) | 20 | 2.4 to 3.2 | 55.2 |
| top | 1 | 51.8 | 51.8 |
| pulse | 3 | 2.8 to 3.1 | 8.6 |
| loop2 | 3 | 1.4 to 1.8 | 4.6 |
| loop1 | 3 | 1.4 to 1.7 | 4.4 |
| retime | 3 | 1.0 to 1.6 | 3.9 |
| flow | 1 | 2.6 | 2.6 |
| comp | 1 | 2.2 | 2.2 |
| startup | 3 | 0.3 to 0.4 | 1.1 |
| noise | 3 | 0.1 | 0.3 |
| rtl | 1 | under 0.1 | 0.0 |
| all rows | 60 | | 359.2 |
| planted faults, after every row | | 9.3 (wall) | |

The top bench ran from the start to 51.8 minutes, every other row had finished 44.5 minutes in, and
all eight cores were busy until then. The faults took 556 s after the top bench, most of it the
DAC1 unit fault's model runs.

Most of the rise against the run of 03:58 is the machine. flow and comp, which hold nothing that
changed, took 2.6 and 2.2 minutes against 1.7 and 0.9, and the first 128 clocks of the top bench at
tt (the deck of this run, cut at 2 us) took 304.9 s of CPU with the present rc2 and 301.1 s with
the rc2 and int2 wires of commit 7f339e9, side by side with nothing else running (20:37). The same
deck of the circuit before the quantizer was drawn took 114.5 and 112.7 s on the quiet machine of
2026-12-22 22:57. So the shields cost a whole-circuit clock about 1%, and the machine ran this deck
2.3 times slower than on 2026-12-22 evening and about 1.6 times slower than at 03:58.

The cal bench's own cost grew with int2 and its load: a cal run at tt took 168.0 s of CPU with int2
and the seven comparators as its load, and 112.9 s without the comparators, side by side beside two `signoff sim` runs of the cal bench (hand runs of the deck at tt with the
mended rc2, its int2 window then starting at 630 ns, 2026-12-23 19:05). Before int2 was added, the same runs took 1.3 to 1.4 minutes
each, five at once. Its 20 runs add about 40 run-minutes, which run beside the top bench on the
other cores.

The commits after 4e47971 change documents, the crossings' scratch configuration, a comment in the
cal deck and the layout helpers' code, whose GDS came out the same. A fresh clone of the last of
them ran `make build layout unit` and `signoff run` of signoff/int1.toml, int2.toml and
quantizer.toml to SIGNOFF PASS (started 2026-12-23 21:27). The whole `.ci/run` was not rerun on it.

### The run with the quantizer drawn

`.ci/run` in a fresh clone with an empty HOME and CI=true, started 2026-12-23 03:58 at commit
7e7c996, took 2,227 s (37.1 minutes) and ended SIGNOFF PASS for the four configurations. The
machine was shared: `make long` (one ngspice process) ran beside it from start to end, and the same
deck of the circuit before the quantizer took about 1.35 times the CPU on this machine that day that
it took the day before (see the cost of the quantizer below).

| Bench | Runs | Minutes a run | Run-minutes |
|---|---|---|---|
| model | 15 | 3.8 to 5.0 | 67.6 |
| steps | 3 | 18.5 to 20.0 | 58.1 |
| top | 1 | 30.8 | 30.8 |
| cal (rc_cal, cal_time, rc_sweep) | 20 | 0.6 to 1.0 | 14.9 |
| pulse | 3 | 1.3 to 1.6 | 4.2 |
| loop2 | 3 | 0.6 to 0.9 | 2.3 |
| retime | 3 | 0.6 to 0.9 | 2.3 |
| loop1 | 3 | 0.6 to 0.8 | 2.1 |
| flow | 1 | 1.7 | 1.7 |
| comp | 1 | 0.9 | 0.9 |
| startup | 3 | 0.1 to 0.2 | 0.5 |
| noise | 3 | under 0.1 | 0.2 |
| rtl | 1 | under 0.1 | 0.0 |
| all rows | 60 | | 185.5 |
| planted faults, after every row | | 5.2 (wall) | |

The top bench ran from 69 s after the start to 31.9 minutes, every other row had finished 23.7
minutes in, and the faults took 312 s after the top bench, most of it the DAC1 unit fault's two
model samples, which now calibrate their die first. `signoff run` of signoff/int1.toml, int2.toml
and quantizer.toml ran beside the main configuration in under two minutes each. The model bench's
run-minutes nearly tripled: each sample now runs the calibration deck (about 45 s of CPU at tt on a
quiet machine), and the model's fifteen samples and the three steps runs shared eight cores with
`make long` and the other benches for the first 24 minutes. The top bench is still the whole
critical path. A machine 2.7 times slower than this one on this day would take about 100 minutes
(37.1 minutes times 2.7, an estimate, not a run), inside the 120-minute hard limit, and the
specification's aim of 30 minutes is not met (signoff/pending, ci_time).

A second `.ci/run`, on commit 62b92f4 (the layout helper's track order, the calibration deck's
exit on failure and the long deck's saves, after the review of the change), in a clone under
/tmp/tmp.VZAsGfcdFk started 2026-12-23 05:31, hung in every model sample's calibration deck and was
stopped 31 minutes in: ngspice lowercases the co-simulation module's path, which held capitals (see
the design notes, model). The mend, commit 922b788, was checked by `signoff sim
signoff/tumctsd.toml model --corner tt --samples 0` in a fresh clone under /tmp/CheckAN5Z
(2026-12-23 06:04), where calibration landed on code 12 at 556 ns and the model gave 79.36 dB, as
before. The whole `.ci/run` has not been
run on it.

### The run with int2 drawn

`.ci/run` in a fresh clone with an empty HOME and CI=true, started 2026-12-22 23:37 at commit
2593fc7 with nothing else on the machine, took 1,506 s (25.1 minutes) and ended SIGNOFF PASS for
the three configurations. Its figures are the same, to the last digit of values.csv, as those of the
run started 23:02 at commit 3cb57be, whose layout scripts drew the same shapes before their helpers
moved into layout/draw.py; that run took 1,322 s (22.0 minutes) with the top bench at ss and ff and
the crossings started on the same machine 12 minutes in.

| Bench | Runs | Minutes a run | Run-minutes |
|---|---|---|---|
| steps | 3 | 12.0 to 12.7 | 36.7 |
| model | 15 | 1.3 to 2.1 | 24.2 |
| top | 1 | 21.9 | 21.9 |
| cal (rc_cal, cal_time, rc_sweep) | 20 | 0.4 to 0.6 | 9.8 |
| pulse | 3 | 0.9 to 1.0 | 2.9 |
| retime | 3 | 0.5 to 0.6 | 1.6 |
| loop2 | 3 | 0.4 to 0.7 | 1.4 |
| flow | 1 | 1.4 | 1.4 |
| loop1 | 3 | 0.3 to 0.6 | 1.3 |
| comp | 1 | 0.7 | 0.7 |
| startup | 3 | 0.1 to 0.2 | 0.4 |
| noise | 3 | under 0.1 | 0.1 |
| rtl | 1 | under 0.1 | 0.0 |
| all rows | 60 | | 102.4 |
| planted faults, after every row | | 2.6 (wall) | |

The top bench ran from 38 s after the start to 22.5 minutes, every other row had finished 13.4
minutes in, and the faults took 155 s after the top bench. `signoff run signoff/int1.toml` and
`signoff run signoff/int2.toml` ran beside the main configuration in under a minute each. The top
bench is the whole critical path. A machine 2.7 times slower than this one would take about
68 minutes (an estimate by that ratio, not a run), inside the 120-minute hard limit and above the
specification's aim of 30 minutes.

The same `.ci/run` on commit 7b2cdf7 (documents only after 2593fc7), started 2026-12-23 00:06 in a
fresh clone with an empty HOME and CI=true, with nothing else on the machine, took 1,369 s
(22.8 minutes) and ended SIGNOFF PASS for the three configurations, with the same values.csv: the
top bench 19.6 minutes, all rows 92.5 run-minutes, the faults 148 s.
The last one, on commit 1031e46 (the gain benches' shared fixture, and documents), started
2026-12-23 00:34 the same way, took 1,245 s (20.8 minutes) and ended SIGNOFF PASS for the three
configurations with the same values.csv and the same gain figures: the top bench 17.6 minutes, all
rows 88.2 run-minutes, the faults 154 s.

### The cost of the quantizer's fingers and extraction

The fingered comparator has 35 MOSFETs against 25 before, so the seven add 70 to the whole circuit,
and its loads are eight resistor strips against two. Its extraction keeps the same devices and adds
112 wiring capacitors a comparator, the ladder's 172, and the drawn wires' 11 loads. The modified
nodal matrix grows from 5,990 to 6,424 equations with the fingers and to 6,426 with the extraction.

The first 128 clocks of the top bench at tt (the deck that `signoff sim` wrote, cut at 2 us as
above) were run for three circuits side by side on the eight-core machine, 2026-12-23: the drawn
integrators with the comparator and ladder as they were before (commit c706691), the fingered
comparator as a schematic with the present circuit otherwise (35 kOhm loads, no wire loads; a scratch
configuration without the two new layout keys, 02:32), and the present circuit with both extracted.
The machine was not quiet: one long transient ran beside every set, one or two more beside sets 1
to 3, and five short model runs beside set 4. The same deck of the circuit before took 114.5 and
112.7 s on the quiet machine of 2026-12-22 (see the cost of int2's extraction), so the machine itself
gave about 1.35 times less on 2026-12-23.

| Set | Started | Before (s of CPU) | Fingered schematic (s) | Extracted (s) |
|---|---|---|---|---|
| 1 | 03:37 | 187.9 | 179.4 | 199.7 |
| 2 | 03:40 | 208.1 | 226.0 | 201.3 |
| 3 | 03:44 | 188.1 | 227.6 | 213.9 |
| 4 | 04:37 | 172.8 | | 189.8 |
| 5 | 04:41 | 153.3 | | 181.5 |

The three circuits take 9,467, 9,289 and 9,020 time points (41,992, 42,051 and 39,279 Newton
iterations), so the lower loads of the present comparator shorten the path. Per time point the
extraction costs 20.1 to 23.7 ms against 16.2 to 22.0 ms before, and the fingered schematic 19.3
to 24.5 ms. On the two quietest sets (4 and 5) the extraction took 1.10 and 1.18 times the CPU of the
circuit before, so we take the quantizer's cost to a whole-circuit clock as about 15%, with sets 1 to
3 showing how far one set moves under load.

### The cost of int2's extraction

The extraction of int2 adds 23 MOSFETs to the whole circuit (ota2_core's 17 devices are drawn as 32
fingers and each ota2_cmfb's 5 as 9, while rc2 keeps its 62), 20 dummy resistor strips and 44 dummy
MIM plates tied to vss, which carry nothing, and 976 wiring capacitors (761 in rc2, 167 in
ota2_core and 24 in each ota2_cmfb). The modified nodal matrix grows from 5,801 to 5,990 equations.
Every finger is 8 um wide or more, in the model bin of the schematic's devices, and the row-end
dummies are gate poly only, as in int1, so Magic extracts no device from them.

The first 128 clocks of the top bench at tt (the deck that `signoff sim signoff/tumctsd.toml top
--corner tt` wrote, with the transient cut at 2 us), were run with int2 as a schematic with its
estimated wire loads (commit 8bfeec4) and with int2 extracted (commit bb213b1), two at a time on
the eight-core machine, 2026-12-22:

| Pair | Started | Machine | int2 schematic (s of CPU) | int2 extracted (s of CPU) | Ratio |
|---|---|---|---|---|---|
| 1 | 22:33 | beside the top bench | 160.1 | 167.8 | 1.048 |
| 2 | 22:39 | beside the top bench | 143.5 | 165.7 | 1.155 |
| 3 | 22:57 | nothing else running | 114.5 | 129.3 | 1.129 |
| 4 | 22:59 | nothing else running | 112.7 | 132.6 | 1.177 |

Both runs take the same path (9,521 against 9,467 time points and 42,376 against 41,992 Newton
iterations), so the extraction costs about 15% more CPU a clock, by device evaluation and the larger
matrix, which is 0.89 against 1.02 s a clock on the quiet machine. The two pairs under load show how
far one pair can move, which is why the quiet pairs are the figure.

### The run with int1's wires

`.ci/run` in a fresh clone with an empty HOME, started 2026-12-22 16:28 at commit 478a91b (int1's
wires, centroid DAC1 units and kit resistor widths in), took 1,485 s (24.8 minutes) and ended
SIGNOFF PASS for both configurations. One hand run of the top deck ran beside it on the same
machine for its first 22 minutes.

| Bench | Runs | Minutes a run | Run-minutes |
|---|---|---|---|
| steps | 3 | 13.2 to 14.9 | 41.8 |
| model | 15 | 1.5 to 2.3 | 28.0 |
| top | 1 | 21.9 | 21.9 |
| cal (rc_cal, cal_time, rc_sweep) | 20 | 0.5 to 0.8 | 11.9 |
| pulse | 3 | 0.9 to 1.1 | 3.0 |
| flow | 1 | 1.6 | 1.6 |
| retime | 3 | 0.4 to 0.5 | 1.4 |
| loop1 | 3 | 0.4 to 0.6 | 1.4 |
| loop2 | 3 | 0.4 to 0.6 | 1.3 |
| comp | 1 | 0.7 | 0.7 |
| startup | 3 | 0.1 | 0.4 |
| noise | 3 | under 0.1 | 0.1 |
| rtl | 1 | under 0.1 | 0.0 |
| all rows | 60 | | 113.4 |
| planted faults, after every row | | 2.3 (wall) | |

The top bench ran from 33 s after the start to 22.4 minutes, every other row had finished 15.4
minutes in, and the faults took 139 s after the top bench. `signoff run signoff/int1.toml` ran
beside the main configuration in under a minute. This machine is faster than the one of the 05:30
run below: comp took 0.7 against 1.5 minutes and the top bench 21.9 against 40.5, so the two runs'
minutes are not comparable bench by bench. A machine 2.7 times slower than this one would
take about 67 minutes (an estimate by that ratio, not a run), inside the 120-minute hard limit.

The same `.ci/run` on the last commit of this change (1712dbf, documents only after 6037afa), started
2026-12-22 18:03 with nothing else on the machine, took 1,586 s (26.4 minutes) and ended SIGNOFF PASS
for both configurations: the top bench 23.8 minutes, steps 41.4 and the model 24.6 run-minutes, the
faults 121 s.

The last `.ci/run` of this change, on commit e89fb6b (the instantiation-order test added, documents),
started 2026-12-22 18:48 in a fresh clone with an empty HOME and CI=true, with nothing else on the
machine, took 1,249 s (20.8 minutes) and ended SIGNOFF PASS for both configurations: the top bench
17.4 minutes, steps 27.2 and the model 19.0 run-minutes, the faults 178 s. The same benches took 26.4
minutes at 18:03, so this machine's speed moves by about a quarter from run to run.

### Before and after the cuts

The run started 2026-12-21 21:13 (commit 9e61954) is the one before the cuts; the run started
2026-12-22 05:30 (commit 0a5fe4d) has them.

| Bench | Runs | Minutes a run, 12-21 21:13 | CPU-minutes, 21:13 | Minutes a run, 12-22 05:30 | CPU-minutes, 05:30 |
|---|---|---|---|---|---|
| top | 1 | 70.3 | 70 | 40.5 | 40.5 |
| steps (with overload since 12-22) | 3 | 23.4 to 26.3 | 75 | 23.0 to 26.2 | 73.1 |
| overload | 3 | 23.8 to 25.7 | 74 | | |
| model | 15 | 6.9 to 8.4 | 115 | 2.7 to 3.6 | 47.6 |
| cal (rc_cal, cal_time, rc_sweep) | 20 | 5.4 to 7.8 | 132 | 1.2 to 1.8 | 30.7 |
| pulse | 3 | 3.5 to 4.4 | 12 | 2.7 to 3.0 | 8.6 |
| retime | 3 | 3.0 to 3.4 | 9.6 | 0.7 to 0.9 | 2.6 |
| loop1 | 3 | 1.5 to 2.3 | 5.7 | 1.1 to 1.3 | 3.6 |
| loop2 | 3 | 1.5 to 2.6 | 6.2 | 0.9 to 1.3 | 3.3 |
| comp | 1 | 2.6 | 2.6 | 1.5 | 1.5 |
| flow | 1 | 3.8 | 3.8 | 2.2 | 2.2 |
| startup | 3 | 0.4 | 1.2 | 0.2 | 0.7 |
| noise | 3 | 0.2 | 0.6 | 0.1 | 0.3 |
| all rows | | | 508 | | 214.6 |
| planted faults, after every row | | 6.8 (wall) | | 4.2 (wall) | |

The two runs were made on machines of different speed. comp and flow did not change, and they took
1.73 times as long at 21:13 (the machine lent 4.5% of its CPU elsewhere on average then, none at
05:30 by vmstat), so the 21:13 benches stand for about 294 CPU-minutes on the 05:30 machine, and the
cuts took 27% off. Taken bench by bench from before-and-after runs on the same machine (below), the
old benches come to about 280 CPU-minutes, 23% more than now. The aim of a third less is not
reached.

| Cut | Mechanism, measured | Before | After |
|---|---|---|---|
| cal | `tran 50p 670n` capped every step at 50 ps; only int1's output in the 10 ns after the input step needs a fine step (see the design notes), so the cap is 250 ps | 14,694 points, 189.7 s (tt, 2026-12-22 04:34, side by side) | 4,788 points, 98.5 s |
| steps and overload | one deck, one calibration and one start for both rows | 43,418 points in two decks (tt) | 38,018 points |
| model, one sample | the three pulses in one ngspice process with one servo operating point; retime deck at a 20 ps step limit (7,890 to 3,996 points); the fixture and the new swing deck cost some of it back | 313.6 s (tt, 04:03) | 234.6 s (tt, 05:03) |
| top, first 128 clocks | int1 drawn with 112 MOSFETs in place of 278 | 346.2 s, 9,508 points, 42,216 iterations | 302.3 s, 9,589 points, 42,529 iterations |

The top bench's rows are the longest path. At 05:30 it ran from the start to 40.5 minutes, 2.20 s a
clock over its 1,106 clocks, every other row had finished 26.2 minutes in, and the faults took 4.2
minutes after the top bench. The whole `.ci/run` took 45.4 minutes (2,724 s), the layout and unit
tests under a minute of it, and `signoff run signoff/int1.toml` ran beside the main
configuration in under a minute. On the slowest machine on file, where the top bench took 70.3
minutes at 21:13, the same benches would come to about 70 minutes by the ratios above (an
estimate, not a run). The specification aims CI at 30
minutes, which would need the top bench near 25 minutes on this machine, and that stays open
(`ci_time` in signoff/pending).

### The top bench's clock

Side by side on the quiet machine (2026-12-22 06:18, three runs at once), the first 128 clocks of the
top bench at tt took 346.2 s of CPU with the first layout of int1 (2.70 s a clock), 302.3 s with the
present one (2.36 s) and 259.9 s with int1 as a schematic (2.03 s). The drawn cells' cost fell from
1.33 to 1.16 times the schematic's, and the clock from 2.70 to 2.36 s, 12.7% less, short of the fifth
that was aimed at. Runs in pairs under load (2026-12-22 03:24 to 04:37) gave 9% to 17% and 20% a
Newton iteration. Device evaluation is 72% of the analysis time (209.8 of 291.9 s). The circuit has
988 MOSFETs, against 956 in the schematic:

| Block | MOSFETs | Note |
|---|---|---|
| replica | 338 | 246 in its kit cells (retiming flops, buffers, clock gate), 60 in its two banks, 26 in its comparator; idle after calibration |
| retime | 181 | seven sense-amplifier flops and the clock buffers |
| seven comparators | 175 | |
| rc1 and rc2 | 124 | mostly bank switches, static while converting |
| OTA1 (drawn) | 59 | |
| two DAC drivers | 56 | |
| OTA2 | 27 | |

ngspice evaluates every device at every Newton iteration whether it moves or not. Six static banks
(180 MOSFETs) added to a copy of the deck made it 18.6% slower, and the seven comparators 35%. So
most of what is left is the IP's own circuit, and a cut would have to change the circuit. Device
bypass, which skips devices whose terminals do not move, saved 17% and was not taken, because it
raised the third harmonic by 13 dB (see the design notes). The step limit of 0.98 ns binds for 9 of
the 64 steps of a clock, so lifting it would save at most about 10% of the points, and it would
change the DOUT record that the steps row has kept, so it was not tried in a whole run.

### Where the remaining CPU goes

steps is 34% of the total, the model 22%, the top bench 19%, cal 14% and pulse 4%. The steps deck
runs 601 clocks a corner at a whole-circuit clock's cost, because its windows need 245 samples of
the two DC levels and the overload sequence with 163 clocks before its window. A model sample
spends about 45 s in the loops deck (seven operating points of the open filter, each with gmin
stepping), 42 s in the sampling deck (which holds every cell so that it draws the same die), 69 s
in the retime deck, 45 s in the pulses, 25 s in the swing deck and 9 s in the DAC1 deck (tt,
2026-12-22 05:03). A cal run takes 4,788 time points.
