# ==============================================================================
# test_model_blocks.py                 Quantizer offset from a strobed staircase
# ==============================================================================

import sys

import numpy as np
import pytest

from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import model_blocks  # noqa: E402

VDD    = 1.2
INPUTS = model_blocks.quantizer_levels()


def staircase(decisions):
    return np.where(np.asarray(decisions, bool), VDD, 0.0)


def test_levels_run_symmetric_about_zero():
    assert INPUTS[0] == pytest.approx(-0.8e-3) and INPUTS[-1] == pytest.approx(0.8e-3)
    assert len(INPUTS) == model_blocks.LEVELS


@pytest.mark.parametrize("turn", [3, 8, 12])
def test_clean_step_gives_the_mid_point(turn):
    decisions = [k >= turn for k in range(len(INPUTS))]
    offset = model_blocks.decision_offset(staircase(decisions), VDD)
    assert offset == pytest.approx((INPUTS[turn - 1] + INPUTS[turn]) / 2)


def test_alternating_band_gives_its_centre():
    decisions = [False] * 6 + [True, False, True, False, True] + [True] * 6
    assert model_blocks.decision_offset(staircase(decisions), VDD) == pytest.approx(-0.05e-3)
    mirrored = [False] * 6 + [False, False, True, False, True] + [True] * 6
    assert model_blocks.decision_offset(staircase(mirrored), VDD) == pytest.approx(0.05e-3)


@pytest.mark.parametrize("decisions", [
    [True] * 17,                     # offset below the staircase
    [False] * 17,                    # offset above it
    [k < 8 for k in range(17)],      # decisions fall as the input rises
])
def test_offset_outside_or_reversed_fails(decisions):
    with pytest.raises(model_blocks.BlockError):
        model_blocks.decision_offset(staircase(decisions), VDD)


def test_mid_supply_decision_fails():
    levels = staircase([k >= 8 for k in range(17)])
    levels[5] = VDD / 2
    with pytest.raises(model_blocks.BlockError):
        model_blocks.decision_offset(levels, VDD)
