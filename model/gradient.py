"""Linear sheet-resistance gradient on DAC1's and R_in1's drawn units."""

import math
from dataclasses import replace
from pathlib import Path

import parameters
from parameters import ELEMENTS, ParameterError

ROOT = Path(__file__).resolve().parents[1]
POSITIONS = ROOT / "build" / "layout" / "dac1_units.json"

DAC_NETS = [f"d{side}{bit}" for bit in range(1, ELEMENTS + 1) for side in "pn"]
INPUT_NETS = ["inp", "inn"]


def load_positions(path=POSITIONS):
    """Centre x (um) of each unit by its driven net, as the layout script writes them."""
    data = parameters.read_json(path, " (make layout writes it)")

    units = data.get("units") if isinstance(data, dict) else None
    if not isinstance(units, list):
        raise ParameterError(f"{path}: expected an object with a list of units")
    positions = {}
    for unit in units:
        net = unit.get("net") if isinstance(unit, dict) else None
        x = unit.get("x_um") if isinstance(unit, dict) else None
        if not isinstance(net, str) or not parameters._is_number(x) or not math.isfinite(x):
            raise ParameterError(f"{path}: a unit needs a net and a finite x_um: {unit!r}")
        if net in positions:
            raise ParameterError(f"{path}: unit {net} is given twice")
        positions[net] = float(x)
    missing = [net for net in DAC_NETS + INPUT_NETS if net not in positions]
    if missing:
        raise ParameterError(f"{path}: no position for {', '.join(missing)}")
    return positions


def conductance_factors(positions, pct_per_mm):
    """Each bit's differential conductance and R_in1's, against the row's centre.

    The sheet resistance is R (1 + g x), with x from the middle of the row's first and last unit.
    A bit's p and n unit carry its differential current together, so the bit goes as the mean of
    their two conductances, and the input path likewise.
    """
    if not parameters._is_number(pct_per_mm) or not math.isfinite(pct_per_mm):
        raise ParameterError(f"gradient must be a finite number (%/mm): {pct_per_mm!r}")
    xs = [positions[net] for net in DAC_NETS + INPUT_NETS]
    centre = (min(xs) + max(xs)) / 2
    slope = pct_per_mm / 100 / 1000

    def conductance(net):
        scale = 1 + slope * (positions[net] - centre)
        if scale <= 0:
            raise ParameterError(f"a gradient of {pct_per_mm} %/mm leaves {net} without resistance")
        return 1 / scale

    bits = [(conductance(f"dp{k}") + conductance(f"dn{k}")) / 2 for k in range(1, ELEMENTS + 1)]
    return bits, (conductance("inp") + conductance("inn")) / 2


def apply(params, positions, pct_per_mm):
    """params with the gradient on DAC1's weights and on the input path's k1. The weights stay
    against the input path's current as measured, so the DAC path keeps its gain and each unit
    takes its own factor, while k1 takes R_in1's."""
    bits, input_path = conductance_factors(positions, pct_per_mm)
    c = params.coefficients
    weights = [w * f for w, f in zip(params.dac1_weights, bits)]
    return replace(params, name=f"{params.name}, {pct_per_mm:g} %/mm",
                   coefficients=replace(c, k1=c.k1 * input_path), k1_dac=params.dac1_gain,
                   dac1_weights=weights).check()
