# ==============================================================================
# test_noise_bench.py                  Noise bench deck, groups and figures
# ==============================================================================

import importlib.util
import math
import re
import stat

import pytest

from conftest import CASES, ROOT, log_grid, write_density
from scripts import netlist_groups

_spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise)

LOG = """\
op_v1_mv = {op_v1}
op_cm_shift_mv = {op_cm}
cs1_f = 1.5160000000e-12
tk_k = 3.0015000000e+02
fclk_hz = {fclk}
"""

# Densities in V/rtHz, white, with the switches the largest so that a wrong
# exclusion from the sampled term shows
DEVICES = {
    "n.xint1.xota.xm1.nsg13_lv_pmos": ("input_pair", 40e-9),
    "n.xint1.xota.xm2.nsg13_lv_pmos": ("input_pair", 30e-9),
    "n.xint1.xs4pn.nsg13_lv_nmos":    ("switches", 90e-9),
    "r.xint1.xcs1p3.r1":              ("capacitors", 60e-9),
    "n.xtrim.xu5.nsg13_lv_pmos":      ("trim", 20e-9),
    "rrp":                            ("bench", 5e-9),
}


@pytest.fixture
def environ(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text((CASES / "noise_cells.spice").read_text())
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_FCLK": "2.56e6", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "85"}


def _with(environ, **changes):
    return environ | {f"SIGNOFF_{key}": value for key, value in changes.items()}


def _spectra(folder, devices=DEVICES, wide_top=10e9):
    folder.mkdir(parents=True, exist_ok=True)
    for name, low, high in ((noise.INBAND, 1, 10e3), (noise.WIDE, 10e3, wide_top)):
        columns = [(f"onoise_{device}", density) for device, (_, density) in devices.items()]
        # A source of XM1, far above the device itself, which must be left out
        columns.append(("onoise_n.xint1.xota.xm1.nsg13_lv_pmos_flicker", 1e-6))
        write_density(folder / name, log_grid(low, high), columns)


def _log(op_v1=1.08, op_cm=0.91, fclk=2.56e6):
    return LOG.format(op_v1=op_v1, op_cm=op_cm, fclk=fclk)


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
def test_settings(environ, tmp_path):
    setup = noise.settings(environ)
    assert (setup.corner, setup.fclk, setup.osr) == ("ss_hot", 2.56e6, 128)
    assert setup.folder == tmp_path / "run"


@pytest.mark.parametrize("changes, message", [
    ({"HEADER": ""}, "SIGNOFF_HEADER is not set"),
    ({"NETLIST": " "}, "SIGNOFF_NETLIST is not set"),
    ({"DIR": ""}, "SIGNOFF_DIR is not set"),
    ({"CORNER": ""}, "SIGNOFF_CORNER is not set"),
    ({"FCLK": ""}, "SIGNOFF_FCLK is not set"),
    ({"FCLK": "2.56MHz"}, "not a number"),
    ({"FCLK": "inf"}, "must be finite"),
    ({"FCLK": "15e3"}, "above twice the band"),
    ({"NETLIST": "/nonexistent/cells.spice"}, "does not exist"),
])
def test_bad_settings_raise(environ, changes, message):
    with pytest.raises(noise.NoiseBenchError, match=message):
        noise.settings(_with(environ, **changes))


def test_command_without_settings_fails(capsys):
    assert noise.main({}) != 0
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def _cards(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_deck(environ):
    setup = noise.settings(environ)
    text = noise.deck_text(setup)
    cards = _cards(text)
    assert text.startswith("* ") and "ss_hot" in text.splitlines()[0]
    assert cards[:4] == [f'.include "{setup.header}"', f'.include "{setup.netlist}"',
                         f'.include "{ROOT}/benches/integ1_fixture.inc"', ".param refp_ac = 1"]
    assert not [card for card in cards if "/ip/" in card]

    control = cards[cards.index(".control"):]
    assert control[:2] == [".control", "tran 0.5n $&tstop_op 0 5n"]
    assert control.index("alterparam state = 2") < control.index("reset") < control.index("op")
    assert "print op_v1_mv op_cm_shift_mv cs1_f tk_k fclk_hz" in control
    start = control.index("noise v(vg1n,vg1p) vrp dec 20 1 10000 1")
    assert control[start:] == ["noise v(vg1n,vg1p) vrp dec 20 1 10000 1", "setplot previous",
                               "wrdata noise_inband.wrdata all",
                               "noise v(vg1n,vg1p) vrp dec 20 10000 1e+10 1", "setplot previous",
                               "wrdata noise_wide.wrdata all", "quit", ".endc", ".end"]
    assert control.index("set numdgt=15") < start


def test_fixture_holds_no_blocks():
    fixture = (ROOT / "benches" / "integ1_fixture.inc").read_text()
    assert not re.search(r"(?im)^\.include", fixture)
    blocks = (ROOT / "benches" / "integ1_blocks.inc").read_text()
    assert re.findall(r"(?m)^\.include \.\./ip/(\S+)", blocks) == [
        "rovsig_bias.spice", "rovsig_trim.spice", "rovsig_clocks.spice", "rovsig_integ1.spice", "rovsig_ota2.spice", "rovsig_integ2.spice", "rovsig_quantizer.spice"]
    for deck in (ROOT / "benches").glob("*.sp"):
        includes = re.findall(r"(?m)^\.include (\S+)", deck.read_text())
        if "integ1_fixture.inc" in includes:
            assert includes.index("integ1_blocks.inc") == includes.index("integ1_fixture.inc") - 1, deck.name


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("device, group", [
    ("n.xint1.xota.xm1.nsg13_lv_pmos", "input_pair"),
    ("n.xint1.xota.xm2.nsg13_lv_pmos", "input_pair"),
    ("n.xint1.xota.xmsn.nsg13_lv_nmos", "sinks"),
    ("n.xint1.xota.xmt.nsg13_lv_pmos", "sources"),
    ("n.xint1.xota.xmpp.nsg13_lv_pmos", "sources"),
    ("n.xint1.xota.xmtc.nsg13_lv_pmos", "cmfb"),
    ("n.xint1.xota.xlp.nsg13_lv_pmos", "bias"),
    ("n.xint1.xota.xlc.nsg13_lv_pmos", "bias"),
    ("r.xint1.xota.xcd.r1", "capacitors"),
    ("n.xint1.xota.xmqn.nsg13_lv_pmos", "cascodes"),
    ("n.xint1.xota.xbdn.nsg13_lv_nmos", "boosters"),
    ("n.xint1.xota.xs3pp.nsg13_lv_pmos", "switches"),
    ("n.xint1.xrppn.nsg13_lv_nmos", "switches"),
    ("n.xint1.xs4np.nsg13_lv_pmos", "switches"),
    ("n.xint1.xroun.nsg13_lv_nmos", "switches"),
    ("r.xint1.xcs1p3.r1", "capacitors"),
    ("r.xint1.xci1n39.r1", "capacitors"),
    ("r.xint1.xota.xcrp.r1", "capacitors"),
    ("n.xtrim.xsp5.nsg13_lv_pmos", "trim"),
    ("n.xbias.xrs2.nr1", "bias"),
    ("r.xbias.xcf4.r1", "bias"),
    ("n.xint2.xota.xm1.nsg13_lv_pmos", "stage2"),
    ("n.xint2.xs1pn.nsg13_lv_nmos", "stage2"),
    ("n.xq.xminp.nsg13_lv_pmos", "quantizer"),
    ("n.xq.xlq.xmpa.nsg13_lv_pmos", "quantizer"),
    ("n.xclk.xp1.xmn.nsg13_lv_nmos", "clocks"),
    ("n.xclk.xrg1.nr1", "clocks"),
    ("rsup", "bench"),
])
def test_groups(environ, device, group):
    assert noise.grouping(noise.settings(environ)).group_of(device) == group


def test_sampled_term_leaves_out_the_sampling_network():
    assert noise.NOT_SAMPLED == ("switches", "capacitors", "bench")
    assert set(noise.NOT_SAMPLED) <= set(noise.GROUPS)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_evaluate(environ):
    setup = noise.settings(environ)
    _spectra(setup.folder)
    figures = dict(noise.evaluate(setup, _log()))
    inband = {group: 0.0 for group in noise.GROUPS}
    wide = dict(inband)
    for group, density in DEVICES.values():
        inband[group] += density ** 2 * (10e3 - 1)
        wide[group] += density ** 2 * (10e9 - 10e3)

    assert list(figures)[:6] == ["op_v1_mv", "op_cm_shift_mv", "vn_inband_uvrms", "vn_sampled_uvrms",
                                 "vn_ktc_uvrms", "vn_uvrms"]
    assert figures["op_v1_mv"] == 1.08 and figures["op_cm_shift_mv"] == 0.91
    for group in noise.GROUPS:
        assert figures[f"vn_inband_{group}_uvrms"] == pytest.approx(1e6 * math.sqrt(inband[group]), rel=1e-6)
        assert figures[f"vn_wide_{group}_uvrms"] == pytest.approx(1e6 * math.sqrt(wide[group]), rel=1e-6)
    sampled = sum(power for group, power in wide.items() if group not in ("switches", "capacitors", "bench")) / 128
    ktc = 4 * 1.380649e-23 * 300.15 / (1.516e-12 * 128)
    assert figures["vn_inband_uvrms"] == pytest.approx(1e6 * math.sqrt(sum(inband.values())), rel=1e-6)
    assert figures["vn_sampled_uvrms"] == pytest.approx(1e6 * math.sqrt(sampled), rel=1e-6)
    assert figures["vn_ktc_uvrms"] == pytest.approx(1e6 * math.sqrt(ktc), rel=1e-9)
    assert figures["vn_uvrms"] == pytest.approx(1e6 * math.sqrt(sum(inband.values()) + sampled + ktc), rel=1e-6)


@pytest.mark.parametrize("op_v1, op_cm, message", [
    (5.2, 0.9, "moves v1 by 5.2 mV"),
    (0.9, 10.3, "common mode by 10.3 mV"),
    (4.9, 9.9, None),
])
def test_operating_point_guard(environ, op_v1, op_cm, message):
    setup = noise.settings(environ)
    _spectra(setup.folder)
    if message:
        with pytest.raises(noise.NoiseBenchError, match=message):
            noise.evaluate(setup, _log(op_v1, op_cm))
    else:
        assert dict(noise.evaluate(setup, _log(op_v1, op_cm)))["op_v1_mv"] == 4.9


@pytest.mark.parametrize("log, message", [
    (_log().replace("tk_k = 3.0015000000e+02\n", ""), "tk_k 0 times"),
    (_log() + "cs1_f = 1.5e-12\n", "cs1_f 2 times"),
    (_log().replace("op_cm_shift_mv = 0.91", "op_cm_shift_mv = nan"), "op_cm_shift_mv = nan"),
    (_log().replace("op_v1_mv = 1.08", "op_v1_mv = 1.0.8"), "not a number"),
    (_log(fclk=1.28e6), "not SIGNOFF_FCLK"),
])
def test_bad_log_fails(environ, log, message):
    setup = noise.settings(environ)
    _spectra(setup.folder)
    with pytest.raises(noise.NoiseBenchError, match=message):
        noise.evaluate(setup, log)


def test_wrong_plot_fails(environ):
    setup = noise.settings(environ)
    _spectra(setup.folder, wide_top=1e9)
    with pytest.raises(noise.NoiseBenchError, match="noise_wide.wrdata runs from 10000 to 1e.09 Hz"):
        noise.evaluate(setup, _log())


def test_unknown_device_fails(environ):
    setup = noise.settings(environ)
    _spectra(setup.folder, DEVICES | {"n.xint1.xota.xmz.nsg13_lv_nmos": ("", 1e-9)})
    with pytest.raises(netlist_groups.NetlistError, match=r"n\.xint1\.xota\.xmz\.nsg13_lv_nmos of the density plot"):
        noise.evaluate(setup, _log())


def test_device_without_group_fails(environ):
    setup = noise.settings(environ)
    _spectra(setup.folder)
    rules = [rule for rule in noise.RULES if rule[0] != "trim"]
    with pytest.raises(netlist_groups.NetlistError, match=r"n\.xtrim\.xu5\.nsg13_lv_pmos falls in no noise group"):
        noise.evaluate(setup, _log(), noise.grouping(setup, rules))


@pytest.mark.parametrize("group", ["switches", "capacitors", "bench"])
def test_empty_unsampled_group_fails(environ, group):
    setup = noise.settings(environ)
    _spectra(setup.folder, {device: value for device, value in DEVICES.items() if value[0] != group})
    with pytest.raises(noise.NoiseBenchError, match=f"no device of the density plot falls in {group}$"):
        noise.evaluate(setup, _log())


def test_garbled_netlist_fails_before_the_run(environ, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist.read_text().replace("XMT TAIL VBP VDD VDD sg13_lv_pmos", "XMT TAIL VBP sg13_lv_pmos"))
    with pytest.raises(netlist_groups.NetlistError, match="xmt has 2 nodes, and sg13_lv_pmos has 4"):
        noise.run(noise.settings(environ))
    assert not (tmp_path / "run" / "noise.sp").exists()


# ------------------------------------------------------------------------------
# Whole command with a stand-in simulator
# ------------------------------------------------------------------------------
@pytest.fixture
def command(environ, tmp_path, monkeypatch):
    spectra = tmp_path / "spectra"
    _spectra(spectra)

    def run(body):
        tools = tmp_path / "bin"
        tools.mkdir(exist_ok=True)
        tool = tools / "ngspice"
        tool.write_text("#!/bin/sh\n" + body.replace("SPECTRA", str(spectra)).replace("LOG", _log()))
        tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{tools}:/usr/local/bin:/usr/bin:/bin")
        return noise.main(environ)
    return run


COPY = "cp SPECTRA/noise_inband.wrdata SPECTRA/noise_wide.wrdata .\ncat <<END\nLOGEND\n"


def test_command_prints_figures(command, capsys, environ):
    assert command(COPY) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "Estimate from .noise plus kT/C; ngspice has no periodic noise analysis."
    names = [line.split(" = ")[0] for line in out[1:]]
    assert names[:6] == ["op_v1_mv", "op_cm_shift_mv", "vn_inband_uvrms", "vn_sampled_uvrms", "vn_ktc_uvrms", "vn_uvrms"]
    assert names[6:] == [f"vn_inband_{group}_uvrms" for group in noise.GROUPS] + \
        [f"vn_wide_{group}_uvrms" for group in noise.GROUPS]
    folder = noise.settings(environ).folder
    assert (folder / "noise.sp").is_file() and (folder / "noise.log").is_file()
    assert not (folder / "noise_inband.wrdata").exists()


@pytest.mark.parametrize("body, message", [
    (COPY + "echo 'Error: no such vector onoise_spectrum'\n", "no such vector"),
    (COPY + "exit 1\n", "exit"),
    ("cp SPECTRA/noise_inband.wrdata .\ncat <<END\nLOGEND\n", "wrote no noise_wide.wrdata"),
    ("cp SPECTRA/noise_inband.wrdata SPECTRA/noise_wide.wrdata .\n", "op_v1_mv 0 times"),
    ("cp SPECTRA/noise_inband.wrdata .\nhead -c 3000 SPECTRA/noise_wide.wrdata > noise_wide.wrdata\n"
     "cat <<END\nLOGEND\n", r"line \d+ has \d+ values for 11 columns"),
])
def test_command_fails(command, capsys, body, message):
    assert command(body) != 0
    assert re.search(message, capsys.readouterr().err)


@pytest.mark.parametrize("line, flagged", [
    ("Error: no such vector onoise_spectrum", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21: trouble with node", True),
    ("Error on line 12 :", True),
    ("Error: the clocked transient ends with v1 at 150 mV", True),
    ("Warning: Dynamic gmin stepping failed", False),
    ("Note: Transient op finished successfully", False),
    ("No. of Data Rows : 121", False),
])
def test_log_errors(line, flagged):
    assert bool(noise.log_errors(f"Circuit: * deck\n{line}\n")) == flagged
