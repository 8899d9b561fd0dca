#!/usr/bin/env python3
# ==============================================================================
# flow.py                              Decimator through the ORFS flow
# ==============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = ROOT / "flow" / "config.mk"
PLATFORM  = "ihp-sg13g2"
DESIGN    = "rovsig_sinc3"
VARIANT   = "base"
CORNERS   = ("slow", "fast")
TARGET    = "finish"
LOG       = "flow.log"
TIMEOUT_S = 1800
MATCH_NS  = 0.005
TIME_UNIT = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

# Make variables of a calling make would reach the ORFS Makefile too.
MAKE_ENVIRONMENT = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
def run_folder(environ):
    if environ.get("SIGNOFF_DIR"):
        folder = Path(environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    return Path(tempfile.mkdtemp(prefix="rovsig_flow_", dir="/tmp"))


def stage_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / VARIANT


def read(path):
    if not path.is_file():
        raise FlowError(f"{path.name} is missing ({path})")
    return path.read_text(errors="replace")


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
def run_flow(folder, environ):
    flow_home = Path(environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")

    # A stale log counts as a finished step in ORFS, so every run starts empty.
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", "NUM_CORES=1", TARGET]
    child = {key: value for key, value in environ.items() if key not in MAKE_ENVIRONMENT}
    child["FLOW_HOME"] = str(flow_home)
    with open(folder / LOG, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=child,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"flow ran over {TIMEOUT_S} s, see {folder / LOG}") from None
    if result.returncode != 0:
        raise FlowError(f"flow failed with make status {result.returncode}, see {folder / LOG}")
    return work


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def time_scale(text):
    match = re.search(r"^\s*time\s+([0-9.]*)\s*([fpnu]s)\s*$", text, re.M)
    if not match:
        raise FlowError("no time unit in the corner report")
    number = float(match.group(1)) if match.group(1) else 1.0
    return number * TIME_UNIT[match.group(2)]


def corner_slack(text):
    """Worst slack in ns for each (corner, max|min) block of the corner report."""
    scale = time_scale(text)
    groups = {}
    block = None
    for line in text.splitlines():
        header = re.match(r"^corner\s+(\S+)\s+(max|min)\s*$", line)
        if header:
            block = (header.group(1), header.group(2))
            if block in groups:
                raise FlowError(f"corner {block[0]} {block[1]} is reported twice")
            groups[block] = []
            continue
        row = re.match(r"^(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$", line)
        if block and row:
            groups[block].append(float(row.group(2)) * scale)
    for (corner, check), slacks in groups.items():
        if not slacks:
            raise FlowError(f"no {check} paths at corner {corner}")
    return {block: min(slacks) for block, slacks in groups.items()}


def worst_slack(blocks, corners=CORNERS):
    missing = [f"{corner} {check}" for corner in corners for check in ("max", "min")
               if (corner, check) not in blocks]
    if missing:
        raise FlowError(f"corner report lacks {', '.join(missing)}")
    setup = min(blocks[(corner, "max")] for corner in corners)
    hold = min(blocks[(corner, "min")] for corner in corners)
    return setup, hold


def check_metrics(text, setup, hold):
    """The flow's own worst slacks, over all corners at once, must agree."""
    try:
        metrics = json.loads(text)
        flow_setup = float(metrics["finish__timing__setup__ws"])
        flow_hold = float(metrics["finish__timing__hold__ws"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"final metrics unreadable ({error!r})") from None
    for name, ours, theirs in (("setup", setup, flow_setup), ("hold", hold, flow_hold)):
        if abs(ours - theirs) > MATCH_NS:
            raise FlowError(f"{name} slack {ours:.4f} ns by corner, {theirs:.4f} ns in the flow metrics")


# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
def derate_pct(sdc_text):
    """Least early or late derate in percent over cell and net delays on both paths."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            continue
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"derate not a number: {line.strip()}") from None
        edges = [edge for edge in ("early", "late") if f"-{edge}" in flags]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags] \
            or ([] if "-cell_check" in flags else ["cell_delay", "net_delay"])
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        transitions = [rise for rise in ("rise", "fall") if f"-{rise}" in flags] or ["rise", "fall"]
        for edge in edges:
            for kind in kinds:
                for path in paths:
                    for rise in transitions:
                        factors[(edge, kind, path, rise)] = factor

    needed = [(edge, kind, path, rise) for edge in ("early", "late")
              for kind in ("cell_delay", "net_delay") for path in ("clock", "data")
              for rise in ("rise", "fall")]
    missing = [key for key in needed if key not in factors]
    if missing:
        raise FlowError(f"no {missing[0][0]} derate on {missing[0][1]} of {missing[0][2]} paths")
    percents = [(1.0 - factors[key]) * 100 if key[0] == "early" else (factors[key] - 1.0) * 100
                for key in needed]
    return round(min(percents), 6)


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def route_violations(log_text, drc_text):
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise FlowError("no violation count in the detailed-route log")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != count:
        raise FlowError(f"detailed route logs {count} violations, its report lists {listed}")
    return count


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(work):
    reports = stage_folder(work, "reports")
    logs = stage_folder(work, "logs")

    setup, hold = worst_slack(corner_slack(read(reports / "6_corner_slack.rpt")))
    check_metrics(read(logs / "6_report.json"), setup, hold)
    derate = derate_pct(read(reports / "6_corner_slack.sdc"))
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    return [("setup_slack_ns", setup), ("hold_slack_ns", hold), ("derate_pct", derate),
            ("route_violations", violations)]


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        folder = run_folder(environ)
        results = figures(run_flow(folder, environ))
    except (FlowError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"flow: {error}".replace("\n", " "), file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
