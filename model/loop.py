"""Loop filter coefficients of the second-order CT modulator and the R, C values they give."""

from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize, signal

FS = 64e6
T = 1 / FS
BW = 1e6
OSR = FS / (2 * BW)
LEVELS = 8
FULL_SCALE = 1.0          # V peak differential, equal to VREFP - VREFN
QUANTIZER_STEP = 0.15     # V differential at the quantizer input
OUT_OF_BAND_GAIN = 3.0

# retiming latch and DAC driver after the falling edge
DRIVER_DELAY = 0.7e-9

R_IN1 = 10e3
R_U1 = 7 * R_IN1
C1 = 3.2e-12
C2 = 1.0e-12
# res_high_po, 2.85 um wide: 0.19 pF to substrate on a 70 kOhm unit
C_UNIT1_PARASITIC = 0.19e-12


def quantizer_gain():
    """Output levels per volt at the quantizer input: 2/7 of full scale per 0.15 V step."""
    return (2 / (LEVELS - 1)) / QUANTIZER_STEP


def target_ntf(h_inf=OUT_OF_BAND_GAIN, osr=OSR):
    """Second-order NTF with its zero pair at BW/sqrt(3) and Butterworth high-pass poles.

    The pole corner is searched until the largest gain on the unit circle is h_inf.
    Returns (zeros, poles) in z.
    """
    theta = np.pi / osr / np.sqrt(3)
    zeros = np.exp([1j * theta, -1j * theta])

    def peak_gain(corner):
        _, poles, _ = signal.butter(2, corner, "high", output="zpk")
        w = np.linspace(0, np.pi, 4096)
        z = np.exp(1j * w)
        ntf = np.prod([z - q for q in zeros], axis=0) / np.prod([z - p for p in poles], axis=0)
        return np.max(np.abs(ntf))

    corner = optimize.brentq(lambda c: peak_gain(c) - h_inf, 0.02, 0.98)
    _, poles, _ = signal.butter(2, corner, "high", output="zpk")
    return zeros, poles


def loop_filter_response(zeros, poles, count):
    """Impulse response l[n], n = 0..count-1, of L(z) = 1/NTF(z) - 1."""
    den = np.real(np.poly(zeros))
    num = np.real(np.poly(poles)) - den
    impulse = np.zeros(count)
    impulse[0] = 1
    return signal.lfilter(num, den, impulse)


@dataclass
class LoopCoefficients:
    """Per-clock coefficients of the loop filter (time in units of T).

    x1' = k1 (u - d1) - k_fb y
    vc' = k_b x1 - k_c d2
    y   = vc + k_z (k_b x1 - k_c d2)
    """
    k1: float
    k_b: float
    k_c: float
    k_z: float
    k_fb: float
    delay: float          # DAC delay after the sampling edge, in T
    lag1: float           # time constant of the DAC1 unit line, in T


def state_space(c):
    """Matrices of the loop filter, states (x1, vc, d1 lagged), inputs (u, d1, d2), output y."""
    a = np.zeros((3, 3))
    b = np.zeros((3, 3))
    # y = vc + k_z k_b x1 - k_z k_c d2
    cy = np.array([c.k_z * c.k_b, 1.0, 0.0])
    dy = np.array([0.0, 0.0, -c.k_z * c.k_c])

    # x1
    a[0] = -c.k_fb * cy
    a[0, 2] -= c.k1
    b[0] = -c.k_fb * dy
    b[0, 0] += c.k1

    # vc
    a[1, 0] = c.k_b
    b[1, 2] = -c.k_c

    # DAC1 unit line as a first-order lag
    a[2, 2] = -1 / c.lag1
    b[2, 1] = 1 / c.lag1
    return a, b, cy, dy


def pulse_response(c, count, dac1=True, dac2=True):
    """Samples y[n], n = 0..count-1, for one unit pulse of both DACs from delay to delay + 1."""
    a, b, cy, dy = state_space(c)
    gains = np.array([0.0, float(dac1), float(dac2)])
    drive = b @ gains

    def step(x, duration, level):
        # exact solution of x' = a x + drive*level over duration
        n = a.shape[0]
        block = np.zeros((n + 1, n + 1))
        block[:n, :n] = a * duration
        block[:n, n] = drive * level * duration
        block[n, n] = 0.0
        e = linalg.expm(block)
        return e[:n, :n] @ x + e[:n, n]

    samples = np.zeros(count)
    x = np.zeros(3)
    t = 0.0
    for n in range(1, count):
        # breakpoints inside (n-1, n]
        edges = [t] + [e for e in (c.delay, c.delay + 1) if t < e < n] + [n]
        for start, stop in zip(edges[:-1], edges[1:]):
            level = 1.0 if c.delay <= start < c.delay + 1 else 0.0
            x = step(x, stop - start, level)
        t = n
        level_now = 1.0 if c.delay <= n < c.delay + 1 else 0.0
        samples[n] = cy @ x + (dy @ gains) * level_now
    return samples


def fit(k1=None, delay=None, lag1=None, count=24):
    """Fit k_b, k_c, k_z, k_fb so that the sampled pulse response equals -l[n] / quantizer gain."""
    if k1 is None:
        k1 = T / (R_IN1 * C1)
    if delay is None:
        delay = 0.5 + DRIVER_DELAY / T
    if lag1 is None:
        lag1 = R_U1 * C_UNIT1_PARASITIC / 6 / T

    zeros, poles = target_ntf()
    target = -loop_filter_response(zeros, poles, count) / quantizer_gain()
    theta = np.angle(zeros[0])

    def residual(p):
        k_b, k_c, k_z, k_fb = p
        c = LoopCoefficients(k1, k_b, k_c, k_z, k_fb, delay, lag1)
        return pulse_response(c, count) - target

    # start from the ideal mapping with no delay: y[n] = -(k2 (n - 1/2) + k_single)
    k2 = target[1] - target[2]
    k_single = -target[1] - k2 / 2
    k_b0 = k2 / k1
    k_c0 = k_single
    k_z0 = 0.5
    k_fb0 = theta**2 / k_b0
    solution = optimize.least_squares(residual, [k_b0, k_c0, k_z0, k_fb0],
                                      bounds=([0, 0, 0, 0], [10, 10, 10, 1]))
    k_b, k_c, k_z, k_fb = solution.x
    coefficients = LoopCoefficients(k1, k_b, k_c, k_z, k_fb, delay, lag1)
    error = np.max(np.abs(solution.fun)) / np.max(np.abs(target))
    return coefficients, error


def components(c):
    """R and C values of the loop filter from the coefficients, with C1 and C2 as chosen."""
    return {
        "R_in1": R_IN1,
        "R_u1": R_U1,
        "C1": C1,
        "R_fb": T / (c.k_fb * C1),
        "R2": T / (c.k_b * C2),
        "R_u2": (LEVELS - 1) * T / (c.k_c * C2),
        "R_z": c.k_z * T / C2,
        "C2": C2,
    }


def main():
    coefficients, error = fit()
    print(coefficients)
    print(f"fit error {100 * error:.3f} % of peak")
    for name, value in components(coefficients).items():
        print(f"{name:6s} {value:.4g}")


if __name__ == "__main__":
    main()
