# ==============================================================================
# test_loop_bench.py                   Loop bench deck, timing and figures
# ==============================================================================

import importlib.util
import re
import stat

import numpy as np
import pytest

from conftest import PERIOD_S, ROOT, write_record
from scripts import bitstream, ideal_loop, sinc3

_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)


@pytest.fixture
def environ(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt", "SIGNOFF_VCM": "0.6",
            "SIGNOFF_VREF": "0.6", "SIGNOFF_FCLK": "2.56e6", "SIGNOFF_DC_INPUT": "0.38"}


def _with(environ, **changes):
    return environ | {f"SIGNOFF_{key}": value for key, value in changes.items()}


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
def test_settings(environ):
    setup = loop.settings(environ)
    assert (setup.vdd, setup.vref, setup.fclk, setup.dc_input) == (1.2, 0.6, 2.56e6, 0.38)


@pytest.mark.parametrize("changes, message", [
    ({"DC_INPUT": ""}, "DC_INPUT is not set"),
    ({"VDD": "1.2V"}, "not a number"),
    ({"FCLK": "nan"}, "not finite"),
    ({"VREF": "0"}, "positive"),
    ({"DC_INPUT": "1.2"}, "outside full scale"),
    ({"HEADER": "/nonexistent/header.spice"}, "does not exist"),
])
def test_bad_settings_raise(environ, changes, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.settings(_with(environ, **changes))


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("x, half", [(-0.43, "high"), (0.07, "low"), (0.38, "low"), (0.0, "low")])
def test_release_half(x, half):
    release, _, _, _ = loop.timing(2.56e6, x)
    into_cycle = (release - 1e-9) % PERIOD_S
    assert release > 1e-6
    assert into_cycle == pytest.approx(PERIOD_S / 4 if half == "high" else 3 * PERIOD_S / 4, abs=1e-12)


@pytest.mark.parametrize("x", [-0.43, 0.38])
def test_timing_matches_decoder(tmp_path, x):
    release, strobe, last_sample, stop = loop.timing(2.56e6, x)
    path = tmp_path / "record.txt"
    made = write_record(path, [1, 0] * 128, release, extra_periods=0.999)
    assert made == pytest.approx(strobe, abs=1e-12)
    record = bitstream.read(path)
    bits, found = bitstream.bits(record, 1.2)
    assert found == pytest.approx(strobe, abs=1e-12)
    assert record.time[-1] == pytest.approx(last_sample + 0.999 * PERIOD_S, abs=1e-12)
    assert stop - last_sample == pytest.approx(PERIOD_S, abs=1e-12)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def _cards(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def _pwl(text, name):
    """The (time, level) corners of a source's pwl(), continuation lines included."""
    card = re.search(rf"^{name} .*?pwl\((.*?)\)", text, re.M | re.S)[1]
    words = [float(word) for word in card.replace("\n+", " ").split()]
    return list(zip(words[0::2], words[1::2]))


def _level(points, time):
    times, levels = zip(*points)
    assert list(times) == sorted(times)
    return float(np.interp(time, times, levels))


def test_deck(environ):
    setup = loop.settings(environ)
    text = loop.deck_text(setup)
    cards = _cards(text)
    assert text.startswith("* ")
    assert cards[:3] == [f'.include "{setup.header}"', f'.include "{setup.netlist}"', f'.include "{ROOT}/ip/rovsig.spice"']

    values = {card.split()[0]: card.split()[1:] for card in cards if not card.startswith((".", "+"))}
    assert values["vsupply"] == ["vdd_source", "0", "dc", "1.2"]
    assert values["rsupply"] == ["vdd_source", "vdd", "0.5"]
    assert float(values["vinp"][-1]) == pytest.approx(0.6 + 0.38 * 0.3, abs=1e-9)
    assert float(values["vinn"][-1]) == pytest.approx(0.6 - 0.38 * 0.3, abs=1e-9)
    assert float(values["vrefp"][-1]) == pytest.approx(0.9, abs=1e-9)
    assert float(values["vrefn"][-1]) == pytest.approx(0.3, abs=1e-9)
    assert [values[name][-1] for name in ("rinp", "rinn", "rrefp", "rrefn", "rvcm", "rclk", "rreset")] == \
        ["100", "100", "50", "50", "50", "50", "50"]
    assert [values[f"rtrim{bit}"][1] for bit in range(5, -1, -1)] == ["vdd", "0", "0", "0", "0", "0"]
    assert values["cbs"] == ["bs", "0", "1e-13"]

    release, _, _, stop = loop.timing(2.56e6, 0.38)
    clock = _pwl(text, "vclk")
    assert clock[0] == (0.0, 1.2)
    assert clock[-1][0] >= stop
    assert _level(clock, PERIOD_S / 2 - 1e-12) == pytest.approx(1.2)
    assert _level(clock, PERIOD_S / 2 + 1e-9) == pytest.approx(0.6)
    assert _level(clock, PERIOD_S / 2 + 2e-9) == pytest.approx(0.0)
    assert _level(clock, PERIOD_S + 1e-9) == pytest.approx(0.6)
    assert _level(clock, 3 * PERIOD_S / 4) == pytest.approx(0.0)
    assert _level(clock, 5 * PERIOD_S / 4) == pytest.approx(1.2)
    segments = [later[0] - earlier[0] for earlier, later in zip(clock, clock[1:]) if later[1] != earlier[1]]
    assert max(segments) == pytest.approx(2e-9 / loop.EDGE_STEPS)
    after_fall = [time for time, _ in clock if PERIOD_S / 2 + 2e-9 < time < PERIOD_S]
    assert after_fall[0] == pytest.approx(PERIOD_S / 2 + 2e-9 + loop.GUARD_STEP)
    assert after_fall[-1] == pytest.approx(PERIOD_S / 2 + 2e-9 + loop.GUARD_S)
    assert max(b - a for a, b in zip(after_fall, after_fall[1:])) == pytest.approx(loop.GUARD_STEP)
    assert ".option noopiter" in cards
    assert f".option reltol={loop.RELTOL:g}" in cards
    assert "rleak    cmc1 0 1e+09" in cards
    reset = _pwl(text, "vreset")
    assert reset[0] == (0.0, 0.0)
    assert _level(reset, release - 1e-9 - 1e-12) == pytest.approx(0.0)
    assert _level(reset, release) == pytest.approx(0.6)
    assert reset[-1] == pytest.approx((release + 1e-9, 1.2))

    start = next(index for index, card in enumerate(cards) if card.startswith("xdut"))
    end = next(index for index in range(start + 1, len(cards)) if not cards[index].startswith("+"))
    instance = " ".join(card.lstrip("+ ") for card in cards[start:end])
    assert instance.split() == ["xdut", "vdd", "0", "inp", "inn", "refp", "refn", "vcm", "clk", "reset_n",
                                "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "bs",
                                "vg1p", "vg1n", "cmc1", "vg2p", "vg2n", "cmc2", "rovsig"]

    assert ".save v(clk) v(reset_n) v(bs) v(vdd) i(vsupply)" in cards
    tran = next(card for card in cards if card.startswith(".tran")).split()
    assert [float(word) for word in tran[2:]] == pytest.approx([stop, 0, loop.MAX_STEP_S])
    control = cards[cards.index(".control"):]
    assert control == [".control", "set wr_singlescale", "set wr_vecnames", "run", "set numdgt=16",
                       "wrdata loop.wrdata v(clk) v(reset_n) v(bs) v(vdd) i(vsupply)", "quit", ".endc", ".end"]


def test_negative_input_deck(environ):
    setup = loop.settings(_with(environ, DC_INPUT="-0.43"))
    cards = _cards(loop.deck_text(setup))
    vinp = next(card for card in cards if card.startswith("vinp"))
    assert float(vinp.split()[-1]) == pytest.approx(0.6 - 0.43 * 0.3, abs=1e-9)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("x", [-0.43, 0.38])
def test_evaluate_ideal_bits(environ, x):
    setup = loop.settings(_with(environ, DC_INPUT=str(x)))
    setup.folder.mkdir(parents=True)
    path = setup.folder / "loop.wrdata"
    write_record(path, ideal_loop.macro_bits(x), loop.timing(2.56e6, x)[0], vdd_pin=1.19, current_a=0.4e-3)
    figures = dict(loop.evaluate(setup, path))
    word = ideal_loop.expected_word(x)
    assert figures["decoded_fs"] == sinc3.to_fs(word)
    assert figures["error_pct_fs"] == pytest.approx(100 * abs(word / 2 ** 18 - x), rel=1e-12)
    assert figures["power_mw"] == pytest.approx(1.19 * 0.4, rel=1e-4)
    assert figures["bits"] == 256
    assert [name for name in figures] == ["error_pct_fs", "power_mw", "decoded_fs", "bits"]


def test_evaluate_mid_level_fails(environ):
    setup = loop.settings(environ)
    setup.folder.mkdir(parents=True)
    path = setup.folder / "loop.wrdata"
    write_record(path, ideal_loop.macro_bits(0.38), loop.timing(2.56e6, 0.38)[0], levels={200: 0.6})
    with pytest.raises(bitstream.BitstreamError, match="bit 200"):
        loop.evaluate(setup, path)


# ------------------------------------------------------------------------------
# Whole command with a stand-in simulator
# ------------------------------------------------------------------------------
def _fake_ngspice(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    tool = folder / "ngspice"
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.fixture
def command(environ, tmp_path, monkeypatch):
    top = tmp_path / "rovsig.spice"
    top.write_text("* top\n")
    monkeypatch.setattr(loop, "TOP", top)
    record = tmp_path / "good.wrdata"
    write_record(record, ideal_loop.macro_bits(0.38), loop.timing(2.56e6, 0.38)[0])

    def run(body, modelled=0.3812):
        tools = _fake_ngspice(tmp_path / "bin", body.replace("RECORD", str(record)))
        monkeypatch.setenv("PATH", f"{tools}:/usr/local/bin:/usr/bin:/bin")
        monkeypatch.setattr(loop, "model_result", lambda setup: modelled)
        return loop.main(environ)
    return run


def test_command_prints_figures(command, capsys, environ):
    assert command("cp RECORD loop.wrdata\n") == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in out] == ["error_pct_fs", "power_mw", "decoded_fs", "bits",
                                                      "model_diff_pct_fs", "model_fs"]
    assert out[3] == "bits = 256"
    decoded = sinc3.to_fs(ideal_loop.expected_word(0.38))
    assert float(out[2].split(" = ")[1]) == pytest.approx(decoded, abs=1e-11)
    assert float(out[4].split(" = ")[1]) == pytest.approx(100 * (0.3812 - decoded), rel=1e-9)


@pytest.mark.parametrize("modelled", [0.3790, 0.3812])
def test_model_difference_is_unsigned(command, capsys, modelled):
    assert command("cp RECORD loop.wrdata\n", modelled) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    decoded = sinc3.to_fs(ideal_loop.expected_word(0.38))
    assert float(figures["model_diff_pct_fs"]) == pytest.approx(100 * abs(modelled - decoded), rel=1e-9)


def test_failed_model_part_fails_the_run(environ, tmp_path, monkeypatch, capsys):
    top = tmp_path / "rovsig.spice"
    top.write_text("* top\n")
    monkeypatch.setattr(loop, "TOP", top)
    record = tmp_path / "good.wrdata"
    write_record(record, ideal_loop.macro_bits(0.38), loop.timing(2.56e6, 0.38)[0])
    tools = _fake_ngspice(tmp_path / "bin", f"[ -f model_blocks.sp ] && exit 0\ncp {record} loop.wrdata\n")
    monkeypatch.setenv("PATH", f"{tools}:/usr/local/bin:/usr/bin:/bin")
    assert loop.main(environ) != 0
    assert "wrote no charge.wrdata" in capsys.readouterr().err
    run = loop.settings(environ).folder
    assert (run / "loop.sp").is_file() and not (run / "loop.wrdata").exists()


@pytest.mark.parametrize("body, message", [
    ("cp RECORD loop.wrdata\necho 'Error: unknown subckt: xdut rovsig'\n", "unknown subckt"),
    ("cp RECORD loop.wrdata\nexit 1\n", "exit"),
    ("echo done\n", "wrote no loop.wrdata"),
    ("head -c 20000 RECORD > loop.wrdata\n", "line|bits"),
])
def test_command_fails(command, capsys, body, message):
    assert command(body) != 0
    assert re.search(message, capsys.readouterr().err)


def test_command_without_top_fails(environ, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(loop, "TOP", tmp_path / "absent.spice")
    assert loop.main(environ) != 0
    assert "top level" in capsys.readouterr().err


def test_command_without_settings_fails(capsys):
    assert loop.main({}) != 0
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


@pytest.mark.parametrize("line, flagged", [
    ("Error: unknown subckt: xdut vdd 0 rovsig", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21: trouble with node", True),
    ("Error on line 12 :", True),
    ("ERROR: (internal)  This operation is not defined for this level", True),
    ("simulation(s) aborted", True),
    ("Warning: singular matrix:  check node xdut.n1", False),
    ("Note: Simulation executed from .control section", False),
    ("No. of Data Rows : 40241", False),
])
def test_log_errors(line, flagged):
    assert bool(loop.log_errors(f"Circuit: * deck\n{line}\n")) == flagged
