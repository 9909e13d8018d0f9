import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop  # noqa: E402
import modulator  # noqa: E402
import parameters  # noqa: E402


def test_ntf_zeros_and_out_of_band_gain():
    zeros, poles = loop.target_ntf()
    assert np.angle(zeros[0]) == pytest.approx(np.pi / 32 / np.sqrt(3), rel=1e-9)
    assert np.all(np.abs(zeros) == pytest.approx(1))
    assert np.all(np.abs(poles) < 1)
    w = np.linspace(0, np.pi, 8192)
    z = np.exp(1j * w)
    ntf = (z - zeros[0]) * (z - zeros[1]) / ((z - poles[0]) * (z - poles[1]))
    assert np.max(np.abs(ntf)) == pytest.approx(3.0, abs=0.01)
    # high-pass: NTF(1) = 0 and NTF(-1) is the largest
    assert abs(ntf[0]) < 1e-2


def test_loop_filter_of_pure_second_order_ntf():
    # NTF = (1 - 1/z)^2 gives L = (2 z^-1 - z^-2) / (1 - z^-1)^2, so l[n] = n + 1 for n >= 1
    response = loop.loop_filter_response(np.array([1.0, 1.0]), np.array([0.0, 0.0]), 6)
    assert response == pytest.approx([0, 2, 3, 4, 5, 6])


def test_pulse_response_of_plain_double_integrator():
    c = loop.LoopCoefficients(k1=0.5, k_b=1.2, k_c=0.7, k_z=0.0, k_fb=0.0, delay=0.0, lag1=1e-4)
    y = loop.pulse_response(c, 6)
    n = np.arange(1, 6)
    # y[n] = -k1 k_b (n - 1/2) - k_c once the pulse is over
    assert y[1:] == pytest.approx(-0.5 * 1.2 * (n - 0.5) - 0.7, abs=1e-3)


def test_direct_path_steps_the_output_during_the_pulse():
    c = loop.LoopCoefficients(k1=0.5, k_b=1.2, k_c=0.7, k_z=0.8, k_fb=0.0, delay=0.5, lag1=1e-4)
    y = loop.pulse_response(c, 4)
    plain = loop.pulse_response(loop.LoopCoefficients(0.5, 1.2, 0.7, 0.0, 0.0, 0.5, 1e-4), 4)
    # at n = 1 the pulse is on, so R_z adds -k_z k_c plus the x1 term -k_z k_b x1
    assert y[1] - plain[1] == pytest.approx(-0.8 * 0.7 - 0.8 * 1.2 * 0.5 * 0.5, abs=1e-3)


def test_fit_matches_target_and_gives_positive_parts():
    coefficients, error = loop.fit()
    assert error < 0.005
    values = loop.components(coefficients)
    assert all(v > 0 for v in values.values())
    # a DAC1 unit is 7 R_in1, and the resonator sits at BW/sqrt(3)
    assert values["R_u1"] == pytest.approx(7 * values["R_in1"])
    frequency = np.sqrt(coefficients.k_fb * coefficients.k_b) / (2 * np.pi) * loop.FS
    assert frequency == pytest.approx(loop.BW / np.sqrt(3), rel=0.05)


def test_quantizer_levels():
    assert modulator.quantize(0.16) == 5
    assert modulator.quantize(-0.16) == 2
    assert modulator.quantize(-1.0) == 0
    assert modulator.quantize(1.0) == 7
    assert modulator.dac_level(5) == pytest.approx(3 / 7)
    assert modulator.dac_level(0) == -1


def test_dc_input_is_tracked_with_the_right_sign():
    params = parameters.nominal().ideal()
    counts = modulator.simulate(params, 0.0, 0.0, 500, settle=100, offset_v=0.3)
    assert np.mean(modulator.dac_level(counts)) == pytest.approx(0.3, abs=0.005)


def test_quantizer_input_stays_inside_the_levels():
    params = parameters.nominal().ideal()
    count, tone_bin = 4096, 23
    _, ys = modulator.simulate(params, 10 ** (-2.5 / 20), tone_bin / count * loop.FS, count, trace=True)
    assert np.max(np.abs(ys)) < 4 * loop.QUANTIZER_STEP
