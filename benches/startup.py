# ==============================================================================
# startup.py                           Start-up windows and settling time
# ==============================================================================
"""Judges the start-up records that benches/startup.sp writes.

    python3 benches/startup.py                  figures of both ramps (signoff's post)
    python3 benches/startup.py check NAME       verdict for the deck's next check

Each node is sampled 20 ns before every rising CLK edge and compared with
the operating point of the reference bias in the same deck, which is
powered from the start and solved apart from the macro.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Windows and limits
# ------------------------------------------------------------------------------
# The windows and their reasons are listed in benches/startup.sp. The
# reference core current is 3.0 to 6.2 uA over the four corners, and the
# zero-current state of the beta multiplier carries nA.
CORE_RANGE_UA = (2.5, 7.5)

# name: (record column, reference column, window, unit of the window)
WINDOWS = {
    "core": ("core", "core",     2.0,   "%"),
    "vbp":  ("vbp",  "ref_vbp",  2e-3,  "V"),
    "vbn":  ("vbn",  "ref_vbn",  2e-3,  "V"),
    "vbpc": ("vbpc", "ref_vbpc", 5e-3,  "V"),
    "vbnc": ("vbnc", "ref_vbnc", 5e-3,  "V"),
    "vcmi": ("vcmi", "ref_vcmi", 10e-3, "V"),
    "vocm": ("vocm", "ref_vocm", 10e-3, "V"),
    "cm1":  ("cm1",  "ref_vocm", 20e-3, "V"),
    "cm2":  ("cm2",  "ref_vocm", 20e-3, "V"),
}

LIMIT_US     = 10.0
HOLD_US      = 1.5
SAMPLE_LEAD  = 20e-9
UNSETTLED_US = 1000.0
FLAT_SHARE   = 0.25
RAMPS        = ("fast", "slow")

COLUMNS = {
    "time": "time", "vdd": "v(vdd)", "clk": "v(clk)", "ramp_end": "v(ramp_end)",
    "cal_v": "v(cal)", "cal_i": "i(vcal)", "cs": "v(xdut.xbias.cs)",
    "vbp": "v(xdut.vbp)", "vbn": "v(xdut.vbn)", "vbpc": "v(xdut.vbpc)", "vbnc": "v(xdut.vbnc)",
    "vcmi": "v(xdut.vcmi)", "vocm": "v(xdut.vocm)",
    "v1p": "v(xdut.v1p)", "v1n": "v(xdut.v1n)", "v2p": "v(xdut.v2p)", "v2n": "v(xdut.v2n)",
    "ref_cs": "v(xref.cs)", "ref_vbp": "v(ref_vbp)", "ref_vbn": "v(ref_vbn)", "ref_vbpc": "v(ref_vbpc)",
    "ref_vbnc": "v(ref_vbnc)", "ref_vcmi": "v(ref_vcmi)", "ref_vocm": "v(ref_vocm)",
}


class StartupError(RuntimeError):
    pass


@dataclass
class Judged:
    times:     np.ndarray
    ramp_end:  float
    outside:   dict
    deviation: dict
    core_ua:   float


@dataclass
class Settling:
    settle_us: float
    last_node: str
    shown:     bool
    stop:      bool


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read(path):
    """The columns of a wrdata record with vector names, by the short names of COLUMNS."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise StartupError(f"{path} holds no waveform")
    names = lines[0].split()
    missing = [name for name in COLUMNS.values() if name not in names]
    if missing:
        raise StartupError(f"{path} lacks {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise StartupError(f"{path} holds a line that is not numbers: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise StartupError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise StartupError(f"{path} holds a value that is not finite")
    record = {short: table[:, names.index(name)] for short, name in COLUMNS.items()}
    if np.any(np.diff(record["time"]) <= 0):
        raise StartupError(f"{path} has time stamps out of order")
    return record


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------
def resistance(record):
    """The core resistor's value, from the calibration rppd of its size."""
    value = record["cal_v"][0] / abs(record["cal_i"][0])
    if not math.isfinite(value) or value <= 0:
        raise StartupError("the calibration resistor gives no resistance")
    return value


def reference_core_ua(record):
    """Core current of the reference bias at its operating point, checked against its design range."""
    current = 1e6 * record["ref_cs"][0] / resistance(record)
    low, high = CORE_RANGE_UA
    if not low <= current <= high:
        raise StartupError(f"the reference bias carries {current:.4g} uA, outside {low} to {high} uA, "
                           "so its operating point is not the powered one")
    return current


def sample_times(record):
    """20 ns before each rising CLK edge, taken where CLK crosses half the supply pin."""
    clk, half = record["clk"], record["vdd"] / 2
    above = clk >= half
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size == 0:
        raise StartupError("CLK never rises")
    time = record["time"]
    low, high = clk[rising] - half[rising], clk[rising + 1] - half[rising + 1]
    crossing = time[rising] + (time[rising + 1] - time[rising]) * low / (low - high)
    times = crossing - SAMPLE_LEAD
    return times[times > time[0]]


def judge(record):
    ramp_end = record["ramp_end"][0]
    core_ua = reference_core_ua(record)
    times = sample_times(record)

    def at(column):
        return np.interp(times, record["time"], record[column])

    values = {"core": 1e6 * at("cs") / resistance(record),
              "cm1": (at("v1p") + at("v1n")) / 2, "cm2": (at("v2p") + at("v2n")) / 2}
    outside, deviation = {}, {}
    for name, (column, reference, window, unit) in WINDOWS.items():
        value = values[name] if name in values else at(column)
        if unit == "%":
            deviation[name] = 100 * (value - core_ua) / core_ua
        else:
            deviation[name] = value - record[reference][0]
        outside[name] = np.abs(deviation[name]) > window
    return Judged(times, ramp_end, outside, deviation, core_ua)


def settling(judged, end):
    """Settling of one record that ends at time end.

    settle_us is the last sample after the ramp with a node outside its
    window, counted from the end of the ramp. It stands only once every
    window has held for HOLD_US before the record ends and no node moved by
    more than FLAT_SHARE of its window over the second half of that time,
    which admits a node still closing in but not one drifting; otherwise it is
    UNSETTLED_US. stop tells the deck that the verdict is reached: settled,
    past the limit and the hold, or stuck (see _hopeless).
    """
    times, ramp_end = judged.times, judged.ramp_end
    kept = times <= end
    bad = np.zeros(times.size, dtype=bool)
    for outside in judged.outside.values():
        bad |= outside
    late = np.flatnonzero(bad & kept & (times > ramp_end))
    last = times[late[-1]] if late.size else ramp_end
    settle_us = 1e6 * (last - ramp_end)
    last_node = next((name for name, outside in judged.outside.items() if late.size and outside[late[-1]]), "none")

    # The hold starts at the last sample that lies a whole HOLD_US before the end.
    before = times[kept & (times <= end - 1e-6 * HOLD_US)]
    hold = kept & (times >= before[-1]) if before.size else np.zeros(times.size, dtype=bool)
    steady = hold.any() and all(_late_motion(judged, name, hold) <= FLAT_SHARE * WINDOWS[name][2] for name in WINDOWS)
    shown = bool(before.size and before[-1] > last and steady)
    horizon = ramp_end + 1e-6 * (LIMIT_US + HOLD_US)
    stop = shown or end >= horizon or (before.size and before[-1] >= ramp_end and _hopeless(judged, hold))
    return Settling(settle_us if shown else UNSETTLED_US, last_node, shown, bool(stop))


def _late_motion(judged, name, hold):
    """How far a node moved over the second half of the hold."""
    times = judged.times[hold]
    values = judged.deviation[name][hold][times >= (times[0] + times[-1]) / 2]
    return float(values.max() - values.min())


def _hopeless(judged, hold):
    """A node outside its window, flat over the hold and not closing in.

    Such a start-up waits on leakage or noise, which a linear guess of its
    rate cannot bound, because a beta multiplier that does leave its zero
    state accelerates. So the run is judged failed.
    """
    for name, (_, _, window, _) in WINDOWS.items():
        values = judged.deviation[name][hold]
        outside = abs(values[-1]) > window
        flat = values.max() - values.min() <= FLAT_SHARE * window
        if outside and flat and abs(values[-1]) >= abs(values[0]):
            return True
    return False


# ------------------------------------------------------------------------------
# Deck and post
# ------------------------------------------------------------------------------
def verdict(folder, name):
    """Writes NAME.verdict, an ngspice raw file whose one vector 'finished' is 1 or 0."""
    record = read(Path(folder) / f"{name}.wrdata")
    judged = judge(record)
    result = settling(judged, record["time"][-1])
    text = ("Title: startup verdict\nDate: -\nPlotname: verdict\nFlags: real\nNo. Variables: 1\nNo. Points: 1\n"
            f"Variables:\n\t0\tfinished\tvoltage\nValues:\n 0\t{int(result.stop)}\n")
    (Path(folder) / f"{name}.verdict").write_text(text)
    return result


def figures(folder):
    lines = []
    for name in RAMPS:
        record = read(Path(folder) / f"{name}.wrdata")
        judged = judge(record)
        result = settling(judged, record["time"][-1])
        if name == RAMPS[0]:
            lines.append(f"reference_core_ua = {judged.core_ua:.4f}")
        lines.append(f"settle_{name}_us = {result.settle_us:.4f}")
        lines.append(f"settle_us = {result.settle_us:.4f}")
        span = 1e6 * (record["time"][-1] - judged.ramp_end)
        if result.shown:
            lines.append(f"{name} ramp: last outside its window {result.last_node}, run ended {span:.2f} us after the ramp")
        else:
            lines.append(f"{name} ramp: not shown settled when the run ended {span:.2f} us after the ramp")
    return lines


def main(argv):
    if argv[1:2] == ["check"] and len(argv) == 3:
        try:
            verdict(Path.cwd(), argv[2])
        except StartupError as error:
            print(f"Error: startup.py: {error}")
            return 1
        return 0
    if len(argv) != 1:
        print("usage: startup.py [check NAME]", file=sys.stderr)
        return 2
    try:
        print("\n".join(figures(os.environ.get("SIGNOFF_DIR", "."))))
    except StartupError as error:
        print(f"startup.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
