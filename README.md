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

Figures from `signoff run signoff/tumctsd.toml` in a fresh clone, 2026-12-20, unless the row names
another run. "Schematic" means every analog block as a transistor schematic with estimated wire
loads. Nothing is drawn or extracted yet. The worst value over the corners and samples is given.

| Figure | Limit | Result | Corners | From |
|---|---|---|---|---|
| SNDR, whole circuit, 1024 samples, -2.5 dBFS at 312.5 kHz | at least 70 dB | 71.3 dB (see below) | tt | schematic |
| Power, supply and references, while converting | at most 7 mW | 2.80 mW (see below) | tt | schematic |
| Decimated output against DC input, +0.5 V and -0.3 V | at most 1% of full scale | 0.40% (0.42% at ss in a `signoff sim` run with the bench's present tolerances) | tt, ss, ff | schematic |
| In-band input-referred noise, 1 MHz (.noise estimate) | at most 70 uV | 38.8 uV (35.7 at ss) | tt, ss, ff | schematic |
| RC error after calibration | at most 5% | 3.52% (ff), 1.62% (ss), 0.83% (tt) | tt, ss, ff, 5 seeds each | schematic |
| Calibration time | at most 64 clocks | 32.3 clocks | tt, ss, ff, 5 seeds each | schematic |
| OTA1 DC gain in its integrator | at least 50 dB | 57.8 dB | tt, ss, ff | schematic |
| OTA1 loop unity-gain frequency | at least 64 MHz | 269 MHz | tt, ss, ff, bank codes 0 and 31 | schematic |
| OTA1 loop phase margin | at least 55 deg | 84.4 deg | as above | schematic |
| OTA1 CMFB phase margins | at least 45 deg | 69.3 deg | as above | schematic |
| OTA2 loop phase margin | at least 45 deg | 58.4 deg | as above | schematic |
| OTA2 CMFB phase margins | at least 45 deg | 80.4 deg | as above | schematic |
| Comparator decision at 5 mV overdrive, all seven, both signs | at most 3 ns | 0.635 ns | ss | schematic |
| Bias start-up after a 10 us supply ramp | at most 5 us | settled before the ramp ends | tt, ss, ff | schematic |
| Peak SNDR from the model, worst mismatch seed | at least 70 dB | not built yet | | model |
| Model against transistors, first-DAC pulse | at most 5% | not built yet | | model |
| Calibration logic: RTL bench, reset test, OpenROAD flow | | not built yet | | |

The whole-circuit SNDR and power come from `signoff sim signoff/tumctsd.toml top --corner tt`,
started 2026-12-20 20:09, not from the fresh-clone run, whose top bench had not finished. That run's
transient and record completed, but its power line failed (fixed since), so signoff took no figure
from it. The bench's own script, `benches/measure.py sndr`, was run by hand on its record and gave
71.3 dB SNDR at -2.55 dBFS, with the second and third harmonics at -76.3 and -78.8 dBc and no
thermometer bubble. Over the record the circuit drew 1.502 mA from the 1.8 V supply and 97.4 uA from
VREFP, and returned 96.5 uA to VREFN, which is 2.80 mW. The spectrum of that record is below
(`scripts/plot_psd.py`, which `make top` runs).

![Output spectrum at tt](doc/psd_top_tt.png)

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
| RST_N | in | active low | holds the loop in reset; calibration runs after release. It must stay low for at least 5 us after the supply and references are valid, so that the bias has started before calibration. |
| DOUT[6:0] | out | thermometer | quantizer code, changes after the falling CLK edge |
| CAL_DONE | out | | high once the banks are set; the loop runs from then on |
| CAL_CODE[4:0] | out | | bank code chosen by calibration |

## Tools

The checks need these tools on the path: `signoff` (the project's sign-off command, installed on the
machine), ngspice 45, Icarus Verilog, GNU make, and Python 3.11 with numpy, scipy, matplotlib and
pytest. The SKY130 PDK must be under `$PDK_ROOT`. `.ci/run` installs the Python packages.

## Use

```
make top      # the whole circuit at typical: prints SNDR and power, writes doc/psd_top_tt.png
make check    # what CI runs: unit tests, then signoff run signoff/tumctsd.toml
```

`make top` takes about 60 minutes on one core. `make check` runs every bench at every corner of the
specification and takes about 70 minutes on eight cores, most of it the top bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| rtl/ | calibration logic |
| benches/ | ngspice testbenches and the measurement script they share |
| model/ | loop coefficients and the behavioural modulator (Python) |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | unit tests; tests/cases holds inputs written here, tests/faults the planted faults |
| doc/ | design review, design notes, verification record |
