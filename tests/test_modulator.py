import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import modulator  # noqa: E402
import parameters  # noqa: E402
from modulator import measure  # noqa: E402

CLOCKS = 16384
TONE_BIN = 83
BAND_BIN = CLOCKS // 64
AMPLITUDE = 10 ** (-2.5 / 20)
TONE_HZ = TONE_BIN / CLOCKS * loop.FS
NOISE_BINS = np.setdiff1d(np.arange(2, BAND_BIN + 1), [TONE_BIN - 1, TONE_BIN, TONE_BIN + 1])
WINDOW = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(CLOCKS) / CLOCKS)


@pytest.fixture(scope="module")
def ideal():
    return parameters.nominal().ideal()


@pytest.fixture(scope="module")
def ideal_counts(ideal):
    return modulator.simulate(ideal, AMPLITUDE, TONE_HZ, CLOCKS)


def run(params):
    return modulator.simulate(params, AMPLITUDE, TONE_HZ, CLOCKS)


def noise_power(counts):
    """In-band noise and distortion (V^2 at the input) as measure.sndr counts it."""
    value, signal_dbfs, _ = measure.sndr(modulator.dac_level(counts), TONE_BIN, BAND_BIN)
    return 0.5 * 10 ** ((signal_dbfs - value) / 10)


def spectrum(sequence):
    return np.fft.rfft(np.asarray(sequence, dtype=float) * WINDOW)


def band_power(sequence):
    """Power of a sequence (V^2) over the same bins as noise_power."""
    power = np.abs(spectrum(sequence)[NOISE_BINS]) ** 2
    return 0.5 * power.sum() / (1.5 * (CLOCKS / 4) ** 2)


# quantization

def test_ideal_loop_sqnr_matches_the_ntf(ideal_counts):
    # Linear model: white error of (2/7)^2/12 in levels, shaped by the target NTF, over the
    # same bins. We allow 1.5 dB for the white-noise assumption and one record's scatter
    # (about 0.3 dB one sigma), so a factor of 2 in noise power still fails.
    zeros, poles = loop.target_ntf()
    z = np.exp(2j * np.pi * NOISE_BINS / CLOCKS)
    ntf = (z - zeros[0]) * (z - zeros[1]) / ((z - poles[0]) * (z - poles[1]))
    quantization = (2 / 7) ** 2 / 12 * np.sum(np.abs(ntf) ** 2) / (CLOCKS / 2)
    expected = 10 * np.log10(AMPLITUDE ** 2 / 2 / quantization)
    value, _, _ = measure.sndr(modulator.dac_level(ideal_counts), TONE_BIN, BAND_BIN)
    assert 80 < expected < 84
    assert value == pytest.approx(expected, abs=1.5)


def test_quantizer_takes_its_own_thresholds(ideal):
    shifted = [t + 0.05 for t in parameters.ideal_thresholds()]
    assert modulator.quantize(0.04, shifted) == 3
    assert modulator.quantize(0.06, shifted) == 4
    counts = modulator.simulate(replace(ideal, thresholds=shifted), 0.0, 0.0, 2000, offset_v=0.0)
    # a flash shifted up by a third of a step leaves the loop's DC level where the input is
    assert np.mean(modulator.dac_level(counts)) == pytest.approx(0.0, abs=0.003)


# loop filter

def test_filter_response_matches_the_pulse_response(ideal):
    c = ideal.coefficients
    pulse = ([c.delay, c.delay + 1], [1.0, 0.0])
    expected = loop.pulse_response(c, 16)
    response = modulator.filter_response(ideal, np.arange(16), d1=pulse, d2=pulse)
    assert response == pytest.approx(expected, abs=1e-9)


def test_near_ideal_otas_give_the_ideal_pulse(ideal):
    c = ideal.coefficients
    fast = replace(ideal, ota1_gain=1e8, ota2_gain=1e8, ota1_ugf_hz=1e13, ota2_ugf_hz=1e13)
    pulse = ([c.delay, c.delay + 1], [1.0, 0.0])
    expected = loop.pulse_response(c, 8)
    response = modulator.filter_response(fast, np.arange(8), d1=pulse, d2=pulse)
    assert response == pytest.approx(expected, abs=1e-4 * np.max(np.abs(expected)))


def test_input_and_dac1_enter_with_opposite_signs(ideal):
    step = ([0.0], [1.0])
    times = [0.5, 1.0, 2.0]
    from_input = modulator.filter_response(ideal, times, u=step, node="x1")
    from_dac = modulator.filter_response(replace(ideal, k1_dac=2 * ideal.coefficients.k1), times, d1=step,
                                         node="x1")
    assert from_input[-1] > 0
    # twice the DAC1 gain, less the part still inside the unit line's lag
    assert from_dac[-1] == pytest.approx(-2 * from_input[-1] * (1 - ideal.coefficients.lag1 / 2), rel=0.01)


def _without_resonator(params):
    return replace(params, coefficients=replace(params.coefficients, k_fb=0.0))


def test_finite_gain_leaks_first_integrator_by_one_over_t0_tau(ideal):
    gain = 1000.0
    params = _without_resonator(replace(ideal, ota1_gain=gain))
    c = params.coefficients
    tau = 1 / (c.k1 + params.dac1_gain + c.k_fb)
    times = np.array([50.0, 50.01, 1050.0, 1050.01])
    x1 = modulator.filter_response(params, times, u=([0.0], [1.0]), node="x1")
    early = (x1[1] - x1[0]) / 0.01
    late = (x1[3] - x1[2]) / 0.01
    leak = np.log(early / late) / 1000
    assert leak == pytest.approx(1 / (gain * tau), rel=0.02)
    # and the slope before the leak acts is the ideal k1
    assert modulator.filter_response(params, [0.1], u=([0.0], [1.0]), node="x1")[0] == pytest.approx(
        0.1 * c.k1, rel=0.01)


def _response(matrices, output, column, s):
    size = matrices.a.shape[0]
    return output @ np.linalg.solve(s * np.eye(size) - matrices.a, matrices.b[:, column])


def test_integrators_are_ideal_times_t_over_one_plus_t(ideal):
    params = _without_resonator(replace(ideal, ota1_gain=300.0, ota2_gain=200.0,
                                        ota1_ugf_hz=90e6, ota2_ugf_hz=150e6))
    c = params.coefficients
    matrices = modulator.loop_matrices(params)
    x1 = np.zeros(len(matrices.states))
    x1[matrices.states.index("x1")] = 1.0

    tau1 = 1 / (c.k1 + params.dac1_gain + c.k_fb)
    crossing1 = 2 * np.pi * params.ota1_ugf_hz * loop.T
    conductance2 = c.k_b + c.k_c
    crossing2 = 2 * np.pi * params.ota2_ugf_hz * loop.T
    for frequency_hz in (1e4, 3e5, 1e6, 1e7, 6e7):
        s = 2j * np.pi * frequency_hz * loop.T

        gain1 = params.ota1_gain / (1 + s * params.ota1_gain / crossing1) * s * tau1 / (1 + s * tau1)
        expected1 = c.k1 / s * gain1 / (1 + gain1)
        assert _response(matrices, x1, 0, s) == pytest.approx(expected1, rel=1e-6)

        # R_z sits in the feedback path, so the OTA's own gain and UGF are (1 + k_z G2) higher
        # than the loop gain's
        scale = 1 + c.k_z * conductance2
        amplifier = params.ota2_gain * scale / (1 + s * params.ota2_gain / crossing2)
        feedback = s / (s * scale + conductance2)
        gain2 = amplifier * feedback
        expected2 = -c.k_c * (c.k_z + 1 / s) * gain2 / (1 + gain2)
        assert _response(matrices, matrices.c, 2, s) == pytest.approx(expected2, rel=1e-6)


# noise and jitter

def test_thermal_noise_gives_its_density_over_the_band(ideal, ideal_counts):
    # The record's noise estimate scatters by about 8 % one sigma, so we allow 20 %.
    density = 1e-6
    counts = run(replace(ideal, noise_density=density))
    excess = noise_power(counts) - noise_power(ideal_counts)
    expected = density ** 2 * NOISE_BINS.size * loop.FS / CLOCKS
    assert excess == pytest.approx(expected, rel=0.2)


def test_jitter_noise_follows_the_nrz_formula(ideal, ideal_counts):
    # in-band noise = (sigma/T)^2 mean(dd^2) times the band's share, with DAC2's part shaped away
    jitter = 200e-12
    counts = run(replace(ideal, jitter_rms=jitter))
    excess = noise_power(counts) - noise_power(ideal_counts)
    steps = np.diff(modulator.dac_level(counts))
    expected = (jitter / loop.T) ** 2 * np.mean(steps ** 2) * NOISE_BINS.size / (CLOCKS / 2)
    assert excess == pytest.approx(expected, rel=0.2)


def test_draws_are_seeded(ideal):
    noisy = replace(ideal, noise_density=50e-9, jitter_rms=20e-12)
    first = modulator.simulate(noisy, AMPLITUDE, TONE_HZ, 2000)
    again = modulator.simulate(noisy, AMPLITUDE, TONE_HZ, 2000)
    other = modulator.simulate(replace(noisy, seed=2), AMPLITUDE, TONE_HZ, 2000)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# DAC1 element errors

def _element_error(params, counts):
    """DAC1 level error of each sample, from the weights alone."""
    weights = np.asarray(params.dac1_weights)
    signs = np.where(np.arange(1, 8)[None, :] <= counts[:, None], 1.0, -1.0)
    return signs @ (weights - 1) / 7


def test_one_unit_one_percent_high_gives_its_in_band_power(ideal, ideal_counts):
    params = replace(ideal, dac1_weights=[1, 1, 1, 1.01, 1, 1, 1])
    counts = run(params)
    excess = noise_power(counts) - noise_power(ideal_counts)
    # the loop makes DAC1 average to the input, so the output carries minus the error
    expected = band_power(-_element_error(params, counts))
    assert excess == pytest.approx(expected, rel=0.15)


@pytest.mark.parametrize("pattern, order", [
    (0.002 * (np.arange(1, 8) - 4), 2),                 # linear gradient: parabolic INL
    (0.002 * ((np.arange(1, 8) - 4) ** 2 - 4), 3),      # symmetric bow: odd INL
])
def test_unit_pattern_gives_its_harmonic(ideal, pattern, order):
    params = replace(ideal, dac1_weights=list(1 + pattern))
    counts = run(params)
    value, _, harmonics = measure.sndr(modulator.dac_level(counts), TONE_BIN, BAND_BIN)
    measured = spectrum(modulator.dac_level(counts))[order * TONE_BIN]
    predicted = spectrum(-_element_error(params, counts))[order * TONE_BIN]
    ratio = measured / predicted
    assert abs(ratio) == pytest.approx(1, abs=0.12)
    assert abs(np.degrees(np.angle(ratio))) < 20
    main, other = (harmonics[0], harmonics[1]) if order == 2 else (harmonics[1], harmonics[0])
    assert main > -65
    assert other < main - 20


def test_equal_units_scale_the_gain_only(ideal, ideal_counts):
    counts = run(replace(ideal, dac1_weights=[1.01] * 7))
    amplitude = np.abs(spectrum(modulator.dac_level(counts))[TONE_BIN])
    reference = np.abs(spectrum(modulator.dac_level(ideal_counts))[TONE_BIN])
    assert amplitude / reference == pytest.approx(1 / 1.01, abs=1e-3)
    assert noise_power(counts) == pytest.approx(noise_power(ideal_counts), rel=0.25)


# DAC1 edge difference

def _edge_error(rise_s, fall_s, counts):
    """Charge (full scale x T) that late units leave out at each edge: 2/7 of a level per unit."""
    change = np.diff(counts.astype(float), prepend=counts[0])
    return (2 / 7) * (-rise_s * np.maximum(change, 0) + fall_s * np.maximum(-change, 0)) / loop.T


def test_equal_rise_and_fall_delays_only_delay(ideal, ideal_counts):
    counts = run(replace(ideal, dac1_rise_s=[100e-12] * 7, dac1_fall_s=[100e-12] * 7))
    assert noise_power(counts) == pytest.approx(noise_power(ideal_counts), rel=0.25)
    assert abs(np.mean(modulator.dac_level(counts))) < 1e-4


@pytest.mark.parametrize("rise_s, fall_s", [(100e-12, 0.0), (0.0, 100e-12)])
def test_unequal_edges_leave_their_charge(ideal, ideal_counts, rise_s, fall_s):
    params = replace(ideal, dac1_rise_s=[rise_s] * 7, dac1_fall_s=[fall_s] * 7)
    counts = run(params)
    error = _edge_error(rise_s, fall_s, counts)
    # a late rise leaves out positive charge, so the codes rise to make up for it
    offset = np.mean(modulator.dac_level(counts)) - np.mean(modulator.dac_level(ideal_counts))
    assert offset == pytest.approx(-np.mean(error), rel=0.1)
    assert np.sign(offset) == (1 if rise_s > fall_s else -1)
    excess = noise_power(counts) - noise_power(ideal_counts)
    assert excess == pytest.approx(band_power(-error), rel=0.2)


# record figures

def test_record_sndr_of_the_nominal_file():
    params = parameters.load(CASES / "nominal_params.json")
    value, hd2, hd3 = modulator.record_sndr(params, -2.5)
    ideal_value, _, _ = modulator.record_sndr(params.ideal(), -2.5)
    assert 70 < value < ideal_value + 0.5
    assert hd2 < -80 and hd3 < -80


def test_sweep_rises_with_the_input_until_overload(ideal):
    rows = modulator.sndr_vs_amplitude(ideal, [-40, -20, -2.5, 3], clocks=4096, tone_bin=23)
    assert rows.shape == (4, 6)
    # the ideal loop has no swing, so nothing clips
    assert np.all(rows[:, 4:] == 0)
    assert rows[1, 1] - rows[0, 1] == pytest.approx(20, abs=3)
    assert rows[3, 1] < rows[2, 1] - 20


def test_run_prints_the_figures(tmp_path):
    plot = tmp_path / "spectrum.png"
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), str(CASES / "nominal_params.json"),
                             "--clocks", "4096", "--tone-bin", "23", "--plot-spectrum", str(plot)],
                            capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["sndr_db", "hd2_dbc", "hd3_dbc", "info: clipped clocks, OTA1 0, OTA2 0"]
    assert float(result.stdout.splitlines()[0].split(" = ")[1]) > 70
    assert plot.stat().st_size > 1000


# output swing

def _clipped(params, amplitude_dbfs, **swings):
    clipped = replace(params, **swings)
    clips = {}
    tone_hz = 23 / 4096 * loop.FS
    amplitude = loop.FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    counts, ys = modulator.simulate(clipped, amplitude, tone_hz, 4096, trace=True, clips=clips)
    return counts, ys, clips


def test_clipping_holds_y_at_its_swing_and_counts_each_held_clock():
    params = parameters.load(CASES / "nominal_params.json")
    _, free, _ = _clipped(params, 0)
    low, high = -0.25, 0.3
    assert free.min() < low and free.max() > high
    _, ys, clips = _clipped(params, 0, ota2_swing=[low, high])
    assert ys.min() == low and ys.max() == high
    # a sample sits exactly on a limit only when it was held there
    assert clips["ota2"] == np.count_nonzero((ys == low) | (ys == high)) > 0
    assert clips["ota1"] == 0


def test_clipping_counts_the_first_integrator_on_its_own():
    params = parameters.load(CASES / "nominal_params.json")
    _, _, clips = _clipped(params, -2.5, ota1_swing=[-0.05, 0.05])
    assert clips["ota1"] > 100 and clips["ota2"] == 0


def test_a_swing_that_is_never_reached_changes_nothing():
    params = parameters.load(CASES / "nominal_params.json")
    counts, ys, _ = _clipped(params, -2.5)
    wide_counts, wide_ys, clips = _clipped(params, -2.5, ota1_swing=[-10.0, 10.0], ota2_swing=[-10.0, 10.0])
    assert clips == {"ota1": 0, "ota2": 0}
    assert np.array_equal(counts, wide_counts) and np.array_equal(ys, wide_ys)


def test_bad_swings_fail(ideal):
    params = parameters.load(CASES / "nominal_params.json")
    for swing in ([0.1, 0.5], [-0.5], [-0.5, float("nan")]):
        with pytest.raises(parameters.ParameterError):
            replace(params, ota1_swing=swing).check()
    with pytest.raises(parameters.ParameterError):
        replace(ideal, ota2_swing=[-0.5, 0.5]).check()


# parameter files

def test_parameter_file_round_trip(tmp_path):
    params = parameters.load(CASES / "nominal_params.json")
    assert math.isfinite(params.ota1_gain) and params.k1_dac is None
    assert params.dac1_gain == params.coefficients.k1
    ideal = params.ideal()
    parameters.save(ideal, tmp_path / "ideal.json")
    assert json.loads((tmp_path / "ideal.json").read_text())["ota1_gain"] is None
    assert parameters.load(tmp_path / "ideal.json") == ideal


@pytest.mark.parametrize("name, message", [
    ("params_missing_field.json", "missing field(s) ota2_ugf_hz"),
    ("params_not_a_number.json", "coefficients.k_c is not a finite number"),
    ("params_six_weights.json", "dac1_weights must be a list of 7 numbers"),
    ("params_truncated.json", "not valid JSON"),
    ("no_such_file.json", "No such file"),
])
def test_bad_parameter_file_fails(name, message):
    with pytest.raises(parameters.ParameterError, match=message.replace("(", r"\(").replace(")", r"\)")):
        parameters.load(CASES / name)


def test_bad_values_fail():
    params = parameters.nominal()
    with pytest.raises(parameters.ParameterError, match="thresholds must rise"):
        replace(params, thresholds=[0.1, 0.0, 0.2, 0.3, 0.4, 0.5, 0.6]).check()
    with pytest.raises(parameters.ParameterError, match="seed"):
        replace(params, seed=1.5).check()
    with pytest.raises(parameters.ParameterError, match="noise_density"):
        replace(params, noise_density=-1e-9).check()


def test_duty_cycle_moves_the_dac_delay_with_the_falling_edge(ideal):
    base = ideal.coefficients.delay
    early, late = parameters.at_duty(ideal, 0.45), parameters.at_duty(ideal, 0.6)
    assert early.coefficients.delay == pytest.approx(base - 0.05, abs=1e-12)
    assert late.coefficients.delay == pytest.approx(base + 0.1, abs=1e-12)
    assert early.coefficients.k1 == ideal.coefficients.k1
    assert ideal.coefficients.delay == base
    assert parameters.at_duty(ideal, 0.5).coefficients == ideal.coefficients


@pytest.mark.parametrize("duty", [0, 1, 1.2, -0.1, "half", None])
def test_duty_cycle_outside_the_period_fails(ideal, duty):
    with pytest.raises(parameters.ParameterError, match="duty"):
        parameters.at_duty(ideal, duty)


# the spread of a short record over the tone's starting phase

def test_one_phase_is_the_record_at_phase_zero(ideal):
    rows = modulator.record_spread(ideal, -2.5, 1024, 5, 1)
    assert rows.shape == (1, 4)
    assert tuple(rows[0]) == (0.0, *modulator.record_sndr(ideal, -2.5, 1024, 5))


def test_phase_is_in_radians(ideal):
    # a whole cycle later the tone is the same tone; in degrees it would not be
    start = modulator.record_sndr(ideal, -2.5, 1024, 5, phase=0.0)
    cycle = modulator.record_sndr(ideal, -2.5, 1024, 5, phase=2 * math.pi)
    half = modulator.record_sndr(ideal, -2.5, 1024, 5, phase=math.pi / 2)
    assert cycle == pytest.approx(start, abs=1e-6)
    assert half[0] != pytest.approx(start[0], abs=1e-3)


def test_a_short_record_puts_band_edge_noise_in_the_third_harmonic(ideal):
    # the ideal loop has no distortion: its third harmonic over 16384 clocks is the noise in three
    # of 256 bins, while over 1024 clocks bins 14 to 16 hold the band's highest shaped noise
    rows = modulator.record_spread(ideal, -2.5, 1024, 5, 16)
    _, _, long_hd3 = modulator.record_sndr(ideal, -2.5)
    assert rows[:, 3].max() > long_hd3 + 6
    assert rows[:, 1].max() - rows[:, 1].min() > 3


@pytest.mark.parametrize("phases", [0, -2, 2.5, None])
def test_a_bad_phase_count_fails(ideal, phases):
    with pytest.raises(measure.MeasurementError, match="phases"):
        modulator.record_spread(ideal, -2.5, 1024, 5, phases)


def test_run_prints_the_spread_in_order(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), str(CASES / "nominal_params.json"),
                             "--clocks", "1024", "--tone-bin", "5", "--phases", "6"],
                            capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert sum(line.startswith("info: phase") for line in lines) == 6
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    for name in ("sndr_db", "hd2_dbc", "hd3_dbc"):
        low, middle, high = (float(figures[f"{name}_{label}"]) for label in ("min", "median", "max"))
        assert low < middle < high


# the top bench's record

def test_top_record_is_quiet_and_coherent():
    params = parameters.load(CASES / "nominal_params.json")
    noisy = replace(params, noise_density=1e-6, jitter_rms=50e-12)
    counts, tone_bin = modulator.top_record(params, 2048)
    assert tone_bin == 10
    assert counts.size == 2048
    assert np.array_equal(modulator.top_record(noisy, 2048)[0], counts)
    assert modulator.top_record(params, 1024)[1] == 5


def test_top_record_starts_the_tone_at_the_release():
    # the sine starts at 0 s in the transient, so its phase at the release is 2 pi f 556 ns
    params = parameters.load(CASES / "nominal_params.json")
    counts, _ = modulator.top_record(params, 2048)
    settle = round((modulator.TOP_RECORD_S - modulator.TOP_RELEASE_S) / loop.T)
    phase = 2 * math.pi * modulator.TOP_TONE_HZ * modulator.TOP_RELEASE_S
    quiet = replace(params, noise_density=0.0, jitter_rms=0.0)
    same = modulator.simulate(quiet, modulator.TOP_AMPLITUDE_V, modulator.TOP_TONE_HZ, 2048, settle=settle, phase=phase)
    other = modulator.simulate(quiet, modulator.TOP_AMPLITUDE_V, modulator.TOP_TONE_HZ, 2048, settle=settle)
    assert settle == 45
    assert np.array_equal(counts, same)
    assert not np.array_equal(counts, other)


def test_top_record_needs_a_coherent_length():
    params = parameters.load(CASES / "nominal_params.json")
    with pytest.raises(measure.MeasurementError, match="coherent"):
        modulator.top_record(params, 1000)


def test_run_writes_the_top_record(tmp_path):
    path = tmp_path / "model.counts"
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), str(CASES / "nominal_params.json"),
                             "--clocks", "2048", "--tone-bin", "10", "--top-record", str(path)],
                            capture_output=True, text=True, check=True)
    assert "top_record_sndr_db = " in result.stdout
    counts = measure.read_counts(path)
    params = parameters.load(CASES / "nominal_params.json")
    assert np.array_equal(counts, modulator.top_record(params, 2048)[0])


def test_run_writes_the_top_record_at_each_phase(tmp_path):
    path = tmp_path / "model.counts"
    subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), str(CASES / "nominal_params.json"),
                    "--clocks", "1024", "--tone-bin", "5", "--top-record", str(path), "--phases", "4"],
                   capture_output=True, text=True, check=True)
    records = measure.read_counts(str(path) + ".phases", records=4)
    params = parameters.load(CASES / "nominal_params.json")
    assert np.array_equal(records[:, 0], measure.read_counts(path))
    assert np.array_equal(records[:, 1], modulator.top_record(params, 1024, math.pi / 2)[0])
    assert not np.array_equal(records[:, 1], records[:, 0])
