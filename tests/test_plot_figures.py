# ==============================================================================
# test_plot_figures.py                 Datasheet plot inputs and outputs
# ==============================================================================

import importlib.util
import json

import numpy as np
import pytest

from model import loop
from scripts import plot_figures

HAS_MATPLOTLIB = importlib.util.find_spec("matplotlib") is not None
needs_matplotlib = pytest.mark.skipif(not HAS_MATPLOTLIB,
                                      reason="matplotlib is not installed (doc/requirements.txt), as in CI")


def write_trim(folder, offset_mv=-0.3, step_mv=0.68):
    folder.mkdir(parents=True, exist_ok=True)
    sweep = np.arange(63 * 20 + 1) * 0.05
    vos = -(offset_mv + step_mv * (np.floor(sweep + 1e-9) - 32))
    lines = [" v-sweep           vos              "]
    lines += [f" {code: .10e}  {value: .10e} " for code, value in zip(sweep, vos)]
    (folder / "trim_sweep.wrdata").write_text("\n".join(lines) + "\n")


def write_loop_gain(folder, dc_gain=3000.0, pole_hz=5e3):
    """A one-pole loop gain, which crosses unity at dc_gain * pole_hz with a 90 degree margin."""
    folder.mkdir(parents=True, exist_ok=True)
    frequency = 10 * 10 ** (np.arange(181) / 20)
    loop_gain = dc_gain / (1 + 1j * frequency / pole_hz)
    for state in (1, 2):
        lines = [" frequency         tmag              tph              "]
        lines += [f" {f: .10e}  {abs(t): .10e}  {np.degrees(np.angle(t)): .10e} "
                  for f, t in zip(frequency, loop_gain)]
        (folder / f"loop_gain_state{state}.wrdata").write_text("\n".join(lines) + "\n")


def write_summary(folder, corner="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    summary = {"corner": corner, "parameters": loop.to_record(loop.IDEAL), "noise_uvrms": 11.3,
               "sndr_db": {"-80": 8.0, "-40": 48.0, "-6": 82.0, "-1": 71.0}}
    (folder / "model_parameters.json").write_text(json.dumps(summary))


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def test_trim_reads_the_input_referred_offset(tmp_path):
    write_trim(tmp_path / "tt")
    offset = plot_figures.read_trim(tmp_path / "tt")
    assert offset.shape == (64,)
    assert offset[32] == pytest.approx(-0.3)
    assert offset[63] - offset[0] == pytest.approx(63 * 0.68)


def test_missing_sweep_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(plot_figures.FigureError, match="trim_sweep.wrdata does not exist"):
        plot_figures.read_trim(tmp_path / "tt")


def test_garbled_sweep_fails(tmp_path):
    write_trim(tmp_path / "tt")
    path = tmp_path / "tt" / "trim_sweep.wrdata"
    path.write_text(path.read_text().replace("e+00", "x+00", 1))
    with pytest.raises(plot_figures.FigureError, match="not a number"):
        plot_figures.read_trim(tmp_path / "tt")


def test_unity_crossing_of_one_pole(tmp_path):
    write_loop_gain(tmp_path)
    crossing, margin = plot_figures.unity_crossing(*plot_figures.read_loop_gain(tmp_path, 2))
    assert crossing == pytest.approx(15e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)


def test_summary_without_parameters_fails(tmp_path):
    write_summary(tmp_path)
    path = tmp_path / "model_parameters.json"
    summary = json.loads(path.read_text())
    flat = {"corner": "tt", **summary["parameters"], "sndr_db": summary["sndr_db"]}
    path.write_text(json.dumps(flat))
    with pytest.raises(plot_figures.FigureError, match="no parameters record"):
        plot_figures.read_summary(tmp_path)
    path.write_text(json.dumps(summary)[:-20])
    with pytest.raises(plot_figures.FigureError, match="not JSON"):
        plot_figures.read_summary(tmp_path)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
@needs_matplotlib
def test_plots_are_written_small(tmp_path):
    spec = tmp_path / "spec"
    write_summary(spec / "model" / "tt")
    write_summary(spec / "model" / "ss_hot", corner="ss_hot")
    write_loop_gain(spec / "ota1" / "tt")
    write_trim(spec / "trim" / "tt")
    written = plot_figures.plot(spec, tmp_path / "figures")
    assert [path.name for path in written] == list(plot_figures.FIGURES.values())
    assert all(0 < path.stat().st_size < 80_000 for path in written)


@needs_matplotlib
def test_missing_run_stops_before_drawing(tmp_path, capsys):
    spec = tmp_path / "spec"
    write_summary(spec / "model" / "tt")
    write_loop_gain(spec / "ota1" / "tt")
    assert plot_figures.main(["plot_figures.py", str(spec), str(tmp_path / "figures")]) == 1
    assert capsys.readouterr().err.strip() == f"plot_figures: {spec / 'trim'} does not exist"
    assert not (tmp_path / "figures").exists()


def test_mismatch_samples_are_not_corners(tmp_path):
    for name in ("tt", "ss_cold", "tt_sample_1", "tt_sample_12"):
        (tmp_path / "trim" / name).mkdir(parents=True)
    folders = plot_figures.corner_folders(tmp_path, "trim")
    assert [folder.name for folder in folders] == ["tt", "ss_cold"]
