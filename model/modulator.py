"""Clock-by-clock behavioural model of the CT modulator."""

import bisect
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import linalg

import loop
from parameters import ELEMENTS, ideal_thresholds

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


# quantizer and DAC levels

def quantize(y, thresholds=None):
    """Thermometer count 0..7 of the flash: the number of thresholds below y."""
    if thresholds is None:
        thresholds = ideal_thresholds()
    return bisect.bisect_left(thresholds, y)


def dac_level(count):
    """DAC output in units of full scale: (2 count - 7) / 7."""
    return (2 * np.asarray(count) - ELEMENTS) / ELEMENTS


def unit_signs(count):
    """+1 for units 1..count, -1 for the rest (thermometer code, no rotation)."""
    return np.where(np.arange(1, ELEMENTS + 1) <= count, 1.0, -1.0)


def dac1_levels(params):
    """DAC1 output for each count with the units' own currents, in units of full scale."""
    weights = np.asarray(params.dac1_weights, dtype=float)
    return np.array([weights @ unit_signs(k) / ELEMENTS for k in range(loop.LEVELS)])


def dac1_edge_charge(params):
    """Charge error (full scale times T) of DAC1 for each change of count, from the units'
    rise and fall delays.

    A unit that switches late by delta keeps its old level for delta, so it adds
    -(s_new - s_old) w delta / 7 at the nominal edge.
    """
    weights = np.asarray(params.dac1_weights, dtype=float)
    rise = np.asarray(params.dac1_rise_s, dtype=float) / loop.T
    fall = np.asarray(params.dac1_fall_s, dtype=float) / loop.T
    table = np.zeros((loop.LEVELS, loop.LEVELS))
    for old in range(loop.LEVELS):
        for new in range(loop.LEVELS):
            step = unit_signs(new) - unit_signs(old)
            delay = np.where(step > 0, rise, fall)
            table[old, new] = -np.sum(weights * step * delay) / ELEMENTS
    return table


# noise and jitter

def _streams(params):
    noise, jitter = np.random.SeedSequence(params.seed).spawn(2)
    return np.random.default_rng(noise), np.random.default_rng(jitter)


def thermal_noise(params, count, rng):
    """Input noise held over each clock (V). A held white sequence of variance e^2 fs / 2 has the
    one-sided density e^2 in band."""
    if params.noise_density == 0:
        return np.zeros(count)
    return params.noise_density * math.sqrt(loop.FS / 2) * rng.standard_normal(count)


def clock_jitter(params, count, rng):
    """Shift of the falling clock edge that retimes both DACs, one draw a clock (in T)."""
    if params.jitter_rms == 0:
        return np.zeros(count)
    return params.jitter_rms / loop.T * rng.standard_normal(count)


# loop filter

@dataclass
class LoopMatrices:
    """x' = a x + b (u, d1, d2), y = c x + d (u, d1, d2), time in T."""
    a: np.ndarray
    b: np.ndarray
    c: np.ndarray
    d: np.ndarray
    states: list


class _Rows:
    """Linear expressions over the states and the inputs (u, d1, d2)."""

    def __init__(self, states):
        self.states = states
        self.size = len(states) + 3

    def state(self, name):
        row = np.zeros(self.size)
        row[self.states.index(name)] = 1.0
        return row

    def input(self, index):
        row = np.zeros(self.size)
        row[len(self.states) + index] = 1.0
        return row


def _angular(frequency_hz):
    return 2 * np.pi * frequency_hz * loop.T


def integrator2(params, rows, derivatives):
    """Second integrator, R_z in series with C2, normalised to C2. Returns y.

    With an ideal OTA:  vc' = i,  y = vc + k_z i,  i = k_b x1 - k_c d2.
    With a one-pole OTA, the virtual ground g = (vc + k_z i - y) / (1 + k_z G2) no longer sits at
    zero (G2 = k_b + k_c), so i = k_b x1 - k_c d2 - G2 g and
        y' = w_u (vc + k_z i - y) - (w_u / T0) y.
    T0 and w_u are the loop gain's plateau and crossing. The plateau is the OTA's gain divided
    by 1 + R_z / (R2 || R_u2 / 7), because R_z stays in the feedback path when C2 is a short.
    """
    c = params.coefficients
    gain = params.ota2_gain
    crossing = _angular(params.ota2_ugf_hz)
    conductance = c.k_b + c.k_c
    x1 = rows.state("x1")
    vc = rows.state("vc")
    current = c.k_b * x1 - c.k_c * rows.input(2)

    if math.isinf(crossing):
        y = (vc + c.k_z * current) / (1 + 1 / gain)
        ground = y / (gain * (1 + c.k_z * conductance))
    else:
        y = rows.state("y")
        ground = (vc + c.k_z * current - y) / (1 + c.k_z * conductance)
        derivatives["y"] = crossing * (vc + c.k_z * current - y) - crossing / gain * y
    derivatives["vc"] = current - conductance * ground
    return y


def integrator1(params, rows, derivatives, y):
    """First integrator, normalised to C1, with the DAC1 current lagged by the units' own RC.

    With an ideal OTA:  x1' = k1 u - k1_dac l1 - k_fb y,  l1' = (d1 - l1) / lag1.

    Finite gain and bandwidth. The closed-loop integrator is the ideal one times T / (1 + T),
    with T(s) = A(s) beta(s), A(s) = T0 / (1 + s T0 / w_u) and beta(s) = s tau / (1 + s tau),
    tau = C1 / G1 (G1 = k1 + k1_dac + k_fb). Above 1/tau, T is T0 / (1 + s T0 / w_u). Then
        x1 / inflow = 1 / (s^2 / w_u + s (1 + 1/T0 + 1/(w_u tau)) + 1 / (T0 tau)),
    a leak of 1 / (T0 tau) and a second pole near w_u. In the time domain, with the virtual
    ground g as the second state:
        x1' = w_u g - (w_u / T0) x1
        g'  = inflow - (G1 + w_u) g + (w_u / T0) x1
    """
    c = params.coefficients
    gain = params.ota1_gain
    crossing = _angular(params.ota1_ugf_hz)
    conductance = c.k1 + params.dac1_gain + c.k_fb
    x1 = rows.state("x1")
    lagged = rows.state("l1")
    inflow = c.k1 * rows.input(0) - params.dac1_gain * lagged - c.k_fb * y

    if math.isinf(crossing):
        derivatives["x1"] = (inflow - conductance * x1 / gain) / (1 + 1 / gain)
    else:
        ground = rows.state("g1")
        derivatives["x1"] = crossing * ground - crossing / gain * x1
        derivatives["g1"] = inflow - (conductance + crossing) * ground + crossing / gain * x1
    derivatives["l1"] = (rows.input(1) - lagged) / c.lag1


def loop_matrices(params):
    states = ["x1", "l1", "vc"]
    if not math.isinf(params.ota1_ugf_hz):
        states.insert(1, "g1")
    if not math.isinf(params.ota2_ugf_hz):
        states.append("y")
    rows = _Rows(states)
    derivatives = {}
    y = integrator2(params, rows, derivatives)
    integrator1(params, rows, derivatives, y)

    n = len(states)
    matrix = np.array([derivatives[name] for name in states])
    return LoopMatrices(matrix[:, :n], matrix[:, n:], y[:n], y[n:], states)


def _propagator(a, b, duration):
    """Exact step over duration with the inputs held: x -> phi x + gamma w."""
    n, m = b.shape
    block = np.zeros((n + m, n + m))
    block[:n, :n] = a * duration
    block[:n, n:] = b * duration
    e = linalg.expm(block)
    return e[:n, :n], e[:n, n:]


def _piecewise(source, time):
    if source is None:
        return 0.0
    breaks, levels = source
    index = np.searchsorted(breaks, time, side="right") - 1
    return 0.0 if index < 0 else float(levels[index])


def filter_response(params, times, u=None, d1=None, d2=None, node="y"):
    """Open-loop filter output at the given times (in T), starting at rest.

    u (V differential), d1 and d2 (full scale) are (breakpoint times, levels) pairs, each
    level held from its breakpoint to the next and zero before the first. node is "y" (the
    quantizer input, V differential) or "x1" (the first integrator's output).
    """
    matrices = loop_matrices(params)
    if node == "y":
        cy, dy = matrices.c, matrices.d
    elif node == "x1":
        cy = np.zeros(len(matrices.states))
        cy[matrices.states.index("x1")] = 1.0
        dy = np.zeros(3)
    else:
        raise ValueError(f"unknown node {node!r}")

    sources = []
    for source in (u, d1, d2):
        if source is not None:
            breaks = np.asarray(source[0], dtype=float)
            levels = np.asarray(source[1], dtype=float)
            if breaks.shape != levels.shape or np.any(np.diff(breaks) < 0):
                raise ValueError("a source needs rising breakpoints and one level for each")
            source = (breaks, levels)
        sources.append(source)

    times = np.asarray(times, dtype=float)
    events = sorted({float(t) for s in sources if s is not None for t in s[0]})
    start = min([0.0] + events + list(times))
    cache = {}

    def advance(x, duration, inputs):
        if duration <= 0:
            return x
        key = round(duration, 12)
        if key not in cache:
            cache[key] = _propagator(matrices.a, matrices.b, duration)
        phi, gamma = cache[key]
        return phi @ x + gamma @ inputs

    def inputs_at(time):
        return np.array([_piecewise(s, time) for s in sources])

    x = np.zeros(len(matrices.states))
    now = start
    pending = [t for t in events if t > start]
    order = np.argsort(times)
    output = np.zeros(times.size)
    for index in order:
        target = times[index]
        while pending and pending[0] <= target:
            x = advance(x, pending[0] - now, inputs_at(now))
            now = pending.pop(0)
        x = advance(x, target - now, inputs_at(now))
        now = target
        output[index] = cy @ x + dy @ inputs_at(now)
    return output


# modulator

def simulate(params, amplitude_v, tone_hz, clocks, settle=512, offset_v=0.0, trace=False, phase=0.0,
             clips=None):
    """Quantizer counts (0..7) of `clocks` samples after `settle`, for a differential sine input
    (plus offset_v) that starts at phase (rad) when the loop starts from rest.

    The sine comes from two oscillator states added to the loop and the offset from a third, so
    every clock is one exact matrix step. Both DACs switch at delay after each sample. Jitter and
    the DAC1 units' edge delays are charge errors at the nominal edge. With trace, the quantizer
    input is returned too.

    Each OTA output with a swing in params is held within it at every sample. A dict passed as
    clips gets the number of recorded clocks at which each OTA ("ota1", "ota2") was held.
    """
    c = params.coefficients
    matrices = loop_matrices(params)
    n = len(matrices.states)
    omega = 2 * np.pi * tone_hz * loop.T

    # loop filter, sine oscillator and offset; inputs d1, d2 and input noise
    size = n + 3
    a = np.zeros((size, size))
    a[:n, :n] = matrices.a
    a[:n, n] = matrices.b[:, 0]
    a[:n, n + 2] = matrices.b[:, 0]
    a[n, n + 1] = omega
    a[n + 1, n] = -omega
    b = np.zeros((size, 3))
    b[:n, :2] = matrices.b[:, 1:]
    b[:n, 2] = matrices.b[:, 0]
    cy = np.concatenate([matrices.c, np.zeros(3)])

    # one clock: old levels up to the edge, charge errors at the edge, new levels after it
    whole = int(math.floor(c.delay))
    fraction = c.delay - whole
    phi_before, gamma_before = _propagator(a, b, fraction)
    phi_after, gamma_after = _propagator(a, b, 1 - fraction)
    phi = phi_after @ phi_before
    gamma_old = phi_after @ gamma_before[:, :2]
    gamma_new = gamma_after[:, :2]
    gamma_edge = phi_after @ b[:, :2]
    gamma_noise = phi_after @ gamma_before[:, 2] + gamma_after[:, 2]

    # every change of count as a table
    d1 = dac1_levels(params)
    d2 = dac_level(np.arange(loop.LEVELS))
    edge = dac1_edge_charge(params)
    levels = np.stack([d1, d2], axis=1)
    step = np.zeros((loop.LEVELS, loop.LEVELS, size))
    jitter_step = np.zeros_like(step)
    for old in range(loop.LEVELS):
        for new in range(loop.LEVELS):
            change = levels[new] - levels[old]
            step[old, new] = (gamma_old @ levels[old] + gamma_new @ levels[new]
                              + gamma_edge[:, 0] * edge[old, new])
            jitter_step[old, new] = -gamma_edge @ change
    direct = levels @ matrices.d[1:]

    total = settle + clocks
    noise_rng, jitter_rng = _streams(params)
    noise = thermal_noise(params, total, noise_rng)
    shift = clock_jitter(params, total, jitter_rng)
    use_noise = np.any(noise != 0)
    use_jitter = np.any(shift != 0)

    # output limits as (state index, low, high, name)
    limits = []
    for name, state, swing in (("ota1", "x1", params.ota1_swing), ("ota2", "y", params.ota2_swing)):
        if swing is not None:
            limits.append((matrices.states.index(state), swing[0], swing[1], name))
    clipped = {"ota1": 0, "ota2": 0}

    thresholds = params.flash_thresholds
    history = whole + 1
    counts = np.full(total + history, quantize(0.0, thresholds), dtype=int)
    ys = np.zeros(total)
    x = np.zeros(size)
    x[n] = amplitude_v * math.sin(phase)
    x[n + 1] = amplitude_v * math.cos(phase)
    x[n + 2] = offset_v
    for k in range(total):
        # the level in force at a sample is the one set before it, even for a whole delay
        old = counts[k]
        y = cy @ x + direct[old]
        new = quantize(y, thresholds)
        counts[k + history] = new
        ys[k] = y

        applied = counts[k + 1]
        x = phi @ x + step[old, applied]
        if use_jitter:
            x += shift[k] * jitter_step[old, applied]
        if use_noise:
            x += noise[k] * gamma_noise
        for index, low, high, name in limits:
            if x[index] > high or x[index] < low:
                x[index] = min(max(x[index], low), high)
                if k + 1 >= settle and k + 1 < total:
                    clipped[name] += 1

    if clips is not None:
        clips.update(clipped)
    record = counts[history + settle:]
    if trace:
        return record, ys[settle:]
    return record


def record_sndr(params, amplitude_dbfs, clocks=16384, tone_bin=83, settle=512, clips=None, phase=0.0):
    """(sndr_db, hd2_dbc, hd3_dbc) of one coherent tone, band up to clocks // 64, with the tone
    starting at phase (rad) when the loop starts from rest."""
    tone_hz = tone_bin / clocks * loop.FS
    amplitude = loop.FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    counts = simulate(params, amplitude, tone_hz, clocks, settle, clips=clips, phase=phase)
    value, _, harmonics = measure.sndr(dac_level(counts), tone_bin, clocks // 64)
    return value, harmonics[0], harmonics[1]


def record_spread(params, amplitude_dbfs, clocks, tone_bin, phases, settle=512):
    """Rows of (phase_rad, sndr_db, hd2_dbc, hd3_dbc) of the same record at `phases` starting
    phases spread evenly over one cycle of the tone.

    A short record leaves few bins in the band, and the shaped quantization noise near the band's
    edge lands in the harmonics' bins, so one record's figures are one draw from this spread.
    """
    if not isinstance(phases, int) or phases < 1:
        raise measure.MeasurementError(f"phases must be a whole number of at least 1, not {phases!r}")
    rows = []
    for index in range(phases):
        phase = 2 * np.pi * index / phases
        rows.append((phase, *record_sndr(params, amplitude_dbfs, clocks, tone_bin, settle, phase=phase)))
    return np.array(rows)


# The top bench's record: its sine starts at 0 s, calibration releases the integrators at
# 556 ns (cal_at at tt), and the record starts at 1.265625 us.
TOP_AMPLITUDE_V = 2 * 0.37494
TOP_TONE_HZ = 312.5e3
TOP_RELEASE_S = 556e-9
TOP_RECORD_S = 1.265625e-6


def top_record(params, clocks, shift=0.0):
    """Counts of the top bench's record of `clocks` samples, with no noise or jitter as in its
    transient, and the tone started shift (rad) later in its cycle. Returns (counts, tone_bin)."""
    tone_bin = TOP_TONE_HZ / loop.FS * clocks
    if tone_bin != round(tone_bin):
        raise measure.MeasurementError(f"the top bench's tone is not coherent on {clocks} samples")
    quiet = replace(params, noise_density=0.0, jitter_rms=0.0)
    settle = round((TOP_RECORD_S - TOP_RELEASE_S) / loop.T)
    counts = simulate(quiet, TOP_AMPLITUDE_V, TOP_TONE_HZ, clocks, settle=settle,
                      phase=2 * math.pi * TOP_TONE_HZ * TOP_RELEASE_S + shift)
    return counts, round(tone_bin)


def sndr_vs_amplitude(params, amplitudes_dbfs, clocks=16384, tone_bin=83, settle=512):
    """Rows of (amplitude_dbfs, sndr_db, hd2_dbc, hd3_dbc, OTA1 clipped clocks, OTA2 clipped clocks)."""
    rows = []
    for amplitude in amplitudes_dbfs:
        clips = {}
        try:
            figures = record_sndr(params, amplitude, clocks, tone_bin, settle, clips=clips)
        except measure.MeasurementError:
            figures = (np.nan, np.nan, np.nan)
        rows.append((amplitude, *figures, clips.get("ota1", np.nan), clips.get("ota2", np.nan)))
    return np.array(rows)


def spectrum_dbfs(counts):
    """Hann-windowed output spectrum, one value a bin, in dB against a full-scale sine's own bin."""
    levels = dac_level(counts)
    size = levels.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(size) / size)
    power = np.abs(np.fft.rfft(levels * window)) ** 2
    full_scale = (size / 4) ** 2
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)

