# Design notes

Each entry is a failure met while designing, with its cause and the fix that went in. The figures come
from `signoff sim` runs of the named bench, or of scratch decks built the same way, at the corner
named (tt where none is), on 2026-12-20.

## Loop and integrators

| Failure | Cause | Fix |
|---|---|---|
| The speed probe of the whole loop showed no input at all | the probe's sine was written `2M`, which SPICE reads as 2 mHz | frequencies are written with `Meg` or `k`, as in the top bench's `312.5k` |
| The fit of the loop coefficients found a single R_z, where the plan expected two roots of a quadratic and took the larger | with the half-sample delay and the DAC1 line lag the two roots merge, and the residual is flat between R_z/R2 = 0.85 and 1.0 | we keep the least-squares solution (R_z = 13.1 kOhm, R2 = 14.1 kOhm); its pulse response matches the target within 0.1% of peak |

## OTAs and bias

| Failure | Cause | Fix |
|---|---|---|
| OTA1 first-stage CMFB loop at -16 deg of phase margin | the distributed RC of the 500 kOhm sense resistors and the control diode's pole sat below the 63 MHz crossing | MIM bypass capacitors across the sense resistors, and about 1 pF from each first-stage output to ground in place of 0.25 pF across them |
| Second-stage and feed-forward tails in triode at ss (tail node at 0.10 V) | the nfet_01v8 threshold is about 0.77 V at -40 C with the gates at 0.9 V | low-threshold pairs at L = 0.35 um |
| loop2 phase margin 37 deg at tt | the feed-forward zero sat too high for OTA2's R_z load | half the first-stage current in OTA2 and larger first-stage capacitors |
| OTA2 output CMFB margin 33 to 36 deg | most of the output load current was in the CMFB-controlled mirror (ratio 8.5) | 170 uA fixed and 60 uA controlled |
| OTA2 UGF 118 MHz at ss and 85 C | the feed-forward gm falls at high temperature | feed-forward current raised to 360 uA, second stage cut to 100 uA, input pair narrowed from 20 to 10 um. A wider feed-forward pair made it worse (113 MHz) through its own capacitance |
| The margin script reported the loop gain's first point as the OTA's DC gain | an integrator's loop gain peaks above DC, so that point is not the amplifier's gain | the loop decks print gain_db themselves from the OTA's own transfer at 10 Hz, and the script prints only UGF and phase margin |
| A swing check latched with both outputs at 0.13 V | bench loads tied to the VCM divider (about 9 kOhm) pulled VCM to 0.46 V | nothing draws DC current from vcm |
| A bias stuck at zero could read as settled | the 2% test was relative to a final value of a few pA | the startup bench first checks that every final mirror current is above 2 uA |
| OTA2's output common mode sat at 0.84 V at tt, 60 mV below VCM, which is where most of its measured swing went | the fixed output load gave 151 uA where 170 uA was meant (mirror ratio at the output's drain voltage), and the CMFB pair needed a standing offset to make up the rest, since its gain is one stage | fixed load widened from 136 to 150 um, which leaves -13, -45 and +18 mV at tt, ss and ff (loop1 bench operating point) |
| The top bench at ss still took OTA2 0.49 V from 0.9 V, with hd3 at -78 dBc (77.1 dB SNDR) | the output common mode was still 45 mV low at ss, because the CMFB pair's gm sets the standing error and the mirror ratio moves with the corner | CMFB error pair widened from 4 to 16 um and the fixed load to 156 um, which leaves +6, -18 and +32 mV at tt, ss and ff, with the lowest CMFB phase margin at 55.7 deg (loop2 bench). The top bench at ss was not run again after this change |
| The loop benches' operating point put the input common mode at 0.97 V | a differential source stacked on a 0.9 V source moves the common mode by half its value | one source a side around 0.9 V |
| With the resonator closed through the other integrator, loop2 reported a unity-gain frequency of 0.42 MHz and -174 deg | the resonator adds a notch near 0.6 MHz to the loop gain seen at OTA2's probes, and the margin sweep started at the loop gain's peak below it | the sweep starts at the loop gain's peak above 2 MHz |
| The bias start-up pull-up (pfet W = 0.42 um, L = 20 um) stops ngspice's BSIM4 parameter check at ss (Pclm < 0) | the model is not valid at that length when cold | two L = 8 um devices in series |
| OTA2 was taken to leave saturation at ss on its 0.49 V peak (MF and M2 bounded at 0.9 V - Vt, about 0.40 V) | the bound took Vt as about 0.5 V, but with its source at 0.20 V the lvt threshold is 0.653 V; a DC sweep of OTA2 in its integrator at ss, -40 C (nominal models, 2026-12-22) left MF and M2 104 to 129 mV above Vdsat at 0.41 V. The distortion is gain compression by the L = 0.35 nfets' output conductance (56.0 dB at balance, 49.5 dB at 0.41 V), no worse at ss than at tt (cubic error 74 and 84 uV at the summing node) | not mended. MF 57/0.5 with M2 34/0.5 halved the cubic error and kept loop2 met (56.1 deg at ss), but cost 15% of the loop's UGF and gave the model 78.9 dB against 80.2 dB at tt. Raising the output common mode 50 mV made it worse (118 uV), through the pfets near the top peak. On the present circuit the top bench at ss gave OTA2 0.436 V and OTA1 0.300 V at their peaks, 78.3 dB, hd3 at -79.1 dBc and 2.15 mW (`make top CORNER=ss`, 2026-12-22 15:12). That hd3 is one draw of the record's spread: the model's same record at ss, with no device noise, reaches -77.3 dBc over 64 starting phases while its 16,384-clock record gives -96.4 dBc (see the top bench's third harmonic at ff, under benches and targets). OTA2 still passes 0.45 V on some records at tt (0.487 V on mismatch seed 1, 0.498 V at 55% duty cycle); at tt the lvt threshold is lower than at ss, -40 C, so MF and M2 keep more room there than at ss, where it was measured at a 0.49 V excursion (not measured at tt) |

## Quantizer and DAC drivers

| Failure | Cause | Fix |
|---|---|---|
| Comparators repeated their last decision at 5 mV | the NAND SR latch loaded the two StrongARM outputs differently with the held state | each StrongARM output drives the bottom device of its NAND stack |
| "Timestep too small" at a clock edge in the comp bench | ngspice breakpoint handling with a 5 ps step | 10 ps step, and the input step moved 0.5 ns after the falling edge |
| Preamp offset 5.1 mV at W L = 5 um^2 | threshold mismatch of the four low-threshold input devices | W L = 6 um^2, at the cost of input capacitance (29 fF an input) |
| Regular nfet input pairs had no headroom at tap 1 (0.675 V) at ss | the threshold is too high when cold | low-threshold devices at L = 0.5 um |
| A DAC1 unit switching down landed 101 ps after one switching up at tt (retime bench, 743 against 844 ps after the falling edge), which set a flat in-band floor and held the whole circuit at 71.3 dB | the transparent retiming latch opened its transmission gate's pfet about 100 ps before its nfet and the release of the feedback device, and dn was one inverter deeper than dp | a sense-amplifier flop on the falling edge with a NAND latch, in which a rise and a fall take mirror-image paths from the same clock edge, q and qb each one inverter from the latch, and DOUT buffered from q. The skew is 0.74, 1.36 and 0.49 ps at tt, ss and ff, and the top bench gives 81.1 dB at tt |
| The first retime bench started both integrators from an unbalanced operating point, with int1 at 1.65 V differential | the DAC code at time zero is not the one the loop settles to | both integrators are held in reset for the first 36 ns |
| The flops made the whole circuit 27% slower to simulate (3.61 against 2.85 s a clock over the first 100 clocks, same number of time points) | 119 more transistors | none; the top bench takes 75 minutes at tt, inside its 110-minute cut |
| Tap kickback of 12 to 13 mV peak to peak | StrongARM clock edges couple through the tap-side devices | about 0.5 pF of MIM on each tap |
| The outer comparators' preamp tails sit in triode at ss, -40 C: comparator 1's tail on the tap-1 side has 96.6 mV of Vds against 126 mV of Vdsat and carries 11.6 uA against 14.7 uA in the other tail, and the replica comparator's tail has 18 mV to spare | the pair that compares the input with tap 1 (0.675 V) or tap 7's mirror sits 0.45 V below the other pair, and vbn's overdrive sets every tail's Vdsat, so no width or length of the tail alone lowers it | not mended. The two pairs then differ in gm, which moves the threshold only when the input's common mode differs from the ladder's: an operating-point sweep of comparator 1's preamp at ss, -40 C gave its threshold at -450.0 mV with the input at 0.9 V, -454.8 mV at 0.882 V and -446.3 mV at 0.918 V (hand runs of the comp deck that `signoff sim signoff/tumctsd.toml comp --corner ss` wrote, 2026-12-22 15:40). OTA2's output common mode sits 18 mV low at ss, so the threshold moves by about 5 mV, 3% of the 150 mV between thresholds and about one sigma of the preamp's random offset (4.5 mV). A threshold error is shaped by the loop like quantization noise (the model's thresholds come from the transistors at the corner with the input's common mode at 0.9 V, so they leave this shift out), and the comparator delay at ss, -40 C is 0.634 ns against 3 ns. Mending it would take a second bias line at a lower overdrive for the comparators |

## Calibration

| Failure | Cause | Fix |
|---|---|---|
| The search lost its sequence: CAL_DONE at 27 or 31 clocks, a charge window dropped, a wrong code | with `in_low=0.85 in_high=0.95` the adc_bridge gives X between the thresholds, and Icarus counts 1 to X to 0 as two falling edges | one threshold (0.9 V) on the input bridge |
| "time reversal in Icarus Shim VPI" voided runs | with a 10 ps d_cosim delay, ngspice cut back steps the co-simulation had already taken | a 1 ns timescale with 10 ps precision and `delay=1n`; the replica's retiming flops keep both out of the charge window |
| The replica StrongARM decided against a +12 mV input | a 100 ps maximum step does not resolve the regeneration | the cal bench runs with a 50 ps step, which matched a 10 ps run |
| Replica comparator offset sigma about 3.4 mV | preamp gain of 4.7 and a small latch pair | about 26 kOhm preamp loads and a larger latch pair, giving 1.79 mV over 20 samples at tt |
| A replica of small MIM units and one long resistor would not track rc1 over the corners | the MIM edge term and the resistor head vary with the corner | the replica uses six of rc1's own resistor segments and two C1-shaped plates |
| int1 landed one code low at tt (code 11, -2.4%) once the cal bench measured the real integrator | the first stand-in counted the bank and reset-switch junctions as part of C1, but in int1 they sit on the virtual ground | the replica's fixed plate re-centred (side 22.355 um) against int1 with ota1 |
| The first RC figures on the real integrator were off by about 4% | the summing node is not a perfect virtual ground, and the seven DAC units and R_fb on it conduct 1.0056 times as much as R_in1, so the OTA offset entered the figure | the bench integrates the input voltage less 2.0056 times the summing-node voltage |
| The search landed 1.7 LSB low at ff (code 25, 3.5%) | an on unit's switch junctions sit on the moving replica node and add to its LSB, so a replica unit scaled from bank1's has too steep a slope | replica unit side 4.899 um with the fixed plates at 22.861 um, which lands ff on code 27 (0.60%), tt on 12 (0.67%) and ss on 2 (1.11%) in one nominal run each |
| Two `signoff sim` runs of the cal bench at once stopped one of them | both used the same output folder | each run gets its own `--out` |
| The half-LSB unit of the plan made the search land 0.5 to 1.5 LSB low | a kept bit means the replica is still short, so the search stops on the largest code at or below target | the replica's fixed part is half an LSB smaller than the scaled C1, so the search rounds |
| The cal bench took 14,694 time points for 670 ns, 5 to 8 minutes a run, 20 runs in CI | `tran 50p 670n` gives no maximum step, so ngspice caps every step at 50 ps. Runs with a coarser cap show that only int1's output needs it, for about 10 ns after the input step while OTA1 settles: at a 1 ns cap its value at 625 ns was 53 uV off and rc_ns came out 0.049% low (0.11% at 5 ns) | `tran 1n 670n 0 250p`, which takes 4,788 points. Code, cal_clocks, rc_ns and skew_ns at tt, ss and ff moved by at most 0.08% of the 5% margin, at about half the CPU (signoff sim of the cal bench and hand runs of its deck, 2026-12-22). The replica comparator's regeneration is not held to a fixed step any more, but ngspice's error control cuts the step there on its own, and the codes came out the same |
| The cal bench's first figure for int2 moved by 0.7% with the start of its window | R_z steps OTA2's output with the input, and the output rings from that step for about 12 ns. Windows from 10 ns after the step to 665 ns gave 14.18 ns at tt, from 12 to 30 ns after it 14.06 to 14.08 ns (a hand run of the cal deck, 2026-12-23) | int2's window starts 20 ns after the step |

## Model

These came up on 2026-12-21 while the model bench took its parameters from block runs. The figures
are from `signoff sim signoff/tumctsd.toml model` or `pulse` at tt with the nominal models, or from
the same block decks run by hand on the netlist that signoff wrote.

| Failure | Cause | Fix |
|---|---|---|
| The first coefficient fit ran k1 to its bound of 10 and missed the DAC2 and input pulses by 15% of their peaks | the bank code came out as 0, because R_in1 was read as twice its value from the differential current, so C1 and C2 were 22% small and the pulses grew 1.66 times; the fit could only match that with a k1 far from T/(R_in1 C1) | R_in1 is one over the differential current per differential volt, less the source's 50 Ohm. k1 is no longer fitted but taken as T/(R_in1 C1) from the DAC1 block, and the fit of k_b, k_c and k_z then holds within 1.7% of the peaks away from the edges |
| The fitted k_fb put the model's resonance at 669 kHz, where the open filter on transistors peaks at 560 kHz | five clocks of pulse hardly see a resonator with a period of about 110 clocks | k_fb is set so that the model's open-filter gain peaks where the transistors' does, from an AC sweep in the loops deck |
| Code 10 gave 48.9 uV of input-referred noise and code 13 gave 38.1 uV, from the same spectrum to within 1% | ngspice's running total of `.noise` depends on where its frequency points fall on the resonator's notch, which moves with the bank code; the integral of the written spectrum is 32.9 uV at both codes | the model takes the spectrum's own integral, as a white density over the band. The noise bench keeps ngspice's total, which is the larger |
| The loop gains in the first loops deck carried the input's AC drive | the noise analysis sets the input's AC magnitude, and the loop-gain sweeps ran after it | the loops deck sets it back to zero after the resonance sweep |
| A vector defined after one analysis was "invalid" after the next | ngspice keeps vectors in the plot of the analysis that made them | values that outlive an analysis are kept as `set` variables |
| With the DAC edge alone as its loop delay, the model's noise on the top bench's record was 3.2 dB under the transistors' from 8 to 16 MHz and 3.9 dB over from 25 to 32 MHz | the loop delay left out the comparators' own lag. A triangle through each threshold shows every preamp 0.81 to 0.86 ns behind its input, while the clock buffer adds 0.10 ns, so the latch decides on y from 0.73 ns before the clock pin's edge (0.047 T) | the sampling deck measures both, and the modulator's delay is half a clock plus the retimed DAC edge plus that lag (0.593 T at tt). The bands from 1 to 32 MHz then agree within 2 dB |
| The planted DAC1 unit fault stopped the model bench with "operating point off" instead of lowering its SNDR | only R_fb holds the open filter's DC, so 0.19 uA of unit error moves y by 0.35 V, past the loop benches' 0.3 V check | replaced by the servo below |
| In the first whole CI run with the model, the faults check failed on the DAC1 unit fault with "signoff had not finished after 60 minutes", and the whole run took 142 minutes, past the 2 hours that the project's CI allows | a fault aimed at a row reruns that row at every corner and seed, with the cores shared among the faults: two jobs here. The model bench takes about 8.5 minutes a run there, so its 15 runs need about 70 minutes, after every row has run. 11 had finished, all at 60.6 to 61.8 dB | a longer time-out (patience = 2) was tried first and dropped, as it only made the run longer. The fault is now a command fault: `signoff sim` runs the model bench on the faulty copy at tt with two mismatch samples and fails on the sndr_peak row, and signoff first runs the same command on a clean copy, where it must pass. Each takes one model run's time |
| In the next whole CI run, signoff did not count the DAC1 unit fault: "the command prints 'sndr_peak' without the fault too" | the fault's text was the row's name, which the clean run prints in its line for the met row ("row sndr_peak, met on the schematic: 77.75 dB") | the fault's text is "row sndr_peak, missed", which only a missed row prints; the patched clone printed "row sndr_peak, missed on the schematic: 60.92 dB" and exited 1 |
| In the first run with mismatch, 12 of the 15 samples stopped with "operating point off" in the loops deck | each sample's offsets at int1 (OTA1, DAC1 units) come out at y multiplied by R_fb/R_in1, about 180. One tt sample started at 0.94 V. The same deck run by hand gave 0.07 V for another sample, because signoff's runs read its own spiceinit (ngbehavior=hsa), which the hand run did not | both decks that hold the open filter trim the input's DC until y is within 10 mV of zero (two operating points for the slope, then three Newton steps), and check int1's output against 0.6 V. A one-step trim left the 0.94 V sample at -58 mV, because OTA2 is no longer linear there. Hand runs of the decks now set SPICE_USERINIT_DIR to signoff's folder. The trim by five operating points was later replaced by a servo in the netlist (two rows below) |
| The next CI landing ran past its 2 hours too: the last local run had taken 126 minutes before the DAC1 unit fault's two model runs | signoff starts the top bench (50 to 66 minutes) only after the 15 model runs and the pulse, cal and loop runs, 32 to 46 minutes in, and a model run took 8 to 12 minutes: 256 s in the retime deck, about 60 s in each pulse deck, 107 s in the loops deck. Measured by hand on tt sample 2 (2026-12-21): an operating point of the open filter takes 6 to 7.5 s, all of it gmin stepping (about 1,600 Newton iterations), and the old servo took five of them in each deck that holds the filter, while every ac or noise sweep takes one more. The DAC1 pulse's transient took 31 s, 74% of it in device evaluation, and 40 of its 150 ns were rest before the pulse. The retime deck ran 90 ns at a 10 ps step, on the default solver | one operating point for the servo (next row); KLU in the retime and pulse decks (1.57 and 1.5 times faster, edges within 1 fs, pulse samples within 34 uV of 0.71 V); the pulse deck's rest cut to 8 ns and its end to 90 ns, the retime deck's clock 12 ns earlier (78 ns; edges within 5 fs); ngspice skips its plain Newton attempt (`noopiter`) where every operating point needs gmin stepping; one double-injection sweep pair at 40 points a decade in place of two pairs (UGF within 0.01%, same phase margins); and the DAC1 unit fault runs `make model-check`, which runs each sample's retime deck beside its other decks (MODEL_JOBS=2). The model's figures at tt samples 1 and 2 came out as before, but for 0.01 ps in one DAC1 skew |
| The first servo inside the netlist, 0.1 S from y into int1's summing nodes with no limit, settled with the summing nodes at -0.54 and 2.24 V, and with the other sign at y = 1.73 V | an operating point solves a state where the servo has pulled OTA1's inputs out of their range, and OTA1 no longer answers, as readily as the wanted one. The sign was wrong too: a current into the positive summing node raises y (by 2.7 MOhm, from the same runs) | the servo's current flows from the positive summing node into the negative one and stops at 2 uA, 10 mV at a summing node. y then rests at -1.0 uV at tt sample 2, and the control script freezes the current in a DC source before the analyses |
| With KLU, the sampling deck ran for more than 4 minutes where the default solver takes about 14 s | not looked into | the sampling deck keeps the default solver |
| The loops deck of a model sample still takes about 45 s, most of it in seven operating points of the open filter, each with gmin stepping (3.5 to 5 s, about 1,350 iterations, hand runs at tt, 2026-12-22) | the open filter has no DC feedback but R_fb, so plain Newton does not converge from ngspice's initial guess | none found: `gminfactor=100` made the operating points only about 20% faster and was not taken, and no way was found to carry one operating point across the deck's analyses |
| With every model deck on one fixture of the loop's cells (one die a sample), the DAC1 deck took 199 s of CPU, mostly 32 AC operating points with gmin stepping | the whole loop filter sat in a deck that needs only DAC1 and rc1 | the fixture puts DAC1's driver and rc1 first, and the DAC1 deck instantiates only those two. Draws of a prefix of the order come out the same (one DAC1 unit segment at 1.739677252845e+04 Ohm in both decks at seed 3, hand runs of the decks, 2026-12-22) |
| A DC sweep of each OTA's output swing spent over 7 CPU-minutes before it was stopped | under signoff's HSPICE compatibility mode (ngbehavior=hsa) every point of a DC sweep of these cells starts again with gmin stepping, about 3 s a point, and without the mode the mismatch draws fall differently (17376.37 against 17396.77 Ohm for one segment at seed 3, hand runs, 2026-12-22) | the swing deck runs on the corner's nominal models without that mode, and is left out of the one-die check. It holds the OTA that is not swept at 20 mV, because two open-loop OTAs near balance take gmin stepping at nearly every point |
| Moving the retime deck's step limit from 10 to 20 ps moved the model's SNDR at tt from 79.30 to 79.61 dB and its top-record figure from 83.79 to 82.01 dB | the loop delay moved by 1.7 ps (1.9e-4 T). One 16,384-clock record is that sensitive: a delay 1e-4 T either way gives 79.18 to 79.98 dB (model bench at tt and the model run by hand on its parameters, 2026-12-22) | taken, because every other parameter moved by less than 1e-5 and the retime bench's edge_skew_ps by 0.008 ps. A 200 ps step limit in the pulse decks was tried and not taken, because it moved the DAC2 response by 0.15% of its peak for 10 s of CPU |
| The top bench's mismatch seed 1 carried a second harmonic near -85 dBc on two tone phases (-86.4 and -84.3 dBc, `make top-mismatch` and a hand run, 2026-12-22), where the model's sample 1 gives -97.5 dBc | the two were different dies: the whole circuit instantiated its blocks in another order than the model's decks, and the kit draws mismatch in instantiation order (one DAC1 unit segment 17,382.56 Ohm in the top bench, 17,390.66 Ohm in the model). On the top bench's own die the harmonic comes from DAC1's units: with those units as ideal resistors it fell to -92.2 dBc, and to -91.6 dBc with the kit's end capacitances kept, while ideal DAC2 units left it at -85.5 dBc (hand runs of the seed-1 deck, 2026-12-22 16:08 and 16:28) | the whole circuit instantiates its blocks in the model's order (held by a unit test in `tests/test_extract.py`, which the old order fails), and both decks then print the same die parameters to twelve digits. On the same dies the top bench gave hd2 at -93.3, -95.0 and -77.7 dBc for samples 1, 2 and 3, each inside the model's spread for that record (sample 3, the model's worst, -80.1 to -77.2 dBc), in `make top-mismatch` and a three-sample scratch run, 2026-12-22 17:00 and 17:32 |


The rows below came up on 2026-12-23 while the long record was compared with the model (the design
review, H1). The transistor records are `make long` and hand runs of its deck with the tone's phase
moved by 90 and 180 degrees, on the circuit before the quantizer was drawn, between 01:22 and 03:49.

| Failure | Cause | Fix |
|---|---|---|
| On the top bench's record at tt the transistors' noise stood 3.3 dB over the model's at 1 to 2 and 2 to 4 MHz and 1.7 dB under it at 4 to 8 MHz | mostly the record's own spread. One record's octave levels move with the tone's starting phase by 1.4, 1.0 and 0.6 dB (standard deviation) from 1 to 8 MHz on 2048 samples, and by 2.0, 1.4 and 1.1 dB on 1024. The top bench's record is the first half of the long record | `make long` prints each band beside the model's spread over 64 phases of the same record, and three transistor records are compared against it |
| The transistors' NTF, measured as V/E bin by bin with e = v - G y at the sampling instants, stood 0.5 to 0.75 dB over the model's from 1 to 4 MHz and 0.9 dB under it at 12 to 16 MHz | the model bench took bank code 10, nearest its R_in1 C1 to 32 ns, while calibration on transistors lands on code 12 at tt, so C1 and C2 were 3.1% larger than modeled. The quantizer was read off the loop too (thresholds within 2.5 mV of the model's, 2.3 to 2.6 mV of tap kickback left from the last decision, 0.9 mV of preamp residue per level of the last DAC step) and moves the model by 0.25 dB or less in any octave | the model bench calibrates its own die against the replica (benches/model/cal.sp) and extracts at the code it lands on. The NTF then agrees within 0.3 dB from 1 to 32 MHz, and the model's SNDR at tt moved from 79.54 to 79.46 dB |
| The model's calibration deck found no Icarus module ("mismatched XSPICE/co-simulator input counts: 3/0") and calibration never finished | ngspice reads `$ROOT` from the environment in an include's path, but not in a string inside the included file | the block runner inlines each `.include $ROOT/...` of a deck. The model at code 10 came out the same to the last digit |
| In a .ci/run from a clone under /tmp/tmp.VZAsGfcdFk (2026-12-23 05:31), every model sample hung in its calibration deck with ngspice asleep on a futex, after "cal_sar.vvp: Unable to open input file" | ngspice lowercases the path inside sim_args, and the inlined `$ROOT` held capitals. The run of 03:58 had passed because its clone's path had none | the model runner links each co-simulation module into the run folder and names it there (./cal_sar.vvp), as signoff does for its own decks, and fails when the module is missing |
| Replaying the model's loop filter open loop on the transistors' counts drifted by volts within 100 clocks | the double integration carries small path-gain differences and the initial state without bound | the loop is compared as V/E per bin instead |
| Calibration lands on code 12 at tt (cal bench 32.41 ns, +1.29%), where code 11 would give about 32.0 ns scaled by C1 (not simulated), and the model's R_in1 C1 at code 12 is 32.80 ns | the two measures of RC differ by 1.2%, and the search lands one code high; not looked into | not mended. The model follows whatever code calibration picks |

## Calibration logic

These came up on 2026-12-21 in the Icarus testbenches of cal_sar. The logic itself needed no change.

| Failure | Cause | Fix |
|---|---|---|
| The first reset check saw every output of cal_sar unknown | RST_N was low from time zero, so the flops' asynchronous reset saw no falling edge | the benches start RST_N high or unknown and then drive it low |
| The reset test counted every output bit as unknown, known ones too | in Icarus 13, `$isunknown` on a bit select inside a task reads every bit as unknown | each bit is compared with 0 and 1 |
| The chattering comparator gave wrong codes, and vvp printed "%cmp/u operand width mismatch" at every case | Icarus 13 can't compare a string variable in a `case` statement or in an `always` block | the comparator's kind is an enum, set once a case with `==` |

## Whole circuit

| Failure | Cause | Fix |
|---|---|---|
| The whole-circuit transient ran at 7.5 s of CPU a clock, which put the top bench over two hours | a 100 ps maximum step forced 190 time points a clock, most of them where nothing switches | no maximum step; ngspice's own error control gives about 76 points a clock and 3.9 s a clock |
| A steps run at the old step setting was cut at 50 minutes with no figure | the same maximum step | rerun without it |
| With calibration in, the whole circuit ran at 5.6 s a clock (146 time points) even after CAL_DONE | the idle search logic and the replica's retiming flops still took every clock edge, and each edge through the co-simulation adds breakpoints | a kit clock gate (dlclkp) stops the calibration clock once the search is done, and RST_N low holds it open. This saved only about 12%, and the rest came from the tolerances below |
| The steps bench stopped after its transient with "vector cal_ok is not available" | `let x = a < b` gives no vector in ngspice's control language | the bench tests `if cal_at > 1.25e-6` directly |
| The top bench's power line failed after a full transient ("RHS invalid") and voided the run | `{vdd}` is a netlist parameter, which the `.control` block does not see | the bench averages the supply node's voltage with `meas` and uses that |
| The fresh-clone top run at default tolerances needed about 124 minutes, over its 110-minute cut | about 6.7 s a clock over 1,106 clocks | abstol, vntol and chgtol ten times looser in the whole-circuit decks, 4.2 s a clock; the steps figures at tt did not move |
| With the clock gate in, the search never started and no calibration figure came out | the gate's enable was the search's own int_reset, which the co-simulation leaves undefined until it sees a clock edge, so the gate stayed shut | the enable is int_reset or RST_N low (kit nand2b), so the gate is open through reset whatever the logic's state |
| A loop bench's post command piped the margin script through sed, which would have hidden a failure of the script | a pipeline's exit status is the last command's | the script prints only UGF and phase margin, and the post commands chain with `&&` and no pipe |
| Device bypass (`.option bypass=1`) in the whole-circuit decks cut the top bench's CPU by 17% (1,905 against 2,292 s, the two runs side by side at tt, 2026-12-22 04:52), but the same record gave 80.6 dB with hd3 at -82.1 dBc, against 85.3 dB and -95.1 dBc without it, and cal_at read 0.6 ps | a bypassed device keeps its last currents while its terminals move by less than the tolerances, which the loop filter's small signals do. Why cal_done read high at the run's first point was not looked into. The SNDR and hd3 of one record lie within the record's spread over the tone's phase (see the top bench's third harmonic at ff, under benches and targets), so these two runs alone show neither that bypass distorts nor that it does not | not taken |

## First integrator layout

| Failure | Cause | Fix |
|---|---|---|
| On the first extraction the RC after calibration was 4.72% off at tt, against 0.83% on the schematic | Magic counts the generator's full metal-4 contact over the top plate as extra plate capacitance (53 fF on a C1 plate, 4.4%, and 3.0 fF on a bank unit, 4.9%, measured in a test cell), which the replica, still a schematic, does not have | the top plates are contacted by a via3 strip over a fifth of the width (13 fF and 1.2 fF), which brings tt back to 1.09% |
| OTA1's loop unity-gain frequency fell from 283 to 133 MHz at tt on the extraction | wiring capacitance on the summing nodes and on the outputs together (267 MHz with none of rc1's wiring capacitance, 155 MHz with only sp and sn cleared, 161 MHz with only the outputs cleared) | none, it is still twice the 64 MHz limit |
| On the extraction the retime bench gave 5.9, 8.6 and 4.0 ps of up/down DAC1 edge difference at tt, ss and ff, where the schematic gives 0.74 ps at tt | rc1's DAC tracks lay in the order their units first appear, so bit 7's dp track ran beside dp6's (11.3 fF, switched in the opposite direction by the bench) and its dn track beside the resonator's yp (12.5 fF, quiet); read from the coupling capacitors of the extraction. With the driver's pull-up and pull-down unequal, unequal loads on dp and dn turn into an up/down difference | each bit's dp and dn tracks side by side over the same span, a vss shield track between bits, and the port spines in pairs (layout/int1.py). The retime bench on the extraction then gave 1.03, 1.77 and 0.61 ps at tt, ss and ff (signoff sim signoff/tumctsd.toml retime, 2026-12-21 05:20 to 05:35). The bits' mean delays still rise by 12 to 17 ps from bit 1 to bit 7 with the track length; that offset is the same up and down, so its error is the first difference of each element's pattern, first-order shaped, and was not measured on its own. The top bench at tt then gave 89.4 dB, against 82.0 dB before (CI runs started 2026-12-21 05:35 and 02:28) |
| The cal bench printed skew_ns = 46.9 at the crossing ff with high passives, every other run under 0.06 ns | the bench took charge_n's fifth falling edge, which there came one trial (93.8 ns) before charge's fifth rising edge, so charge_n had one falling edge more before the search; which edge that was was not looked into | the bench takes charge_n's first falling edge from 5 ns before charge's fifth rising edge. The same crossing then gave 0.025 ns, code 0, 0.086% (signoff sim of the crossings configuration, cal, 2026-12-21 05:40) |
| LVS of rc1 refused the schematic | the bank's estimated wire loads were ideal capacitors inside the bank, so inside rc1 | the estimates moved out of the bank into the undrawn users (rc2, replica); rc1's schematic calls the bank as it is, and its wiring comes from the extraction |
| DRC: metal-3 pads under the minimum area, metal 3 within 1.34 um of a MIM, diffusion more than 15 um from a tap in long rows, implant spacing between 2.85 um resistor strips, ring contacts off grid, and one row overlapping C1 | slips in the first script | pads enlarged, MIM clearance kept, tap strips across long rows, merged implants over the resistor array, contacts snapped to 10 nm, row heights taken from the tallest device |
| A whole-circuit clock on the extraction cost 1.34 times the schematic's (first 128 clocks of the top bench at tt) | Magic keeps every finger as its own device, and the 5 um fingers of the first layout fall in another BSIM4 bin than the schematic's single devices, so ota1_core extracted as 156 MOSFETs against 17 and the bins did not match | fewer, wider fingers with every finger of ota1_core at 7 um or more, in the schematic's bin, matched pairs still common-centroid with two units a side, and the row-end dummies drawn as gate poly only, which Magic does not extract as devices. ota1_core, ota1_cmfb and rc1 now extract as 41, 9 and 62 MOSFETs (156, 24 and 98 before) with every W/L total unchanged, and the clock costs 1.105 times the schematic's, 17% less than before (pairs of runs side by side, 2026-12-22). OTA1's DC gain on the extraction now agrees with the schematic's within 0.06 dB (int1 gain bench, 55.2 dB at tt) |
| With the new core and the old 4 um CMFB fingers, the loop1 bench's operating-point check failed (x1 common mode 55 mV below VCM) | the CMFB diode loads mirror into the core's MC1 loads, and 4 um and 8 um fingers sit in different model bins | every CMFB finger at 8 um, which leaves -20 mV (schematic -18 mV, first layout -32 mV) |
| The output CMFB loop's phase margin fell from 72.1 to 68.7 deg at tt | the CMFB's new model bin, not drain junctions: two-finger units with shared drains on M2, MF and ML2 gave 68.6 deg, and the old core with the new CMFB gave 65.8 deg | none, it is 24 deg above the 45 deg limit |
| The first drawn int1 placed rc1, ota1_core and the CMFB amplifiers side by side with nothing between them, so about 300 um of summing-node and output wiring were neither drawn nor simulated | the cells' wiring stayed in the schematic to keep the stability probes between them | ota1_core and both CMFB amplifiers are mirrored so that their port spines face rc1's across one channel, and the script draws the wires (m3 columns, m4 runs). int1 is 393 x 444 um instead of 506 x 444 um, and signoff/int1.toml checks DRC and LVS on the assembly (233 devices, 31 ports). The script writes the wires' capacitance to substrate into circuits/int1_wires.spice, which integrator1.spice places on the far side of each probe. loop1 at tt moved from 137.7 to 137.4 MHz and 73.8 to 73.7 deg (code 0), the CMFB margins by up to 1.9 deg, noise and gain not at all (signoff sim at tt, 2026-12-22 07:29 and 08:30) |
| The generated wire loads are 1.3 to 5 times below Magic's for the same wires (sp 3.5 against 6.9 fF, outp 1.1 against 5.7 fF, ctl2 32 against 42 fF) | the script counts area and perimeter to substrate only, while Magic also counts the overlap with the spines and tracks that a wire crosses and the sidewall coupling between m3 columns 0.8 um apart. Read from `signoff extract signoff/int1.toml int1 rc1 ota1_core ota1_cmfb` (2026-12-22), each net's total in the assembly minus its totals in the leaf cells | the script adds each wire's overlap with the spines and tracks that it crosses and the sidewall coupling to its parallel neighbours, from the coefficients of sky130A.tech (tests in `tests/test_wirecap.py`). The loads then come to sp 6.44 against 6.92 fF, sn 6.65 against 6.91 fF, sense2 16.18 against 18.71 fF and every other net within 24%, but outp and outn stay at 2.05 against 5.70 fF and 2.22 against 3.99 fF; where Magic finds the rest of theirs was not looked into. With Magic's values on those five nets, loop1 at tt moved by 0.14 MHz of unity gain, 0.01 deg of differential margin and 0.33 deg on the second CMFB loop (136.96 and 145.08 MHz, 73.60 and 71.00 deg, lowest CMFB margin 65.88 deg, against 137.10, 145.22, 73.61, 71.01 and 66.21; `signoff sim signoff/tumctsd.toml loop1 --corner tt` on a copy with those values, 2026-12-22 15:15), so the generated loads stand |
| DAC1's units of bits 1 to 7 ran left to right, so a linear sheet gradient bowed the DAC's transfer: at 1 %/mm the model gave 73.2 dB with HD2 at -74.2 dBc at tt (79.2 dB and -102.4 dBc with no gradient) | each bit's centroid sat -85 to +84 um from the row's centre | each bit's P and N unit sit at +/-13k um from the centre, P and N alternating sides from bit to bit, R_in1 in the middle. The layout script writes every unit's centre to dac1_units.json and `model/run.py --gradient` scales each bit by its units' mean conductance. At 1 %/mm the model then gives 79.8 dB and HD2 -104.0 dBc (make model at tt, 2026-12-22 07:40, then run.py with each positions file) |
| The DAC2 units (w 0.5), the bias resistor (w 1), the replica comparator's loads (w 1) and the gain bench's VCM divider (w 1) used res_high_po widths that the kit does not draw | the model interpolates between widths, so they simulated | kit widths 0.35, 1.41, 0.69 and 1.41 um, each length refitted by a DC simulation at tt to within 0.01% (the sheet-resistance formula alone was 1.1 to 4.6% off because of the model's end term). loop2's margin went from 60.9 to 62.2 deg at tt, cal, start-up and comparator delay did not move (signoff sim at tt, 2026-12-22 07:28 and 08:25) |

## Second integrator layout

int2 is drawn by `layout/int2.py` with the helpers that int1's script uses, which now live in
`layout/draw.py` (int1's GDS came out identical after the move, compared layer by layer with
KLayout). The figures below are from `signoff sim` of the loop2 bench, on scratch copies of
signoff/tumctsd.toml with layout keys for some of int2's cells where a row says so, at tt unless it
names a corner, on 2026-12-22 between 21:55 and 22:30.

| Failure | Cause | Fix |
|---|---|---|
| OTA2's schematic could not be drawn with the fingers it simulated | every device was one finger, and halves of the input pair (10 um), ML1 (12 um) and MC1 (8 um) fall below 7 um, into another model bin | the schematics now list every drawn finger as its own instance, each 8 um or wider (M2 2 x 12, MF 2 x 20, MTF 4 x 18, ML2 4 x 39, MC2 2 x 24 um a side, the CMFB pairs and loads 2 x 8 um). M1, ML1 and MC1 keep one finger a side, drawn as dummy, A, B, dummy; their offset is shaped by the first integrator. CX is four 13 um plates a side and the sense resistors are written as their drawn strips. loop2 moved by at most 2 MHz and 0.1 deg against the single fingers (tt, ss and ff, rc2 at its schematic) |
| R_z and C2 had one strip and one plate a side, which neither the resistor row (it joins strips at one end) nor a common-centroid array can take | the schematic was written before the layout | two strips a side for R_z (w 2.85, l 56.25 um) and two plates a side for C2 (13.63 um square), refitted by a DC and an AC deck at tt to 13,100.3 against 13,100.5 Ohm and 759.55 against 759.72 fF. Halving by formula would be off by the strips' end term and the plates' perimeter term |
| With ota1_core's order of spines, x1n and outp ran side by side and coupled 17.6 fF, against about 1 fF for x1p and outn | the two stages' input and output spines run most of the cell's height | quiet nets between them. With vss and vdd between them the coupling fell to 2.9 fF and the phase margin rose by 0.3 deg. The assembly then needed the supplies and vbn first (row below), so tail2 and vbp stand between them, which leaves 6.4 fF against 0.4 fF for x1p and outn (`signoff extract signoff/int2.toml ota2_core`, 2026-12-23 00:08) |
| With rc1's order of spines, rc2 extracted alone gave loop2 80.9 to 83.3 MHz and 56.6 deg at tt, and 78.4 MHz and 54.8 deg at ss | the nets that load OTA2 had the spines farthest from the devices, so the longest tracks | outp, outn, zp, zn, sp, sn and the bank's top-plate nets take the spines nearest the devices, with vss between the two sides: 96.2 to 100.1 MHz and 64.2 deg at tt, 92.7 MHz and 62.6 deg at ss |
| The first assembly of int2 failed LVS: sp and sn open, the CMFB amplifiers' vdd and vbn open, vss on a gate | the shared assembly routes straight across the channel, which needs the core's supply and vbn spines in the CMFB amplifier's columns and each summing-node spine of the core level with the passives'. ota2_core's spines stood in another order, and rc2's sp and sn spines end 20 um below the core's | ota2_core's spines start with vss, vdd and vbn as ota1_core's do, and a run that misses the passives' spine goes on along that spine's own column. int1's GDS is unchanged by it |
| With int2 extracted, OTA2's loop unity-gain frequency fell to 85.6, 82.5 and 92.5 MHz at tt, ss and ff, from 159, 153 and 173 MHz on the schematic, below the plan's 2 fs at ss | wiring capacitance. rc2's extraction puts 229 and 222 fF on outp and outn (MIM bottom plates and one track a side in every row of the array), 72 and 74 fF on sp and sn and about 105 fF on zp and zn, against estimates of 5 to 15 fF; ota2_core's puts about 100 fF on each output. With rc2 extracted alone and its capacitors kept a group at a time, loop2 gave 137 to 142.5 MHz with those of outp and outn only, 145.8 with sp and sn only, 150.3 with zp and zn only and 135 to 145 with the bank's inner nets only, against 170 to 175.6 with none. 100 fF added on each output of OTA2's schematic cost 9% and 16 fF on its inputs 2.6% | not mended. The phase margins rose (63.1, 61.5 and 64.5 deg, CMFB loops 58.2 deg or more) and the model, which takes OTA2's unity gain from the transistors, gives 79.54 dB at tt on its nominal die against 79.40 dB before int2 was drawn (`signoff sim signoff/tumctsd.toml model --corner tt --samples 0`, 22:24, and the same command at 15:19). The pulse agreement went from 1.46, 1.91 and 0.72% to 2.43, 2.68 and 1.37% at tt, ss and ff, inside the 5% limit. Joining the bank's bottom plates column by column, or a wider feed-forward pair, would win the bandwidth back if a later change needs it |
| The model's worst die (sample 3) fell from 76.07, 76.63 and 75.87 dB to 75.53, 75.32 and 75.57 dB at tt, ss and ff, with hd2 from -78.8 to -77.8 dBc at tt (the .ci/run started 2026-12-22 23:02, against the one of 17:00) | not OTA2's bandwidth but another die for the retiming block. int2's fingers add instances, and the kit draws mismatch in instantiation order, so every block instantiated after int2 (the retiming flops) draws other values for the same seed, and DAC1's edge offsets per bit change. On tt sample 3 (parameters of that run, and of `signoff sim signoff/tumctsd.toml model --corner tt --samples 3` at commit 8bfeec4, with groups swapped by hand and run through `model/run.py`, 23:30), the old retiming edges in the new parameters give 75.88 dB and hd2 at -79.0 dBc, while the old OTA2 gain, unity gain and fitted coefficients in the new parameters give 75.54 dB | none; the die is another draw, and every sample stays above the 74 dB stretch row. The whole circuit keeps the model's instantiation order, so the top bench's seeds are still the model's dies |
| The second integrator's RC stood 5.3 to 7.6% above nominal at the code that calibration chose, against a limit of 5%, while int1's was within 2.8% (cal bench with its rc2_cal row on the layout before the mend, `signoff sim signoff/tumctsd.toml cal --corner tt,ss,ff`, started 2026-12-23 19:04) | the bank's top-plate nets sit on the virtual ground while their bit is on and on the output while it is off, so any coupling between two of them in different states, or between one of them and zp, sp or an output, counts in C2. rc2's spines ran the top-plate nets side by side, tn0 beside outp and zp beside outn, and the array and switch rows ran their tracks side by side. The capacitors of `signoff extract signoff/int2.toml rc2`, summed by hand for each code, put 34.9 fF across C2 at code 0, 67.4 fF at code 12 and 91.2 fF at code 11, so the bank was not monotonic. The cal bench's step also counts OTA2's feed-forward pair, whose gates and drains sit on the summing nodes and the outputs (5.2 fF of overlap a 20 um device at tt, two a side). int1 has the same structure, but its C1 is 3.2 times larger | a vss spine between every two of those nets (Block takes a net named again as a shield), and a vss or vdd track between every two tracks of the array and switch rows. What remained is 33 fF across C2 at any code, mostly the switches' source-drain wiring, which counts on one side while the bit is off and on the other while it is on, and 0.46 fF a unit. With the feed-forward pair's 11.6 fF, the plates went from 13.63 to 13.22 um and the units from 2.96 to 2.92 um. The row then gave 0.10 to 0.53% at tt, 0.50 to 1.20% at ss and 0.59 to 2.17% at ff, with int1's figures unchanged (same command, started 18:49) |
| With rc2's shields, OTA2's loop unity-gain frequency fell from 80.9, 78.0 and 89.1 MHz to 67.7, 65.9 and 73.8 MHz at tt, ss and ff, and to 56.0 MHz at ff with high passives, while its phase margins rose to 66.0 deg or more and its CMFB margin fell to 54.0 deg at ff (.ci/run started 2026-12-23 19:22, and the crossings' loop2 run started 20:53) | the shields turn coupling between the hot nets into load to ground: rc2's extraction carries 53 and 72 fF more on outp and outn, 12 and 14 fF on sp and sn and 40 and 33 fF on zp and zn (`signoff extract signoff/int2.toml rc2` on both layouts, 20:45), and C2 is 5% smaller. Which of them sets the fall was not measured | not mended. No row bounds OTA2's bandwidth, the model takes it from the transistors, and the model's worst die rose by 0.2 to 0.5 dB in the same run |

## Quantizer layout

The comparator is drawn once by `layout/comparator.py` and placed seven times in a row by
`layout/quantizer.py`, above the ladder, with the helpers of `layout/draw.py`. The figures below are
from `signoff sim` of the comp and model benches on signoff/tumctsd.toml or scratch copies of it, and
of the decision bench on signoff/quantizer.toml, with hand runs of the decks that signoff wrote where
a row says so, on 2026-12-23 between 01:20 and 04:00 unless a row names its run.

| Failure | Cause | Fix |
|---|---|---|
| The comparator's schematic could not be drawn in common centroid | the preamp's four inputs were single 12 um devices and the StrongARM's pairs single 6 and 3 um devices, and halves of them fall into other model bins (the design review, H7) | every finger is its own instance in the bin of the device it replaced: the inputs 2 x 7 um (L 0.5), ML 2 x 5 um, MN and MP 2 x 3 um (L 0.3). The decision at 5 mV went from 0.538 to 0.575 ns at tt and from 0.633 to 0.674 ns at ss, because MN and MP doubled (3 um is their bin's smallest finger) and add capacitance on the latch nodes while MC's current stays. The tap kickback rose from 5.7 to 9.3 mV peak to peak at tt, mostly by ML's larger gates. The model at tt went from 79.54 to 79.09 dB, inside its spread over the tone's phase (78.6 to 80.4 dB) |
| The first extracted comparator never switched at +/-5 mV | with every spine on one side, o1 carried 4.7 fF more wiring than o2, and the clock coupled 1.03 fF into pa against 0.12 fF into pb | the two halves are mirror images about the cell's axis, each side's tracks ordered and shielded, and the clock, supplies and vbn run across both halves |
| The extracted comparator's offset was 0.65 to 1.05 mV, against none on the schematic | within a row the lower track of a pair crosses more drops; making the coupling capacitors symmetric by hand removed the offset | the side that comes first alternates from row to row, which leaves 0.10 to 0.15 mV at tt, ss and ff (staircase offset decks on comparators 1 and 4) |
| The extracted comparator decided in 1.00 ns at tt and 1.21 ns at ss | wiring on the latch nodes (about 26 fF on o1 and o2, 19 fF on x1 and x2, 12.6 fF on q and qb) | the o and q spines next to the devices and the SR pfets beside the SR nfets. The rest remains, within the 3 ns of the comp row |
| The drawn quantizer turned 5 mV decisions the wrong way at ss: 9 of 14 decisions came a clock late and comparator 7 not at all (decision bench) | the preamp was still settling from the step before. With 24 fF of drawn wiring on pa and pb, the 35 kOhm loads gave a time constant near 1.7 ns, and a hand run of the deck showed comparator 2's preamp output at +12 mV 0.1 ns before the edge, still on its way from +0.70 V to about -25 mV, 7 ns after the input stepped by one quantizer step. The taps sat at their nominal voltages, and 24 fF added to yp to balance it against yn changed nothing | the loads went to about 21 kOhm (four 10.45 um strips each), for a preamp gain near 3. In hand runs of the extracted deck, 0.85 times the old loads still failed four decisions and 0.7 times failed comparator 7's (its input pair sits at 0.675 V, where its tail is in triode at ss); 0.7 times with tails 1.5 times wider did worse, because the lower latch common mode slowed the latch. At 0.6 times every decision lands, 1.49 ns at worst. The comp row at ss went to 1.196 ns, and the model's loop delay at tt to 0.617 T (0.652 T with the old loads, 0.599 T on the fingered schematic) |
| The model's worst die (sample 3) fell from 75.32, 75.53 and 75.57 dB to 74.52, 75.10 and 75.47 dB at ss, tt and ff (the .ci/run started 2026-12-23 03:58, against the one of 2026-12-23 00:34) | mostly another die for the retiming block again, whose mismatch draws follow the comparators' new fingers. On ss sample 3, putting the old run's DAC1 edge times back into the new parameters gives 75.66 dB, the old coefficients (bank code 1 where calibration now picks 2, and the loop delay 0.611 against 0.637 T) 75.06 dB, the old OTA figures 74.74 dB and the old thresholds 74.56 dB (model/run.py on the two runs' parameter files, 2026-12-23 04:38) | none. It is 0.5 dB above the 74 dB stretch row |
| res_row could not draw the ladder's one-strip units | both ends of a unit with an odd strip count landed on its bottom pad | an odd count ends on its top pad, reached by an m3 line down to its track, and a chain option joins consecutive units that share a net in m1, with no track. int1's and int2's GDS came out unchanged (XOR of every layer and the labels) |
| The first ladder failed DRC (m3.2 spacing, then via2.1a_b) | the capacitors' drops into the shared track band landed beside the tap lines, and then a dummy's line overlapped a capacitor's via2 | the eight capacitors stand in two groups with the tap lines between them, and the string is offset 2 um so that the lines of XRCM and the end dummy fall between the drops |
| On the first assembly yp and yn carried 99.5 and 99.7 fF, 15.9 fF of it between them and 15.8 fF from yp to vbn, and ckc 111 fF (extraction of the quantizer with an earlier comparator) | sidewall coupling between buses 0.4 um apart | 1.2 um gaps around yp, yn and ckc, and a vss bus on either side of the pair. yp went to 87.8 fF, yp to yn to 9.2 fF and ckc to 105 fF on that comparator |
| The assembly moves comparator 7's threshold at ss by +0.5 mV (1.0 mV for the comparators alone, 1.5 mV in the drawn quantizer, staircase in 0.5 mV steps), and its rise at 5 mV slows from 1.05 to 1.49 ns | the tap drops run down the spine columns beside the preamp's inner spines (tn to pa from 0.61 to 1.53 fF, tn to sb from 0.50 to 1.22 fF, tp to sa from 0.61 to 1.40 fF). Removing only these couplings from the extracted netlist gives 1.0 mV and 0.88 ns, while the wires as grounded loads, 24 fF more on yp or the extracted ladder change nothing | none, because 0.5 mV is small against the 75 mV step a side. Port spines carried down to the comparator's bottom edge would keep these drops inside the leaf, with both sides equal |
| yp and yn carry 46 and 76 fF of drawn wiring (70.8 and 95.0 fF in the extraction of the quantizer) | the comparator's inn spine sits at the second preamp row, about 29 um above inp's, so each of yn's drops is longer, and it runs beside its tn drop | none. Both lines run as a pair along the row, and the decision bench above showed no change with the two balanced |

## Benches and targets

| Failure | Cause | Fix |
|---|---|---|
| The top bench at ff gave hd3 at -79.0 dBc (78.4 dB, `make top CORNER=ff`, 2026-12-22 07:28, thermometer DAC1 order) where the model's 16,384-clock record gives -93.0 dBc, and mismatch seeds at tt gave hd2 down to -77.8 dBc | not distortion but the record's own noise. The top bench's record is 1024 samples, so the band holds 16 bins, and the third harmonic's three bins (14 to 16) are the band's edge, where the second-order shaped quantization noise is highest. On the present circuit the transistors at ff gave hd3 at -82.9, -89.6 and -76.2 dBc, with 81.1, 84.9 and 75.9 dB, for the tone started at 0, 90 and 180 degrees (`make top CORNER=ff` and two hand runs of its deck with the sources' phase changed, 2026-12-22 15:12), where a harmonic would keep its level. The model over the same record at 64 starting phases, with no device noise as in the transient (`model/run.py PARAMS --clocks 1024 --tone-bin 5 --phases 64` on the parameters of `signoff sim signoff/tumctsd.toml model --corner ff --samples 0`, 2026-12-22 15:23), spans 77.9 to 90.6 dB with hd3 from -97.4 to -79.0 dBc, while its 16,384-clock record gives hd3 at -98.2 dBc at ff. One of the three transistor records, 75.9 dB, lies 2 dB below the model's lowest phase, and the 90-degree record's hd2 (-90.7 dBc) 1.2 dB above the model's highest. Bank and reset switch leakage at 85 C (15.6 pA into the virtual ground, flat over +/-0.15 V), the resistors' voltage coefficient (the kit's res_high_po model is linear) and OTA1's and OTA2's static curvature (13 to 20% more at ff than at tt, about 9 uV at the summing node) had been measured and ruled out first | nothing in the circuit. The top bench's hd2 and hd3 are one draw from this spread and are not read as distortion: linearity is the model's 16,384-clock figure, as the specification gives long records to the model. `model/run.py --phases N` prints the spread of any record |
| The whole circuit at 45% and 55% clock duty cycle gave 81.0 and 81.7 dB with hd3 at -82.6 and -84.3 dBc, against 85.3 dB and -95.1 dBc at 50% (`make top-duty`, tt, 2026-12-22 07:33, commit 76860ab); the model moves by under 1 dB | the record's spread over the tone's phase (the row above), not the duty cycle: the model's same record at tt with no device noise spans 77.7 to 89.3 dB, with hd3 up to -78.1 dBc, over 64 starting phases. On the present circuit the two ends gave 80.7 and 81.2 dB with hd3 at -82.8 and -83.3 dBc (`make top-duty`, 2026-12-22 15:13) | none; both ends are 10 dB above the 70 dB limit |
| The power-up deck stopped at a `let` with a comparison | ngspice reads `>` in a control line as an output redirect | `gt` |
| `signoff sim --samples 1` was refused, and `--samples 0` left the cal rows unjudged | `--samples 0` runs the nominal models and leaves out the rows that take samples | the crossings configuration judges the nominal cal run with rows of its own |
| `signoff sim --at res=low` was refused | the passives are a corner's setting, not a parameter | the crossings are extra corners of a configuration written under build/ |
| A `signoff sim` of the cal bench at ss ran at five temperatures and no run at -40 C | the rc_sweep row's temperatures apply to every corner that `signoff sim` is given | `--at temp=-40` with `--corner ss`, and the crossings configuration leaves the swept row out |
| The start-up bench's new 100 ns supply ramp read as never settled (29.9 us at every corner) | the trapezoidal rule rings after the ramp's corner: the ammeter currents alternated by about 1 uA from one 20 ns step to the next for 100 us, while their mean and every bias node had settled within 1 us | Gear integration in the start-up bench. The bias then settles 0.49, 0.62 and 0.45 us after the fast ramp's end at tt, ss and ff, and before the slow ramp's end (signoff sim of the startup bench at tt, ss and ff, 2026-12-22) |
| The first run of the quantizer's decision deck measured 219 ns for comparator 1 and 0.24 ns for the others (schematic, ss, 2026-12-23 01:20) | the input PWL gave one point a step, so ngspice ramped the input across a whole clock and each comparator was clocked mid-ramp, far from its threshold | two points a step, 200 ps apart, 0.5 ns after each falling edge; every decision then landed at 0.33 to 0.56 ns on the schematic |
| The first long transient stopped at once ("layout of rc1: there is no file build/layout/rc1.gds") | a fresh clone has no GDS | `make long` depends on layout, as `make top` does |
