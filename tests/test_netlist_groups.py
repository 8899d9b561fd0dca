# ==============================================================================
# test_netlist_groups.py               Device groups from netlist connectivity
# ==============================================================================

import importlib.util
import random
import re
from collections import Counter

import pytest

from conftest import CASES, ROOT
from scripts import netlist_groups

_spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise)

CELLS   = CASES / "noise_cells.spice"
FIXTURE = CASES / "noise_fixture.inc"
DEVICES = CASES / "noise_devices.txt"

# Devices of each group in the schematic copy, checked against the instance
# patterns that the bench used before it read the netlist
COUNTS = {
    "input_pair": 2,
    "sinks":      2,
    "sources":    3,
    "cmfb":       1,
    "cascodes":   4,
    "boosters":   10,
    "switches":   42,
    "capacitors": 107,
    "dummies":    0,
    "trim":       30,
    "bias":       29,
    "stage2":     99,
    "quantizer":  34,
    "clocks":     0,
    "bench":      29,
}


def _devices():
    return [line for line in DEVICES.read_text().splitlines() if line and not line.startswith("#")]


def _grouping(cells=None, fixture=None, rules=noise.RULES):
    sources = [("cells", cells or CELLS.read_text()), ("fixture", fixture or FIXTURE.read_text())]
    return netlist_groups.Grouping(netlist_groups.parse(sources), rules)


def _groups(grouping, devices):
    return {device: grouping.group_of(device) for device in devices}


# ------------------------------------------------------------------------------
# Flattened copy, as a layout extractor writes it
# ------------------------------------------------------------------------------
def flatten(text, cell="rovsig_integ1", seed=1):
    """The netlist with the cell expanded in place into kit devices X0, X1, ...
    in shuffled order, internal nets n0, n1, ..., drain and source (with their
    areas and perimeters) swapped on every other MOS and a wire capacitor on
    every internal net. Subcircuits used only by the cell are dropped. Returns
    the text and the new name of each old device path below the cell (xota.xm1
    to x17)."""
    definitions, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            definitions[current] = (words[2:], [])
        elif words and words[0].lower() == ".ends":
            current = None
        elif current and words and not line.startswith("*"):
            definitions[current][1].append(words)

    def split(words):
        cut = next((index for index, word in enumerate(words) if "=" in word), len(words))
        return words[cut - 1].lower(), words[1:cut - 1], words[cut:]

    used = set()

    def expand(name, prefix, nets):
        for words in definitions[name][1]:
            model, nodes, parameters = split(words)
            mapped = [nets.get(node, f"{prefix}{node}") for node in nodes]
            if model in definitions:
                used.add(model)
                inner = definitions[model][0]
                yield from expand(model, f"{prefix}{words[0].lower()}.", dict(zip(inner, mapped)))
            else:
                yield f"{prefix}{words[0].lower()}", model, mapped, parameters

    ports = definitions[cell][0]
    leaves = list(expand(cell, "", {port: port for port in ports}))
    random.Random(seed).shuffle(leaves)

    swap = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
    renamed, names, lines = {}, {}, []
    for index, (path, model, nets, parameters) in enumerate(leaves):
        nets = [net if net in ports else renamed.setdefault(net, f"n{len(renamed)}") for net in nets]
        if model.startswith("sg13_") and index % 2:
            nets[0], nets[2] = nets[2], nets[0]
            parameters = [swap.get(word.split("=")[0], word.split("=")[0]) + word[word.index("="):]
                          if "=" in word else word for word in parameters]
        names[path] = f"x{index}"
        lines.append(" ".join([f"X{index}", *nets, model, *parameters]))
    lines += [f"C{index} {net} VSS 1f" for index, net in enumerate(renamed.values())]

    elsewhere = {split(words)[0] for name, (_, body) in definitions.items() if name not in used | {cell}
                 for words in body}
    dropped = (used - elsewhere) | {cell}
    out, skip = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            skip = words[1].lower() in dropped
            if words[1].lower() == cell:
                out += [f".subckt {cell} {' '.join(ports)}", *lines, f".ends {cell}"]
        if not skip:
            out.append(line)
        if words and words[0].lower() == ".ends":
            skip = False
    return "\n".join(out) + "\n", names


def _flat_name(device, names, instance="xint1"):
    levels = device.split(".")
    if len(levels) < 3 or levels[1] != instance:
        return device
    for cut in range(len(levels), 2, -1):
        path = ".".join(levels[2:cut])
        if path in names:
            return ".".join([levels[0], instance, names[path], *levels[cut:]])
    raise KeyError(device)


@pytest.fixture(scope="module")
def flat():
    return flatten(CELLS.read_text())


def test_flat_copy_is_renamed(flat):
    text, names = flat
    body = text[text.index(".subckt rovsig_integ1"):text.index(".ends rovsig_integ1")]
    assert "rovsig_ota1" not in text
    assert not re.search(r"(?im)^X(OTA|S1PN|M1|CS1P0)\s", body)
    assert not re.search(r"(?i)\s(TAIL|TSP|BSP|GBP|NBL)\s", body)
    assert len(names) == 191 and sorted(names.values()) == sorted(f"x{index}" for index in range(191))
    assert re.search(r"(?m)^C0 n\d+ VSS 1f$", body)


# ------------------------------------------------------------------------------
# Groups of the schematic and of its flattened copy
# ------------------------------------------------------------------------------
def test_schematic_counts():
    found = Counter(_groups(_grouping(), _devices()).values())
    assert {group: found[group] for group in noise.GROUPS} == COUNTS
    assert sum(COUNTS.values()) == len(_devices()) == 392


def test_flat_copy_groups_as_schematic(flat):
    text, names = flat
    schematic = _groups(_grouping(), _devices())
    flattened = _groups(_grouping(cells=text), [_flat_name(device, names) for device in schematic])
    assert Counter(flattened.values()) == Counter(schematic.values())
    assert [flattened[_flat_name(device, names)] for device in schematic] == list(schematic.values())
    below = [device for device in flattened if device.split(".")[1:2] == ["xint1"]]
    assert len(below) == 177 and not [device for device in below if ".xota." in device]


@pytest.mark.parametrize("seed", [2, 3])
def test_flat_copy_in_other_orders(seed):
    text, names = flatten(CELLS.read_text(), seed=seed)
    schematic = _groups(_grouping(), _devices())
    flattened = _groups(_grouping(cells=text), [_flat_name(device, names) for device in schematic])
    assert [flattened[_flat_name(device, names)] for device in schematic] == list(schematic.values())


def test_shorted_dummies_group_apart(flat):
    # A layout's end dummies have drain and source on one net, whatever
    # their gate, and fall in no other group.
    text, names = flat
    pair = next(line for line in text.splitlines() if " sg13_lv_pmos " in line and " VGN " in line)
    tail = pair.split()[3]
    dummies = (f"XD0 {tail} {tail} {tail} VDD sg13_lv_pmos w=20u l=1.2u\n"
               "XD1 FOLDP FOLDP FOLDP VSS sg13_lv_nmos w=5u l=0.5u\n"
               "XD2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=8u\n")
    text = text.replace(".ends rovsig_integ1", dummies + ".ends rovsig_integ1", 1)
    grouping = _grouping(cells=text)
    devices = [f"n.xint1.xd{k}.nsg13_lv_{kind}" for k, kind in enumerate(("pmos", "nmos", "nmos"))]
    assert [grouping.group_of(device) for device in devices] == ["dummies"] * 3
    pair = _flat_name("n.xint1.xota.xm1.nsg13_lv_pmos", names)
    assert grouping.group_of(pair) == "input_pair"


def test_stages_and_nets():
    netlist = netlist_groups.parse([("cells", CELLS.read_text()), ("fixture", FIXTURE.read_text())])
    stage = netlist.devices["xint1.xota.xbap"].stage
    assert sorted(device.path for device in stage) == [
        "xint1.xota.xbap", "xint1.xota.xbdp", "xint1.xota.xbmp", "xint1.xota.xbrp", "xint1.xota.xbtp"]
    assert netlist.devices["xint1.xota.xm1"].nets == ("foldn", "vg1p", "xint1.xota.tail", "vdd")
    assert netlist.devices["rsup"].nets == ("sup", "vdd") and netlist.devices["rsup"].block == ""


# ------------------------------------------------------------------------------
# Garbled netlists and device lists
# ------------------------------------------------------------------------------
def _edit(old, new):
    text = CELLS.read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("cells, message", [
    (_edit("XMT TAIL", "?MT TAIL"), r"cells line \d+ cannot be read as an element"),
    (_edit("XMT TAIL", "QMT TAIL"), r"qmt is an element of type 'q'"),
    (_edit("XM1 FOLDN INP TAIL VDD sg13_lv_pmos", "XM1 FOLDN INP TAIL sg13_lv_pmos"),
     r"xm1 has 3 nodes, and sg13_lv_pmos has 4"),
    (_edit("XOTA VDD VSS VGP VGN", "XOTA VDD VSS VGP"), r"xota has 15 nodes, and rovsig_ota1 has 16"),
    (_edit("XCD OUTP OUTN cap_cmim", "XCD OUTP cap_cmim"), r"xcd has 1 nodes, and cap_cmim has 2"),
    (_edit("XCD OUTP OUTN cap_cmim", "XCD OUTP OUTN cap_mim"), r"cap_mim, which is neither defined nor a kit"),
    (_edit(".ends rovsig_ota1", "* end"), r"\.subckt inside rovsig_ota1"),
])
def test_garbled_netlist_fails(cells, message):
    with pytest.raises(netlist_groups.NetlistError, match=message):
        _grouping(cells=cells)


@pytest.mark.parametrize("fixture, message", [
    ("RSUP   sup\n", "rsup has too few nodes"),
    ("RSUP   sup    r=0.5\n", "rsup has too few nodes"),
    ("+ RSUP sup VDD 0.5\n", "line 1 continues no line"),
    (".subckt lone a\nR1 a 0 1k\n", "lone has no .ends"),
    (".control\nop\n", ".control has no .endc"),
    (".subckt loop a\nXL a loop\n.ends\nXLOOP n loop\n", "nest deeper than 50"),
])
def test_garbled_fixture_fails(fixture, message):
    with pytest.raises(netlist_groups.NetlistError, match=message):
        _grouping(fixture=fixture)


@pytest.mark.parametrize("device", [
    "n.xint1.xota.xmz.nsg13_lv_nmos",
    "n.xint1.xota.nsg13_lv_pmos",
    "n.xint1.xota",
    "r.rsup.r1",
    "rsupply",
])
def test_device_not_in_netlist_fails(device):
    with pytest.raises(netlist_groups.NetlistError, match=rf"{re.escape(device)} of the density plot is not in"):
        _grouping().group_of(device)


def test_flat_device_under_its_old_name_fails(flat):
    with pytest.raises(netlist_groups.NetlistError, match="is not in the netlist"):
        _grouping(cells=flat[0]).group_of("n.xint1.xota.xm1.nsg13_lv_pmos")


@pytest.mark.parametrize("extra_first", [False, True])
def test_device_in_two_groups_fails(extra_first):
    extra = ("ota", "xint1", lambda device: device.mos)
    rules = (extra, *noise.RULES) if extra_first else (*noise.RULES, extra)
    order = "ota, input_pair" if extra_first else "input_pair, ota"
    with pytest.raises(netlist_groups.NetlistError, match=rf"xm1\.nsg13_lv_pmos falls in the noise groups {order}$"):
        _grouping(rules=rules).group_of("n.xint1.xota.xm1.nsg13_lv_pmos")


def test_device_in_no_group_fails():
    rules = [rule for rule in noise.RULES if rule[0] != "cascodes"]
    with pytest.raises(netlist_groups.NetlistError, match=r"xmqn\.nsg13_lv_pmos falls in no noise group"):
        _grouping(rules=rules).group_of("n.xint1.xota.xmqn.nsg13_lv_pmos")


def test_bad_device_name_fails():
    with pytest.raises(netlist_groups.NetlistError, match="cannot be read as a type letter"):
        _grouping().group_of("n.xint1..xm1")
