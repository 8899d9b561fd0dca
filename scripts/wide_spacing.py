#!/usr/bin/env python3
# ============================================================================
# wide_spacing.py                    Metal spacing beside wide lines
# ============================================================================
"""Check the kit's rules for the space beside a wide metal line.

M1.e, M1.f, Mn.e and Mn.f ask a larger space where at least one of two lines
is wider than a limit over a parallel run longer than another. The kit's
KLayout deck measures them from the metal to its own wide part with
shielding on, and where both lines are wide the copy of the nearer line
shields the pair, so two wide lines closer than the rule pass that deck.
This check measures the same rules without shielding.
"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import klayout.db as db

# Metal1 to Metal5, drawing datatype
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
KIT_RULES = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"


class SpacingError(ValueError):
    pass


def rules(values):
    """(name, layer, space, width, run) in um for each rule, from the kit's rule values."""
    found = []
    for metal, layer in METALS.items():
        prefix = "M1" if metal == 1 else "Mn"
        for letter in ("e", "f"):
            keys = [f"{prefix}_{letter}", f"{prefix}_{letter}_w", f"{prefix}_{letter}_cr"]
            missing = [key for key in keys if key not in values]
            if missing:
                raise SpacingError(f"the rule values have no {', '.join(missing)}")
            try:
                space, width, run = (float(values[key]) for key in keys)
            except (TypeError, ValueError) as error:
                raise SpacingError(f"cannot read the values of {prefix}.{letter}: {error}") from None
            if min(space, width, run) <= 0:
                raise SpacingError(f"{prefix}.{letter} has a value that is not positive")
            found.append((f"M{metal}.{letter}", layer, space, width, run))
    return found


def read_rules(path):
    try:
        values = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SpacingError(f"cannot read the rule values in {path}: {error!r}") from None
    return rules(values)


def read_cell(path, top):
    if not Path(path).is_file():
        raise SpacingError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpacingError(f"cannot read {path}: {error}") from None
    if not layout.has_cell(top):
        raise SpacingError(f"{path} has no cell {top}")
    return layout, layout.cell(top)


def overlap(pair):
    """Length over which the two edges of a pair face each other."""
    first, second = pair.first, pair.second
    dx, dy = first.dx(), first.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = [((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length
             for point in (second.p1, second.p2)]
    return max(0.0, min(length, max(along)) - max(0.0, min(along)))


def violations(layout, cell, checked):
    """Every pair of lines closer than its rule: (rule, space, run, x, y) in um."""
    dbu = layout.dbu
    shapes = 0
    found = []
    for name, (number, datatype), space, width, run in checked:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index)).merged()
        shapes += metal.count()
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian,
                                       None, round(run / dbu) + 1, None, False)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            key = (box.left, box.bottom, box.right, box.top)
            if key in seen:
                continue
            seen.add(key)
            centre = box.center()
            found.append((name, pair.distance() * dbu, overlap(pair) * dbu,
                          centre.x * dbu, centre.y * dbu))
    if shapes == 0:
        raise SpacingError(f"{cell.name} has no shapes on Metal1 to Metal5")
    return sorted(found)


def worst(found):
    """Smallest space found for each rule."""
    smallest = {}
    for name, space, *_ in found:
        smallest[name] = min(space, smallest.get(name, space))
    return smallest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", default="rovsig_integ1")
    parser.add_argument("--rules", help="the kit's rule values (default: under PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        path = args.rules
        if path is None:
            if not os.environ.get("PDK_ROOT"):
                raise SpacingError("PDK_ROOT is not set, so the kit's rule values cannot be found")
            path = Path(os.environ["PDK_ROOT"]) / KIT_RULES
        checked = read_rules(path)
        layout, cell = read_cell(args.gds, args.top)
        found = violations(layout, cell, checked)
    except SpacingError as error:
        print(f"wide_spacing: {error}", file=sys.stderr)
        return 2

    for name, space, run, x, y in found:
        print(f"{name}: space {space:.3f} um over {run:.2f} um at ({x:.3f}, {y:.3f})")
    names = " ".join(rule[0] for rule in checked)
    if found:
        smallest = ", ".join(f"{name} {space:.3f} um" for name, space in sorted(worst(found).items()))
        print(f"wide_spacing: {len(found)} violations in {args.top} (smallest {smallest})")
        return 1
    print(f"wide_spacing: no violation of {names} in {args.top}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
