# tumctsd datasheet

tumctsd is a second-order, single-loop continuous-time sigma-delta ADC on SKY130 for the baseband of a
low-IF receiver. It converts a 1 MHz band at a 64 MHz clock (OSR 32) into a 7-bit thermometer code from
a 3-bit flash quantizer. The loop filter is two active-RC integrators in a feedback topology with NRZ
resistive DACs and a resonator that places the noise-transfer zeros inside the band. The half-sample
loop delay is compensated by a resistor R_z in series with the second integrating capacitor, so there
is no summing amplifier. At reset, a successive-approximation search times a replica RC against the
clock and sets the capacitor banks of both integrators, and the loop runs once CAL_DONE is asserted.
The decimation filter is not part of the IP.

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

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply for analog and logic |
| INP, INN | in | 0.9 V common mode, 1.0 V peak differential full scale | signal, into the 10 kOhm input resistors |
| VREFP, VREFN | in | 1.4 V, 0.4 V | DAC and ladder references, decoupled on chip |
| CLK | in | 64 MHz | sampling clock |
| RST_N | in | active low | holds the loop in reset, and calibration runs after its release; assert it again to recalibrate after a change of temperature |
| DOUT[6:0] | out | thermometer | quantizer code, changes after the falling CLK edge |
| CAL_DONE | out | | high once the banks are set |
| CAL_CODE[4:0] | out | | bank code chosen by calibration |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDD | 1.71 to 1.89 V (1.8 V typical) |
| Temperature | -40 to 85 C |
| VREFP, VREFN | 1.4 V, 0.4 V |
| Clock | 64 MHz, 5 ps rms jitter, 45 to 55% duty cycle |
| Input common mode | 0.9 V |
| Full scale | 1.0 V peak differential |
| Signal band | 1 MHz |
| Reset | RST_N low for at least 5 us after the supply and references are valid |

A full-scale output level of +1 or -1 is the thermometer count 7 or 0, and a count N stands for the
level (2 N - 7)/7. After RST_N rises, calibration takes about 33 clocks, and DOUT is valid from a few
clocks after CAL_DONE. An input beyond full scale saturates the quantizer, and the loop recovers
without a reset once the input returns.

The bank code is held until RST_N is asserted again, so the RC then follows the temperature
coefficient of res_high_po (1.95% over 38 K at tt). To keep the RC within 5% of nominal, RST_N must
be pulsed again after the temperature has moved by more than 40 K since the last calibration.

## Clock

The comparators sample on the rising edge of CLK and the DACs switch on the falling edge, so the
clock's high time is the loop's excess delay. R_z compensates half a sample, and the loop is
specified for a high time of 45 to 55% of the period, measured between the edges' midpoints.
Within that range the model's SNDR stays within 1 dB of its 50% figure for every corner and
mismatch sample (`make model-duty` on the parameter files of the .ci/run started 2026-12-22 17:00,
at most 0.83 dB away, worst 75.5 dB on tt sample 3 at 55%). On tt sample 1 of that run,
`model/run.py --duty` gives 78.5 dB at 25% and still 77.9 dB at 60%, and 63.9 dB at 70%, where OTA2
clips on 1,022 of the record's clocks. The whole circuit at both ends of
the range gave the figures below (`make top-duty`, tt, started 2026-12-22 15:13 at commit d5d917b,
with the first integrator's wires, centroid DAC1 units and kit resistor widths).

| Duty cycle | SNDR (dB) | hd2 (dBc) | hd3 (dBc) | Power (mW) | OTA1 peak swing (V) | OTA2 peak swing (V) |
|---|---|---|---|---|---|---|
| 45% | 80.68 | -95.0 | -82.8 | 2.846 | 0.298 | 0.419 |
| 55% | 81.18 | -98.3 | -83.3 | 2.847 | 0.333 | 0.498 |

Both ends lie within the spread of the top bench's 1024-sample record over the tone's starting
phase: the model's same record at tt, with no device noise as in the transient, spans 77.7 to 89.3 dB
over 64 phases, with hd3 up to -78.1 dBc, because the third harmonic's bins are the band's edge,
where the shaped quantization noise is highest (`model/run.py --clocks 1024 --tone-bin 5 --phases 64`
on the tt parameters of `signoff sim signoff/tumctsd.toml model --corner tt --samples 0`,
2026-12-22 15:24). At 55% OTA2 swings past the 0.45 V that it is sized for.

## Results

The corners are those of the specification: tt at 1.8 V and 27 C, ss at 1.71 V and -40 C with high
passives, and ff at 1.89 V and 85 C with low passives. Each row is one limit of the specification.
The From column names what was simulated. "extracted int1 and int2" means that the leaf cells of
both integrators (ota1_core, ota1_cmfb and rc1, and ota2_core, ota2_cmfb and rc2) are their Magic
extraction, with the loads of the wires between them from the layout scripts, and that every other
block is a schematic with estimated wire loads. It is read from the netlist of each run, because the run's own values.csv
labels every deck "schematic". A figure from the model takes its parameters from block simulations on
transistors at the same corner. The noise figure is a .noise estimate of the linear loop filter,
because ngspice has no periodic noise analysis, and the whole-circuit benches have no device noise.

<!-- figure table: generated by scripts/datasheet.py -->
This part is generated by `make datasheet` (scripts/datasheet.py); edits are overwritten.

Figures from .ci/run in a fresh clone, started 2026-12-23 19:22 at commit 4e47971. Each cell holds the worst value at that corner over its mismatch samples, bank codes or temperatures.

| Row | Figure | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| `tran_sndr` | Whole modulator on transistors after calibration: SNDR of a 1024-sample record, -2.5 dBFS sine, no device noise | at least 70 dB | 81.74 |  |  | extracted int1, int2 and quantizer |
| `power` | Total power at typical, supply plus DAC reference sources, while converting | at most 7 mW | 3.015 |  |  | extracted int1, int2 and quantizer |
| `tran_dc_error` | Whole modulator on transistors after calibration: decimated output against DC input steps, error as % of full scale | at most 1 % | 0.3081 | 0.3081 | 0.3193 | extracted int1, int2 and quantizer |
| `sndr_peak` | Peak SNDR at -2.5 dBFS over 1 MHz, model, worst of the mismatch seeds | at least 70 dB | 75.31 | 75.03 | 75.67 | model |
| `sndr_peak_stretch` | Peak SNDR at -2.5 dBFS over 1 MHz, model (stretch) | at least 74 dB | 75.31 | 75.03 | 75.67 | model |
| `rc_cal` | Magnitude of the RC constant's error from nominal after calibration | at most 5 % | 1.64 | 0.8763 | 2.767 | extracted int1, int2 and quantizer |
| `cal_time` | Clock cycles from reset release to calibration done | at most 64 clocks | 32.33 | 32.34 | 32.33 | extracted int1, int2 and quantizer |
| `model_agreement` | Model against transistors: loop-filter response to one first-DAC pulse, four clock edges, error as % of peak | at most 5 % | 2.798 | 2.768 | 1.96 | extracted int1, int2 and quantizer |
| `ota1_gain` | First OTA, DC differential gain, loaded by its integrator | at least 50 dB | 58.83 | 59.37 | 57.9 | extracted int1, int2 and quantizer |
| `ota1_ugf` | First integrator, unity-gain frequency of the differential loop gain | at least 64 MHz | 134.6 | 126.7 | 156 | extracted int1, int2 and quantizer |
| `ota1_pm` | First integrator, phase margin of the differential loop | at least 55 deg | 70.38 | 72.77 | 67.92 | extracted int1, int2 and quantizer |
| `ota1_cm_pm` | First OTA, phase margin of each common-mode feedback loop | at least 45 deg | 66.08 | 68.63 | 65.82 | extracted int1, int2 and quantizer |
| `ota2_pm` | Second integrator, phase margin of the differential loop | at least 45 deg | 66.87 | 66.04 | 67.7 | extracted int1, int2 and quantizer |
| `ota2_cm_pm` | Second OTA, phase margin of each common-mode feedback loop | at least 45 deg | 55.12 | 62.09 | 53.95 | extracted int1, int2 and quantizer |
| `comp_delay` | Each comparator, clock edge to decision at 5 mV overdrive, slow and cold | at most 3 ns |  | 1.196 |  | extracted quantizer |
| `noise_in` | In-band input-referred noise, 1 MHz, differential rms (.noise estimate) | at most 70 uV | 37.72 | 36.04 | 38.92 | extracted int1, int2 and quantizer |
| `bias_startup` | Self-biased reference: time from the supply ramp's end to every bias current within 2% of final | at most 5 us | 0.4922 | 0.6647 | 0.4577 | extracted int1, int2 and ladder |
| `rtl_bench` | Self-checking RTL bench of the calibration search: mismatches against its model | at most 0 count | 0 |  |  | RTL in Icarus |
| `rtl_reset` | Reset test in Icarus: outputs unknown after reset | at most 0 count | 0 |  |  | RTL in Icarus |
| `flow_routed` | Calibration logic through the kit's OpenROAD flow: routing and DRC violations | at most 0 count | 0 |  |  | routed sky130hd |
| `flow_setup` | Worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | 2.104 |  |  | routed sky130hd |
| `flow_hold` | Worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.179 |  |  | routed sky130hd |
| `rc2_cal` | Magnitude of the second integrator's RC error from nominal (R2 C_nom2, 14.09 ns) after calibration | at most 5 % | 0.5337 | 1.202 | 2.165 | extracted int1, int2 and quantizer |
| `rc_sweep` | RC error after calibration while the RC moves across one bank LSB (res_high_po's temperature coefficient, 38 K for 1.95%) | at most 5 % | 1.773 |  |  | extracted int1, int2 and quantizer |
| `dac_edge_skew` | Worst difference between a bit's rising and falling DAC1 edge, differential charge-equivalent, every bit | at most 5 ps | 1.151 | 1.88 | 0.7554 | extracted int1, int2 and quantizer |
| `overload_recovery` | Whole modulator on transistors: +1.3 V, then -1.3 V for 50 clocks each, back to +0.5 V, decimated error from 64 clocks after the return as % of full scale | at most 1 % | 0.3193 | 0.3081 | 0.3193 | extracted int1, int2 and quantizer |
<!-- end of figure table -->

## Curves

<!-- curves: generated by scripts/datasheet.py -->
This part is generated by `make datasheet` (scripts/datasheet.py); edits are overwritten.

### Output spectrum at tt

![Output spectrum at tt](datasheet_spectrum.png)

The output spectrum of the top bench at tt (extracted int1, int2 and quantizer), a -2.5 dBFS sine at 312.5 kHz (bin 5 of 1024 samples), gives 81.7 dB SNDR over the 1 MHz band (dashed line). From .ci/run in a fresh clone, started 2026-12-23 19:22 at commit 4e47971.

### SNDR against input amplitude

![SNDR against input amplitude](datasheet_sndr.png)

SNDR against input amplitude from the model, 16384 samples a point, for the mismatch sample with the lowest peak SNDR at each corner: tt sample 3 (75.3 dB at -2.5 dBFS), ss sample 3 (75.0 dB at -2.5 dBFS), ff sample 3 (75.7 dB at -2.5 dBFS). From .ci/run in a fresh clone, started 2026-12-23 19:22 at commit 4e47971.

### Input-referred noise density

![Input-referred noise density](datasheet_noise.png)

The input-referred noise density of the loop filter from .noise (extracted int1, int2 and quantizer), differential, at bank code 13. The table gives its integral beside the bench's figure. ngspice's own total (vn_in_uv, the figure of the row) comes out higher, and it moves with where the frequency points fall on the resonator's notch (see the design notes), so the row keeps the larger figure. From .ci/run in a fresh clone, started 2026-12-23 19:22 at commit 4e47971.

| Corner | Density integrated over 1 kHz to 1 MHz (uV) | vn_in_uv (uV) |
|---|---|---|
| tt | 32.7 | 37.7 |
| ss | 29.8 | 36.0 |
| ff | 34.0 | 38.9 |

### OTA1 loop gain and phase

![OTA1 loop gain and phase](datasheet_loop1.png)

OTA1's differential loop gain in its integrator (extracted int1, int2 and quantizer) from its peak above 2 MHz, at bank codes 0 (solid) and 31 (dashed). The dots mark the unity-gain crossing, where the phase margin is 180 deg plus the phase of T. From .ci/run in a fresh clone, started 2026-12-23 19:22 at commit 4e47971.

| Corner | Bank code | Unity-gain frequency (MHz) | Phase margin (deg) |
|---|---|---|---|
| tt | 0 | 134.6 | 72.9 |
| tt | 31 | 142.4 | 70.4 |
| ss | 0 | 126.7 | 75.9 |
| ss | 31 | 130.8 | 72.8 |
| ff | 0 | 156.0 | 70.3 |
| ff | 31 | 165.7 | 67.9 |

### RC error after calibration

![RC error after calibration](datasheet_cal.png)

The RC error after calibration against the bank code that the search chose, extracted int1, int2 and quantizer. The code shows where the process and temperature put the RC. Filled markers are int1's mismatch samples at each corner, open ones its temperature sweep at tt (27 to 65 C), and crosses int2 on the same dies. The error is signed (positive for a long RC). From .ci/run in a fresh clone, started 2026-12-23 19:22 at commit 4e47971.

### Layout of the first integrator

![First integrator layout](int1_layout.png)

The drawn int1 (ota1_core, ota1_cmfb and rc1), as `make layout` draws it.

### Layout of the second integrator

![Second integrator layout](int2_layout.png)

The drawn int2 (ota2_core, ota2_cmfb and rc2), as `make layout` draws it.

### Layout of the quantizer

![Quantizer layout](quantizer_layout.png)

The drawn quantizer (seven comparators above the ladder), as `make layout` draws it.
<!-- end of curves -->
