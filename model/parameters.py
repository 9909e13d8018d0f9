"""Parameter set of the behavioural modulator, one file per corner or mismatch sample."""

import json
import math
from dataclasses import dataclass, field, fields

import loop

ELEMENTS = loop.LEVELS - 1


class ParameterError(ValueError):
    pass


def ideal_thresholds():
    """Flash thresholds (V differential): 0, +/-1, +/-2, +/-3 steps."""
    return [loop.QUANTIZER_STEP * (k - loop.LEVELS / 2) for k in range(1, loop.LEVELS)]


@dataclass
class ModulatorParameters:
    """Everything the modulator core takes. An OTA gain or UGF of math.inf is the ideal OTA."""
    coefficients: loop.LoopCoefficients       # loop filter, time in T = 1/64 MHz
    name: str = "nominal"                     # corner or sample label, used on plots
    k1_dac: float | None = None               # DAC1 path gain into int1, per T (None: equal to k1)
    ota1_gain: float = 1e3                    # DC loop gain of int1 (V/V)
    ota2_gain: float = 1e3                    # DC loop gain of int2 (V/V)
    ota1_ugf_hz: float = 120e6                # unity-gain frequency of int1's loop gain (Hz)
    ota2_ugf_hz: float = 120e6                # unity-gain frequency of int2's loop gain (Hz)
    noise_density: float = 0.0                # input-referred thermal noise, differential (V/sqrt(Hz))
    jitter_rms: float = 5e-12                 # DAC edge jitter, both DACs (s)
    dac1_weights: list = field(default_factory=lambda: [1.0] * ELEMENTS)   # relative unit currents
    dac1_rise_s: list = field(default_factory=lambda: [0.0] * ELEMENTS)    # extra delay when a unit goes up (s)
    dac1_fall_s: list = field(default_factory=lambda: [0.0] * ELEMENTS)    # extra delay when a unit goes down (s)
    thresholds: list | None = None            # 7 rising flash thresholds (V differential), None: ideal
    ota1_swing: list | None = None            # int1 output (V differential), [low, high], None: unclipped
    ota2_swing: list | None = None            # int2 output, the quantizer input, likewise
    seed: int = 1                             # noise and jitter draws

    @property
    def dac1_gain(self):
        return self.coefficients.k1 if self.k1_dac is None else self.k1_dac

    @property
    def flash_thresholds(self):
        return ideal_thresholds() if self.thresholds is None else list(self.thresholds)

    def ideal(self):
        """The same loop with ideal OTAs and no noise, jitter or DAC errors."""
        return ModulatorParameters(self.coefficients, name=self.name + " ideal", k1_dac=self.k1_dac,
                                   ota1_gain=math.inf, ota2_gain=math.inf,
                                   ota1_ugf_hz=math.inf, ota2_ugf_hz=math.inf,
                                   jitter_rms=0.0, seed=self.seed)

    def check(self, source="parameters"):
        def fail(message):
            raise ParameterError(f"{source}: {message}")

        c = self.coefficients
        for name in ("k1", "k_b", "k_c", "k_z", "k_fb", "delay", "lag1"):
            value = getattr(c, name)
            if not _is_number(value) or not math.isfinite(value):
                fail(f"coefficients.{name} is not a finite number: {value!r}")
        if c.k1 <= 0 or c.k_b <= 0 or c.k_c <= 0 or c.lag1 <= 0:
            fail("k1, k_b, k_c and lag1 must be positive")
        if c.k_z < 0 or c.k_fb < 0 or c.delay < 0:
            fail("k_z, k_fb and delay must not be negative")
        if self.k1_dac is not None and (not _is_number(self.k1_dac) or not self.k1_dac > 0):
            fail(f"k1_dac must be a positive number or null: {self.k1_dac!r}")
        for name in ("ota1_gain", "ota2_gain", "ota1_ugf_hz", "ota2_ugf_hz"):
            value = getattr(self, name)
            if not _is_number(value) or not value > 0:
                fail(f"{name} must be a positive number (null for an ideal OTA): {value!r}")
        for name in ("noise_density", "jitter_rms"):
            value = getattr(self, name)
            if not _is_number(value) or not math.isfinite(value) or value < 0:
                fail(f"{name} must be a number of at least 0: {value!r}")
        for name in ("dac1_weights", "dac1_rise_s", "dac1_fall_s"):
            values = getattr(self, name)
            if not isinstance(values, (list, tuple)) or len(values) != ELEMENTS:
                fail(f"{name} must be a list of {ELEMENTS} numbers: {values!r}")
            if not all(_is_number(v) and math.isfinite(v) for v in values):
                fail(f"{name} holds something that is not a finite number: {values!r}")
        if not all(w > 0 for w in self.dac1_weights):
            fail("dac1_weights must be positive")
        if self.thresholds is not None:
            values = self.thresholds
            if (not isinstance(values, (list, tuple)) or len(values) != ELEMENTS
                    or not all(_is_number(v) and math.isfinite(v) for v in values)):
                fail(f"thresholds must be null or a list of {ELEMENTS} numbers: {values!r}")
            if any(b <= a for a, b in zip(values[:-1], values[1:])):
                fail(f"thresholds must rise: {values!r}")
        for name in ("ota1_swing", "ota2_swing"):
            values = getattr(self, name)
            if values is None:
                continue
            if (not isinstance(values, (list, tuple)) or len(values) != 2
                    or not all(_is_number(v) and math.isfinite(v) for v in values)):
                fail(f"{name} must be null or a list of two numbers: {values!r}")
            if not values[0] < 0 < values[1]:
                fail(f"{name} must run from below zero to above it: {values!r}")
        if self.ota2_swing is not None and math.isinf(self.ota2_ugf_hz):
            fail("ota2_swing needs a finite ota2_ugf_hz, because y is then a state of the loop")
        if not isinstance(self.seed, int) or isinstance(self.seed, bool) or self.seed < 0:
            fail(f"seed must be a whole number of at least 0: {self.seed!r}")
        if not isinstance(self.name, str):
            fail(f"name must be a string: {self.name!r}")
        return self


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


# OTA fields are written as null when ideal, because JSON has no infinity
_OTA_FIELDS = ("ota1_gain", "ota2_gain", "ota1_ugf_hz", "ota2_ugf_hz")
_COEFFICIENT_FIELDS = [f.name for f in fields(loop.LoopCoefficients)]
_TOP_FIELDS = [f.name for f in fields(ModulatorParameters)]


def to_dict(params):
    data = {}
    for name in _TOP_FIELDS:
        value = getattr(params, name)
        if name == "coefficients":
            value = {key: float(getattr(value, key)) for key in _COEFFICIENT_FIELDS}
        elif name in _OTA_FIELDS and math.isinf(value):
            value = None
        elif isinstance(value, (list, tuple)):
            value = [float(v) for v in value]
        data[name] = value
    return data


def _check_keys(block, expected, what, source):
    missing = [name for name in expected if name not in block]
    unknown = [name for name in block if name not in expected]
    if missing:
        raise ParameterError(f"{source}: missing {what}(s) {', '.join(missing)}")
    if unknown:
        raise ParameterError(f"{source}: unknown {what}(s) {', '.join(unknown)}")


def from_dict(data, source="parameters"):
    if not isinstance(data, dict):
        raise ParameterError(f"{source}: expected a JSON object at the top")
    _check_keys(data, _TOP_FIELDS, "field", source)

    block = data["coefficients"]
    if not isinstance(block, dict):
        raise ParameterError(f"{source}: coefficients must be an object")
    _check_keys(block, _COEFFICIENT_FIELDS, "coefficient", source)

    values = dict(data)
    values["coefficients"] = loop.LoopCoefficients(**block)
    for name in _OTA_FIELDS:
        if values[name] is None:
            values[name] = math.inf
    return ModulatorParameters(**values).check(source)


def at_duty(params, duty):
    """The same circuit on a clock with another duty cycle.

    The comparators sample on the rising edge and the DACs switch on the falling one, so the DAC
    delay moves with the high time. Block parameters are measured on a 50% clock."""
    if not _is_number(duty) or not 0 < duty < 1:
        raise ParameterError(f"duty cycle must lie between 0 and 1: {duty!r}")
    c = params.coefficients
    shifted = loop.LoopCoefficients(c.k1, c.k_b, c.k_c, c.k_z, c.k_fb, c.delay + duty - 0.5, c.lag1)
    changed = ModulatorParameters(**{f.name: getattr(params, f.name) for f in fields(ModulatorParameters)})
    changed.coefficients = shifted
    changed.name = f"{params.name}, {100 * duty:g}% duty"
    return changed.check()


def read_json(path, hint=""):
    try:
        with open(path) as file:
            return json.load(file)
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror or error}{hint}") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON ({error})") from error


def load(path):
    return from_dict(read_json(path), str(path))


def save(params, path):
    params.check(str(path))
    with open(path, "w") as file:
        json.dump(to_dict(params), file, indent=2)
        file.write("\n")


def nominal(**changes):
    """Coefficients from loop.fit() with typical OTAs and no DAC errors."""
    coefficients, _ = loop.fit()
    return ModulatorParameters(coefficients, **changes).check()
