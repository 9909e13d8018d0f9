import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import gradient  # noqa: E402
import modulator  # noqa: E402
import parameters  # noqa: E402
from modulator import measure  # noqa: E402

CLOCKS = 16384
TONE_BIN = 83
AMPLITUDE = 10 ** (-2.5 / 20)
WINDOW = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(CLOCKS) / CLOCKS)

# The thermometer case puts bit k's two units at 26 (k - 4) -/+ 6.5 um and R_in1 at both ends, so
# at g %/mm each bit's weight is 1 + a (k - 4) with a = -26e-5 g. Counting units 1..c up and the
# rest down, the DAC level is then l + (7 a / 4) (l^2 - 1) for the ideal level l.
BIT_PITCH_UM = 26.0


@pytest.fixture(scope="module")
def ideal():
    return parameters.nominal().ideal()


@pytest.fixture(scope="module")
def thermometer():
    return gradient.load_positions(CASES / "dac1_units_thermometer.json")


def bow(pct_per_mm):
    return 7 / 4 * (-BIT_PITCH_UM * pct_per_mm / 1e5)


def level_error(params):
    return modulator.dac1_levels(params) - modulator.dac_level(np.arange(8))


@pytest.mark.parametrize("pct_per_mm", [1.0, -1.0])
def test_gradient_on_a_thermometer_order_bows_the_dac(ideal, thermometer, pct_per_mm):
    ideal_level = modulator.dac_level(np.arange(8))
    expected = bow(pct_per_mm) * (ideal_level ** 2 - 1)
    error = level_error(gradient.apply(ideal, thermometer, pct_per_mm))
    assert np.abs(error[[0, 7]]).max() < 1e-6
    assert error[1:7] == pytest.approx(expected[1:7], rel=0.02)
    # resistance rising to the right weakens the high units, so mid-scale sits high
    assert np.sign(error[3]) == np.sign(pct_per_mm)


def test_gradient_on_a_thermometer_order_gives_its_second_harmonic(ideal, thermometer):
    beta = bow(1.0)
    params = gradient.apply(ideal, thermometer, 1.0)
    counts = modulator.simulate(params, AMPLITUDE, TONE_BIN / CLOCKS * 64e6, CLOCKS)
    levels = modulator.dac_level(counts)
    _, _, harmonics = measure.sndr(levels, TONE_BIN, CLOCKS // 64)
    expected = 20 * np.log10(abs(beta) * AMPLITUDE / 2)
    assert -76 < expected < -75
    assert harmonics[0] == pytest.approx(expected, abs=1.0)
    # the loop makes the DAC average to the input, so the output carries minus the bow
    measured = np.fft.rfft(levels * WINDOW)[2 * TONE_BIN]
    predicted = np.fft.rfft(-beta * (levels ** 2 - 1) * WINDOW)[2 * TONE_BIN]
    assert abs(np.degrees(np.angle(measured / predicted))) < 20


def test_centroid_order_cancels_the_bow(ideal, thermometer):
    centroid = gradient.load_positions(CASES / "dac1_units_centroid.json")
    straight = np.abs(level_error(gradient.apply(ideal, thermometer, 1.0))).max()
    common = np.abs(level_error(gradient.apply(ideal, centroid, 1.0))).max()
    assert straight > 4e-4
    assert common < 1e-2 * straight


def test_zero_gradient_changes_nothing(ideal, thermometer):
    params = parameters.load(CASES / "nominal_params.json")
    flat = gradient.apply(params, thermometer, 0.0)
    assert flat.dac1_weights == params.dac1_weights
    assert flat.coefficients.k1 == params.coefficients.k1
    assert flat.dac1_gain == params.dac1_gain
    assert modulator.record_sndr(flat, -2.5, 4096, 23) == modulator.record_sndr(params, -2.5, 4096, 23)


def test_input_path_takes_r_in1s_own_factor(ideal):
    positions = gradient.load_positions(CASES / "dac1_units_thermometer.json")
    # Both R_in1 units at the right end, so the row runs from dp1 at -84.5 um to 104 um, its centre
    # is at 9.75 um, and R_in1 has 94.25e-5 more resistance at 1 %/mm.
    for net in ("inp", "inn"):
        positions[net] = 104.0
    bits, input_path = gradient.conductance_factors(positions, 1.0)
    assert input_path == pytest.approx(1 / (1 + 94.25e-5), rel=1e-9)
    assert bits[0] == pytest.approx((1 / (1 - 94.25e-5) + 1 / (1 - 81.25e-5)) / 2, rel=1e-9)
    params = gradient.apply(ideal, positions, 1.0)
    assert params.coefficients.k1 == pytest.approx(ideal.coefficients.k1 * input_path, rel=1e-12)
    assert params.dac1_gain == ideal.dac1_gain


@pytest.mark.parametrize("name, message", [
    ("no_such_file.json", "No such file"),
    ("dac1_units_missing_net.json", "no position for dn7"),
    ("dac1_units_not_a_number.json", "finite x_um"),
    ("dac1_units_truncated.json", "not valid JSON"),
])
def test_bad_positions_fail(name, message):
    with pytest.raises(parameters.ParameterError, match=message):
        gradient.load_positions(CASES / name)


def test_run_fails_without_positions(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), str(CASES / "nominal_params.json"),
                             "--clocks", "4096", "--tone-bin", "23", "--gradient", "1",
                             "--positions", str(tmp_path / "dac1_units.json")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "dac1_units.json" in result.stderr
    assert "sndr_db" not in result.stdout


def test_run_applies_the_gradient():
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), str(CASES / "nominal_params.json"),
                             "--gradient", "1", "--positions", str(CASES / "dac1_units_thermometer.json")],
                            capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["hd2_dbc"]) == pytest.approx(20 * np.log10(abs(bow(1.0)) * AMPLITUDE / 2), abs=1.5)
