# ==============================================================================
# fit.py                               Model parameters from block simulations
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from model import loop


class FitError(ValueError):
    pass


@dataclass
class Run:
    """One clocked run of the integrators at a DC input, all in FS.

    v1 and v2 hold the states before the first integration and after each,
    y the level that each integration used, and v1_early and v2_early the
    states 180 ns into each integrating phase. A run that starts at the
    release of reset leaves its first integration out of the fit, because
    the reset switches' release charge moves that one alone.
    """
    x:           float
    v1:          np.ndarray
    v2:          np.ndarray
    y:           np.ndarray
    v1_early:    np.ndarray
    v2_early:    np.ndarray
    after_reset: bool = False

    def __post_init__(self):
        self.v1, self.v2, self.y = (np.asarray(values, float) for values in (self.v1, self.v2, self.y))
        self.v1_early, self.v2_early = np.asarray(self.v1_early, float), np.asarray(self.v2_early, float)
        count = self.y.size
        if count < 2 or self.v1.size != count + 1 or self.v2.size != count + 1:
            raise FitError("a run needs n levels and n + 1 states of each integrator")
        if self.v1_early.size != count or self.v2_early.size != count:
            raise FitError("a run needs one early state of each integrator for each integration")
        values = np.concatenate([[self.x], self.v1, self.v2, self.y, self.v1_early, self.v2_early])
        if not np.isfinite(values).all():
            raise FitError("a run holds a value that is not finite")
        if not np.isin(self.y, (-1.0, 1.0)).all():
            raise FitError("the levels of a run must be +1 or -1")


# ------------------------------------------------------------------------------
# OTA gain and summing-node capacitance
# ------------------------------------------------------------------------------
def gain_curve(points, vref):
    """Gain against output (FS) from (output V, gain) points taken in any order."""
    if vref <= 0:
        raise FitError("vref must be positive")
    ordered = sorted((output / vref, gain) for output, gain, *_ in points)
    outputs = [output for output, _ in ordered]
    if any(b - a < 1e-4 for a, b in zip(outputs, outputs[1:])):
        raise FitError("two gain points sit at the same output")
    return loop.Gain(tuple(outputs), tuple(gain for _, gain in ordered))


def load(summing_capacitance, integrating):
    """Capacitance on the summing node in phase 2, over Ci."""
    if integrating <= 0 or summing_capacitance <= 0:
        raise FitError("capacitances must be positive")
    return summing_capacitance / integrating


def feedback(load_ratio, dumped):
    """f1 = 1 + Cp/Ci, from the summing node's load over Ci and the dumping capacitors over Ci.

    In phase 2 the summing node carries the OTA input, wiring and every
    capacitor that dumps its charge, so Cp is that less the dumping ones.
    """
    parasitic = load_ratio - dumped
    if parasitic < 0:
        raise FitError(f"the summing node carries {load_ratio:.4g} Ci, under the {dumped:.4g} Ci "
                       f"that dumps into it")
    return 1 + parasitic


# ------------------------------------------------------------------------------
# Settling and charge gains
# ------------------------------------------------------------------------------
def settling(runs, stage, share=0.2):
    """Worst fraction of a step still to come 180 ns into the phase, over the larger steps."""
    starts, ends, early = [], [], []
    for run in runs:
        states = run.v1 if stage == 1 else run.v2
        starts.append(states[:-1])
        ends.append(states[1:])
        early.append(run.v1_early if stage == 1 else run.v2_early)
    starts, ends, early = np.concatenate(starts), np.concatenate(ends), np.concatenate(early)
    steps = ends - starts
    large = np.abs(steps) >= share * np.abs(steps).max()
    if not large.any() or np.abs(steps).max() <= 0:
        raise FitError(f"stage {stage} never steps")
    fraction = float(np.max(np.abs(ends[large] - early[large]) / np.abs(steps[large])))
    if fraction >= 0.5:
        raise FitError(f"stage {stage} has {100 * fraction:.1f} % of its step still to come at 180 ns")
    return fraction


def _delta(before, after, gain, f1, f2, eps):
    """The charge term that moved a state from before to after, by the model's own equation."""
    settled = (after - eps * before) / (1 - eps)
    if gain is None:
        return settled - before
    return settled * (1 + f2 / gain.at(settled)) - before * (1 + f1 / gain.at(before))


def release(runs, stage, parameters):
    """What the first integration after reset adds beyond the fitted charge, in FS."""
    extra = []
    for run in runs:
        if not run.after_reset:
            continue
        p = parameters
        if stage == 1:
            charge = p.input_gain1 * run.x - p.dac_gain1 * run.y[0] + p.offset1
            delta = _delta(run.v1[0], run.v1[1], p.gain1, p.feedback1, p.feedback1 + p.input_gain1, p.settling1)
        else:
            charge = p.state_gain2 * run.v1[0] - p.dac_gain2 * run.y[0] + p.offset2
            delta = _delta(run.v2[0], run.v2[1], p.gain2, p.feedback2, p.feedback2 + p.state_gain2 + p.dac_gain2,
                           p.settling2)
        extra.append(delta - charge)
    return float(np.mean(extra)) if extra else 0.0


def _solve(rows, targets, names):
    rows, targets = np.asarray(rows), np.asarray(targets)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise FitError(f"the runs cannot separate {', '.join(names)}")
    solution, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    residual = targets - rows @ solution
    return solution, float(np.max(np.abs(residual)))


def stage1(runs, gain, f1, nominal, eps):
    """Input gain, DAC gain and offset of the first integrator."""
    f2 = f1 + nominal
    rows, targets = [], []
    for run in runs:
        for k in range(int(run.after_reset), run.y.size):
            rows.append([run.x, -run.y[k], 1.0])
            targets.append(_delta(run.v1[k], run.v1[k + 1], gain, f1, f2, eps))
    return _solve(rows, targets, ("input gain", "DAC gain", "offset"))


def stage2(runs, gain, f1, nominal, eps):
    """State gain, DAC gain and offset of the second integrator."""
    f2 = f1 + nominal
    rows, targets = [], []
    for run in runs:
        for k in range(int(run.after_reset), run.y.size):
            rows.append([run.v1[k], -run.y[k], 1.0])
            targets.append(_delta(run.v2[k], run.v2[k + 1], gain, f1, f2, eps))
    return _solve(rows, targets, ("state gain", "DAC gain", "offset"))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
NOMINAL1 = 0.25          # Cs1/Ci1
NOMINAL2 = 0.5 + 0.25    # (Cs2 + Cd2)/Ci2
RESIDUAL = 1e-3          # FS, largest misfit of one integration


def parameters(runs, gain1, gain2, load1, load2, comparator_offset=0.0, noise_rms=0.0):
    """The model's parameters from the clocked runs, the gain curves and the summing-node loads over Ci."""
    if len(runs) < 2 or len({run.x for run in runs}) < 2:
        raise FitError("two runs at different inputs are needed")
    eps1, eps2 = settling(runs, 1), settling(runs, 2)
    # The dumping capacitance in f2 is the fitted gain itself, as the model takes it.
    dumped1, dumped2 = NOMINAL1, NOMINAL2
    # The first pass takes the design ratios, which a wrong capacitor can put
    # above the measured load, so only the later passes are held to it.
    for attempt in range(3):
        if attempt == 0:
            feedback1, feedback2 = 1 + max(load1 - dumped1, 0), 1 + max(load2 - dumped2, 0)
        else:
            feedback1, feedback2 = feedback(load1, dumped1), feedback(load2, dumped2)
        (input_gain1, dac_gain1, offset1), misfit1 = stage1(runs, gain1, feedback1, dumped1, eps1)
        (state_gain2, dac_gain2, offset2), misfit2 = stage2(runs, gain2, feedback2, dumped2, eps2)
        dumped1, dumped2 = input_gain1, state_gain2 + dac_gain2
    for name, misfit in (("first", misfit1), ("second", misfit2)):
        if misfit > RESIDUAL:
            raise FitError(f"the {name} integrator misses its fit by {misfit:.3g} FS in one integration")
    for name, value, nominal in (("input gain 1", input_gain1, 0.25), ("DAC gain 1", dac_gain1, 0.25),
                                 ("state gain 2", state_gain2, 0.5), ("DAC gain 2", dac_gain2, 0.25)):
        # Only a fit that has lost its polarity or scale is refused; a wrong capacitor is modelled.
        if not math.isfinite(value) or not nominal / 3 < value < 3 * nominal:
            raise FitError(f"{name} is {value:.5g}, not within a factor of 3 of its design value {nominal}")
    fitted = loop.Parameters(
        input_gain1=float(input_gain1), dac_gain1=float(dac_gain1), offset1=float(offset1),
        feedback1=feedback1, state_gain2=float(state_gain2), dac_gain2=float(dac_gain2),
        offset2=float(offset2), feedback2=feedback2, gain1=gain1, gain2=gain2, settling1=eps1,
        settling2=eps2, comparator_offset=comparator_offset, noise_rms=noise_rms,
        source={"misfit1": misfit1, "misfit2": misfit2})
    return loop.with_values(fitted, release1=release(runs, 1, fitted), release2=release(runs, 2, fitted))


def noise_rms(inband_uvrms, vref, osr):
    """White input noise a sample (FS rms) with the in-band noise of the estimate."""
    if inband_uvrms < 0 or vref <= 0 or osr <= 1:
        raise FitError("noise needs a non-negative level, a positive vref and an OSR above 1")
    return inband_uvrms * 1e-6 * math.sqrt(osr) / vref
