# ==============================================================================
# test_hold_cm.py                 Common-mode hold correction, known answer
# ==============================================================================
# benches/hold_cm.ngs moves each CMC hold by twice its common-mode error and
# solves the point again. The case leaks a known current into each CMC node,
# which moves the outputs by -rhold ileak/2 before the correction.

import math
import re

import pytest

from conftest import CASES, ROOT, CaseError, run_case

CASE  = CASES / "hold_cm_linear.sp"
RHOLD = 100e6


def run(folder, deck):
    log = run_case(folder, CASE.name, deck, timeout=60)
    printed = {}
    for name, value in re.findall(r"^\s*(\w+_mv)\s*=\s*(\S+)\s*$", log, re.M):
        assert name not in printed, f"{name} printed twice"
        printed[name] = float(value)
        assert math.isfinite(printed[name])
    return printed


def with_leaks(first, second):
    deck = CASE.read_text()
    deck, count = re.subn(r"^\.param ileak1 = \S+\s+ileak2 = \S+$", f".param ileak1 = {first}  ileak2 = {second}",
                          deck, flags=re.M)
    assert count == 1
    return deck


@pytest.mark.parametrize("first, second", [(2e-10, -1e-10), (-1e-10, 2e-10)])
def test_correction_known_answer(tmp_path, first, second):
    printed = run(tmp_path, with_leaks(first, second))
    assert printed["hold_cm1_mv"] == pytest.approx(-1000 * RHOLD * first / 2, rel=0.01)
    assert printed["hold_cm2_mv"] == pytest.approx(-1000 * RHOLD * second / 2, rel=0.01)
    assert abs(printed["after_cm1_mv"]) < 1e-3
    assert abs(printed["after_cm2_mv"]) < 1e-3


def test_missing_transient_value_fails(tmp_path):
    deck = CASE.read_text()
    deck, count = re.subn(r'^let x = v\(t2\)\nset tcm2 = "\$&x"\n', "", deck, flags=re.M)
    assert count == 1
    with pytest.raises(CaseError):
        run(tmp_path, deck)


def test_decks_source_the_correction():
    for deck in ("benches/ota1.sp", "benches/ota2.sp"):
        assert "source benches/hold_cm.ngs" in (ROOT / deck).read_text()
    assert "source {hold_cm}" in (ROOT / "benches" / "noise.py").read_text()
