"""Measurements on bench output: loop margins, spectra, decimated levels."""

import argparse
import os
import sys

import numpy as np


class MeasurementError(ValueError):
    pass


def read_columns(path, columns):
    """Numbers of an ngspice wrdata file, as an array of shape (rows, columns).

    wrdata writes a scale column before every vector, so a file of n vectors has 2n columns.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.size == 0 or data.shape[1] != columns:
        raise MeasurementError(f"{path}: expected {columns} columns, found {data.shape[1] if data.size else 0}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: not a number in the data")
    return data


def margins(frequency, loop_gain):
    """DC gain (dB), unity-gain frequency (Hz) and phase margin (deg) of a loop gain T(jw).

    T is the return ratio as measured (positive for negative feedback), so the margin is
    180 deg plus the unwrapped phase of -T at the first crossing of |T| = 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 3 or frequency.size != loop_gain.size:
        raise MeasurementError("loop gain needs at least three points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")

    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below one")
    k = below[0]

    # log-log interpolation of the crossing
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    ugf = float(np.exp(x))

    phase = np.unwrap(np.angle(loop_gain))
    phase_at_ugf = np.interp(x, np.log(frequency), phase) - phase[0] + np.angle(loop_gain[0])
    # a loop that is positive feedback at DC comes out near or below zero
    pm = (180 + np.degrees(phase_at_ugf) + 180) % 360 - 180
    gain_db = 20 * np.log10(magnitude[0])
    return gain_db, ugf, float(pm)


def sndr(levels, tone_bin, band_bin):
    """SNDR (dB) of a coherent tone in a record of quantizer levels, with a Hann window.

    The signal is the tone's bin and its two neighbours. Noise and distortion are every other bin
    from 2 to band_bin, harmonics included; bins 0 and 1 hold the window's DC leakage.
    Returns (sndr_db, signal_dbfs, [hd2_dbc, hd3_dbc]) with full scale as a level of +/-1.
    """
    levels = np.asarray(levels, dtype=float)
    count = levels.size
    if count < 64 or not np.all(np.isfinite(levels)):
        raise MeasurementError("record too short or not numbers")
    if not 3 <= tone_bin <= band_bin - 2 or band_bin >= count // 2:
        raise MeasurementError(f"tone bin {tone_bin} is not inside the band of {band_bin} bins")

    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft(levels * window)) ** 2
    signal_bins = [tone_bin - 1, tone_bin, tone_bin + 1]
    signal = power[signal_bins].sum()
    band = np.arange(2, band_bin + 1)
    noise = power[np.setdiff1d(band, signal_bins)].sum()
    if signal <= 0 or noise <= 0:
        raise MeasurementError("no signal or no noise in the band")

    # a full-scale sine through the Hann window: amplitude N/4 in its bin, 1.5 bins of power in all
    full_scale = 1.5 * (count / 4) ** 2
    harmonics = []
    for order in (2, 3):
        bin_ = order * tone_bin
        harmonics.append(10 * np.log10(power[bin_ - 1:bin_ + 2].sum() / signal) if bin_ + 1 < power.size else np.nan)
    return 10 * np.log10(signal / noise), 10 * np.log10(signal / full_scale), harmonics


def band_levels(levels, tone_bin, band_bin):
    """Power (dBFS) in band and in each octave above it, of a coherent record of levels.

    The band is bins 2 to band_bin without the tone's three bins and those of its harmonics that
    fall in it. Octave m holds the bins above band_bin 2^m up to band_bin 2^(m+1), so with
    band_bin at 1 MHz the octaves are 1-2, 2-4, ... MHz, up to the one that reaches Nyquist.
    Returns (name, bins, dBFS) rows, in band first, against a full-scale sine's power.
    """
    levels = np.asarray(levels, dtype=float)
    count = levels.size
    if count < 64 or not np.all(np.isfinite(levels)):
        raise MeasurementError("record too short or not numbers")
    if not 3 <= tone_bin <= band_bin - 2 or 2 * band_bin > count // 2:
        raise MeasurementError(f"tone bin {tone_bin} is not inside the band of {band_bin} bins")

    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft(levels * window)) ** 2
    full_scale = 1.5 * (count / 4) ** 2

    removed = [order * tone_bin + offset for order in range(1, band_bin // tone_bin + 1) for offset in (-1, 0, 1)]
    groups = [("in band", np.setdiff1d(np.arange(2, band_bin + 1), removed))]
    low = band_bin
    while low < count // 2:
        high = min(2 * low, count // 2)
        groups.append((f"{low / band_bin:g}-{high / band_bin:g}", np.arange(low + 1, high + 1)))
        low = high

    rows = []
    for name, bins in groups:
        total = power[bins].sum()
        if total <= 0:
            raise MeasurementError(f"no power {name}")
        rows.append((name, bins.size, 10 * np.log10(total / full_scale)))
    return rows


def compare_bands(levels, reference, tone_bin, band_bin):
    """band_levels of two records of equal length side by side: (name, bins, dBFS, reference
    dBFS, difference dB), the difference being the first record's level less the reference's."""
    if np.size(levels) != np.size(reference):
        raise MeasurementError(f"records of {np.size(levels)} and {np.size(reference)} samples")
    ours = band_levels(levels, tone_bin, band_bin)
    theirs = band_levels(reference, tone_bin, band_bin)
    return [(name, bins, level, other, level - other)
            for (name, bins, level), (_, _, other) in zip(ours, theirs)]


def band_spread(records, tone_bin, band_bin):
    """Mean and standard deviation (dB) of each band_levels row over records, an array with one
    record a column."""
    records = np.asarray(records, dtype=float)
    if records.ndim != 2 or records.shape[1] < 2:
        raise MeasurementError("a spread needs two records or more, one a column")
    levels = np.array([[level for _, _, level in band_levels(column, tone_bin, band_bin)] for column in records.T])
    return levels.mean(axis=0), levels.std(axis=0)


def read_counts(path, records=1):
    """Quantizer counts of 0 to 7, one sample a line and one record a column, as a .counts file
    holds them. records=None takes any number of columns."""
    try:
        counts = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if counts.size == 0 or np.any(counts != np.round(counts)) or np.any(counts < 0) or np.any(counts > 7):
        raise MeasurementError(f"{path}: not counts of 0 to 7")
    if records is not None and counts.shape[1] != records:
        raise MeasurementError(f"{path}: {counts.shape[1]} records where {records} was expected")
    counts = counts.astype(int)
    return counts[:, 0] if records == 1 else counts


def counts_from_bits(bits, threshold):
    """Count of high bits in each row, which is what the unit DACs sum, and the number of rows
    whose code is not a clean thermometer (a bubble)."""
    high = np.asarray(bits) > threshold
    count = high.sum(axis=1)
    ordered = np.arange(high.shape[1])[None, :] < count[:, None]
    bubbles = int(np.count_nonzero(np.any(high != ordered, axis=1)))
    return count, bubbles


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def sample_record(path, bits, first, period, count, threshold):
    """Thermometer counts sampled once a clock from a linearized wrdata file of the comparator bits."""
    data = read_columns(path, 2 * bits)
    time = data[:, 0]
    times = first + period * np.arange(count)
    if times[0] < time[0] or times[-1] > time[-1]:
        raise MeasurementError(f"{path}: record from {times[0]:.4g} to {times[-1]:.4g} s is not all simulated")
    columns = [np.interp(times, time, data[:, 2 * k + 1]) for k in range(bits)]
    return counts_from_bits(np.column_stack(columns), threshold)


def bench_file(name):
    """A file of the current bench run: post scripts start in the project root with SIGNOFF_DIR set."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return name if os.path.isabs(name) else os.path.join(folder, name)


def half_supply():
    try:
        return float(os.environ["SIGNOFF_VDD"]) / 2
    except (KeyError, ValueError) as error:
        raise MeasurementError("SIGNOFF_VDD is not set to a number") from error


def decimate(levels, start, length):
    """Mean of levels[start:start+length] under triangular (sinc2) weights."""
    segment = np.asarray(levels[start:start + length], dtype=float)
    if segment.size != length or length < 8:
        raise MeasurementError(f"a window of {length} samples from {start} is not in the record")
    weights = np.bartlett(length + 2)[1:-1]
    return float(np.sum(weights * segment) / np.sum(weights))


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.py")
    commands = parser.add_subparsers(dest="command", required=True)

    loop_command = commands.add_parser("margins", help="gain, UGF and phase margin from loop-gain files")
    loop_command.add_argument("files", nargs="+")
    loop_command.add_argument("--prefix", default="")

    spectrum = commands.add_parser("sndr", help="SNDR of a sampled thermometer record")
    spectrum.add_argument("file")
    spectrum.add_argument("--first", type=float, required=True, help="time of the first sample (s)")
    spectrum.add_argument("--period", type=float, default=1 / 64e6)
    spectrum.add_argument("--count", type=int, default=1024)
    spectrum.add_argument("--tone-bin", type=int, required=True)
    spectrum.add_argument("--band-bin", type=int, required=True)

    levels_command = commands.add_parser("dc", help="decimated output against DC input levels")
    levels_command.add_argument("file")
    levels_command.add_argument("--first", type=float, required=True)
    levels_command.add_argument("--period", type=float, default=1 / 64e6)
    levels_command.add_argument("--count", type=int, required=True)
    levels_command.add_argument("--window", action="append", nargs=3, metavar=("START", "LENGTH", "LEVEL"),
                                required=True, help="samples from START, LENGTH long, against LEVEL (V)")
    levels_command.add_argument("--full-scale", type=float, default=1.0)
    levels_command.add_argument("--prefix", default="", help="put before every figure name")

    bands_command = commands.add_parser("bands", help="PSD in band and by octave, of two count records")
    bands_command.add_argument("counts", help="transistors' counts, one a line")
    bands_command.add_argument("reference", help="the model's counts on the same record")
    bands_command.add_argument("--tone-bin", type=int, required=True)
    bands_command.add_argument("--band-bin", type=int, required=True)
    bands_command.add_argument("--spread", metavar="COUNTS",
                               help="the model's same record at other starting phases of the tone, one a column")

    args = parser.parse_args(argv)

    if args.command == "margins":
        for path in args.files:
            data = read_columns(bench_file(path), 4)
            # The first point is the loop gain's peak, not the OTA's DC gain, which the deck prints.
            _, ugf, pm = margins(data[:, 0], data[:, 1] + 1j * data[:, 3])
            if not args.prefix:
                print_figure("ugf_mhz", ugf / 1e6)
            print_figure(args.prefix + "pm_deg", pm)

    elif args.command == "sndr":
        path = bench_file(args.file)
        counts, bubbles = sample_record(path, 7, args.first, args.period, args.count, half_supply())
        value, signal_dbfs, harmonics = sndr((2 * counts - 7) / 7, args.tone_bin, args.band_bin)
        print_figure("bubbles", bubbles)
        print_figure("sndr_db", value)
        print_figure("signal_dbfs", signal_dbfs)
        print_figure("hd2_dbc", harmonics[0])
        print_figure("hd3_dbc", harmonics[1])
        np.savetxt(path + ".counts", counts, fmt="%d")

    elif args.command == "bands":
        counts = read_counts(args.counts)
        reference = read_counts(args.reference)
        rows = compare_bands((2 * counts - 7) / 7, (2 * reference - 7) / 7, args.tone_bin, args.band_bin)
        spread = None
        if args.spread:
            records = read_counts(args.spread, records=None)
            if records.shape[0] != counts.size:
                raise MeasurementError(f"{args.spread}: records of {records.shape[0]} samples, not {counts.size}")
            spread = band_spread((2 * records - 7) / 7, args.tone_bin, args.band_bin)

        # octaves in multiples of the band's edge, MHz for this modulator
        header = f"{'band':>8} {'bins':>5} {'transistors':>12} {'model':>8} {'difference':>11}"
        print(header + (f" {'phases mean':>12} {'std':>6}" if spread else ""))
        for index, (name, bins, level, other, difference) in enumerate(rows):
            line = f"{name:>8} {bins:5d} {level:12.2f} {other:8.2f} {difference:11.2f}"
            print(line + (f" {spread[0][index]:12.2f} {spread[1][index]:6.2f}" if spread else ""))
        for index, (name, _, level, other, difference) in enumerate(rows):
            key = "in_band" if name == "in band" else "octave_" + name.replace("-", "_")
            print_figure(f"{key}_diff_db", difference)
            if spread:
                print_figure(f"{key}_sigmas", (level - spread[0][index]) / spread[1][index])

    elif args.command == "dc":
        path = bench_file(args.file)
        counts, bubbles = sample_record(path, 7, args.first, args.period, args.count, half_supply())
        levels = (2 * counts - 7) / 7 * args.full_scale
        print_figure(args.prefix + "bubbles", bubbles)
        for start, length, level in args.window:
            average = decimate(levels, int(start), int(length))
            print_figure(args.prefix + "dc_error_pct", 100 * abs(average - float(level)) / args.full_scale)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
