#!/usr/bin/env python3
"""SNDR of the behavioural modulator for one or more parameter files."""

import argparse
import sys

import numpy as np

import gradient
import loop
import modulator
import parameters
from modulator import measure

SWEEP_DBFS = [-60, -50, -40, -30, -20, -15, -10, -8, -6, -4, -3, -2.5, -2, -1.5, -1, -0.5, 0, 0.5, 1]


def plot_spectrum(params, amplitude_dbfs, clocks, tone_bin, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    amplitude = loop.FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    counts = modulator.simulate(params, amplitude, tone_bin / clocks * loop.FS, clocks)
    power = modulator.spectrum_dbfs(counts)
    frequency = np.arange(power.size) * loop.FS / clocks

    figure, axes = pyplot.subplots(figsize=(6, 3.5), dpi=100)
    axes.semilogx(frequency[1:], power[1:], linewidth=0.6)
    axes.axvline(loop.BW, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS per bin")
    axes.set_title(f"{params.name}, {amplitude_dbfs:g} dBFS, {clocks} samples, Hann")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_sweep(sweeps, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.5), dpi=100)
    for name, rows in sweeps:
        axes.plot(rows[:, 0], rows[:, 1], marker=".", label=name)
    axes.set_xlabel("input (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="run.py")
    parser.add_argument("params", help="parameter file (JSON)")
    parser.add_argument("--clocks", type=int, default=16384)
    parser.add_argument("--tone-bin", type=int, default=83)
    parser.add_argument("--amplitude", type=float, default=-2.5, help="input (dBFS)")
    parser.add_argument("--duty", type=float, default=0.5, help="clock high time over its period")
    parser.add_argument("--plot-spectrum", metavar="PNG")
    parser.add_argument("--plot-sweep", metavar="PNG")
    parser.add_argument("--also", action="append", default=[], metavar="PARAMS",
                        help="another parameter file for the sweep plot")
    parser.add_argument("--gradient", type=float, metavar="PCT_PER_MM",
                        help="linear sheet-resistance gradient along DAC1's row (%%/mm), on every file")
    parser.add_argument("--positions", default=str(gradient.POSITIONS), metavar="JSON",
                        help="drawn unit positions for --gradient (default: %(default)s)")
    parser.add_argument("--phases", type=int, metavar="N",
                        help="also run the record at N starting phases of the tone and print the "
                             "spread of its figures")
    parser.add_argument("--top-record", metavar="COUNTS",
                        help="also run the top bench's own record of --clocks samples, with no noise or "
                             "jitter, and write its counts there; with --phases, the same record at those "
                             "starting phases goes to COUNTS.phases, one a column")
    args = parser.parse_args(argv)

    params = parameters.load(args.params)
    others = [parameters.load(path) for path in args.also]
    if args.duty != 0.5:
        params = parameters.at_duty(params, args.duty)
        others = [parameters.at_duty(item, args.duty) for item in others]
    if args.gradient is not None:
        positions = gradient.load_positions(args.positions)
        bits, input_path = gradient.conductance_factors(positions, args.gradient)
        print(f"info: {args.gradient:g} %/mm on {args.positions}, DAC1 bit conductances "
              + " ".join(f"{f:.6f}" for f in bits) + f", R_in1 {input_path:.6f}")
        params = gradient.apply(params, positions, args.gradient)
        others = [gradient.apply(item, positions, args.gradient) for item in others]

    clips = {}
    value, hd2, hd3 = modulator.record_sndr(params, args.amplitude, args.clocks, args.tone_bin, clips=clips)
    measure.print_figure("sndr_db", value)
    measure.print_figure("hd2_dbc", hd2)
    measure.print_figure("hd3_dbc", hd3)
    print(f"info: clipped clocks, OTA1 {clips['ota1']}, OTA2 {clips['ota2']}")

    if args.phases is not None:
        rows = modulator.record_spread(params, args.amplitude, args.clocks, args.tone_bin, args.phases)
        for phase, sndr, hd2, hd3 in rows:
            print(f"info: phase {phase:.4f} rad, sndr {sndr:.2f} dB, hd2 {hd2:.2f} dBc, hd3 {hd3:.2f} dBc")
        for column, name in ((1, "sndr_db"), (2, "hd2_dbc"), (3, "hd3_dbc")):
            for label, value in (("min", rows[:, column].min()), ("median", np.median(rows[:, column])),
                                 ("max", rows[:, column].max())):
                measure.print_figure(f"{name}_{label}", value)

    if args.top_record:
        counts, tone_bin = modulator.top_record(params, args.clocks)
        value, _, _ = measure.sndr(modulator.dac_level(counts), tone_bin, args.clocks // 64)
        measure.print_figure("top_record_sndr_db", value)
        np.savetxt(args.top_record, counts, fmt="%d")
        if args.phases is not None:
            shifts = 2 * np.pi * np.arange(args.phases) / args.phases
            records = [modulator.top_record(params, args.clocks, shift)[0] for shift in shifts]
            np.savetxt(args.top_record + ".phases", np.column_stack(records), fmt="%d")

    if args.plot_spectrum:
        plot_spectrum(params, args.amplitude, args.clocks, args.tone_bin, args.plot_spectrum)
    if args.plot_sweep:
        sweeps = []
        for item in [params] + others:
            rows = modulator.sndr_vs_amplitude(item, SWEEP_DBFS, args.clocks, args.tone_bin)
            sweeps.append((item.name, rows))
            for amplitude, sndr, _, _, ota1, ota2 in rows:
                print(f"{item.name}: {amplitude:g} dBFS, sndr {sndr:.1f} dB, clipped clocks OTA1 {ota1:.0f}, OTA2 {ota2:.0f}")
            peak = np.nanargmax(rows[:, 1])
            print(f"{item.name}: peak sndr {rows[peak, 1]:.1f} dB at {rows[peak, 0]:g} dBFS")
        plot_sweep(sweeps, args.plot_sweep)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (parameters.ParameterError, measure.MeasurementError) as error:
        print(f"run: {error}", file=sys.stderr)
        sys.exit(1)
