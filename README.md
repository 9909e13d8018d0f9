# tumctsd

tumctsd is the baseband ADC of a low-IF receiver: a second-order, single-loop continuous-time
sigma-delta modulator on SKY130. It converts a 1 MHz band at a 64 MHz clock (OSR 32) with a 3-bit
flash quantizer, an active-RC loop filter in a feedback topology and NRZ resistive DACs, and aims at
70 dB SNDR. The half-sample excess loop delay is compensated by a resistor R_z in series with the
second integrating capacitor, so the direct path needs no summing amplifier. At reset, a
successive-approximation search in SystemVerilog times a replica RC against the clock and sets the
capacitor banks of both integrators.

```
          R_in1              C1+bank1          R2            R_z  C2+bank2
 INP/N ---/\/\---+----------||-----------+---/\/\---+------/\/\---||------+---> quantizer input
                 |   +-----[OTA1]--------+          |    +-----[OTA2]-----+
                 |                                  |                     |
        DAC1 ----+  R_u1 x7 (NRZ)          DAC2 ----+  R_u2 x7 (NRZ)      +--/\/\-- R_fb to int1 (resonator)
          ^                                  ^
          +------ retiming flops (CLK fall) +----- SR latches <--- 7 comparators (CLK rise) <--- ladder
 CLK ---> clock buffers                      cal_sar (SystemVerilog) <--- replica RC + comparator; code -> all banks
```

## Results

Figures from `.ci/run` (which runs `signoff run` on the four configurations) in a fresh clone with
an empty HOME, started 2026-12-23 19:22 at commit 4e47971, unless the row names another run. It
ended SIGNOFF PASS for every configuration, with the planted faults caught, in 62.4 minutes on
eight cores of a machine that ran the same deck about 1.6 to 2.3 times slower than on the days
before (see the verification record, CPU time). Both integrators and the
quantizer are drawn: their leaf cells (ota1_core, ota1_cmfb and rc1, ota2_core, ota2_cmfb and rc2,
each rc with its banks, and the comparator and the ladder) and the wires between them, which
signoff/int1.toml, signoff/int2.toml and signoff/quantizer.toml check by DRC and LVS as one cell
each. Every bench that holds one of these blocks simulates its leaf cells' extraction with the
wires' loads from the layout script ("extracted int1, int2 and quantizer" where a bench holds all
three, and so on). The bias, retiming, DAC drivers and replica are transistor schematics with
estimated wire loads. The worst value over the corners and samples is given.

| Figure | Limit | Result | Corners | From |
|---|---|---|---|---|
| SNDR, whole circuit, 1024 samples, -2.5 dBFS at 312.5 kHz | at least 70 dB | 81.7 dB | tt | extracted int1, int2 and quantizer |
| Power, supply and references, while converting | at most 7 mW | 3.02 mW | tt | extracted int1, int2 and quantizer |
| Decimated output against DC input, +0.5 V and -0.3 V | at most 1% of full scale | 0.32% | tt, ss, ff | extracted int1, int2 and quantizer |
| Decimated output 64 clocks after +1.3 V and -1.3 V overload | at most 1% of full scale (own row) | 0.32% | tt, ss, ff | extracted int1, int2 and quantizer |
| In-band input-referred noise, 1 MHz (.noise estimate) | at most 70 uV | 38.9 uV | tt, ss, ff | extracted int1, int2 and quantizer |
| RC error after calibration, first integrator | at most 5% | 2.77% (ff), 0.88% (ss), 1.64% (tt) | tt, ss, ff, 5 seeds each | extracted int1, int2 and quantizer |
| RC error after calibration, second integrator, at the same code (own row) | at most 5% | 2.17% (ff), 1.20% (ss), 0.53% (tt) | tt, ss, ff, 5 seeds each | extracted int1, int2 and quantizer |
| RC error across one bank LSB (27 to 65 C), first integrator | at most 5% (own row) | 1.77% | tt | extracted int1, int2 and quantizer |
| Calibration time | at most 64 clocks | 32.3 clocks | tt, ss, ff, 5 seeds each | extracted int1, int2 and quantizer |
| OTA1 DC gain in its integrator | at least 50 dB | 57.9 dB | tt, ss, ff | extracted int1, int2 and quantizer |
| OTA1 loop unity-gain frequency | at least 64 MHz | 126.7 MHz | tt, ss, ff, bank codes 0 and 31 | extracted int1, int2 and quantizer |
| OTA1 loop phase margin | at least 55 deg | 67.9 deg | as above | extracted int1, int2 and quantizer |
| OTA1 CMFB phase margins | at least 45 deg | 65.8 deg | as above | extracted int1, int2 and quantizer |
| OTA2 loop phase margin | at least 45 deg | 66.0 deg | as above | extracted int1, int2 and quantizer |
| OTA2 CMFB phase margins | at least 45 deg | 54.0 deg | as above | extracted int1, int2 and quantizer |
| OTA2 DC gain in its integrator (`signoff run signoff/int2.toml`) | at least 50 dB (own row) | 54.7 dB | tt, ss, ff | extracted int2 |
| Comparator decision at 5 mV overdrive, all seven, both signs | at most 3 ns | 1.196 ns | ss | extracted quantizer |
| Drawn quantizer alone, decision at 5 mV one full step after the last (`signoff run signoff/quantizer.toml`) | at most 3 ns (own row) | 1.49 ns | ss | extracted quantizer |
| Up/down difference of the DAC1 edge, every bit | at most 5 ps (own row) | 1.88 ps | tt, ss, ff | extracted int1, int2 and quantizer |
| Bias start-up, from the end of a 10 us and of a 100 ns supply ramp | at most 5 us | 0.66 us (100 ns ramp, ss); before the end of the 10 us ramp | tt, ss, ff | extracted int1, int2 and ladder |
| Integrator and quantizer DRC (KLayout deck and Magic) and LVS, leaf cells and each assembly with its wires | no error, match | clean, matched | | layout |
| Peak SNDR over 1 MHz at -2.5 dBFS, 16,384 clocks, worst mismatch seed | at least 70 dB (74 dB stretch) | 75.0 dB (ss), 75.3 dB (tt), 75.7 dB (ff) | tt, ss, ff, 5 seeds each | model, parameters from extracted int1, int2 and quantizer at the die's own calibration code |
| Model against transistors, one first-DAC pulse, four clock edges | at most 5% of peak | 2.77% (ss), 2.80% (tt), 1.96% (ff) | tt, ss, ff | model and extracted int1, int2 and quantizer |
| Calibration logic: RTL bench mismatches, outputs unknown after reset | none | 0, 0 (31 cases) | | RTL in Icarus |
| Calibration logic through the OpenROAD flow: violations, worst setup and hold slack with 5% derate | none, at least 0 ns | 0, 2.10 ns, 0.18 ns | ss, ff Liberty | routed sky130hd |

The second integrator's bank is set by the same search as the first's, so its RC is held to the
same 5%. Its drawn top-plate nets, which sit on the virtual ground while their bit is on and on the
output while it is off, are parted from each other and from the outputs and summing nodes by vss
shields, and C2's plates and units are sized for the wiring and OTA2's feed-forward pair that
remain across C2 (see the design notes, second integrator layout). In rc2's extraction
(`signoff extract signoff/int2.toml rc2` on both layouts, 2026-12-23 20:45) the shielded layout carries 53 and 72 fF more on OTA2's outputs, 12 and 14 fF more on its summing nodes
and 40 and 33 fF more between R_z and C2, and OTA2's loop unity-gain frequency is 65.9 MHz at ss
(67.7 at tt, 73.8 at ff), against 78.0 MHz at ss before and the schematic's 153 MHz (loop2 at
commit 8bfeec4, 2026-12-22 22:10), with the phase margins at 66.0 deg or more. How much of the fall
the added load sets and how much the 5% smaller C2 was not measured. No row of the specification bounds it, and the model takes it from the transistors. The
drawn comparator needed lower preamp loads (about 21 kOhm against 35 kOhm), because with its drawn
wiring the preamp was still settling from a full quantizer step when the clock rose at ss, which
turned 5 mV decisions the wrong way; the design notes give the measurement.

The model bench now calibrates each die against its own replica and takes its block parameters at
the code that calibration chose, as the circuit does. It used to take the code nearest its nominal
RC (10 at tt, where calibration on transistors lands on 12), which made its NTF differ from the
transistors' by 0.5 to 0.9 dB out of band; that, with one record's spread, was the gap between the
transistors' and the model's shaped noise that the design review found (H1). On a 2,048-sample
record of the circuit with the quantizer drawn, every band from in band to 32 MHz lies within 0.9
standard deviations of the model's spread over the tone's phase, and in band the model's same record
is 0.55 dB noisier than the transistors' (`make long`, started 2026-12-23 03:51).

The tumctsd datasheet in doc/ gives every figure at every corner, with its curves. The spectrum of the top bench's record at tt in that run is below (`scripts/plot_psd.py`).

![Output spectrum at tt](doc/psd_top_tt.png)

The verification record says which figures moved against the run before rc2's shields
(2026-12-23 03:58) and why. The worst model seed is still sample 3, a die whose DAC1 units give a
second harmonic near -77 dBc at every corner.

Longer runs are make targets outside CI, and the verification record gives their figures. With both
integrators and the quantizer extracted, before rc2's shields (`signoff sim signoff/tumctsd.toml top
--corner ss,ff`, started 2026-12-23 04:52 on the circuit of commit 7e7c996), the top bench gave
85.0 dB with 2.30 mW at ss and 79.7 dB with 4.10 mW at ff, and `make crossings` (started the same
minute) met every row at the four crossings. With the shields, the cal, loop2 and noise benches
were run again at the crossings; the top bench at ss and ff, the other crossings and `make long`
were not. The duty-cycle ends and
the mismatch seeds of the top bench were run before int2 was drawn: at tt, 45% and 55% duty gave
80.7 and 81.2 dB (started 15:12 at commit d5d917b), and two mismatch seeds on the same dies as the
model's samples 1 and 2 gave 81.3 and 82.5 dB (started 17:00 at commit 6037afa).

One 1024-sample record is one draw from a wide spread. Its band holds 16 bins, and the third
harmonic's bins are the band's edge, where the shaped quantization noise is highest, so the record's
SNDR, hd2 and hd3 move by several dB with the tone's starting phase alone: the transistors at ff
gave 81.1, 84.9 and 75.9 dB, with hd3 at -82.9, -89.6 and -76.2 dBc, for the tone started at 0, 90
and 180 degrees (`make top CORNER=ff` and two hand runs of its deck, started 2026-12-22 15:12 at
commit d5d917b). The model's same record spans about 77 to 90 dB over 64 phases at each corner
(`model/run.py --clocks 1024 --tone-bin 5 --phases 64` on the parameters of `signoff sim
signoff/tumctsd.toml model` at each corner, 2026-12-22 15:19 to 15:46), while its 16,384-clock
records on each corner's nominal models and on seeds 1 and 2 at tt put both harmonics below -93 dBc.
Where a die's distortion stands above the record's noise, both show it: on seed 3, the model's worst
die at tt, the transistors gave hd2 at -77.7 dBc and the model's same record -80.1 to -77.2 dBc (a
three-sample scratch run of the top bench at 6037afa, 2026-12-22 17:32, against the parameters of
the .ci/run of 17:00). The verification record has every figure of these runs.
Linearity is therefore the model's figure; the whole-circuit record shows that the transistors
convert and calibrate at each corner, and gives their power and swings.

Only the verdict SIGNOFF PASS on the last line of `signoff run` means signed off. SIGNOFF OPEN means
that every failing item stands in `signoff/pending`, which lists the rows not met yet and the parts of
the specification not built yet.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply for analog and logic |
| INP, INN | in | CM 0.9 V, 1.0 V peak differential full scale | signal, into the 10 kOhm input resistors |
| VREFP, VREFN | in | 1.4 V, 0.4 V | DAC and ladder references from the board, decoupled on chip |
| CLK | in | 64 MHz | sampling clock |
| RST_N | in | active low | holds the loop in reset; calibration runs after release. It must stay low for at least 5 us after the supply and references are valid, so that the bias has started before calibration. Assert it again to recalibrate after a change of temperature. |
| DOUT[6:0] | out | thermometer | quantizer code, changes after the falling CLK edge |
| CAL_DONE | out | | high once the banks are set; the loop runs from then on |
| CAL_CODE[4:0] | out | | bank code chosen by calibration |

## Tools

The checks need these tools on the path: `signoff` (the project's sign-off command, installed on the
machine), ngspice 45, Icarus Verilog, Magic, Netgen, KLayout, the OpenROAD flow scripts at `$FLOW_HOME` with their Yosys and OpenROAD, GNU make, and Python 3.11 with numpy,
scipy, matplotlib and pytest, and a Python with the klayout module for the layout script
(`$PYTHON_EXE`). The SKY130 PDK must be under `$PDK_ROOT`. `.ci/run` installs the Python packages.

## Use

```
make model    # the model at typical with its block parameters from transistors: prints SNDR, writes
              # build/model_spectrum_tt.png and build/model_sweep_tt.png (about 5 minutes)
make check    # what CI runs: layout, unit tests, then signoff run on signoff/int1.toml, signoff/int2.toml,
              # signoff/quantizer.toml and signoff/tumctsd.toml
```

Other targets:

| Target | What it runs |
|---|---|
| `make top` | the whole circuit on transistors at typical: SNDR and power, and doc/psd_top_tt.png |
| `make layout` | both integrators' and the quantizer's GDS under build/layout, doc/int1_layout.png, doc/int2_layout.png and doc/quantizer_layout.png, and the wires' loads in circuits/int1_wires.spice, int2_wires.spice and quantizer_wires.spice |
| `make top CORNER=ss` | the top bench at any corner of the configuration |
| `make top-mismatch` | the top bench at tt with mismatch seeds 1 and 2 |
| `make model-check` | the model bench at tt on mismatch samples 1 and 2, each sample's retiming deck beside its other decks; the planted DAC1 unit fault is judged by it |
| `make long` | the whole circuit at tt on the top bench's input over 2048 samples, beside the model on the same record and its spread over 64 tone phases: the PSD in band and by octave from 1 to 32 MHz (about 45 CPU-minutes) |
| `make powerup` | the whole circuit from a supply ramp at ss to a calibrated output |
| `make rtl`, `make flow` | cal_sar's testbench and reset test in Icarus, and cal_sar through the OpenROAD flow with its DRC and slack |
| `make crossings` | each block's shortest bench at ss and ff with 1.71 V and 85 C, and with the passives against the transistors |
| `make datasheet RUN="..."` | the datasheet's figure table and curves from a finished signoff run's spec folder (`SPEC=`, default build/signoff/tumctsd/spec), with `SKIP="model"` to leave a bench's curve out |
| `python3 model/run.py PARAMS --clocks 1024 --tone-bin 5 --phases 64` | the model on the top bench's 1024-sample record at 64 starting phases of the tone, from a model run's parameter file: the spread that one record is drawn from |
| `python3 scripts/run_minutes.py build/signoff/tumctsd/spec` | the minutes of every run of a finished signoff run, a row a bench |

`make top` takes about 20 to 70 minutes on one core, depending on the machine. `make check` runs every
bench at every corner of the specification and the planted faults. On eight cores its last run took
62.4 minutes (3,745 s, started 2026-12-23 19:22, on a day when the machine ran the same deck 2.3
times slower than on 2026-12-22): the top bench ran 51.8 minutes from the start, every other row
had finished 44.5 minutes in, and the faults took 9.3 minutes after the top bench. The verification
record gives the CPU time of every bench. The project's CI allows 2 hours and is kept inside one
hour on this machine, which that run missed, and the specification aims at 30 minutes; both stand
in signoff/pending (ci_time).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the integrator parents |
| layout/ | the integrators' layout scripts, the helpers they share (draw.py) and each integrator's gain testbench |
| rtl/ | calibration logic |
| flow/ | the calibration logic's OpenROAD flow: configuration, constraints and report scripts |
| benches/ | ngspice testbenches and the measurement script they share |
| model/ | loop coefficients and the behavioural modulator (Python) |
| scripts/ | spectrum plot, datasheet table and curves, and the configurations of the runs outside CI |
| signoff/ | sign-off configurations, locked limits, open items |
| tests/ | unit tests and, in tests/rtl, the calibration logic's testbenches; tests/cases holds inputs written here, tests/faults the planted faults |
| doc/ | datasheet, design review, design notes, verification record, layout pictures |
