# ============================================================================
# test_wide_spacing.py               Space beside wide metal lines
# ============================================================================
import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from scripts.wide_spacing import KIT_RULES, SpacingError, main, read_cell, read_rules, violations, worst

# Rule values of the kit's tables 5.16 and 5.17
VALUES = {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "M1_f": 0.6, "M1_f_w": 10.0, "M1_f_cr": 10.0,
          "Mn_e": 0.24, "Mn_e_w": 0.39, "Mn_e_cr": 1.0, "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0}
METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)


@pytest.fixture
def values_file(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": VALUES}))
    return path


def layout_of(tmp_path, boxes, name="case.gds", top="top"):
    """A GDS whose top cell holds boxes (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    path = tmp_path / name
    layout.write(str(path))
    return path


def lines(layer, width_left, width_right, space, run, x=0.0, y=0.0):
    """Two vertical lines side by side, facing over the given run."""
    return [(layer, x - width_left, y, x, y + run),
            (layer, x + space, y, x + space + width_right, y + run)]


def found_in(tmp_path, values_file, boxes):
    layout, cell = read_cell(layout_of(tmp_path, boxes), "top")
    return violations(layout, cell, read_rules(values_file))


def test_two_wide_lines_too_close(tmp_path, values_file):
    found = found_in(tmp_path, values_file, lines(METAL3, 2.0, 2.0, 0.22, 5.0, x=10.0, y=-2.0))
    assert len(found) == 1
    name, space, run, x, y = found[0]
    assert name == "M3.e"
    assert space == pytest.approx(0.22, abs=1e-6)
    assert run == pytest.approx(5.0, abs=1e-6)
    assert (x, y) == pytest.approx((10.11, 0.5), abs=1e-6)


def test_a_wide_line_shields_none(tmp_path, values_file):
    # both lines wide, as the VSS spine beside the RTN pin was
    found = found_in(tmp_path, values_file, lines(METAL3, 0.6, 2.0, 0.22, 97.0))
    assert [row[0] for row in found] == ["M3.e"]


@pytest.mark.parametrize("space, count", [(0.239, 1), (0.24, 0), (0.3, 0)])
def test_space_limit(tmp_path, values_file, space, count):
    assert len(found_in(tmp_path, values_file, lines(METAL3, 2.0, 2.0, space, 5.0))) == count


@pytest.mark.parametrize("left, right, count", [(0.39, 0.39, 0), (0.30, 0.40, 1), (0.40, 0.30, 1)])
def test_width_limit(tmp_path, values_file, left, right, count):
    assert len(found_in(tmp_path, values_file, lines(METAL3, left, right, 0.22, 5.0))) == count


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_run_limit(tmp_path, values_file, run, count):
    assert len(found_in(tmp_path, values_file, lines(METAL3, 2.0, 2.0, 0.22, run))) == count


def test_metal1_has_its_own_limits(tmp_path, values_file):
    # 0.35 um lines 0.21 um apart break M1.e but not Mn.e
    assert [row[0] for row in found_in(tmp_path, values_file, lines(METAL1, 0.35, 0.35, 0.21, 5.0))] == ["M1.e"]
    assert found_in(tmp_path, values_file, lines(METAL2, 0.35, 0.35, 0.21, 5.0)) == []


def test_very_wide_line(tmp_path, values_file):
    found = found_in(tmp_path, values_file, lines(METAL2, 12.0, 0.6, 0.5, 20.0))
    assert [row[0] for row in found] == ["M2.f"]
    assert found[0][1] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("spaces", [(0.22, 0.23), (0.23, 0.22)])
def test_worst_in_either_order(tmp_path, values_file, spaces):
    boxes = lines(METAL3, 2.0, 2.0, spaces[0], 5.0) + lines(METAL3, 2.0, 2.0, spaces[1], 5.0, x=20.0)
    found = found_in(tmp_path, values_file, boxes)
    assert len(found) == 2
    assert worst(found) == pytest.approx({"M3.e": 0.22}, abs=1e-6)


def test_main_fails_on_a_violation(tmp_path, values_file, capsys):
    path = layout_of(tmp_path, lines(METAL3, 2.0, 2.0, 0.22, 5.0))
    assert main([str(path), "--top", "top", "--rules", str(values_file)]) == 1
    assert "M3.e: space 0.220 um over 5.00 um" in capsys.readouterr().out
    clean = layout_of(tmp_path, lines(METAL3, 2.0, 2.0, 0.24, 5.0), name="clean.gds")
    assert main([str(clean), "--top", "top", "--rules", str(values_file)]) == 0


def test_missing_layout_fails(tmp_path, values_file):
    assert main([str(tmp_path / "none.gds"), "--rules", str(values_file)]) == 2


def test_garbled_layout_fails(tmp_path, values_file):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    assert main([str(path), "--top", "top", "--rules", str(values_file)]) == 2


def test_missing_cell_fails(tmp_path, values_file):
    path = layout_of(tmp_path, lines(METAL3, 2.0, 2.0, 0.3, 5.0))
    assert main([str(path), "--top", "rovsig_integ1", "--rules", str(values_file)]) == 2


def test_no_metal_fails(tmp_path, values_file):
    layout, cell = read_cell(layout_of(tmp_path, [((1, 0), 0, 0, 5, 5)]), "top")
    with pytest.raises(SpacingError, match="no shapes"):
        violations(layout, cell, read_rules(values_file))


@pytest.mark.parametrize("text", ['{"drc_rules": {"Mn_e": 0.24}}',
                                  "not json",
                                  json.dumps({"drc_rules": VALUES | {"M1_e": "wide"}}),
                                  json.dumps({"drc_rules": VALUES | {"Mn_e": 0}})])
def test_garbled_rules_fail(tmp_path, text):
    rules = tmp_path / "rules.json"
    rules.write_text(text)
    path = layout_of(tmp_path, lines(METAL3, 2.0, 2.0, 0.3, 5.0))
    assert main([str(path), "--top", "top", "--rules", str(rules)]) == 2


def test_kit_values():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    checked = {name: rest for name, *rest in read_rules(Path(os.environ["PDK_ROOT"]) / KIT_RULES)}
    assert checked["M3.e"] == [(30, 0), 0.24, 0.39, 1.0]
    assert checked["M1.e"] == [(8, 0), 0.22, 0.3, 1.0]
    assert len(checked) == 10
