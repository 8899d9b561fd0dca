# ==============================================================================
# bitstream.py                         Decodes BS and supply power from wrdata
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS   = {"time": "time", "clk": "v(clk)", "reset_n": "v(reset_n)", "bs": "v(bs)",
             "vdd": "v(vdd)", "current": "i(vsupply)"}
MID_LEVEL = 0.1
BITS      = 256


class BitstreamError(RuntimeError):
    pass


@dataclass
class Record:
    time:    np.ndarray
    clk:     np.ndarray
    reset_n: np.ndarray
    bs:      np.ndarray
    vdd:     np.ndarray
    current: np.ndarray


@dataclass
class Decoded:
    bits:     list
    strobe_s: float
    power_w:  float


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read(path, columns=COLUMNS):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BitstreamError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise BitstreamError(f"{path} is empty")

    names = [name.lower() for name in lines[0].split()]
    missing = [wanted for wanted in columns.values() if wanted not in names]
    if missing:
        raise BitstreamError(f"{path} has no column {', '.join(missing)} (header: {' '.join(names)[:200]})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BitstreamError(f"{path} line {number} is not numeric: {line.strip()[:80]}") from None
        if len(row) != len(names):
            raise BitstreamError(f"{path} line {number} has {len(row)} columns, the header {len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise BitstreamError(f"{path} holds fewer than two time points")

    table = np.array(rows)
    if not np.isfinite(table).all():
        raise BitstreamError(f"{path} holds a value that is not finite")
    time = table[:, names.index(columns["time"])]
    if np.any(np.diff(time) <= 0):
        raise BitstreamError(f"{path} has time points out of order")
    return Record(**{key: table[:, names.index(name)] for key, name in columns.items()})


# ------------------------------------------------------------------------------
# Edges and samples
# ------------------------------------------------------------------------------
def crossings(time, signal, threshold, rising):
    """Times at which signal crosses threshold in one direction, linearly interpolated."""
    above = signal > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _sample(record, signal, at):
    return np.interp(at, record.time, signal)


def first_strobe(record, vdd):
    """Time of the first CLK rising edge after the first CLK falling edge with RESET_N high."""
    half = vdd / 2
    if record.reset_n[0] >= (0.5 - MID_LEVEL) * vdd:
        raise BitstreamError("RESET_N is not low at the start of the record")
    falling = crossings(record.time, record.clk, half, rising=False)
    if falling.size == 0:
        raise BitstreamError(f"CLK never falls through {half:.3f} V")
    levels = _sample(record, record.reset_n, falling)
    unclear = np.abs(levels - half) <= MID_LEVEL * vdd
    if unclear.any():
        raise BitstreamError(f"RESET_N is mid-level ({levels[unclear][0]:.3f} V) at the CLK falling edge at {falling[unclear][0]:.4g} s")
    released = falling[levels > half]
    if released.size == 0:
        raise BitstreamError("RESET_N is high at no CLK falling edge")
    rising = crossings(record.time, record.clk, half, rising=True)
    after = rising[rising > released[0]]
    if after.size == 0:
        raise BitstreamError("CLK never rises after reset is released")
    return after[0]


def bits(record, vdd, count=BITS):
    """Bits 1 to count: BS at each CLK falling edge after the first strobe. Returns (bits, strobe)."""
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    strobe = first_strobe(record, vdd)
    falling = crossings(record.time, record.clk, vdd / 2, rising=False)
    falling = falling[falling > strobe]
    if falling.size < count:
        raise BitstreamError(f"the record gives {falling.size} bits after the first strobe, and {count} are needed")
    levels = _sample(record, record.bs, falling[:count])
    unclear = np.flatnonzero(np.abs(levels - vdd / 2) <= MID_LEVEL * vdd)
    if unclear.size:
        first = unclear[0]
        raise BitstreamError(f"BS is mid-level ({levels[first]:.3f} V) at bit {first + 1}, {falling[first]:.4g} s")
    return [int(level > vdd / 2) for level in levels], strobe


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def mean_power(record, start):
    """Mean of v(vdd) times the current delivered by the supply source, from start to the end.

    ngspice counts a source's current into its positive terminal, so a supply
    that delivers power reads negative. A mean that comes out negative or zero
    means a wrong column or sign and raises.
    """
    end = record.time[-1]
    if not record.time[0] <= start < end:
        raise BitstreamError(f"power window starts at {start:.4g} s, outside the record")
    power = -record.vdd * record.current
    time = np.concatenate(([start], record.time[record.time > start]))
    value = np.concatenate(([_sample(record, power, start)], power[record.time > start]))
    mean = float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)) / (end - start))
    if not mean > 0:
        raise BitstreamError(f"mean supply power {mean:.4g} W is not positive")
    return mean


def decode(path, vdd, count=BITS):
    record = read(path)
    found, strobe = bits(record, vdd, count)
    return Decoded(bits=found, strobe_s=float(strobe), power_w=mean_power(record, strobe))
