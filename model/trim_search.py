# ==============================================================================
# trim_search.py                       Production offset trim on the model
# ==============================================================================
# The tester shorts the input, converts, reads the decimated offset and moves
# the code by that offset over the nominal step. It then converts at the
# codes on either side and keeps the one with the smallest decimated offset.
# It knows the design's nominal step and direction, never the part's table.

import math
from dataclasses import dataclass

import numpy as np

from model import loop
from scripts import sinc3

CODES          = 64
MID_CODE       = 32
NOMINAL_STEP_V = 0.63e-3   # input-referred step at 27 C, V
DIRECTION      = 1         # sign of the offset change for a code one higher
BITS           = 2 ** 14   # bits of one conversion
SETTLE_WORDS   = 4         # words left out after each code change
MOVES          = 2         # code moves from the first conversion at most
MAX_CONVERSIONS = 1 + MOVES + 2 * (MOVES + 1)


class TrimError(ValueError):
    pass


@dataclass
class Result:
    code:        int
    conversions: int
    readings:    dict


def check_table(offsets_v):
    """Input-referred offset (V) of each of the 64 codes, as the part's DC sweep gives it."""
    table = np.asarray(offsets_v, dtype=float)
    if table.shape != (CODES,) or not np.isfinite(table).all():
        raise TrimError(f"the trim table needs {CODES} finite offsets")
    return table


def decimated_offset(offset_v, vref, noise_rms, seed):
    """Mean of the sinc3 words (FS) of one conversion with the input shorted."""
    parameters = loop.with_values(loop.IDEAL, offset1=loop.IDEAL.input_gain1 * offset_v / vref,
                                  noise_rms=noise_rms)
    bits = loop.run(0.0, parameters, count=BITS, seed=seed).tolist()
    words = [word for last, word in sinc3.words(bits).items() if last > SETTLE_WORDS * sinc3.DECIMATION]
    return float(np.mean(words)) / sinc3.FULL_SCALE


def search(offsets_v, vref, noise_rms, seed=1):
    """The code that the tester picks, and what it read, in a bounded number of conversions."""
    table = check_table(offsets_v)
    if not (math.isfinite(vref) and vref > 0):
        raise TrimError("vref must be positive")
    readings = {}

    def convert(code):
        if code not in readings:
            if len(readings) >= MAX_CONVERSIONS:
                raise TrimError(f"the search needs more than {MAX_CONVERSIONS} conversions")
            readings[code] = decimated_offset(table[code], vref, noise_rms, seed + len(readings))
        return readings[code]

    code = MID_CODE
    for _ in range(MOVES):
        step = round(-convert(code) * vref / (DIRECTION * NOMINAL_STEP_V))
        if step == 0:
            break
        code = min(CODES - 1, max(0, code + step))

    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour < CODES:
            convert(neighbour)
    convert(code)
    near = [candidate for candidate in readings if abs(candidate - code) <= 1]
    best = min(near, key=lambda candidate: (abs(readings[candidate]), candidate))
    return Result(code=best, conversions=len(readings), readings=readings)
