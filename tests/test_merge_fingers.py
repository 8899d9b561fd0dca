# ============================================================================
# test_merge_fingers.py              Finger merging of extracted netlists
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from scripts.merge_fingers import NetlistError, merge

ROOT = Path(__file__).resolve().parents[1]

# Three fingers of one device, the middle one written source first, a
# fourth finger on another gate and a dummy with every terminal on VSS.
NETLIST = """\
* cell, extracted by Magic
.subckt cell D G H VSS
X0 D G VSS VSS sg13_lv_nmos ad=1p pd=10u as=3p ps=30u w=10u l=8u pre_layout=0
X1 VSS G D VSS sg13_lv_nmos ad=5p pd=50u as=2p ps=20u w=10u l=8u pre_layout=0
X2 D G VSS VSS sg13_lv_nmos ad=1p pd=10u as=3p ps=30u w=10u l=8u pre_layout=0
X3 D H VSS VSS sg13_lv_nmos ad=1p pd=10u as=3p ps=30u w=10u l=8u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=10u as=1p ps=10u w=10u l=8u pre_layout=0
C0 D VSS 1.5e-15
.ends cell
"""


def devices(text):
    out = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(field.split("=") for field in fields[6:])
            out[fields[0]] = (fields[1:5], params)
    return out


def test_fingers_merge_with_orientation():
    merged = devices(merge(NETLIST))
    assert set(merged) == {"X0", "X3", "X4"}
    nodes, params = merged["X0"]
    assert nodes == ["D", "G", "VSS", "VSS"]
    assert params["w"] == "30u" and params["ng"] == "3" and params["l"] == "8u"
    # X1 is flipped, so its source area (2p) lands on the drain side
    assert params["ad"] == "4p" and params["as"] == "11p"
    assert params["pd"] == "40u" and params["ps"] == "110u"
    assert params["pre_layout"] == "0"


def test_other_gate_and_capacitors_kept():
    text = merge(NETLIST)
    assert devices(text)["X3"][1]["ng"] == "1"
    assert "C0 D VSS 1.5e-15" in text
    assert text.index(".subckt") < text.index("X0") < text.index(".ends")


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        merge(NETLIST.replace("w=10u l=8u pre_layout=0\nX2", "w=10u l=eight pre_layout=0\nX2"))


def test_missing_width_fails():
    with pytest.raises(NetlistError):
        merge(NETLIST.replace("as=2p ps=20u w=10u", "as=2p ps=20u"))


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                          str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                          str(empty), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode == 1
