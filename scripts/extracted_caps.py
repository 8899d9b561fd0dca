#!/usr/bin/env python3
# ============================================================================
# extracted_caps.py                  Capacitor ratios and clock coupling
# ============================================================================
"""Read the drawn integrator's extracted netlist for the hazards of its drawing.

Each branch of the charge transfer is the MIM units between its two nets plus
every wiring capacitance that Magic found between the same two nets. The
Cs1/Ci1 ratio of each side is held against the 1/4 that the loop needs, and
the coupling from every clock line into each summing node is listed, with the
difference between the sides, which is what reaches v1.
"""

import argparse
import re
import sys
from collections import defaultdict

AREA_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 0.04e-15
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")
CLOCKS = ("P1", "P1B", "P1D", "P1DB", "P2", "P2B", "SELP", "SELPB", "SELN", "SELNB",
          "RST", "RSTB")
SIDES = {"P": ("TSP", "BSP", "VGN", "OUTP"), "N": ("TSN", "BSN", "VGP", "OUTN")}
RATIO = 0.25


class ExtractError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ExtractError(f"cannot read the value {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def read(text):
    """Capacitance between each unordered pair of nets, MIM and wiring apart."""
    mim = defaultdict(float)
    wiring = defaultdict(float)
    units = defaultdict(int)
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = True
            continue
        if word == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if word.startswith("x") and "cap_cmim" in fields:
            at = fields.index("cap_cmim")
            if at != 3:
                raise ExtractError(f"{fields[0]}: a cap_cmim needs two nets")
            params = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            if "w" not in params or "l" not in params:
                raise ExtractError(f"{fields[0]}: a cap_cmim needs w and l")
            w, l = number(params["w"]) * 1e6, number(params["l"]) * 1e6
            pair = frozenset(net.upper() for net in fields[1:3])
            mim[pair] += AREA_F_PER_UM2 * w * l + EDGE_F_PER_UM * 2 * (w + l)
            units[pair] += 1
        elif word.startswith("c"):
            if len(fields) < 4:
                raise ExtractError(f"{fields[0]}: a capacitor needs two nets and a value")
            wiring[frozenset(net.upper() for net in fields[1:3])] += number(fields[3])
    if not mim:
        raise ExtractError("no cap_cmim in the netlist")
    return mim, wiring, units


def report(text):
    mim, wiring, units = read(text)
    out = {}
    for side, (top, bottom, summing, output) in SIDES.items():
        sample = frozenset((top, bottom))
        integrate = frozenset((summing, output))
        if not units[sample] or not units[integrate]:
            raise ExtractError(f"side {side}: no Cs1 or Ci1 units between {top}/{bottom} "
                               f"or {summing}/{output}")
        cs = mim[sample] + wiring[sample]
        ci = mim[integrate] + wiring[integrate]
        out[f"cs1_{side}_units"] = units[sample]
        out[f"ci1_{side}_units"] = units[integrate]
        out[f"cs1_{side}_wiring_ff"] = wiring[sample] * 1e15
        out[f"ci1_{side}_wiring_ff"] = wiring[integrate] * 1e15
        out[f"ratio_{side}_error_pct"] = (cs / ci / RATIO - 1) * 100
        for clock in CLOCKS:
            out[f"{summing}_{clock}_af"] = wiring[frozenset((summing, clock))] * 1e18
    out["ratio_mismatch_pct"] = out["ratio_P_error_pct"] - out["ratio_N_error_pct"]
    worst = max(CLOCKS, key=lambda c: abs(out[f"VGN_{c}_af"] - out[f"VGP_{c}_af"]))
    out["clock_worst"] = worst
    out["clock_difference_af"] = out[f"VGN_{worst}_af"] - out[f"VGP_{worst}_af"]
    return out


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    args = parser.parse_args(argv[1:])
    try:
        with open(args.netlist) as handle:
            figures = report(handle.read())
    except (OSError, ExtractError) as error:
        print(f"extracted_caps: {args.netlist}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key:28s} {value:.4g}" if isinstance(value, float) else f"{key:28s} {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
