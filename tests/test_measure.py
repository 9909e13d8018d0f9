import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def two_pole(frequency, gain, pole1, pole2, sign=1):
    s = 2j * np.pi * frequency
    return sign * gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


# loop margins

def test_margins_of_two_pole_loop():
    frequency = np.logspace(2, 10, 4000)
    gain_db, ugf, pm = measure.margins(frequency, two_pole(frequency, 1000, 1e5, 100e6))

    # |T| = 1 where (f/1e5) sqrt(1 + (f/1e8)^2) = 1000, and pm = 90 - atan(f/1e8)
    f = 1e5 * 1000 / np.sqrt(1 + (78.615e6 / 1e8) ** 2)
    assert gain_db == pytest.approx(60, abs=0.01)
    assert ugf == pytest.approx(f, rel=0.01)
    assert pm == pytest.approx(90 - np.degrees(np.arctan(f / 1e8)), abs=0.2)


def test_margin_falls_with_a_closer_second_pole():
    frequency = np.logspace(2, 10, 4000)
    _, _, wide = measure.margins(frequency, two_pole(frequency, 1000, 1e5, 400e6))
    _, ugf, close = measure.margins(frequency, two_pole(frequency, 1000, 1e5, 40e6))
    assert wide > 70 > close

    # (f/1e5)^2 (1 + (f/4e7)^2) = 1e6 gives f = 57.26 MHz
    assert ugf == pytest.approx(57.26e6, rel=0.01)
    assert close == pytest.approx(90 - np.degrees(np.arctan(57.26e6 / 40e6)), abs=0.3)


def test_inverted_loop_gain_is_not_a_margin():
    # positive feedback at DC: the phase starts at 180 deg and the margin is near zero or negative
    frequency = np.logspace(2, 10, 4000)
    _, _, pm = measure.margins(frequency, two_pole(frequency, 1000, 1e5, 100e6, sign=-1))
    assert pm < 0
    _, _, good = measure.margins(frequency, two_pole(frequency, 1000, 1e5, 100e6))
    assert good > 50


def test_margins_reject_bad_input():
    frequency = np.logspace(2, 10, 100)
    with pytest.raises(measure.MeasurementError):
        measure.margins(frequency, 0.5 * np.ones(100))
    with pytest.raises(measure.MeasurementError):
        measure.margins(frequency, 10 * np.ones(100))
    with pytest.raises(measure.MeasurementError):
        measure.margins(frequency[::-1], two_pole(frequency, 1000, 1e5, 1e8))


def test_read_columns_rejects_garbled_file(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(tmp_path / "missing.dat", 4)
    garbled = CASES / "garbled_wrdata.dat"
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(garbled, 4)


def test_margins_command_reads_wrdata(tmp_path, capsys):
    frequency = np.logspace(2, 10, 400)
    loop_gain = two_pole(frequency, 1000, 1e5, 100e6)
    path = tmp_path / "loop.dat"
    np.savetxt(path, np.column_stack([frequency, loop_gain.real, frequency, loop_gain.imag]))
    measure.main(["margins", str(path)])
    out = capsys.readouterr().out
    assert "ugf_mhz = 78.6" in out
    assert "pm_deg = 51.9" in out
    assert "gain_db" not in out
    measure.main(["margins", "--prefix", "cm_", str(path)])
    assert capsys.readouterr().out.startswith("cm_pm_deg = 51.9")


# spectrum

def tone(bins, amplitudes, count=1024, phases=None):
    n = np.arange(count)
    phases = phases or [0.3] * len(bins)
    return sum(a * np.sin(2 * np.pi * k * n / count + p) for k, a, p in zip(bins, amplitudes, phases))


def test_sndr_counts_an_in_band_tone_as_distortion():
    levels = tone([5, 9], [0.75, 0.75e-3])
    value, signal_dbfs, _ = measure.sndr(levels, 5, 16)
    assert value == pytest.approx(60, abs=0.05)
    assert signal_dbfs == pytest.approx(20 * np.log10(0.75), abs=0.05)


def test_sndr_ignores_out_of_band_tone():
    levels = tone([5, 9, 40], [0.75, 0.75e-3, 0.1])
    value, _, _ = measure.sndr(levels, 5, 16)
    assert value == pytest.approx(60, abs=0.05)


def test_sndr_counts_harmonics():
    levels = tone([5, 10, 15], [0.75, 0.75e-3, 0.75e-3])
    value, _, harmonics = measure.sndr(levels, 5, 16)
    assert value == pytest.approx(60 - 10 * np.log10(2), abs=0.05)
    assert harmonics[0] == pytest.approx(-60, abs=0.05)
    assert harmonics[1] == pytest.approx(-60, abs=0.05)


def test_sndr_of_white_noise_floor():
    generator = np.random.default_rng(7)
    noise = 1e-3 * generator.standard_normal(1024)
    levels = tone([5], [0.75]) + noise
    value, _, _ = measure.sndr(levels, 5, 16)

    # Hann: a sine carries 1.5 bins of N^2 A^2/16, and each of 12 noise bins N sigma^2 * 3/8
    expected = 10 * np.log10((1.5 * 1024**2 * 0.75**2 / 16) / (12 * 1024 * 1e-6 * 3 / 8))
    assert value == pytest.approx(expected, abs=1.5)


def test_sndr_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.sndr(np.zeros(1024), 5, 16)
    with pytest.raises(measure.MeasurementError):
        measure.sndr(tone([5], [0.5]), 20, 16)
    with pytest.raises(measure.MeasurementError):
        measure.sndr([0.1, np.nan] * 512, 5, 16)


# thermometer code

def test_counts_from_bits():
    bits = np.array([[1.8, 1.8, 0, 0, 0, 0, 0],
                     [1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8],
                     [0, 0, 0, 0, 0, 0, 0]])
    counts, bubbles = measure.counts_from_bits(bits, 0.9)
    assert list(counts) == [2, 7, 0]
    assert bubbles == 0


def test_counts_from_bits_counts_bubbles():
    bits = np.array([[1.8, 0, 1.8, 0, 0, 0, 0], [1.8, 1.8, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 1.8]])
    counts, bubbles = measure.counts_from_bits(bits, 0.9)
    assert list(counts) == [2, 2, 1]
    assert bubbles == 2


# sampled records

def write_record(path, counts, period=1 / 64e6, points=16, vdd=1.8):
    """A linearized wrdata file of seven thermometer bits, changing half a period after each sample."""
    time = np.arange(len(counts) * points) * period / points
    index = np.minimum(((time + period / 2) // period).astype(int), len(counts) - 1)
    bits = (np.arange(7)[None, :] < np.asarray(counts)[index][:, None]) * vdd
    columns = []
    for k in range(7):
        columns += [time, bits[:, k]]
    np.savetxt(path, np.column_stack(columns))
    return time


def test_sample_record_reads_each_clock(tmp_path):
    counts = np.array([0, 3, 7, 5, 4, 1, 2, 6] * 4)
    write_record(tmp_path / "r.dat", counts)
    sampled, bubbles = measure.sample_record(tmp_path / "r.dat", 7, 1 / 64e6, 1 / 64e6, 30, 0.9)
    assert bubbles == 0
    assert list(sampled) == list(counts[1:31])


def test_sample_record_rejects_record_beyond_the_run(tmp_path):
    write_record(tmp_path / "r.dat", [4] * 20)
    with pytest.raises(measure.MeasurementError):
        measure.sample_record(tmp_path / "r.dat", 7, 1 / 64e6, 1 / 64e6, 40, 0.9)


def test_dc_command_prints_error_of_each_level(tmp_path, monkeypatch, capsys):
    # 100 samples at count 5 (+3/7) and 100 at count 2 (-3/7)
    write_record(tmp_path / "s.dat", [5] * 101 + [2] * 101)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    measure.main(["dc", "s.dat", "--first", str(1 / 64e6), "--count", "200",
                  "--window", "0", "90", "0.4", "--window", "100", "90", "-0.45"])
    lines = capsys.readouterr().out.split("\n")
    errors = [float(line.split("=")[1]) for line in lines if line.startswith("dc_error_pct")]
    assert errors == pytest.approx([100 * (3 / 7 - 0.4), 100 * (0.45 - 3 / 7)], abs=1e-4)


def test_dc_command_with_prefix_reads_a_later_part(tmp_path, monkeypatch, capsys):
    # one record: 121 samples at count 2, then 121 at count 6 (+5/7), where sample 200 loses its
    # lowest bit and reads 5 with a bubble
    path = tmp_path / "s.dat"
    time = write_record(path, [2] * 121 + [6] * 121)
    data = np.loadtxt(path)
    data[np.abs(time - 200 / 64e6) < 0.3 / 64e6, 1] = 0
    np.savetxt(path, data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    measure.main(["dc", "s.dat", "--prefix", "overload_", "--first", str(121 / 64e6), "--count", "120",
                  "--window", "10", "100", "0.8"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert sorted(figures) == ["overload_bubbles", "overload_dc_error_pct"]
    assert float(figures["overload_bubbles"]) == 1

    # sample 200 is the 70th of the window, under a triangle over 100 samples
    weights = 1 - np.abs(2 * np.arange(1, 101) / 101 - 1)
    expected = 0.8 - 5 / 7 + weights[69] / weights.sum() * 2 / 7
    assert float(figures["overload_dc_error_pct"]) == pytest.approx(100 * expected, abs=1e-3)


def test_dc_command_fails_on_a_window_beyond_the_record(tmp_path, monkeypatch):
    write_record(tmp_path / "s.dat", [4] * 101)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(measure.MeasurementError):
        measure.main(["dc", "s.dat", "--prefix", "overload_", "--first", str(1 / 64e6), "--count", "100",
                      "--window", "50", "100", "0.5"])


def test_sndr_command_needs_supply(tmp_path, monkeypatch):
    write_record(tmp_path / "s.dat", [4] * 1100)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(measure.MeasurementError):
        measure.main(["sndr", "s.dat", "--first", "1e-6", "--tone-bin", "5", "--band-bin", "16"])


def test_sndr_command_on_a_quantized_sine(tmp_path, monkeypatch, capsys):
    n = np.arange(1100)
    counts = np.clip(np.round(3.5 + 3.5 * 0.75 * np.sin(2 * np.pi * 5 * n / 1024)), 0, 7).astype(int)
    write_record(tmp_path / "q.dat", counts)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    measure.main(["sndr", "q.dat", "--first", str(10 / 64e6), "--tone-bin", "5", "--band-bin", "16"])
    out = capsys.readouterr().out
    value = float(out.split("sndr_db = ")[1].split()[0])
    direct, _, _ = measure.sndr((2 * counts[10:1034] - 7) / 7, 5, 16)
    assert value == pytest.approx(direct, abs=1e-3)
    # an 8-level quantizer with no noise shaping stays far below the modulator's figure
    assert value < 50


def test_decimate_weights():
    assert measure.decimate([1.0] * 50 + [3.0] * 50, 0, 100) == pytest.approx(2.0, abs=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.decimate([1.0] * 20, 10, 20)


# PSD in band and by octave

def bands_record(count=2048, octave_amplitudes=(1e-2, 2e-2, 4e-2, 8e-2, 1.6e-1), in_band=1e-3):
    """The top bench's tone at bin 10 with its second and third harmonics, one small tone in
    band, and one tone inside each octave from 1 to 32 MHz (band edge at bin 32)."""
    bins = [10, 20, 30, 15, 48, 96, 200, 400, 800]
    amplitudes = [0.75, 0.1, 0.05, in_band, *octave_amplitudes]
    return tone(bins, amplitudes, count=count)


def test_band_levels_read_each_tone_in_its_octave():
    rows = measure.band_levels(bands_record(), 10, 32)
    assert [(name, bins) for name, bins, _ in rows] == [
        ("in band", 22), ("1-2", 32), ("2-4", 64), ("4-8", 128), ("8-16", 256), ("16-32", 512)]
    levels = [level for _, _, level in rows]
    expected = 20 * np.log10([1e-3, 1e-2, 2e-2, 4e-2, 8e-2, 1.6e-1])
    assert levels == pytest.approx(expected, abs=0.01)


def test_band_levels_of_white_noise():
    generator = np.random.default_rng(3)
    sigma = 1e-3
    levels = tone([10], [0.75], count=4096) + sigma * generator.standard_normal(4096)
    rows = dict((name, (bins, level)) for name, bins, level in measure.band_levels(levels, 10, 64))

    # a white sequence of variance sigma^2 puts sigma^2 / (N/2) a bin, against 1/2 for a full-scale sine
    for name in ("in band", "4-8", "16-32"):
        bins, level = rows[name]
        assert level == pytest.approx(10 * np.log10(2 * sigma**2 * bins / 2048), abs=1.0)


def test_band_levels_leave_the_tone_and_in_band_harmonics_out():
    quiet = measure.band_levels(bands_record(), 10, 32)[0][2]
    loud = measure.band_levels(bands_record() + tone([20, 30], [0.2, 0.2], count=2048), 10, 32)[0][2]
    assert loud == pytest.approx(quiet, abs=1e-6)


def test_compare_bands_subtracts_the_reference_in_either_order():
    small = bands_record(octave_amplitudes=(1e-2, 1e-2, 1e-2, 1e-2, 1e-2))
    large = bands_record(octave_amplitudes=(2e-2, 1e-2, 1e-2, 1e-2, 5e-3), in_band=3e-3)
    forward = measure.compare_bands(large, small, 10, 32)
    backward = measure.compare_bands(small, large, 10, 32)
    assert [row[4] for row in forward] == pytest.approx([9.54, 6.02, 0, 0, 0, -6.02], abs=0.01)
    assert [row[4] for row in backward] == pytest.approx([-9.54, -6.02, 0, 0, 0, 6.02], abs=0.01)
    assert forward[1][2] - forward[1][3] == pytest.approx(6.02, abs=0.01)


def test_band_levels_reject_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.band_levels(np.zeros(2048), 10, 32)
    with pytest.raises(measure.MeasurementError):
        measure.band_levels(bands_record(), 40, 32)
    with pytest.raises(measure.MeasurementError):
        measure.band_levels([0.1, np.nan] * 1024, 10, 32)
    with pytest.raises(measure.MeasurementError):
        measure.compare_bands(bands_record(), bands_record()[:1024], 10, 32)


@pytest.mark.parametrize("name", ["counts_garbled.txt", "counts_out_of_range.txt", "missing.txt"])
def test_read_counts_rejects_bad_files(name):
    with pytest.raises(measure.MeasurementError):
        measure.read_counts(CASES / name)


def test_bands_command_prints_the_table_and_differences(tmp_path, capsys):
    generator = np.random.default_rng(5)
    counts = generator.integers(0, 8, 2048)
    quieter = np.clip(counts, 3, 4)
    np.savetxt(tmp_path / "t.counts", counts, fmt="%d")
    np.savetxt(tmp_path / "m.counts", quieter, fmt="%d")
    measure.main(["bands", str(tmp_path / "t.counts"), str(tmp_path / "m.counts"), "--tone-bin", "10",
                  "--band-bin", "32"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[:2] == ["in", "band"]
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert list(figures) == ["in_band_diff_db", "octave_1_2_diff_db", "octave_2_4_diff_db",
                             "octave_4_8_diff_db", "octave_8_16_diff_db", "octave_16_32_diff_db"]
    # uniform counts 0..7 against counts 3 and 4 alone: a variance of 5.25 against 0.25
    assert all(float(value) == pytest.approx(10 * np.log10(5.25 / 0.25), abs=1.5) for value in figures.values())


def test_band_spread_gives_mean_and_deviation_in_db():
    # one tone per octave at amplitudes a and 2a in two records: levels 6.02 dB apart
    low = bands_record(octave_amplitudes=(1e-2,) * 5)
    high = bands_record(octave_amplitudes=(2e-2,) * 5, in_band=2e-3)
    mean, deviation = measure.band_spread(np.column_stack([low, high]), 10, 32)
    assert mean == pytest.approx(20 * np.log10([1e-3] + [1e-2] * 5) + 3.01, abs=0.01)
    assert deviation == pytest.approx([3.01] * 6, abs=0.01)
    with pytest.raises(measure.MeasurementError):
        measure.band_spread(low[:, None], 10, 32)


def test_read_counts_takes_records_as_columns(tmp_path):
    counts = np.column_stack([np.arange(8), np.arange(8)[::-1], np.full(8, 3)])
    np.savetxt(tmp_path / "r.phases", counts, fmt="%d")
    assert measure.read_counts(tmp_path / "r.phases", records=None).shape == (8, 3)
    with pytest.raises(measure.MeasurementError, match="3 records"):
        measure.read_counts(tmp_path / "r.phases")


def test_bands_command_places_the_transistors_in_the_spread(tmp_path, capsys):
    generator = np.random.default_rng(9)
    np.savetxt(tmp_path / "t.counts", generator.integers(0, 8, 2048), fmt="%d")
    np.savetxt(tmp_path / "m.counts", generator.integers(2, 6, 2048), fmt="%d")
    np.savetxt(tmp_path / "m.phases", generator.integers(2, 6, (2048, 8)), fmt="%d")
    measure.main(["bands", str(tmp_path / "t.counts"), str(tmp_path / "m.counts"), "--tone-bin", "10",
                  "--band-bin", "32", "--spread", str(tmp_path / "m.phases")])
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    # uniform 0..7 against uniform 2..5: a variance of 5.25 against 1.25, far above the spread
    assert float(figures["octave_16_32_diff_db"]) == pytest.approx(10 * np.log10(5.25 / 1.25), abs=0.6)
    assert float(figures["octave_16_32_sigmas"]) > 5
    np.savetxt(tmp_path / "short.phases", generator.integers(2, 6, (1024, 8)), fmt="%d")
    with pytest.raises(measure.MeasurementError):
        measure.main(["bands", str(tmp_path / "t.counts"), str(tmp_path / "m.counts"), "--tone-bin", "10",
                      "--band-bin", "32", "--spread", str(tmp_path / "short.phases")])
