# ==============================================================================
# loop.py                              Second-order loop with measured errors
# ==============================================================================
# States and input are in full-scale units (FS, 0.6 V differential), and y is
# the DAC level, +1 or -1. The ideal loop as built is
#
#     v1[n+1] = v1[n] + 0.25 (x[n] - y[n])
#     v2[n+1] = v2[n] + 0.5 v1[n] - 0.25 y[n]
#     y[n+1]  = +1 if v2[n+1] >= 0, else -1
#
# Charge conservation at a summing node with a finite OTA gain A(v) gives
#
#     v' (1 + f2 / A(v')) = v (1 + f1 / A(v)) + delta
#
# with f1 = 1 + Cp/Ci and f2 = f1 + Cs/Ci, where delta is the charge that
# the sampling and DAC capacitors bring (its gains carry any capacitor ratio
# error and the offset). Linear settling leaves a fraction eps of each step.

import math
from dataclasses import dataclass, field, replace

import numpy as np


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Gain:
    """OTA DC gain (V/V) against its differential output in FS, interpolated."""
    outputs: tuple
    gains:   tuple

    def __post_init__(self):
        outputs, gains = np.asarray(self.outputs, float), np.asarray(self.gains, float)
        if outputs.ndim != 1 or outputs.size < 2 or outputs.size != gains.size:
            raise ModelError("a gain curve needs two or more outputs, each with one gain")
        if not (np.isfinite(outputs).all() and np.isfinite(gains).all()):
            raise ModelError("a gain curve holds a value that is not finite")
        if np.any(np.diff(outputs) <= 0):
            raise ModelError("the outputs of a gain curve must rise")
        if np.any(gains <= 1):
            raise ModelError("a gain curve holds a gain of 1 or less")

    def at(self, output):
        return float(np.interp(output, self.outputs, self.gains))


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive finite number, not {value!r}")


def _finite(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise ModelError(f"{name} must be a finite number, not {value!r}")


@dataclass(frozen=True)
class Parameters:
    input_gain1:       float = 0.25    # Cs1/Ci1 for the input
    dac_gain1:         float = 0.25    # Cs1/Ci1 for the reference
    offset1:           float = 0.0     # FS added to v1 each integration
    feedback1:         float = 1.0     # f1 of stage 1, 1 + Cp1/Ci1
    state_gain2:       float = 0.5     # Cs2/Ci2
    dac_gain2:         float = 0.25    # Cd2/Ci2
    offset2:           float = 0.0     # FS added to v2 each integration
    feedback2:         float = 1.0     # f1 of stage 2, 1 + Cp2/Ci2
    gain1:             Gain = None     # None is an ideal OTA
    gain2:             Gain = None
    settling1:         float = 0.0     # fraction of a step left unsettled
    settling2:         float = 0.0
    comparator_offset: float = 0.0     # FS of v2
    noise_rms:         float = 0.0     # input-referred, FS rms each sample
    release1:          float = 0.0     # FS added to v1 in the first integration after reset
    release2:          float = 0.0     # FS added to v2 in the same integration
    source:            dict = field(default_factory=dict, compare=False)

    def __post_init__(self):
        for name in ("input_gain1", "dac_gain1", "state_gain2", "dac_gain2"):
            _positive(name, getattr(self, name))
        for name in ("feedback1", "feedback2"):
            _positive(name, getattr(self, name))
            if getattr(self, name) < 1:
                raise ModelError(f"{name} is 1 + Cp/Ci and cannot be below 1")
        for name in ("offset1", "offset2", "comparator_offset", "release1", "release2"):
            _finite(name, getattr(self, name))
        for name in ("settling1", "settling2"):
            _finite(name, getattr(self, name))
            if not 0 <= getattr(self, name) < 0.5:
                raise ModelError(f"{name} must lie in [0, 0.5)")
        _finite("noise_rms", self.noise_rms)
        if self.noise_rms < 0:
            raise ModelError("noise_rms cannot be negative")
        for name in ("gain1", "gain2"):
            if getattr(self, name) is not None and not isinstance(getattr(self, name), Gain):
                raise ModelError(f"{name} must be a Gain or None")


IDEAL = Parameters()


def with_values(parameters, **values):
    return replace(parameters, **values)


# ------------------------------------------------------------------------------
# One integration
# ------------------------------------------------------------------------------
def integrate(v, delta, gain, f1, f2, settling):
    """State after one integration, with finite gain and incomplete settling."""
    if gain is None:
        settled = v + delta
    else:
        right = v * (1 + f1 / gain.at(v)) + delta
        settled = right / (1 + f2 / gain.at(v + delta))
        for _ in range(4):
            settled, before = right / (1 + f2 / gain.at(settled)), settled
            if abs(settled - before) < 1e-13:
                break
    return settled - settling * (settled - v)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
def _inputs(x, count):
    if np.ndim(x) == 0:
        if count is None:
            raise ModelError("a DC input needs a sample count")
        values = np.full(count, float(x))
    else:
        values = np.asarray(x, dtype=float)
        if values.ndim != 1 or (count is not None and values.size != count):
            raise ModelError("x must be one value or one value a sample")
    if values.size == 0 or not np.isfinite(values).all():
        raise ModelError("x must be finite and not empty")
    return values


def run(x, parameters=IDEAL, count=None, seed=1, states=False):
    """Bits (1 for y = +1) of the loop, started as the macro leaves reset.

    The quantizer is held in reset through the first integration, so that
    update uses y = -1 from v1 = v2 = 0, and bit n is the decision on v2
    after the n-th integration. The reset switches' release charge enters
    that first integration alone.
    """
    if not isinstance(parameters, Parameters):
        raise ModelError("parameters must be a Parameters")
    x = _inputs(x, count)
    p = parameters
    noise = np.random.default_rng(seed).normal(0.0, p.noise_rms, x.size) if p.noise_rms > 0 else np.zeros(x.size)
    f2_1 = p.feedback1 + p.input_gain1
    f2_2 = p.feedback2 + p.state_gain2 + p.dac_gain2

    v1 = v2 = 0.0
    y = -1.0
    bits = np.empty(x.size, dtype=np.int8)
    trace = np.empty((x.size, 2)) if states else None
    for n in range(x.size):
        delta1 = p.input_gain1 * (x[n] + noise[n]) - p.dac_gain1 * y + p.offset1 + (p.release1 if n == 0 else 0.0)
        delta2 = p.state_gain2 * v1 - p.dac_gain2 * y + p.offset2 + (p.release2 if n == 0 else 0.0)
        v1, v2 = (integrate(v1, delta1, p.gain1, p.feedback1, f2_1, p.settling1),
                  integrate(v2, delta2, p.gain2, p.feedback2, f2_2, p.settling2))
        y = 1.0 if v2 >= p.comparator_offset else -1.0
        bits[n] = 1 if y > 0 else 0
        if states:
            trace[n] = v1, v2
    return (bits, trace) if states else bits


# ------------------------------------------------------------------------------
# DC result
# ------------------------------------------------------------------------------
LAST_BIT = 256


def dc_result(x, parameters=IDEAL, seed=1):
    """Sinc3 result (FS) of bits 67 to 256 for a DC input, as the loop bench decodes it."""
    from scripts import sinc3

    bits = run(float(x), parameters, count=LAST_BIT, seed=seed)
    return sinc3.to_fs(sinc3.word_at(bits.tolist(), LAST_BIT))


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def to_record(parameters):
    """The parameters as plain numbers and lists, for a JSON record."""
    record = {}
    for name in Parameters.__dataclass_fields__:
        value = getattr(parameters, name)
        if name == "source":
            continue
        if isinstance(value, Gain):
            value = {"outputs_fs": list(value.outputs), "gains": list(value.gains)}
        record[name] = value
    return record


def from_record(record):
    """Parameters from a record that to_record wrote; a missing or unknown name fails."""
    names = set(Parameters.__dataclass_fields__) - {"source"}
    if set(record) != names:
        raise ModelError(f"a record needs exactly the names {sorted(names)}")
    values = dict(record)
    for name in ("gain1", "gain2"):
        if values[name] is not None:
            curve = values[name]
            if not isinstance(curve, dict) or set(curve) != {"outputs_fs", "gains"}:
                raise ModelError(f"{name} must hold outputs_fs and gains")
            values[name] = Gain(tuple(curve["outputs_fs"]), tuple(curve["gains"]))
    return Parameters(**values)
