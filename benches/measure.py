"""Measurements on bench output: loop margins, spectra, decimated levels."""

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


def counts_from_bits(bits, threshold):
    """Thermometer count of each row of comparator bits; a bubble in the code is an error."""
    high = np.asarray(bits) > threshold
    count = high.sum(axis=1)
    ordered = np.arange(high.shape[1])[None, :] < count[:, None]
    bubbles = np.nonzero(np.any(high != ordered, axis=1))[0]
    if bubbles.size:
        raise MeasurementError(f"thermometer bubble in {bubbles.size} samples, first at {bubbles[0]}")
    return count


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def main(argv):
    """margins FILE...: each file holds frequency, real and imaginary loop gain (wrdata of three vectors)."""
    if len(argv) < 2 or argv[0] != "margins":
        raise SystemExit("usage: measure.py margins FILE [FILE ...] [--prefix NAME]")
    prefix = ""
    files = argv[1:]
    if "--prefix" in files:
        index = files.index("--prefix")
        prefix = files[index + 1]
        files = files[:index] + files[index + 2:]
    for path in files:
        data = read_columns(path, 4)
        gain_db, ugf, pm = margins(data[:, 0], data[:, 1] + 1j * data[:, 3])
        if prefix != "cm_":
            print_figure(prefix + "gain_db", gain_db)
            print_figure(prefix + "ugf_mhz", ugf / 1e6)
        print_figure(prefix + "pm_deg", pm)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
