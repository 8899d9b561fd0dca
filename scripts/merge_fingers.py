#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py                   Parallel MOS fingers as one device
# ============================================================================
"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic writes every gate finger as its own transistor. Fingers with the same
model, gate, bulk, length, finger width and source-drain pair become one
device with ng fingers, the total width and the summed junctions, as the
schematic writes them, so a transient evaluates one model per device.
Capacitors and every other line pass through unchanged.
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAM = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(ValueError):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_mos(number, line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"line {number}: a transistor needs four nodes and a model")
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for field in fields[6:]:
        match = PARAM.match(field)
        if not match:
            raise NetlistError(f"line {number}: cannot read {field!r}")
        params[match.group(1).lower()] = match.group(2)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {number}: {name} has no {key}")
    if "ng" in params or "m" in params:
        raise NetlistError(f"line {number}: {name} is already multi-finger")
    return dict(name=name, drain=drain, gate=gate, source=source, bulk=bulk,
                model=model, params=params, number=number)


def fmt(x, unit):
    return f"{x / SCALE[unit]:.6g}{unit}"


def merge(text):
    out = []
    groups = OrderedDict()
    for number, line in joined_lines(text):
        fields = line.split()
        if len(fields) >= 6 and fields[0][:1] in "Xx" and fields[5] in MOS_MODELS:
            mos = parse_mos(number, line)
            p = mos["params"]
            key = (mos["model"], mos["gate"], mos["bulk"],
                   frozenset((mos["drain"], mos["source"])),
                   round(value(p["w"], f"line {number}"), 12),
                   round(value(p["l"], f"line {number}"), 12),
                   p.get("pre_layout"))
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append(mos)
        else:
            out.append(line)

    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        total = dict(w=0.0, ad=0.0, as_=0.0, pd=0.0, ps=0.0)
        for mos in fingers:
            p = mos["params"]
            where = f"line {mos['number']}"
            flipped = mos["drain"] != first["drain"]
            total["w"] += value(p["w"], where)
            area_d, area_s = (value(p.get("ad", "0"), where), value(p.get("as", "0"), where))
            per_d, per_s = (value(p.get("pd", "0"), where), value(p.get("ps", "0"), where))
            if flipped:
                area_d, area_s, per_d, per_s = area_s, area_d, per_s, per_d
            total["ad"] += area_d
            total["as_"] += area_s
            total["pd"] += per_d
            total["ps"] += per_s
        words = [first["name"], first["drain"], first["gate"], first["source"], first["bulk"],
                 first["model"], f"w={fmt(total['w'], 'u')}", f"l={first['params']['l']}",
                 f"ng={len(fingers)}", f"ad={fmt(total['ad'], 'p')}", f"as={fmt(total['as_'], 'p')}",
                 f"pd={fmt(total['pd'], 'u')}", f"ps={fmt(total['ps'], 'u')}"]
        if "pre_layout" in first["params"]:
            words.append(f"pre_layout={first['params']['pre_layout']}")
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        text = handle.read()
    if ".subckt" not in text.lower():
        print(f"merge_fingers: {argv[1]} holds no subcircuit", file=sys.stderr)
        return 1
    try:
        merged = merge(text)
    except NetlistError as error:
        print(f"merge_fingers: {argv[1]}: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
