# ==============================================================================
# test_startup_bench.py                Start-up windows and settling time
# ==============================================================================

import importlib.util
import math
import re

import numpy as np
import pytest

from conftest import PERIOD_S, ROOT

_spec = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
startup = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(startup)

VDD       = 1.2
EDGE_S    = 2e-9
R_CORE    = 27e3
CAL_V     = 0.12
CORE_A    = 4.4e-6
REFERENCE = {"vbp": 0.764, "vbn": 0.302, "vbpc": 0.545, "vbnc": 0.187, "vcmi": 0.300, "vocm": 0.600}


def _grid(end, clock_start):
    """A 10 ns grid with a point at each corner of the CLK pulses."""
    corners = []
    for cycle in range(int(end / PERIOD_S) + 2):
        start = cycle * PERIOD_S
        if start >= clock_start:
            corners += [start, start + EDGE_S, start + PERIOD_S / 2, start + PERIOD_S / 2 + EDGE_S]
    times = np.union1d(np.arange(0, end, 10e-9), corners)
    return times[times <= end]


def write(path, ramp=1e-6, end=8e-6, clock_start=0.0, deviation=None, core=None, reference_core=CORE_A,
          drop=None, garble=None):
    """A record as the deck writes it. deviation maps a node to a function of the time
    after the ramp (volts off its reference); core is a function giving the macro's core
    current as a share of the reference's."""
    deviation = deviation or {}
    time = _grid(end, clock_start)
    vdd = VDD * np.minimum(1, time / ramp)
    phase = np.mod(time, PERIOD_S)
    high = np.clip(phase / EDGE_S, 0, 1) - np.clip((phase - PERIOD_S / 2) / EDGE_S, 0, 1)
    clk = np.where(time >= clock_start, vdd * high, 0.0)
    after = time - ramp

    def node(name, level):
        return level + deviation.get(name, lambda t: 0 * t)(after)

    share = core(after) if core else np.ones_like(time)
    columns = {
        "time": time, "v(vdd)": vdd, "v(clk)": clk, "v(ramp_end)": np.full_like(time, ramp),
        "v(period)": np.full_like(time, PERIOD_S), "v(cal)": np.full_like(time, CAL_V),
        "i(vcal)": np.full_like(time, -CAL_V / R_CORE), "v(xdut.xbias.cs)": CORE_A * R_CORE * share,
        **{f"v(xdut.{name})": node(name, level) for name, level in REFERENCE.items()},
        "v(xdut.v1p)": node("cm1", REFERENCE["vocm"]) + 0.05, "v(xdut.v1n)": node("cm1", REFERENCE["vocm"]) - 0.05,
        "v(xdut.v2p)": node("cm2", REFERENCE["vocm"]) - 0.02, "v(xdut.v2n)": node("cm2", REFERENCE["vocm"]) + 0.02,
        "v(xref.cs)": np.full_like(time, reference_core * R_CORE),
        **{f"v(ref_{name})": np.full_like(time, level) for name, level in REFERENCE.items()},
    }
    names = [name for name in columns if name != drop]
    with open(path, "w") as file:
        file.write(" " + " ".join(f"{name:<20}" for name in names) + "\n")
        for row, values in enumerate(zip(*(columns[name] for name in names))):
            words = [f"{value: .12e}" for value in values]
            if garble is not None and row == garble:
                words[3] = "1.2.3"
            file.write(" " + " ".join(words) + "\n")
    return path


def _decay(size, tau):
    return lambda t: size * np.exp(-np.maximum(t, 0) / tau)


def _result(path):
    record = startup.read(path)
    return startup.settling(startup.judge(record), record["time"][-1])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_exponential_approach(tmp_path):
    # VOCM enters its 10 mV window ln(10) tau after the ramp; a window twice as
    # wide would give ln(5) tau, which lies outside the one-cycle bracket.
    result = _result(write(tmp_path / "fast.wrdata", deviation={"vocm": _decay(0.1, 1e-6)}))
    crossing = math.log(10) * 1e6 * 1e-6
    assert crossing - PERIOD_S * 1e6 < result.settle_us <= crossing
    assert result.shown and result.stop
    assert result.last_node == "vocm"


def test_common_mode_windows_both_signs(tmp_path):
    inside = _result(write(tmp_path / "a.wrdata", deviation={"cm1": lambda t: -0.015 + 0 * t,
                                                           "cm2": lambda t: 0.015 + 0 * t}))
    assert inside.shown and inside.settle_us == 0.0
    for size in (0.025, -0.025):
        outside = _result(write(tmp_path / "b.wrdata", deviation={"cm2": lambda t, size=size: size + 0 * t}))
        assert not outside.shown
        assert outside.settle_us == startup.UNSETTLED_US


def test_bias_windows(tmp_path):
    assert _result(write(tmp_path / "a.wrdata", deviation={"vbp": lambda t: 0.0015 + 0 * t})).shown
    assert not _result(write(tmp_path / "b.wrdata", deviation={"vbp": lambda t: -0.0025 + 0 * t})).shown
    assert not _result(write(tmp_path / "c.wrdata", deviation={"vcmi": lambda t: 0.012 + 0 * t})).shown


def test_core_current(tmp_path):
    record = startup.read(write(tmp_path / "a.wrdata"))
    assert startup.reference_core_ua(record) == pytest.approx(1e6 * CORE_A, rel=1e-9)
    assert _result(write(tmp_path / "b.wrdata", core=lambda t: 0.985 + 0 * t)).shown
    low = _result(write(tmp_path / "c.wrdata", core=lambda t: 0.975 + 0 * t))
    assert not low.shown and low.last_node == "core"
    assert not _result(write(tmp_path / "d.wrdata", core=lambda t: 1.025 + 0 * t)).shown


def test_settles_after_slow_ramp(tmp_path):
    path = write(tmp_path / "slow.wrdata", ramp=20e-6, end=24e-6, clock_start=20e-6,
                 deviation={"cm1": _decay(0.3, 0.4e-6)})
    result = _result(path)
    crossing = 0.4 * math.log(15)
    assert result.shown
    assert crossing - PERIOD_S * 1e6 < result.settle_us <= crossing


# ------------------------------------------------------------------------------
# When the deck may stop
# ------------------------------------------------------------------------------
def test_needs_the_hold(tmp_path):
    early = _result(write(tmp_path / "a.wrdata", end=3.0e-6, deviation={"vocm": _decay(0.1, 0.5e-6)}))
    assert not early.shown and not early.stop
    later = _result(write(tmp_path / "b.wrdata", end=4.0e-6, deviation={"vocm": _decay(0.1, 0.5e-6)}))
    assert later.shown and later.stop


def test_creeping_node_is_not_settled(tmp_path):
    # Inside its window, but moving by more than a quarter of it late in the hold.
    creep = _result(write(tmp_path / "a.wrdata", end=4e-6, deviation={"vocm": lambda t: -0.015 + 6e3 * t}))
    assert not creep.shown and not creep.stop


def test_decay_across_the_reference(tmp_path):
    # A small ring that crosses the reference late in the hold still counts as settled.
    ring = _result(write(tmp_path / "a.wrdata", end=5e-6,
                         deviation={"vbp": lambda t: 0.0015 * np.exp(-t / 1e-6) * np.cos(2 * np.pi * t / 6e-6)}))
    assert ring.shown


def test_dead_core_stops_early(tmp_path):
    dead = _result(write(tmp_path / "a.wrdata", end=3e-6, core=lambda t: 0 * t + 1e-3,
                         deviation={"vbp": lambda t: 0.4 + 0 * t}))
    assert dead.stop and not dead.shown
    assert dead.settle_us == startup.UNSETTLED_US


def test_closing_in_is_not_hopeless(tmp_path):
    # A core that leaves its zero state slowly, 1 % a microsecond and speeding up.
    closing = _result(write(tmp_path / "a.wrdata", end=3e-6, core=lambda t: 0.03 + 0.01e6 * t + 0 * t))
    assert not closing.stop
    away = _result(write(tmp_path / "b.wrdata", end=3e-6, core=lambda t: 0.03 - 0.002e6 * t))
    assert away.stop and away.settle_us == startup.UNSETTLED_US


def test_horizon(tmp_path):
    moving = {"vocm": lambda t: 0.03 * np.cos(2 * np.pi * t / 2e-6)}
    assert not _result(write(tmp_path / "a.wrdata", end=9e-6, deviation=moving)).stop
    late = _result(write(tmp_path / "b.wrdata", end=12.6e-6, deviation=moving))
    assert late.stop and late.settle_us == startup.UNSETTLED_US


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------
def test_reference_off_range(tmp_path):
    with pytest.raises(startup.StartupError, match="outside 2.5 to 7.5 uA"):
        startup.judge(startup.read(write(tmp_path / "a.wrdata", reference_core=3e-9)))


@pytest.mark.parametrize("options, message", [
    ({"drop": "v(ref_vocm)"}, "lacks v\\(ref_vocm\\)"),
    ({"garble": 5}, "not numbers"),
])
def test_bad_record(tmp_path, options, message):
    with pytest.raises(startup.StartupError, match=message):
        startup.read(write(tmp_path / "a.wrdata", **options))


def test_missing_and_empty(tmp_path):
    with pytest.raises(startup.StartupError, match="does not exist"):
        startup.read(tmp_path / "none.wrdata")
    (tmp_path / "empty.wrdata").write_text(" time v(vdd)\n")
    with pytest.raises(startup.StartupError, match="no waveform"):
        startup.read(tmp_path / "empty.wrdata")


def test_no_clock(tmp_path):
    record = startup.read(write(tmp_path / "a.wrdata", clock_start=1.0))
    with pytest.raises(startup.StartupError, match="never rises"):
        startup.judge(record)


# ------------------------------------------------------------------------------
# Deck hand-off and post
# ------------------------------------------------------------------------------
def test_verdict_file(tmp_path, monkeypatch):
    write(tmp_path / "fast.wrdata", end=3e-6, deviation={"vocm": _decay(0.1, 1e-6)})
    monkeypatch.chdir(tmp_path)
    assert startup.main(["startup.py", "check", "fast"]) == 0
    text = (tmp_path / "fast.verdict").read_text()
    assert re.search(r"(?m)^\t0\tfinished\tvoltage$", text)
    assert text.split("Values:")[1].split() == ["0", "0"]
    write(tmp_path / "fast.wrdata", end=8e-6, deviation={"vocm": _decay(0.1, 1e-6)})
    assert startup.main(["startup.py", "check", "fast"]) == 0
    assert (tmp_path / "fast.verdict").read_text().split("Values:")[1].split() == ["0", "1"]


def test_check_fails_without_record(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert startup.main(["startup.py", "check", "fast"]) == 1
    assert capsys.readouterr().out.startswith("Error: ")
    assert not (tmp_path / "fast.verdict").exists()


def test_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "fast.wrdata", deviation={"vocm": _decay(0.1, 1e-6)})
    write(tmp_path / "slow.wrdata", ramp=20e-6, end=22e-6, clock_start=20e-6, deviation={"cm2": lambda t: 0.03 + 0 * t})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main(["startup.py"]) == 0
    values = re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)
    assert [name for name, _ in values] == ["reference_core_ua", "settle_fast_us", "settle_us", "settle_slow_us", "settle_us"]
    figures = {name: float(value) for name, value in values}
    assert figures["reference_core_ua"] == pytest.approx(4.4, abs=1e-4)
    assert 1.9 < figures["settle_fast_us"] <= 2.31
    assert figures["settle_slow_us"] == startup.UNSETTLED_US


def test_figures_fail_without_slow_record(tmp_path, monkeypatch):
    write(tmp_path / "fast.wrdata")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main(["startup.py"]) == 1


def test_deck_writes_every_column():
    deck = (ROOT / "benches" / "startup.sp").read_text()
    written = re.search(r"(?m)^\s*wrdata \{\$name\}\.wrdata (.*)$", deck)[1].split()
    assert set(startup.COLUMNS.values()) - {"time"} <= set(written)
    saved = re.search(r"(?ms)^\.save (.*?)\n(?!\+)", deck)[1].replace("+", " ").split()
    assert set(written) <= set(saved)
    assert re.search(r"(?m)^RSUP\s+sup\s+VDD\s+0\.5$", deck)
    assert [re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+(\S+)$", deck)[1] for name in ("RRP", "RRN", "RVCM", "RCLK")] == ["50"] * 4
    assert re.search(r"(?m)^foreach ramp 1e-6 20e-6$", deck)


def test_deck_lists_the_windows():
    deck = (ROOT / "benches" / "startup.sp").read_text()
    table = dict(re.findall(r"(?m)^\*   (\S.*?\S)\s{2,}(\d+ (?:%|mV))$", deck))
    listed = {"core current (XR1)": ["core"], "VBP, VBN": ["vbp", "vbn"], "VBPC, VBNC": ["vbpc", "vbnc"],
              "VCMI, VOCM": ["vcmi", "vocm"], "v1, v2 common modes": ["cm1", "cm2"]}
    assert set(table) == set(listed)
    for row, names in listed.items():
        value, unit = table[row].split()
        for name in names:
            window, kind = startup.WINDOWS[name][2:]
            assert (window if kind == "%" else 1e3 * window) == pytest.approx(float(value))
            assert (kind == "%") == (unit == "%")
    low, high = startup.CORE_RANGE_UA
    assert f"outside {low:g} to {high:g} uA" in " ".join(deck.split())
