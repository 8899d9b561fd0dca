#!/usr/bin/env python3
# ==============================================================================
# trim_search.py                       Production trim search after the sweep
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

# No bytecode is written, to keep the repository clean when the bench runs from it.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.dont_write_bytecode = True

from model import loop, trim_search  # noqa: E402

SWEEP      = "trim_sweep.wrdata"
POINTS     = 20          # sweep points a code
VREF       = 0.6         # V, full scale
CS1_F      = 10 * 152e-15
OSR        = 128
BOLTZMANN  = 1.380649e-23
SEED       = 20261225


class SearchBenchError(RuntimeError):
    pass


def read_sweep(path):
    """Input-referred offset (V) at each code, from the deck's nulled DC sweep in mV."""
    path = Path(path)
    if not path.is_file():
        raise SearchBenchError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["v-sweep", "vos"]:
        raise SearchBenchError(f"{path.name} does not start with the columns v-sweep and vos")
    try:
        table = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SearchBenchError(f"{path.name} holds a value that is not a number") from None
    if table.shape != ((trim_search.CODES - 1) * POINTS + 1, 2) or not np.isfinite(table).all():
        raise SearchBenchError(f"{path.name} is not the {trim_search.CODES}-code sweep")
    rows = table[::POINTS]
    if np.max(np.abs(rows[:, 0] - np.arange(trim_search.CODES))) > 0.01:
        raise SearchBenchError(f"the rows of {path.name} do not fall on the codes")
    return rows[:, 1] * 1e-3


def noise_rms(temperature_c):
    """kT/C of Cs1 as white input noise a sample, in FS."""
    in_band = math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) / (CS1_F * OSR))
    return in_band * math.sqrt(OSR) / VREF


def figures(offsets_v, temperature_c, seed=SEED):
    # The sweep nulls v1 through the summing nodes, so the input sees minus that offset.
    result = trim_search.search(-offsets_v, VREF, noise_rms(temperature_c), seed)
    best = int(np.argmin(np.abs(offsets_v)))
    return [
        ("search_code", result.code),
        ("search_residual_mv", 1e3 * abs(offsets_v[result.code])),
        ("search_conversions", result.conversions),
        ("search_best_code", best),
    ]


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        folder = environ.get("SIGNOFF_DIR", "").strip()
        temperature = environ.get("SIGNOFF_TEMP", "").strip()
        if not folder or not temperature:
            raise SearchBenchError("SIGNOFF_DIR and SIGNOFF_TEMP must be set")
        try:
            temperature_c = float(temperature)
        except ValueError:
            raise SearchBenchError(f"SIGNOFF_TEMP is not a number: {temperature!r}") from None
        values = figures(read_sweep(Path(folder) / SWEEP), temperature_c)
    except (SearchBenchError, trim_search.TrimError, loop.ModelError, ValueError, OSError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
