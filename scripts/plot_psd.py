"""Output spectrum of a top-bench record: python3 scripts/plot_psd.py COUNTS PNG [TITLE]."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FS = 64e6
BAND = 1e6


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: plot_psd.py COUNTS PNG [TITLE]")
    counts = np.loadtxt(argv[0], dtype=int)
    if counts.ndim != 1 or counts.size < 64 or counts.min() < 0 or counts.max() > 7:
        raise SystemExit(f"{argv[0]}: not a record of thermometer counts")
    levels = (2 * counts - 7) / 7
    n = levels.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    spectrum = np.abs(np.fft.rfft(levels * window)) ** 2

    # 0 dBFS is a full-scale sine's peak bin under the Hann window
    psd_db = 10 * np.log10(spectrum / (n / 4) ** 2 + 1e-30)
    frequency = np.arange(spectrum.size) * FS / n

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], psd_db[1:], linewidth=0.8)
    axes.axvline(BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS per bin")
    axes.set_ylim(-140, 5)
    axes.set_title(argv[2] if len(argv) == 3 else "Output spectrum, Hann window")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])
