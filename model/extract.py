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

# the pulse deck's timing: rest until 40 ns, which we take as sampling edge 0
PULSE_START = 40e-9
PULSE_EDGE = 47.8125e-9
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
    log = runner.run("model/dac1.sp", "dac1")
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


# integrator loops and noise

@dataclass
class LoopBlock:
    gain1: float          # OTA1 DC gain in its integrator (V/V)
    gain2: float          # OTA2 DC gain in its integrator (V/V)
    ugf1: float           # Hz, crossing of int1's loop gain
    ugf2: float           # Hz, crossing of int2's loop gain
    noise_density: float  # V/sqrt(Hz), input-referred, white equivalent over the band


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
    return LoopBlock(10 ** (values["int1_gain_db"] / 20), 10 ** (values["int2_gain_db"] / 20),
                     crossings[0], crossings[1], total / math.sqrt(band))


# retiming: each bit's up and down DAC1 edge after the falling clock edge

def retime_block(runner):
    log = runner.run("retime.sp", "retime")
    rise, fall = [], []
    for bit in range(1, ELEMENTS + 1):
        match = re.search(rf"info: bit {bit} up ([-+0-9.eE]+) ps, down ([-+0-9.eE]+) ps", log)
        if not match:
            raise blocks.SimulationError(f"retime: bit {bit} edges not printed")
        rise.append(float(match.group(1)) * 1e-12)
        fall.append(float(match.group(2)) * 1e-12)
    return rise, fall


# loop filter responses to one clock's pulse

@dataclass
class Response:
    times: np.ndarray     # in T after sampling edge 0
    y: np.ndarray         # change of the quantizer input (V differential)
    source: tuple         # (breakpoints in T, levels) of the pulsed path


def pulse_responses(runner, code):
    responses = {}
    for name, flags in (("dac1", (1, 0, 0)), ("dac2", (0, 1, 0)), ("input", (0, 0, 1))):
        runner.run("model/pulses.sp", f"pulse_{name}", csparams={"bank": code},
                   params=dict(zip(("pulse_dac1", "pulse_dac2", "pulse_input"), flags)))
        runner.path("pulse.dat").rename(runner.path(f"pulse_{name}.dat"))
        responses[name] = read_pulse(runner.path(f"pulse_{name}.dat"), name)
    return responses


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


def fit_coefficients(base, responses):
    """k_b, k_c, k_z and k_fb that fit the DAC2 and input responses, with k1, the OTAs and the
    DAC1 line as measured. DAC1's own pulse is left out, so it can judge the model."""
    start = base.coefficients

    def with_values(values):
        k_b, k_c, k_z, k_fb = values
        return replace(base, coefficients=replace(start, k_b=k_b, k_c=k_c, k_z=k_z, k_fb=k_fb))

    def residual(values):
        params = with_values(values)
        parts = []
        for path in ("dac2", "input"):
            response = responses[path]
            parts.append((predict(params, response, path) - response.y) / np.max(np.abs(response.y)))
        return np.concatenate(parts)

    guess = [start.k_b, start.k_c, start.k_z, start.k_fb]
    solution = optimize.least_squares(residual, guess, x_scale=np.abs(guess) + 1e-3,
                                      bounds=([0, 0, 0, 0], [10, 10, 10, 1]))
    if not solution.success:
        raise blocks.SimulationError(f"coefficient fit failed: {solution.message}")
    return with_values(solution.x), float(np.max(np.abs(solution.fun)))


def edge_error_pct(params, response, edges=4):
    """Largest difference at the clock edges after the pulse, as % of the largest response there."""
    index = [int(np.argmin(np.abs(response.times - n))) for n in range(1, edges + 1)]
    model = predict(params, response, "dac1")[index]
    measured = response.y[index]
    return 100 * np.max(np.abs(model - measured)) / np.max(np.abs(measured)), model, measured


# everything together

def extract(runner, name, seed, with_retime=True, code=None):
    dac1 = dac1_block(runner)
    if code is None:
        code = dac1.code
    loops = loop_block(runner, code)
    responses = pulse_responses(runner, code)
    rise = fall = [0.0] * ELEMENTS
    edge_delay = dac1.driver_delay
    if with_retime:
        rise_abs, fall_abs = retime_block(runner)
        edge_delay = float(np.mean(rise_abs + fall_abs))
        rise = [r - edge_delay for r in rise_abs]
        fall = [f - edge_delay for f in fall_abs]

    nominal, _ = loop.fit()
    # The pulse runs drive the DACs directly, so their breakpoints carry the driver's delay and
    # the fit needs no delay of its own; the modulator takes the retimed edge.
    k1 = T / ((dac1.r_in1 + 50) * dac1.c1[code])
    coefficients = replace(nominal, k1=k1, lag1=dac1.lag1 / T, delay=0.5 + edge_delay / T)
    # int2's loop keeps R_z in its feedback path, so its plateau is the OTA's gain over 1 + k_z G2
    base = parameters.ModulatorParameters(
        coefficients, name=name, k1_dac=None,
        ota1_gain=loops.gain1, ota2_gain=loops.gain2 / (1 + nominal.k_z * (nominal.k_b + nominal.k_c)),
        ota1_ugf_hz=loops.ugf1, ota2_ugf_hz=loops.ugf2,
        noise_density=loops.noise_density, jitter_rms=5e-12,
        dac1_weights=list(dac1.weights), dac1_rise_s=rise, dac1_fall_s=fall, seed=seed)
    params, fit_error = fit_coefficients(base, responses)
    params = replace(params, ota2_gain=loops.gain2 / (1 + params.coefficients.k_z
                                                      * (params.coefficients.k_b + params.coefficients.k_c)))
    params.check(name)
    return {"params": params, "dac1": dac1, "loops": loops, "responses": responses,
            "fit_error": fit_error, "code": code}
