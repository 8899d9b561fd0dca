#!/usr/bin/env python3
# ==============================================================================
# model.py                             Loop model SNDR from block simulations
# ==============================================================================

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

# No bytecode is written, to keep the repository clean when the bench runs from it.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.dont_write_bytecode = True

import model_blocks  # noqa: E402
import noise as noise_bench  # noqa: E402
from model import fit, loop, spectrum  # noqa: E402
from scripts import netlist_groups, noise_groups  # noqa: E402

LEVEL_DBFS = -6
SWEEP_DBFS = (-80, -60, -40, -20, -12, -9, -6, -4.5, -3, -2, -1)
SEED       = 20261225
SUMMARY    = "model_parameters.json"


class ModelBenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
def settings(environ):
    values = {}
    for key in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "VREF", "FCLK"):
        text = environ.get(f"SIGNOFF_{key}", "").strip()
        if not text:
            raise ModelBenchError(f"SIGNOFF_{key} is not set")
        values[key] = text
    numbers = {}
    for key in ("VDD", "VREF", "FCLK"):
        try:
            numbers[key] = float(values[key])
        except ValueError:
            raise ModelBenchError(f"SIGNOFF_{key} is not a number: {values[key]!r}") from None
        if not math.isfinite(numbers[key]) or numbers[key] <= 0:
            raise ModelBenchError(f"SIGNOFF_{key} must be positive and finite")
    if numbers["FCLK"] <= 2 * noise_bench.BAND_HZ:
        raise ModelBenchError("SIGNOFF_FCLK must lie above twice the band")
    for key in ("HEADER", "NETLIST"):
        if not Path(values[key]).is_file():
            raise ModelBenchError(f"SIGNOFF_{key} file {values[key]} does not exist")
    return model_blocks.Settings(header=Path(values["HEADER"]).resolve(), netlist=Path(values["NETLIST"]).resolve(),
                                 folder=Path(values["DIR"]).resolve(), corner=values["CORNER"],
                                 vdd=numbers["VDD"], vref=numbers["VREF"], fclk=numbers["FCLK"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def sndr_at(parameters, level_dbfs, seed=SEED):
    bits = loop.run(spectrum.sine(10 ** (level_dbfs / 20)), parameters, seed=seed)
    return spectrum.sndr_db(2.0 * bits - 1)


def run(setup):
    text = model_blocks.simulate(setup, with_noise=True)
    noise_setup = noise_bench.Settings(header=setup.header, netlist=setup.netlist, folder=setup.folder,
                                       corner=setup.corner, fclk=setup.fclk)
    noise_figures = dict(noise_bench.evaluate(noise_setup, text, noise_bench.grouping(noise_setup)))
    vn_uvrms = noise_figures["vn_uvrms"]
    parameters = model_blocks.parameters(setup, text, noise_rms=fit.noise_rms(vn_uvrms, setup.vref, setup.osr),
                                         comparator_offset=model_blocks.quantizer_offset(setup))

    sweep = {level: sndr_at(parameters, level) for level in SWEEP_DBFS}
    gain1 = parameters.gain1
    summary = {"corner": setup.corner, "parameters": loop.to_record(parameters), "noise_uvrms": vn_uvrms,
               "sndr_db": {str(level): value for level, value in sweep.items()}}
    (setup.folder / SUMMARY).write_text(json.dumps(summary, indent=1) + "\n")

    figures = [
        ("sndr_db", sweep[LEVEL_DBFS]),
        ("sndr_ideal_db", sndr_at(loop.IDEAL, LEVEL_DBFS)),
        ("vn_uvrms", vn_uvrms),
        ("input_gain1", parameters.input_gain1),
        ("dac_gain1", parameters.dac_gain1),
        ("offset1_fs", parameters.offset1),
        ("feedback1", parameters.feedback1),
        ("state_gain2", parameters.state_gain2),
        ("dac_gain2", parameters.dac_gain2),
        ("offset2_fs", parameters.offset2),
        ("feedback2", parameters.feedback2),
        ("gain1_rest_db", 20 * math.log10(gain1.at(0.0))),
        ("gain1_min_db", 20 * math.log10(min(gain1.gains))),
        ("gain2_rest_db", 20 * math.log10(parameters.gain2.at(0.0))),
        ("comparator_offset_fs", parameters.comparator_offset),
        ("settling1", parameters.settling1),
        ("settling2", parameters.settling2),
    ]
    figures += [(f"sndr_{abs(level):g}dbfs_db".replace(".", "p"), value) for level, value in sweep.items()]
    return figures


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        figures = run(settings(environ))
    except (ModelBenchError, model_blocks.BlockError, noise_bench.NoiseBenchError, noise_groups.NoiseError,
            netlist_groups.NetlistError, fit.FitError, loop.ModelError, spectrum.SpectrumError, ValueError,
            OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("Model figures; its noise is the estimate from .noise plus kT/C, as white input noise.")
    for name, value in figures:
        print(f"{name} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
