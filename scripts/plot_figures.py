#!/usr/bin/env python3
# ==============================================================================
# plot_figures.py                      Datasheet plots from sign-off runs
# ==============================================================================

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.dont_write_bytecode = True

from model import loop, spectrum  # noqa: E402

SEED         = 20261225
LEVEL_DBFS   = -6
FCLK_HZ      = 2.56e6
BAND_HZ      = 10e3
TT_TEMP_C    = 27
CODES        = 64
POINTS       = 20          # sweep points a code
SIZE_IN      = (6.0, 3.5)
DPI          = 100

SUMMARY      = "model_parameters.json"
LOOP_GAIN    = "loop_gain_state{}.wrdata"
TRIM_SWEEP   = "trim_sweep.wrdata"
STATES       = {2: "phase 2 (integrating)", 1: "phase 1"}

FIGURES = {
    "spectrum": "rovsig_model_spectrum.png",
    "level":    "rovsig_sndr_level.png",
    "loop":     "rovsig_ota1_loop.png",
    "trim":     "rovsig_trim.png",
}


class FigureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def _file(path):
    path = Path(path)
    if not path.parent.is_dir():
        raise FigureError(f"the run folder {path.parent} does not exist")
    if not path.is_file():
        raise FigureError(f"{path} does not exist")
    return path


def read_table(path, names):
    """The columns of a wrdata file whose header names them exactly, as a 2-D array."""
    path = _file(path)
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != list(names):
        raise FigureError(f"{path} does not start with the columns {' '.join(names)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise FigureError(f"{path} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 2:
        raise FigureError(f"{path} is not a table of {len(names)} columns with two or more rows")
    if not np.isfinite(table).all():
        raise FigureError(f"{path} holds a value that is not finite")
    return table


def read_summary(folder):
    """Corner, model parameters and the SNDR sweep (level dBFS, dB) of one model run."""
    path = _file(Path(folder) / SUMMARY)
    try:
        summary = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FigureError(f"{path} is not JSON: {error}") from None
    if not isinstance(summary, dict) or not isinstance(summary.get("parameters"), dict):
        raise FigureError(f"{path} holds no parameters record")
    try:
        parameters = loop.from_record(summary["parameters"])
    except (loop.ModelError, TypeError) as error:
        raise FigureError(f"{path}: {error}") from None

    sweep = summary.get("sndr_db")
    if not isinstance(sweep, dict) or len(sweep) < 2:
        raise FigureError(f"{path} holds no SNDR sweep")
    try:
        levels = sorted((float(level), float(value)) for level, value in sweep.items())
    except (TypeError, ValueError):
        raise FigureError(f"{path} holds an SNDR sweep that is not numbers") from None
    if not all(math.isfinite(level) and math.isfinite(value) for level, value in levels):
        raise FigureError(f"{path} holds an SNDR that is not finite")
    corner = summary.get("corner", Path(folder).name)
    return corner, parameters, np.array(levels)


def read_loop_gain(folder, state):
    """Frequency (Hz), |T| and phase of T (degrees) of one switch state."""
    path = Path(folder) / LOOP_GAIN.format(state)
    table = read_table(path, ("frequency", "tmag", "tph"))
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise FigureError(f"the frequencies of {path} do not rise from above zero")
    if np.any(table[:, 1] <= 0):
        raise FigureError(f"{path} holds a loop gain of zero or less")
    return table[:, 0], table[:, 1], table[:, 2]


def unity_crossing(frequency, magnitude, phase):
    """Frequency (Hz) and phase margin (degrees) where |T| first falls through 1."""
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not falls.size:
        raise FigureError("the loop gain never falls through 1")
    k = falls[0]
    share = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    crossing = math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))
    return crossing, 180 + phase[k] + share * (phase[k + 1] - phase[k])


def read_trim(folder):
    """Input-referred offset (mV) at every code, from the nulled sweep."""
    path = Path(folder) / TRIM_SWEEP
    table = read_table(path, ("v-sweep", "vos"))
    if table.shape[0] != (CODES - 1) * POINTS + 1:
        raise FigureError(f"{path} holds {table.shape[0]} points, not the {CODES}-code sweep")
    rows = table[::POINTS]
    if np.max(np.abs(rows[:, 0] - np.arange(CODES))) > 0.01:
        raise FigureError(f"the rows of {path} do not fall on the codes")

    # The sweep nulls the summing nodes, so the input sees the opposite sign.
    return -rows[:, 1]


def corner_folders(spec, bench, required="tt"):
    """Every corner's run folder of a bench, tt first; the required corner must be there."""
    bench_folder = Path(spec) / bench
    if not bench_folder.is_dir():
        raise FigureError(f"{bench_folder} does not exist")
    # Mismatch samples (tt_sample_N) are runs of one corner, not corners.
    folders = sorted((path for path in bench_folder.iterdir() if path.is_dir() and "_sample_" not in path.name),
                     key=lambda path: (path.name != required, path.name))
    if not folders or folders[0].name != required:
        raise FigureError(f"{bench_folder} holds no {required} run")
    return folders


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def model_spectrum(parameters, level_dbfs=LEVEL_DBFS, seed=SEED):
    """Frequency (Hz), power (dBFS) and SNDR (dB) of the model's bitstream for a sine."""
    bits = loop.run(spectrum.sine(10 ** (level_dbfs / 20)), parameters, seed=seed)
    levels = 2.0 * bits - 1
    power = spectrum.power_spectrum(levels)

    # A full-scale coherent sine puts (sum(w)/2)^2 into its bin, which is 0 dBFS.
    full_scale = (spectrum.window(levels.size).sum() / 2) ** 2
    frequency = np.arange(power.size) * FCLK_HZ / levels.size
    return frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), spectrum.sndr_db(levels)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                            "legend.fontsize": 7, "legend.framealpha": 0.9})
    return pyplot


def _finish(pyplot, figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def draw_spectrum(path, frequency, power, sndr, corner):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE_IN)
    axes.semilogx(frequency, power, linewidth=0.5, color="C0",
                  label=f"model, {LEVEL_DBFS} dBFS sine, SNDR {sndr:.1f} dB")
    axes.axvline(BAND_HZ, color="C3", linestyle="--", linewidth=0.8, label="band edge, 10 kHz")
    axes.set_xlim(10, FCLK_HZ / 2)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS per bin)")
    axes.set_title(f"Model output spectrum, {corner}, {frequency.size * 2} points, Blackman-Harris")
    axes.legend(loc="lower right")
    _finish(pyplot, figure, path, f"Source: model bench (loop model), corner {corner}")


def draw_sndr_level(path, sweeps):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE_IN)
    for corner, levels in sweeps:
        axes.plot(levels[:, 0], levels[:, 1], marker="o", markersize=3, linewidth=1, label=corner)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("SNDR against input level, model, 10 kHz band")
    axes.legend(loc="upper left")
    _finish(pyplot, figure, path, f"Source: model bench, corners {', '.join(corner for corner, _ in sweeps)}")


def draw_loop(path, curves):
    pyplot = _pyplot()
    figure, (magnitude_axes, phase_axes) = pyplot.subplots(2, 1, figsize=SIZE_IN, sharex=True)
    for index, (state, (frequency, magnitude, phase)) in enumerate(curves.items()):
        crossing, margin = unity_crossing(frequency, magnitude, phase)
        colour, style = f"C{index}", ("-", "--")[index % 2]
        label = f"{STATES[state]}: unity gain at {crossing / 1e6:.1f} MHz, margin {margin:.1f} deg"
        magnitude_axes.semilogx(frequency, 20 * np.log10(magnitude), color=colour, linestyle=style,
                                linewidth=1, label=label)
        phase_axes.semilogx(frequency, phase, color=colour, linestyle=style, linewidth=1)
        for axes in (magnitude_axes, phase_axes):
            axes.axvline(crossing, color=colour, linestyle=":", linewidth=0.8)
    magnitude_axes.axhline(0, color="0.3", linewidth=0.6)
    magnitude_axes.set_ylabel("|T| (dB)")
    magnitude_axes.set_title("First OTA loop gain in its integrator, tt")
    magnitude_axes.legend(loc="lower left")
    phase_axes.set_ylabel("Phase of T (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    _finish(pyplot, figure, path, "Source: ota1 bench, corner tt")


def draw_trim(path, sweeps):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE_IN)
    codes = np.arange(CODES)
    for corner, offset in sweeps:
        step = abs(offset[-1] - offset[0]) / (CODES - 1)
        axes.plot(codes, offset, marker=".", markersize=3, linewidth=1, label=f"{corner}, {step:.3f} mV a code")
    axes.axhline(0, color="0.3", linewidth=0.6)
    tt_step = abs(sweeps[0][1][-1] - sweeps[0][1][0]) / (CODES - 1)
    axes.set_xlim(0, CODES - 1)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Input-referred offset (mV)")
    axes.set_title(f"Offset against trim code, step {tt_step:.3f} mV at {TT_TEMP_C} \N{DEGREE SIGN}C (tt)")
    axes.legend(loc="best")
    _finish(pyplot, figure, path, f"Source: trim bench, corners {', '.join(corner for corner, _ in sweeps)}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def plot(spec, out):
    spec, out = Path(spec), Path(out)
    if not spec.is_dir():
        raise FigureError(f"{spec} does not exist")

    # every input is read before anything is drawn
    summaries = [read_summary(folder) for folder in corner_folders(spec, "model")]
    ota_folder = spec / "ota1" / "tt"
    curves = {state: read_loop_gain(ota_folder, state) for state in STATES}
    for frequency, magnitude, phase in curves.values():
        unity_crossing(frequency, magnitude, phase)
    trims = [(folder.name, read_trim(folder)) for folder in corner_folders(spec, "trim")]

    corner, parameters, _ = summaries[0]
    try:
        frequency, power, sndr = model_spectrum(parameters)
    except (loop.ModelError, spectrum.SpectrumError) as error:
        raise FigureError(f"the model at {corner} does not run: {error}") from None

    out.mkdir(parents=True, exist_ok=True)
    draw_spectrum(out / FIGURES["spectrum"], frequency, power, sndr, corner)
    draw_sndr_level(out / FIGURES["level"], [(name, levels) for name, _, levels in summaries])
    draw_loop(out / FIGURES["loop"], curves)
    draw_trim(out / FIGURES["trim"], trims)
    return [out / name for name in FIGURES.values()]


def main(argv):
    if len(argv) != 3:
        print("usage: plot_figures.py SPEC_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("plot_figures: matplotlib is not installed (pip install -r doc/requirements.txt)", file=sys.stderr)
        return 1
    try:
        written = plot(argv[1], argv[2])
    except FigureError as error:
        print(f"plot_figures: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path} {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
