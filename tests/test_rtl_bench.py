# ==============================================================================
# test_rtl_bench.py                    Decimator vectors, summaries and fault
# ==============================================================================

import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from scripts import rtl_vectors

_spec = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches" / "rtl.py")
rtl = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rtl)

BENCH  = ROOT / "benches" / "rtl.py"
FAULT  = ROOT / "tests" / "faults" / "sinc3_narrow.patch"
FINISH = "/work/rtl/tb/rovsig_sinc3_tb.sv:140: $finish called at 389600000 (1ps)"


def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = int(value)
    return found


# ------------------------------------------------------------------------------
# Vectors
# ------------------------------------------------------------------------------
def test_vectors_are_current():
    assert rtl.VECTORS.read_text() == rtl_vectors.text(), "run make rtl-vectors"


def test_vectors_reach_both_extremes():
    words = [int(line.split()[1]) for line in rtl.VECTORS.read_text().splitlines()
             if len(line.split()) == 2 and not line.startswith(("#", "stream"))]
    assert len(words) >= 100
    assert max(words) == 2 ** 18 and min(words) == -2 ** 18


# ------------------------------------------------------------------------------
# Summaries
# ------------------------------------------------------------------------------
def test_parse_vector_summary():
    text = f"MISMATCH sine word 3 got 1 expected 2\nMISSING dc word 4 valid 0\nFAILURES 2\nCHECKED 607\n{FINISH}\n"
    assert rtl.parse(text, rtl.VECTOR_TB) == {"FAILURES": 2, "CHECKED": 607}


def test_parse_reset_summary():
    text = "XSTATE dut at 34 ns valid x word xxxxxxxxxxxxxxxxxxxx\nUNKNOWN 21\nSAMPLES 1042\n"
    assert rtl.parse(text, rtl.RESET_TB) == {"UNKNOWN": 21, "SAMPLES": 1042}


@pytest.mark.parametrize("text, message", [
    ("", "no FAILURES or CHECKED"),
    ("CHECKED 608\n", "no FAILURES"),
    ("FAILURES 0\n", "no CHECKED"),
    ("FAILURES 0\nCHECKED 608\nFAILURES 0\n", "twice"),
    ("FAILURES x\nCHECKED 608\n", "garbled"),
    ("FAILURES -1\nCHECKED 608\n", "garbled"),
    ("FAILURES 0 of 608\nCHECKED 608\n", "garbled"),
    ("FAILURES 0\nCHECKED 0\n", "checked nothing"),
    ("FAILURES 0\nCHECKED 608\nUNKNOWN 0\n", "unexpected line"),
    ("ERROR cannot open vectors.txt\n", "stopped"),
    ("FAILURES 0\nCHECKED 608\nERROR stream dc word 3 is not read\n", "stopped"),
])
def test_parse_rejects(text, message):
    with pytest.raises(rtl.RtlError, match=message):
        rtl.parse(text, rtl.VECTOR_TB)


def test_parse_rejects_empty_reset_run():
    with pytest.raises(rtl.RtlError, match="checked nothing"):
        rtl.parse("UNKNOWN 0\nSAMPLES 0\n", rtl.RESET_TB)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def test_missing_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert rtl.main([], {"SIGNOFF_DIR": str(tmp_path / "run")}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not on PATH" in captured.err and captured.err.count("\n") == 1


def test_compile_error_fails(tmp_path, capsys):
    broken = tmp_path / "rovsig_sinc3.sv"
    broken.write_text("module rovsig_sinc3 (\n")
    assert rtl.main(["--rtl", str(broken)], {"SIGNOFF_DIR": str(tmp_path / "run")}) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "iverilog failed" in captured.err


def test_timeout_fails(tmp_path, monkeypatch, capsys):
    def late(command, **options):
        raise subprocess.TimeoutExpired(command, options.get("timeout"))

    monkeypatch.setattr(rtl.subprocess, "run", late)
    assert rtl.main([], {"SIGNOFF_DIR": str(tmp_path / "run")}) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "did not finish" in captured.err


def run_bench(folder, *arguments):
    done = subprocess.run([sys.executable, str(BENCH), *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=600, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_bench_passes(tmp_path):
    text = run_bench(tmp_path)
    assert [line.split(" = ")[0] for line in text.splitlines()] == ["failures", "outputs_checked", "unknown_outputs"]
    found = figures(text)
    assert found["failures"] == 0
    assert found["outputs_checked"] >= 100
    assert found["unknown_outputs"] == 0


def test_narrow_integrator_is_caught(tmp_path):
    assert shutil.which("patch"), "patch is not on PATH"
    project = tmp_path / "project"
    (project / "rtl").mkdir(parents=True)
    shutil.copy(rtl.DESIGN, project / "rtl")
    subprocess.run(["patch", "-p1", "--batch", "--quiet", "-i", str(FAULT)], cwd=project, check=True,
                   capture_output=True, timeout=60)

    found = figures(run_bench(tmp_path / "run", "--rtl", str(project / "rtl" / "rovsig_sinc3.sv")))
    assert found["failures"] > 0
