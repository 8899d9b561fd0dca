#!/usr/bin/env python3
# ==============================================================================
# rtl.py                               Decimator testbenches in Icarus
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
DESIGN    = ROOT / "rtl" / "rovsig_sinc3.sv"
VECTORS   = ROOT / "tests" / "cases" / "sinc3_vectors.txt"
TIMEOUT_S = 300
FINISH    = re.compile(r".+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)")


class RtlError(RuntimeError):
    pass


@dataclass(frozen=True)
class Testbench:
    name:    str
    source:  Path
    summary: tuple
    details: tuple
    counted: str


VECTOR_TB = Testbench("vectors", ROOT / "rtl" / "tb" / "rovsig_sinc3_tb.sv", ("FAILURES", "CHECKED"),
                      ("MISMATCH", "MISSING", "EXTRA"), "CHECKED")
RESET_TB  = Testbench("reset", ROOT / "rtl" / "tb" / "rovsig_sinc3_reset_tb.sv", ("UNKNOWN", "SAMPLES"),
                      ("XSTATE",), "SAMPLES")


# ------------------------------------------------------------------------------
# Summaries
# ------------------------------------------------------------------------------
def parse(text, testbench):
    """Summary counts of one testbench run, by keyword; anything unexpected raises."""
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        keyword = line.split()[0]
        if keyword == "ERROR":
            raise RtlError(f"the {testbench.name} testbench stopped: {line[:200]}")
        if keyword in testbench.details:
            continue
        if keyword not in testbench.summary:
            raise RtlError(f"unexpected line from the {testbench.name} testbench: {line[:200]}")
        match = re.fullmatch(rf"{keyword} (\d+)", line)
        if not match:
            raise RtlError(f"garbled summary line from the {testbench.name} testbench: {line[:200]}")
        if keyword in counts:
            raise RtlError(f"the {testbench.name} testbench printed {keyword} twice")
        counts[keyword] = int(match[1])

    missing = [keyword for keyword in testbench.summary if keyword not in counts]
    if missing:
        raise RtlError(f"the {testbench.name} testbench printed no {' or '.join(missing)} line")

    # A run that looked at nothing is a check that did not run, not a pass.
    if counts[testbench.counted] == 0:
        raise RtlError(f"the {testbench.name} testbench checked nothing ({testbench.counted} 0)")
    return counts


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------
def simulate(testbench, design, folder, plusargs=()):
    program = folder / f"{testbench.name}.vvp"
    log = folder / f"{testbench.name}.log"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program), str(design),
                                   str(testbench.source)], capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RtlError(f"iverilog did not finish the {testbench.name} testbench within {TIMEOUT_S} s") from None
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        first = next((line for line in compiled.stderr.splitlines() if "error" in line.lower()),
                     compiled.stderr.strip().split("\n")[0])
        raise RtlError(f"iverilog failed on the {testbench.name} testbench: {first[:200]} (see {log})")

    try:
        ran = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True,
                             timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise RtlError(f"the {testbench.name} testbench did not finish within {TIMEOUT_S} s") from None
    with log.open("a") as file:
        file.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RtlError(f"vvp exited with code {ran.returncode} on the {testbench.name} testbench (see {log})")
    return parse(ran.stdout, testbench)


def run(design, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RtlError(f"{tool} is not on PATH")
    for path in (design, VECTORS, VECTOR_TB.source, RESET_TB.source):
        if not path.is_file():
            raise RtlError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)

    vectors = simulate(VECTOR_TB, design, folder, [f"+vectors={VECTORS}"])
    reset = simulate(RESET_TB, design, folder)
    return [
        ("failures", vectors["FAILURES"]),
        ("outputs_checked", vectors["CHECKED"]),
        ("unknown_outputs", reset["UNKNOWN"]),
    ]


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(description="Runs the decimator testbenches in Icarus.")
    parser.add_argument("--rtl", type=Path, default=DESIGN, help="decimator source (default: %(default)s)")
    options = parser.parse_args(argv)

    folder = environ.get("SIGNOFF_DIR", "").strip()
    try:
        folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="rovsig_rtl_"))
        figures = run(options.rtl.resolve(), folder.resolve())
    except (RtlError, OSError, subprocess.SubprocessError) as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
