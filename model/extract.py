"""Model parameters from the block runs on transistors, and the first-DAC pulse check."""

import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

import blocks
import loop
import modulator
import parameters

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

T = loop.T
ELEMENTS = loop.LEVELS - 1
TAU_NOMINAL = loop.R_IN1 * loop.C1

# the pulse deck's timing: rest until 8 ns, which we take as sampling edge 0
PULSE_START = 8e-9
PULSE_EDGE = 15.8125e-9
PULSE_WIDTH = 15.625e-9
PULSE_RAMP = 100e-12
PULSE_CLOCKS = 5
PULSE_GRID = 16
PULSE_STEP = 2 / 7

# the DAC1 block's step times
DAC1_UP = 2e-9
DAC1_DOWN = 32e-9
DAC1_WINDOW = 28e-9


def equivalent_edge(time, value, start, stop, settle=0.5e-9):
    """Time at which an ideal step between the levels before start and after stop would carry
    the same charge over (start, stop)."""
    time = np.asarray(time)
    value = np.asarray(value)
    before = (time >= start - settle) & (time <= start)
    after = (time >= stop - settle) & (time <= stop)
    inside = (time >= start) & (time <= stop)
    if before.sum() < 2 or after.sum() < 2 or inside.sum() < 10:
        raise blocks.SimulationError("too few points around an edge")
    low = np.mean(value[before])
    high = np.mean(value[after])
    if abs(high - low) < 1e-12:
        raise blocks.SimulationError("no step to time")
    grid = time[inside]
    area = np.trapezoid(value[inside], grid)
    return grid[-1] - (area - low * (grid[-1] - grid[0])) / (high - low), low, high


def read_table(path, columns):
    return measure.read_columns(path, 2 * columns)[:, [0] + list(range(1, 2 * columns, 2))]


# DAC1 units, input path and C1

@dataclass
class Dac1Block:
    weights: list          # unit currents against 1/7 of the input's current at full scale
    r_in1: float           # Ohm, each side
    c1: list               # F, at every bank code
    code: int              # nearest R_in1 C1 to the nominal time constant
    driver_delay: float    # s, DAC input edge to dp - dn edge
    lag1: float            # s, dp - dn edge to the current's edge at the summing node


def dac1_block(runner):
    log = runner.run("model/dac1.sp", "dac1", die=("dac1_unit",))
    names = [f"dac_unit{k}_a" for k in range(1, ELEMENTS + 1)]
    values = blocks.figures(log, "input_a_per_100mv", *names, *[f"c1_code{k}" for k in range(32)])
    per_volt = abs(values["input_a_per_100mv"]) / 0.1
    # a unit flips from -I to +I, and seven units at +I balance one volt at the input
    weights = [abs(values[name]) / 2 * ELEMENTS / per_volt for name in names]
    r_in1 = 1 / per_volt - 50
    c1 = [values[f"c1_code{k}"] for k in range(32)]
    code = int(np.argmin([abs(r_in1 * c - TAU_NOMINAL) for c in c1]))

    data = read_table(runner.path("dac1_step.dat"), 2)
    time, voltage, current = data[:, 0], data[:, 1], data[:, 2]
    edges = []
    for start in (DAC1_UP, DAC1_DOWN):
        v_edge, _, _ = equivalent_edge(time, voltage, start - 0.5e-9, start + DAC1_WINDOW - 0.5e-9)
        i_edge, _, _ = equivalent_edge(time, current, start - 0.5e-9, start + DAC1_WINDOW - 0.5e-9)
        edges.append((v_edge - (start + 0.05e-9), i_edge - v_edge))
    driver_delay = float(np.mean([e[0] for e in edges]))
    lag1 = float(np.mean([e[1] for e in edges]))
    if not 0 < lag1 < T:
        raise blocks.SimulationError(f"DAC1 line lag of {lag1 * 1e9:.3f} ns is not plausible")
    return Dac1Block(weights, r_in1, c1, code, driver_delay, lag1)


# bank code

def calibration_block(runner):
    """Bank code that cal_sar settles on against the replica of the model's own die. The whole
    circuit converts at that code, which can lie a code or two from the one nearest the nominal
    RC."""
    log = runner.run("model/cal.sp", "cal")
    code = blocks.figures(log, "cal_code")["cal_code"]
    if code != round(code) or not 0 <= code < 32:
        raise blocks.SimulationError(f"calibration ended on {code!r}, not a bank code")
    return int(code)


# integrator loops and noise

@dataclass
class LoopBlock:
    gain1: float          # OTA1 DC gain in its integrator (V/V)
    gain2: float          # OTA2 DC gain in its integrator (V/V)
    ugf1: float           # Hz, crossing of int1's loop gain
    ugf2: float           # Hz, crossing of int2's loop gain
    noise_density: float  # V/sqrt(Hz), input-referred, white equivalent over the band
    resonance: float      # Hz, peak of the open filter's gain from the input


def loop_block(runner, code):
    log = runner.run("model/loops.sp", "loops", csparams={"bank": code})
    values = blocks.figures(log, "int1_gain_db", "int2_gain_db")
    crossings = []
    for name in ("loop_int1.dat", "loop_int2.dat"):
        data = read_table(runner.path(name), 2)
        _, ugf, _ = measure.margins(data[:, 0], data[:, 1] + 1j * data[:, 2])
        crossings.append(ugf)

    # The spectrum's own integral, because ngspice's running total jumps with where its
    # frequency points fall on the resonator's notch.
    spectrum = read_table(runner.path("noise_input.dat"), 1)
    frequency, density = spectrum[:, 0], spectrum[:, 1]
    band = frequency[-1] - frequency[0]
    if band < 0.9 * loop.BW:
        raise blocks.SimulationError("noise spectrum does not cover the band")
    total = math.sqrt(np.trapezoid(density**2, frequency))

    gain = read_table(runner.path("resonance.dat"), 1)
    resonance = peak_frequency(gain[:, 0], gain[:, 1])
    return LoopBlock(10 ** (values["int1_gain_db"] / 20), 10 ** (values["int2_gain_db"] / 20),
                     crossings[0], crossings[1], total / math.sqrt(band), resonance)


def peak_frequency(frequency, magnitude):
    """Frequency of the largest magnitude, refined by a parabola through it and its neighbours."""
    k = int(np.argmax(magnitude))
    if k == 0 or k == len(magnitude) - 1:
        raise blocks.SimulationError("resonance peak at the end of the sweep")
    y0, y1, y2 = np.log(magnitude[k - 1:k + 2])
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    return float(frequency[k] + shift * (frequency[k + 1] - frequency[k]))


def model_resonance(params):
    """Peak of the model's open filter gain from the input, on the same grid as the deck."""
    matrices = modulator.loop_matrices(params)
    frequency = np.linspace(200e3, 1.4e6, 601)
    gain = []
    for f in frequency:
        s = 2j * np.pi * f * T
        response = matrices.c @ np.linalg.solve(s * np.eye(len(matrices.states)) - matrices.a,
                                                matrices.b[:, 0]) + matrices.d[0]
        gain.append(abs(response))
    return peak_frequency(frequency, np.array(gain))


# retiming: each bit's up and down DAC1 edge after the falling clock edge

def retime_block(runner):
    return retime_edges(runner.run("retime.sp", "retime"))


def retime_edges(log):
    """Each bit's up and down edge (s) as the retiming deck prints them."""
    rise, fall = [], []
    for bit in range(1, ELEMENTS + 1):
        match = re.search(rf"info: bit {bit} up ([-+0-9.eE]+) ps, down ([-+0-9.eE]+) ps", log)
        if not match:
            raise blocks.SimulationError(f"retime: bit {bit} edges not printed")
        rise.append(float(match.group(1)) * 1e-12)
        fall.append(float(match.group(2)) * 1e-12)
    return rise, fall


# quantizer: where the comparators sample, and their thresholds

SAMPLING_SLOPE = 1e7      # V/s of the triangle in the sampling deck
SWING_GAIN_DROP = 0.5     # an OTA's output swing ends where its gain has fallen by 6 dB


def swing_limits(vin, vout, drop=SWING_GAIN_DROP):
    """Lowest and highest output (V) of an open-loop DC sweep between which the small-signal
    gain stays above drop times its peak, each interpolated between sweep points."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 5 or not np.all(np.isfinite(vin + vout)):
        raise blocks.SimulationError("swing sweep: no usable input and output columns")
    if np.any(np.diff(vin) <= 0):
        raise blocks.SimulationError("swing sweep: the input does not rise")
    gain = np.gradient(vout, vin)
    peak = int(np.argmax(gain))
    if gain[peak] <= 0:
        raise blocks.SimulationError("swing sweep: no gain")
    level = drop * gain[peak]

    def crossing(k, j):
        # output where the gain passes the level between points k (above) and j (below)
        share = (gain[k] - level) / (gain[k] - gain[j])
        return float(vout[k] + share * (vout[j] - vout[k]))

    below = np.nonzero(gain[:peak] < level)[0]
    above = np.nonzero(gain[peak:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise blocks.SimulationError("swing sweep: the gain does not fall far enough on both sides")
    low = crossing(below[-1] + 1, below[-1])
    high = crossing(peak + above[0] - 1, peak + above[0])
    return [low, high]


def read_swing(path):
    try:
        data = read_table(path, 2)
    except measure.MeasurementError as error:
        raise blocks.SimulationError(str(error)) from error
    return swing_limits(data[:, 1], data[:, 2])


def swing_block(runner):
    """Both OTAs' output swings (V differential), each as [low, high], at the corner without
    mismatch. Under ngspice's compatibility mode every point of a DC sweep of these cells starts
    again with gmin stepping, and without it the mismatch draws fall differently, so the swing
    deck runs on the nominal die."""
    runner.run("model/swing.sp", "swing", die=(), nominal=True)
    return [read_swing(runner.path(f"swing_int{k}.dat")) for k in (1, 2)]


def sampling_block(runner):
    """Returns the sampling lag (s) behind the clock pin's rising edge, which adds to the loop
    delay, and the seven thresholds (V). Each preamp lags its input, so the latch sees y from
    before the edge that clocks it."""
    log = runner.run("model/sampling.sp", "sampling")
    names = [f"preamp{k}_{side}_ps" for k in range(1, ELEMENTS + 1) for side in ("up", "down")]
    values = blocks.figures(log, "clock_buffer_ps", *names)
    up = np.array([values[f"preamp{k}_up_ps"] for k in range(1, ELEMENTS + 1)]) * 1e-12
    down = np.array([values[f"preamp{k}_down_ps"] for k in range(1, ELEMENTS + 1)]) * 1e-12
    # a preamp that crosses late going up and early going down has its threshold above nominal
    thresholds = np.array(parameters.ideal_thresholds()) + SAMPLING_SLOPE * (up - down) / 2
    lag = float(np.mean((up + down) / 2)) - values["clock_buffer_ps"] * 1e-12
    return lag, list(thresholds)


# loop filter responses to one clock's pulse

@dataclass
class Response:
    times: np.ndarray     # in T after sampling edge 0
    y: np.ndarray         # change of the quantizer input (V differential)
    source: tuple         # (breakpoints in T, levels) of the pulsed path


def pulse_responses(runner, code):
    runner.run("model/pulses.sp", "pulses", csparams={"bank": code})
    return {name: read_pulse(runner.path(f"pulse_{name}.dat"), name) for name in ("dac1", "dac2", "input")}


def read_pulse(path, name):
    data = read_table(path, 4)
    time, y, d1, d2 = data[:, 0], data[:, 1], data[:, 3], data[:, 4]
    grid = PULSE_START + np.arange(PULSE_CLOCKS * PULSE_GRID + 1) * T / PULSE_GRID
    rest = np.interp(PULSE_START, time, y)
    sampled = np.interp(grid, time, y) - rest
    if name == "input":
        edges = [PULSE_EDGE + PULSE_RAMP / 2, PULSE_EDGE + PULSE_WIDTH + PULSE_RAMP / 2]
    else:
        drive = d1 if name == "dac1" else d2
        edges = [equivalent_edge(time, drive, start - 0.5e-9, start + 8e-9)[0]
                 for start in (PULSE_EDGE, PULSE_EDGE + PULSE_WIDTH)]
    breaks = (np.array(edges) - PULSE_START) / T
    return Response((grid - PULSE_START) / T, sampled, (breaks, [-PULSE_STEP, 0.0]))


def predict(params, response, path):
    """Model response to a pulse run's source. The DAC1 run flips bit 4 alone, so its size is
    that unit's own current."""
    keyword = {"dac1": "d1", "dac2": "d2", "input": "u"}[path]
    breaks, levels = response.source
    if path == "dac1":
        levels = [level * params.dac1_weights[3] for level in levels]
    return modulator.filter_response(params, response.times, **{keyword: (breaks, levels)})


def fit_coefficients(base, responses, resonance):
    """k_b, k_c and k_z that fit the DAC2 and input responses, and k_fb that puts the model's
    resonance where the transistors have it, with k1, the OTAs and the DAC1 line as measured.
    Five clocks of pulse hardly see the resonator, so k_fb comes from the AC run. DAC1's own
    pulse is left out, so it can judge the model."""
    params = base

    def with_values(params, values):
        k_b, k_c, k_z = values
        return replace(params, coefficients=replace(params.coefficients, k_b=k_b, k_c=k_c, k_z=k_z))

    def residual(values):
        trial = with_values(params, values)
        parts = []
        for path in ("dac2", "input"):
            response = responses[path]
            parts.append((predict(trial, response, path) - response.y) / np.max(np.abs(response.y)))
        return np.concatenate(parts)

    def with_k_fb(params, k_fb):
        return replace(params, coefficients=replace(params.coefficients, k_fb=k_fb))

    for _ in range(3):
        c = params.coefficients
        guess = [c.k_b, c.k_c, c.k_z]
        solution = optimize.least_squares(residual, guess, x_scale=np.abs(guess) + 1e-3,
                                          bounds=([0, 0, 0], [10, 10, 10]))
        if not solution.success:
            raise blocks.SimulationError(f"coefficient fit failed: {solution.message}")
        params = with_values(params, solution.x)
        # the resonance goes as the square root of k_fb
        k_fb = params.coefficients.k_fb
        for _ in range(4):
            k_fb *= (resonance / model_resonance(with_k_fb(params, k_fb))) ** 2
        params = with_k_fb(params, k_fb)

    # the largest misfit away from the edges, where a sample can fall on the transition
    misfit = 0.0
    for path in ("dac2", "input"):
        response = responses[path]
        error = np.abs(predict(params, response, path) - response.y) / np.max(np.abs(response.y))
        near = np.zeros(response.times.size, dtype=bool)
        for edge in response.source[0]:
            near |= (response.times >= edge) & (response.times < edge + 0.25)
        misfit = max(misfit, float(np.max(error[~near])))
    return params, misfit


def edge_samples(response, edges=4):
    """Indices of the clock edges 1..edges after the pulse in a response's grid."""
    index = [int(np.argmin(np.abs(response.times - n))) for n in range(1, edges + 1)]
    if any(abs(response.times[k] - n) > 1e-9 for k, n in zip(index, range(1, edges + 1))):
        raise blocks.SimulationError("the response grid misses a clock edge")
    return index


def edge_error(model, measured):
    """Largest difference as % of the largest measured value."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.size == 0 or not np.all(np.isfinite(model + measured)):
        raise blocks.SimulationError("model and transistor samples do not pair up")
    peak = np.max(np.abs(measured))
    if peak <= 0:
        raise blocks.SimulationError("the transistor response is flat")
    return float(100 * np.max(np.abs(model - measured)) / peak)


def edge_error_pct(params, response, edges=4):
    """Model against transistors at the clock edges after a DAC1 pulse."""
    index = edge_samples(response, edges)
    model = predict(params, response, "dac1")[index]
    measured = response.y[index]
    return edge_error(model, measured), model, measured


# everything together

def extract(runner, name, seed, with_retime=True, code=None, jobs=1, with_swing=True, with_cal=True):
    # The retiming deck is the longest and needs nothing from the others, so with two jobs it runs
    # beside them.
    retime = runner.start("retime.sp", "retime") if with_retime and jobs > 1 else None
    try:
        dac1 = dac1_block(runner)
        if code is None:
            code = calibration_block(runner) if with_cal else dac1.code
        loops = loop_block(runner, code)
        responses = pulse_responses(runner, code)
        sampling_lag, thresholds = sampling_block(runner)
        swings = swing_block(runner) if with_swing else [None, None]
        rise = fall = [0.0] * ELEMENTS
        edge_delay = dac1.driver_delay
        if with_retime:
            rise_abs, fall_abs = retime_edges(retime.wait()) if retime else retime_block(runner)
            edge_delay = float(np.mean(rise_abs + fall_abs))
            rise = [r - edge_delay for r in rise_abs]
            fall = [f - edge_delay for f in fall_abs]
    finally:
        if retime:
            retime.stop()

    nominal, _ = loop.fit()
    # The pulse runs drive the DACs directly, so their breakpoints carry the driver's delay and
    # the fit needs no delay of its own; the modulator takes the retimed edge.
    k1 = T / ((dac1.r_in1 + 50) * dac1.c1[code])
    coefficients = replace(nominal, k1=k1, lag1=dac1.lag1 / T,
                           delay=0.5 + (edge_delay + sampling_lag) / T)
    # int2's loop keeps R_z in its feedback path, so its plateau is the OTA's gain over 1 + k_z G2
    base = parameters.ModulatorParameters(
        coefficients, name=name, k1_dac=None,
        ota1_gain=loops.gain1, ota2_gain=loops.gain2 / (1 + nominal.k_z * (nominal.k_b + nominal.k_c)),
        ota1_ugf_hz=loops.ugf1, ota2_ugf_hz=loops.ugf2,
        noise_density=loops.noise_density, jitter_rms=5e-12,
        dac1_weights=list(dac1.weights), dac1_rise_s=rise, dac1_fall_s=fall,
        thresholds=thresholds, ota1_swing=swings[0], ota2_swing=swings[1], seed=seed)
    params, fit_error = fit_coefficients(base, responses, loops.resonance)
    params = replace(params, ota2_gain=loops.gain2 / (1 + params.coefficients.k_z
                                                      * (params.coefficients.k_b + params.coefficients.k_c)))
    params.check(name)
    die = blocks.same_die(runner.dies)
    return {"params": params, "die": die, "dac1": dac1, "loops": loops, "responses": responses,
            "fit_error": fit_error, "code": code, "sampling_lag": sampling_lag}
