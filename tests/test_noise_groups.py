# ==============================================================================
# test_noise_groups.py                 Noise integration and device groups
# ==============================================================================

import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, log_grid, write_density
from scripts import netlist_groups, noise_groups

FOUR_KT = 4 * 1.380649e-23 * 300.15
CHAIN   = 6e3
SHUNT   = 10e3


# ------------------------------------------------------------------------------
# Known answer from ngspice
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def resistors(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("noise_resistors")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "noise_resistors.sp").write_text((CASES / "noise_resistors.sp").read_text())
    subprocess.run(["ngspice", "-b", "noise_resistors.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder / "noise_resistors.wrdata"


def _any(device):
    return True


def _grounded(device):
    return "0" in device.ends


def _floating(device):
    return "0" not in device.ends


def _inner(device):
    return all(netlist_groups.internal(net) for net in device.ends)


def _resistor_groups(*rules):
    netlist = netlist_groups.parse([("noise_resistors.sp", (CASES / "noise_resistors.sp").read_text())])
    return netlist_groups.Grouping(netlist, rules)


@pytest.mark.parametrize("rules", [
    (("chain", "xchain", _any), ("shunt", "xshunt", _any)),
    (("shunt", "xshunt", _grounded), ("chain", "xchain", _floating)),
])
def test_resistor_groups_known_answer(resistors, rules):
    found, total = noise_groups.powers(resistors, _resistor_groups(*rules))
    band = 10e3 - 1
    chain = FOUR_KT * CHAIN * (SHUNT / (CHAIN + SHUNT)) ** 2 * band
    shunt = FOUR_KT * SHUNT * (CHAIN / (CHAIN + SHUNT)) ** 2 * band
    assert list(found) == [group for group, _, _ in rules]
    assert found["chain"] == pytest.approx(chain, rel=0.01)
    assert found["shunt"] == pytest.approx(shunt, rel=0.01)
    assert total == pytest.approx(FOUR_KT * CHAIN * SHUNT / (CHAIN + SHUNT) * band, rel=0.01)


def test_resistor_columns(resistors):
    spectrum = noise_groups.read(resistors)
    assert sorted(spectrum.devices) == ["r.xchain.r1", "r.xchain.r2", "r.xchain.r3", "r.xshunt.r4"]
    assert spectrum.frequency.size == 81


def test_resistor_without_group_fails(resistors):
    with pytest.raises(netlist_groups.NetlistError, match=r"r\.xshunt\.r4 falls in no noise group"):
        noise_groups.powers(resistors, _resistor_groups(("chain", "xchain", _any)))


def test_resistor_in_two_groups_fails(resistors):
    grouping = _resistor_groups(("chain", "xchain", _any), ("middle", "xchain", _inner), ("shunt", "xshunt", _any))
    with pytest.raises(netlist_groups.NetlistError, match=r"r\.xchain\.r2 falls in the noise groups chain, middle"):
        noise_groups.powers(resistors, grouping)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("low, high", [(1, 10e3), (10e3, 10e9)])
def test_integrate_flicker(low, high):
    frequency = log_grid(low, high)
    assert noise_groups.integrate(frequency, np.sqrt(3e-12 / frequency)) == pytest.approx(3e-12 * math.log(high / low), rel=1e-9)


@pytest.mark.parametrize("low, high", [(1, 10e3), (10e3, 10e9)])
def test_integrate_white(low, high):
    frequency = log_grid(low, high)
    assert noise_groups.integrate(frequency, np.full(frequency.size, 5e-9)) == pytest.approx(25e-18 * (high - low), rel=1e-9)


def test_integrate_zero_end():
    frequency = np.array([1.0, 2.0, 4.0])
    assert noise_groups.integrate(frequency, np.sqrt([0.0, 1.0, 1.0])) == pytest.approx(math.log(2) + 2.0, rel=1e-12)


# ------------------------------------------------------------------------------
# Device columns
# ------------------------------------------------------------------------------
NETLIST = """\
XINT1  a      b      integ
XBIAS  a      b      bias
RLOAD  a      0      1k
.subckt integ p q
XOTA   p      q      ota
.ends integ
.subckt ota p q
XM1    p      q      p      q      sg13_lv_pmos w=1u l=1u
.ends ota
.subckt bias p q
XR1    p      q      q      rppd w=1u l=10u
XM1    p      p      q      q      sg13_lv_nmos w=1u l=1u
.ends bias
"""


def _grouping(*extra, first=False):
    rules = (("pair", "xint1", lambda device: device.gate == "b"), ("shunt", "", _grounded), ("bias", "xbias", _any))
    rules = (*extra, *rules) if first else (*rules, *extra)
    return netlist_groups.Grouping(netlist_groups.parse([("netlist", NETLIST)]), rules)


GROUPS = _grouping()


def _device_file(path, total=None):
    frequency = log_grid(1, 10e3)
    columns = [
        ("onoise_n.xint1.xota.xm1.nsg13_lv_pmos", 5e-9),
        ("onoise_n.xint1.xota.xm1.nsg13_lv_pmos_flicker", 3e-9),
        ("onoise_n.xint1.xota.xm1.nsg13_lv_pmos_flicker", 0.0),
        ("onoise_n.xint1.xota.xm1.nsg13_lv_pmos_idid", 4e-9),
        ("onoise_n.xbias.xr1.nr1", 2e-9),
        ("onoise_n.xbias.xr1.nr1_body 1/f noise", 0.0),
        ("onoise_n.xbias.xr1.nr1_body thermal noise", 2e-9),
        ("onoise_rload", 1e-9),
        ("onoise_rload_thermal", 1e-9),
    ]
    return write_density(path, frequency, columns, total)


def test_sources_are_counted_once(tmp_path):
    found, total = noise_groups.powers(_device_file(tmp_path / "d.wrdata"), GROUPS)
    band = 10e3 - 1
    assert found == pytest.approx({"pair": 25e-18 * band, "shunt": 1e-18 * band, "bias": 4e-18 * band}, rel=1e-9)
    assert total == pytest.approx(30e-18 * band, rel=1e-9)


def test_spaced_source_names(tmp_path):
    spectrum = noise_groups.read(_device_file(tmp_path / "d.wrdata"))
    assert list(spectrum.devices) == ["n.xint1.xota.xm1.nsg13_lv_pmos", "n.xbias.xr1.nr1", "rload"]


@pytest.mark.parametrize("scale, fails", [(1.004, False), (0.996, False), (1.006, True), (0.994, True)])
def test_total_must_match_devices(tmp_path, scale, fails):
    frequency = log_grid(1, 10e3)
    total = np.full(frequency.size, math.sqrt(30e-18))
    total[40] *= scale
    path = _device_file(tmp_path / "d.wrdata", total)
    if fails:
        with pytest.raises(noise_groups.NoiseError, match="at 100 Hz"):
            noise_groups.powers(path, GROUPS)
    else:
        noise_groups.powers(path, GROUPS)


@pytest.mark.parametrize("device, message", [
    ("onoise_n.xint1.xota.xm9.nsg13_lv_pmos", r"n\.xint1\.xota\.xm9\.nsg13_lv_pmos of the density plot is not in"),
    ("onoise_n.xint1.xota.xm1a.nsg13_lv_pmos", r"xm1a\.nsg13_lv_pmos of the density plot is not in"),
    ("onoise_n.xint1.xm1.nsg13_lv_pmos", r"xint1\.xm1\.nsg13_lv_pmos of the density plot is not in"),
    ("onoise_n.xbias.xm1.nsg13_lv_nmos", None),
])
def test_device_levels(tmp_path, device, message):
    frequency = log_grid(1, 10e3)
    path = write_density(tmp_path / "d.wrdata", frequency, [(device, 1e-9)])
    if message:
        with pytest.raises(netlist_groups.NetlistError, match=message):
            noise_groups.powers(path, GROUPS)
    else:
        assert noise_groups.powers(path, GROUPS)[0]["bias"] > 0


@pytest.mark.parametrize("first", [True, False])
def test_two_groups_in_both_orders(tmp_path, first):
    path = _device_file(tmp_path / "d.wrdata")
    order = "ota, pair" if first else "pair, ota"
    with pytest.raises(netlist_groups.NetlistError, match=f"xm1.nsg13_lv_pmos falls in the noise groups {order}$"):
        noise_groups.powers(path, _grouping(("ota", "xint1", _any), first=first))


def test_group_outside_the_names_fails(tmp_path):
    class Stray:
        names = ("pair", "shunt")

        def group_of(self, device):
            return "bias" if "xbias" in device else GROUPS.group_of(device)

    with pytest.raises(noise_groups.NoiseError, match=r"n\.xbias\.xr1\.nr1 falls in bias, which is not one of"):
        noise_groups.powers(_device_file(tmp_path / "d.wrdata"), Stray())


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(noise_groups.NoiseError, match="does not exist"):
        noise_groups.powers(tmp_path / "absent.wrdata", GROUPS)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:5] + [lines[5].replace("e-09", "e-O9", 1)] + lines[6:], "line 6 is not a row of numbers"),
    (lambda lines: lines[:7] + [lines[7].rsplit(" ", 3)[0]] + lines[8:], "line 8 has"),
    (lambda lines: [lines[0].replace("onoise_spectrum", "onoise_total")] + lines[1:], "no onoise_spectrum"),
    (lambda lines: [lines[0].replace("frequency", "time", 1)] + lines[1:], "header starts with 'time'"),
    (lambda lines: lines[:2], "too few"),
    (lambda lines: [lines[0]] + lines[1:4][::-1] + lines[4:], "do not rise"),
    (lambda lines: lines[:9] + [lines[9].replace("5.000000000000e-09", "nan", 1)] + lines[10:], "not finite"),
])
def test_garbled_file_fails(tmp_path, edit, message):
    path = _device_file(tmp_path / "d.wrdata")
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(noise_groups.NoiseError, match=message):
        noise_groups.powers(path, GROUPS)


def test_unreadable_device_name_fails(tmp_path):
    path = write_density(tmp_path / "d.wrdata", log_grid(1, 10e3), [("onoise_xint1..xm1", 1e-9)])
    with pytest.raises(netlist_groups.NetlistError, match="cannot be read"):
        noise_groups.powers(path, GROUPS)
