# ==============================================================================
# test_flow_bench.py                   Flow bench report parsing and figures
# ==============================================================================

import importlib.util
import json

import pytest

from conftest import CASES, ROOT

_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)

BLOCK = """\
corner {corner} {check}
Group                                    Slack
----------------------------------------------
asynchronous                          {asynchronous}
clk                                   {clk}

"""


def corner_report(values, unit="1ns"):
    """values: {(corner, check): (asynchronous, clk)}"""
    text = f" time {unit}\n capacitance 1pF\n"
    for (corner, check), (asynchronous, clk) in values.items():
        text += BLOCK.format(corner=corner, check=check, asynchronous=asynchronous, clk=clk)
    return text


def metrics(setup, hold):
    return json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold})


# ------------------------------------------------------------------------------
# Slack by corner
# ------------------------------------------------------------------------------
def test_corner_case():
    blocks = flow.corner_slack((CASES / "flow_corner_slack.rpt").read_text())
    assert blocks == pytest.approx({("slow", "max"): 305.818, ("slow", "min"): 0.3699,
                                    ("fast", "max"): 309.8126, ("fast", "min"): 0.0922}, abs=1e-9)
    assert flow.worst_slack(blocks) == pytest.approx((305.818, 0.0922), abs=1e-9)


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((310.0, -1.25, 20.0, 0.45), (312.0, 4.5, 21.0, 0.125), -1.25, 0.125),
    ((312.0, 4.5, 21.0, 0.125), (310.0, -1.25, 20.0, 0.45), -1.25, 0.125),
    ((300.0, 290.5, 0.75, 0.2), (300.0, 295.5, 0.5, -0.3), 290.5, -0.3),
    ((300.0, 295.5, 0.5, -0.3), (300.0, 290.5, 0.75, 0.2), 290.5, -0.3),
])
def test_worst_of_both_corners(slow, fast, setup, hold):
    values = {}
    for corner, (async_max, clk_max, async_min, clk_min) in (("slow", slow), ("fast", fast)):
        values[(corner, "max")] = (async_max, clk_max)
        values[(corner, "min")] = (async_min, clk_min)
    assert flow.worst_slack(flow.corner_slack(corner_report(values))) == pytest.approx((setup, hold))


def test_picoseconds_scaled_to_ns():
    values = {(corner, check): (310000.0, 302540.0 if check == "max" else 92.2)
              for corner in ("slow", "fast") for check in ("max", "min")}
    setup, hold = flow.worst_slack(flow.corner_slack(corner_report(values, unit="1ps")))
    assert (setup, hold) == pytest.approx((302.54, 0.0922))


def test_missing_corner_raises():
    values = {("slow", "max"): (310.0, 302.5), ("slow", "min"): (78.0, 0.2)}
    with pytest.raises(flow.FlowError, match="lacks fast max, fast min"):
        flow.worst_slack(flow.corner_slack(corner_report(values)))


@pytest.mark.parametrize("text, message", [
    ("", "no time unit"),
    ("corner slow max\nclk 302.5\n", "no time unit"),
    (" time 1ns\ncorner slow max\nNo paths found.\n", "no max paths at corner slow"),
    (" time 1ns\ncorner slow max\nclk 1.0\ncorner slow max\nclk 2.0\n", "reported twice"),
])
def test_garbled_report_raises(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_slack(text)


def test_metrics_agree():
    flow.check_metrics(metrics(305.818, 0.0922086), 305.818, 0.0922)


@pytest.mark.parametrize("text", [
    metrics(305.818, -0.0922),
    metrics(305.818, 92.2),
    metrics(611.636, 0.0922),
    json.dumps({"finish__timing__setup__ws": 305.818}),
    "{",
])
def test_metrics_disagree_raise(text):
    with pytest.raises(flow.FlowError):
        flow.check_metrics(text, 305.818, 0.0922)


# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
def test_derate_case():
    assert flow.derate_pct((CASES / "flow_derate.sdc").read_text()) == pytest.approx(5.0)


@pytest.mark.parametrize("lines, percent", [
    (["-early 0.92", "-late 1.05"], 5.0),
    (["-early 0.95", "-late 1.08"], 5.0),
    (["-early 0.97", "-late 1.05"], 3.0),
    (["-early 0.95", "-late 1.02"], 2.0),
    (["-cell_delay -early 0.95", "-net_delay -early 0.96", "-late 1.05"], 4.0),
    (["-early 0.95", "-late 1.05", "-data -late 1.04"], 4.0),
    (["-early 0.95", "-late 1.05", "-late 1.10 [get_cells {u1}]"], 5.0),
])
def test_derate_least_applied(lines, percent):
    text = "\n".join(f"set_timing_derate {line}" for line in lines)
    assert flow.derate_pct(text) == pytest.approx(percent)


@pytest.mark.parametrize("lines, message", [
    ([], "no early derate"),
    (["-early 0.95"], "no late derate"),
    (["-early 0.95", "-data -late 1.05"], "no late derate on cell_delay of clock"),
    (["-early 0.95", "-cell_delay -late 1.05"], "no late derate on net_delay"),
    (["-early 0.95", "-late 1.05x"], "not a number"),
])
def test_derate_incomplete_raises(lines, message):
    text = "\n".join(f"set_timing_derate {line}" for line in lines)
    with pytest.raises(flow.FlowError, match=message):
        flow.derate_pct(text)


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def test_route_case():
    log = (CASES / "flow_route.log").read_text()
    assert flow.route_violations(log, (CASES / "flow_route_drc.rpt").read_text()) == 2


def test_route_clean():
    assert flow.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "") == 0


@pytest.mark.parametrize("log, report, message", [
    ("[INFO DRT-0194] Start detail routing.\n", "", "no violation count"),
    ("[INFO DRT-0199]   Number of violations = 2.\n", "", "logs 2 violations, its report lists 0"),
    ("[INFO DRT-0199]   Number of violations = 0.\n", "violation type: Short\n", "lists 1"),
])
def test_route_inconsistent_raises(log, report, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(log, report)


# ------------------------------------------------------------------------------
# Whole bench on a stand-in flow
# ------------------------------------------------------------------------------
FAKE_MAKEFILE = """\
STAGE = ihp-sg13g2/rovsig_sinc3/$(FLOW_VARIANT)
finish:
\tmkdir -p $(WORK_HOME)/reports/$(STAGE) $(WORK_HOME)/logs/$(STAGE)
\tcp {cases}/flow_corner_slack.rpt $(WORK_HOME)/reports/$(STAGE)/6_corner_slack.rpt
\tcp {cases}/flow_derate.sdc $(WORK_HOME)/reports/$(STAGE)/6_corner_slack.sdc
\tcp {cases}/flow_route_drc.rpt $(WORK_HOME)/reports/$(STAGE)/5_route_drc.rpt
\tcp {cases}/flow_route.log $(WORK_HOME)/logs/$(STAGE)/5_2_route.log
\techo '{metrics}' > $(WORK_HOME)/logs/$(STAGE)/6_report.json
\t{extra}
"""


def fake_flow(folder, extra="true"):
    home = folder / "orfs_home"
    home.mkdir()
    (home / "Makefile").write_text(FAKE_MAKEFILE.format(cases=CASES, metrics=metrics(305.818, 0.0922086),
                                                        extra=extra))
    return {"FLOW_HOME": str(home), "SIGNOFF_DIR": str(folder / "run"), "PATH": "/usr/bin:/bin"}


def test_bench_prints_figures(tmp_path, capsys):
    assert flow.main(fake_flow(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 305.818", "hold_slack_ns = 0.0922", "derate_pct = 5", "route_violations = 2"]


@pytest.mark.parametrize("extra, message", [
    ("false", "flow failed with make status"),
    ("rm $(WORK_HOME)/reports/$(STAGE)/6_corner_slack.sdc", "6_corner_slack.sdc is missing"),
    ("rm $(WORK_HOME)/logs/$(STAGE)/6_report.json", "6_report.json is missing"),
])
def test_bench_fails_with_one_line(tmp_path, capsys, extra, message):
    assert flow.main(fake_flow(tmp_path, extra)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err and captured.err.count("\n") == 1


def test_bench_without_flow_home(tmp_path, capsys):
    assert flow.main({"FLOW_HOME": str(tmp_path / "none"), "SIGNOFF_DIR": str(tmp_path)}) != 0
    assert "no ORFS Makefile" in capsys.readouterr().err
