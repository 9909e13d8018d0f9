"""Clock-by-clock simulation of the CT loop with an 8-level quantizer."""

import numpy as np
from scipy import linalg

import loop


def quantize(y):
    """Thermometer count 0..7 of the flash: thresholds at 0, +/-1, +/-2, +/-3 steps of the differential input."""
    thresholds = loop.QUANTIZER_STEP * (np.arange(1, loop.LEVELS) - loop.LEVELS / 2)
    return int(np.sum(y > thresholds))


def dac_level(count):
    """DAC output in units of full scale: (2 count - 7) / 7."""
    return (2 * count - (loop.LEVELS - 1)) / (loop.LEVELS - 1)


class Modulator:
    """Exact state update over each part of a clock with the DAC and input held."""

    def __init__(self, coefficients, substeps=4):
        self.c = coefficients
        self.a, self.b, self.cy, self.dy = loop.state_space(coefficients)
        self.substeps = substeps
        self._cache = {}

    def _propagator(self, duration):
        if duration not in self._cache:
            n = self.a.shape[0]
            m = self.b.shape[1]
            block = np.zeros((n + m, n + m))
            block[:n, :n] = self.a * duration
            block[:n, n:] = self.b * duration
            e = linalg.expm(block)
            self._cache[duration] = (e[:n, :n], e[:n, n:])
        return self._cache[duration]

    def simulate(self, signal, clocks):
        """signal(t), t in clocks, in volts differential. Returns counts, y samples, x1 samples."""
        x = np.zeros(3)
        old = new = 0.0
        counts = np.zeros(clocks, dtype=int)
        ys = np.zeros(clocks)
        x1s = np.zeros(clocks)
        delay = self.c.delay
        # the DAC update after sample n lands at n + delay, which may be past the next sample
        whole = int(np.floor(delay))
        fraction = delay - whole
        pending = [0.0] * (whole + 1)
        for n in range(clocks):
            y = self.cy @ x + self.dy @ np.array([0.0, 0.0, pending[0]])
            ys[n] = y
            x1s[n] = x[0]
            counts[n] = quantize(y)
            pending.append(dac_level(counts[n]))
            old, new = pending[0], pending[1]
            pieces = [(fraction, old), (1 - fraction, new)]
            t = n
            for duration, level in pieces:
                if duration <= 0:
                    continue
                step = duration / self.substeps
                phi, gamma = self._propagator(step)
                for _ in range(self.substeps):
                    u = signal(t + step / 2)
                    x = phi @ x + gamma @ np.array([u, level, level])
                    t += step
            pending.pop(0)
        return counts, ys, x1s
