#!/usr/bin/env python3
# ==============================================================================
# noise.py                             First integrator noise by device group
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# No bytecode is written, to keep the repository clean when the bench runs from it.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.dont_write_bytecode = True

from scripts import netlist_groups, noise_groups, spice_log  # noqa: E402

# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
# A device is placed by the fixture's block that holds it and, in the first
# integrator, by what it connects to, because an extracted integrator keeps
# only its port names. Its nets are named as at the fixture's top level, and
# a quiet gate sits on a rail, a bias line or an internal net. A stage is a
# set of MOS joined through drain or source on internal nets.
CLOCKS  = frozenset("p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb rst rstb".split())
SUMMING = frozenset({"vg1p", "vg1n"})
OUTPUTS = frozenset({"v1p", "v1n"})
FOLDING = frozenset({"foldp", "foldn"})
CMFB    = frozenset({"cmc1"})
RAILS   = frozenset({"vdd", "vss"})
QUIET   = RAILS | frozenset({"vbp", "vbn", "vbnc", "vcmi", "vocm"})


def _quiet(net):
    return net in QUIET or netlist_groups.internal(net)


def _pair(device):
    return device.mos and device.gate in SUMMING


def _sink(device):
    return device.mos and _quiet(device.gate) and "vss" in device.ends and bool(device.ends & FOLDING)


def _cascode(device):
    return device.mos and _quiet(device.gate) and bool(device.ends & OUTPUTS)


def _source(device):
    return (device.kind == "pmos" and _quiet(device.gate) and "vdd" in device.ends
            and any(_pair(other) or _cascode(other) for other in device.stage))


def _cmfb(device):
    return device.mos and device.gate in CMFB


def _booster(device):
    return device.mos and any(other.gate in FOLDING for other in device.stage)


def _switch(device):
    return device.mos and device.gate in CLOCKS


def _capacitor(device):
    return device.model == "cap_cmim"


def _between_rails(device):
    return _quiet(device.gate) and all(net in RAILS or netlist_groups.internal(net) for net in device.ends)


def _local_bias(device):
    return device.mos and all(_between_rails(other) for other in device.stage)


def _resistor(device):
    return device.kind == "res"


def _any(device):
    return True


def _dummy(device):
    return device.mos and len(device.ends) == 1


def _live(test):
    return lambda device: not _dummy(device) and test(device)


RULES = (
    # group         block    devices
    ("input_pair",  "xint1", _live(_pair)),         # gate on a summing node
    ("sinks",       "xint1", _live(_sink)),         # quiet gate, from a folding node to VSS
    ("sources",     "xint1", _live(_source)),       # quiet-gated PMOS from VDD feeding the pair or a cascode
    ("cmfb",        "xint1", _live(_cmfb)),         # gate on CMC1
    ("cascodes",    "xint1", _live(_cascode)),      # quiet gate, drain or source on an output
    ("boosters",    "xint1", _live(_booster)),      # stage that senses a folding node
    ("switches",    "xint1", _live(_switch)),       # gate on a clock or reset line
    ("capacitors",  "xint1", _capacitor),           # cap_cmim
    ("dummies",     "xint1", _dummy),               # drain and source on one net, silent
    ("trim",        "xtrim", _any),
    ("bias",        "xbias", _any),
    ("bias",        "xint1", _live(_local_bias)),   # quiet stage between the rails
    ("stage2",      "xint2", _any),
    ("quantizer",   "xq",    _any),
    ("clocks",      "xclk",  _any),
    ("bench",       "",      _resistor),            # the fixture's source resistors
)
GROUPS = tuple(dict.fromkeys(group for group, _, _ in RULES))

# The switches, the capacitor plates and the bench's source resistors sit in
# series with Cs1 while it samples, so the kT/C term holds their noise.
NOT_SAMPLED = ("switches", "capacitors", "bench")

FIXTURE    = ROOT / "benches" / "integ1_fixture.inc"
HOLD_CM    = ROOT / "benches" / "hold_cm.ngs"
DECK       = "noise.sp"
LOG        = "noise.log"
INBAND     = "noise_inband.wrdata"
WIDE       = "noise_wide.wrdata"
BAND_HZ    = 10e3
TOP_HZ     = 10e9
PER_DECADE = 20
OP_V1_MV   = 5
OP_CM_MV   = 10
BOLTZMANN  = 1.380649e-23
TIMEOUT_S  = 1800
PRINTED    = ("op_v1_mv", "op_cm_shift_mv", "cs1_f", "tk_k", "fclk_hz")


class NoiseBenchError(RuntimeError):
    pass


@dataclass
class Settings:
    header:  Path
    netlist: Path
    folder:  Path
    corner:  str
    fclk:    float

    @property
    def osr(self):
        return self.fclk / (2 * BAND_HZ)


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
def settings(environ):
    values = {}
    for key in ("HEADER", "NETLIST", "DIR", "CORNER", "FCLK"):
        text = environ.get(f"SIGNOFF_{key}", "").strip()
        if not text:
            raise NoiseBenchError(f"SIGNOFF_{key} is not set")
        values[key] = text

    try:
        fclk = float(values["FCLK"])
    except ValueError:
        raise NoiseBenchError(f"SIGNOFF_FCLK is not a number: {values['FCLK']!r}") from None
    if not math.isfinite(fclk) or fclk <= 2 * BAND_HZ:
        raise NoiseBenchError(f"SIGNOFF_FCLK {values['FCLK']} must be finite and above twice the band")

    for key in ("HEADER", "NETLIST"):
        if not Path(values[key]).is_file():
            raise NoiseBenchError(f"SIGNOFF_{key} file {values[key]} does not exist")
    return Settings(header=Path(values["HEADER"]).resolve(), netlist=Path(values["NETLIST"]).resolve(),
                    folder=Path(values["DIR"]).resolve(), corner=values["CORNER"], fclk=fclk)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
HOLDS = """\
* Clocked transient, ending after an even number of integrations
tran 0.5n $&tstop_op 0 5n
let last = length(time) - 1
let x = 1000*abs(v(v1p)[last] - v(v1n)[last])
if x > 40
  echo "Error: the clocked transient ends with v1 at $&x mV"
end
let x = 2*v(vg1p)[last] - v(v1n)[last]
set g1p = "$&x"
let x = 2*v(vg1n)[last] - v(v1p)[last]
set g1n = "$&x"
let x = 3*v(cmc1)[last] - v(v1p)[last] - v(v1n)[last]
set gc1 = "$&x"
let x = 2*v(vg2p)[last] - v(v2n)[last]
set g2p = "$&x"
let x = 2*v(vg2n)[last] - v(v2p)[last]
set g2n = "$&x"
let x = 3*v(cmc2)[last] - v(v2p)[last] - v(v2n)[last]
set gc2 = "$&x"
let x = (v(v1p)[last] + v(v1n)[last])/2
set tcm1 = "$&x"
let x = (v(v2p)[last] + v(v2n)[last])/2
set tcm2 = "$&x"
let x = v(v1p)[last] - v(v1n)[last]
set tv1 = "$&x"
alterparam hold1p = $g1p
alterparam hold1n = $g1n
alterparam holdc1 = $gc1
alterparam hold2p = $g2p
alterparam hold2n = $g2n
alterparam holdc2 = $gc2

* Phase 2 operating point
alterparam state = 2
reset
op
source {hold_cm}
let op_v1_mv = 1000*abs(v(v1p) - v(v1n) - $tv1)
let op_cm_shift_mv = 1000*abs((v(v1p) + v(v1n))/2 - $tcm1)
let cs1_f = v(cs1_v)*1e-12
let tk_k = v(tk_v)
let fclk_hz = v(fclk_v)*1e6
print {printed}
"""


def deck_text(setup):
    lines = [
        f"* Rovsig first integrator noise, corner {setup.corner}",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        f'.include "{FIXTURE}"',
        ".param refp_ac = 1",
        "",
        "* Cs1 from the capacitor corner, the temperature in kelvin and the clock",
        "VCS1   cs1_v  0      {10*(100*cap_carea+1.6e-15)*1e12}",
        "BTK    tk_v   0      v = temper + 273.15",
        "VFCLK  fclk_v 0      {fclk*1e-6}",
        "",
        ".control",
        HOLDS.format(printed=" ".join(PRINTED), hold_cm=HOLD_CM),
        "* The loop holds the summing nodes at minus the OTA's input noise, so the",
        "* noise across them is the OTA's (with the trim and bias currents at the",
        "* folding nodes) referred to its input. The REFP source is only the",
        "* analysis's input. Each density plot carries a column for every device.",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"noise v(vg1n,vg1p) vrp dec {PER_DECADE} 1 {BAND_HZ:g} 1",
        "setplot previous",
        f"wrdata {INBAND} all",
        f"noise v(vg1n,vg1p) vrp dec {PER_DECADE} {BAND_HZ:g} {TOP_HZ:g} 1",
        "setplot previous",
        f"wrdata {WIDE} all",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
log_errors = spice_log.log_errors


def simulate(setup):
    if not FIXTURE.is_file():
        raise NoiseBenchError(f"the fixture {FIXTURE} does not exist")
    if not HOLD_CM.is_file():
        raise NoiseBenchError(f"the hold correction {HOLD_CM} does not exist")
    setup.folder.mkdir(parents=True, exist_ok=True)
    (setup.folder / DECK).write_text(deck_text(setup))
    for name in (INBAND, WIDE):
        (setup.folder / name).unlink(missing_ok=True)

    try:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=setup.folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise NoiseBenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NoiseBenchError(f"ngspice did not finish within {TIMEOUT_S} s") from None
    (setup.folder / LOG).write_text(done.stdout)

    found = log_errors(done.stdout)
    if found:
        raise NoiseBenchError(f"ngspice reported an error: {found[0]} (see {setup.folder / LOG})")
    if done.returncode != 0:
        raise NoiseBenchError(f"ngspice exited with code {done.returncode} (see {setup.folder / LOG})")
    for name in (INBAND, WIDE):
        if not (setup.folder / name).is_file():
            raise NoiseBenchError(f"ngspice wrote no {name} (see {setup.folder / LOG})")
    return done.stdout


def printed_values(text):
    """The values that the deck prints, each exactly once."""
    values = {}
    for name in PRINTED:
        found = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise NoiseBenchError(f"the log prints {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise NoiseBenchError(f"the log prints {name} = {found[0]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise NoiseBenchError(f"the log prints {name} = {found[0]}")
    return values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def _check_span(path, low, high):
    spectrum = noise_groups.read(path)
    first, last = spectrum.frequency[0], spectrum.frequency[-1]
    if not (math.isclose(first, low, rel_tol=1e-6) and math.isclose(last, high, rel_tol=1e-6)):
        raise NoiseBenchError(f"{path.name} runs from {first:g} to {last:g} Hz, not {low:g} to {high:g} Hz")


def grouping(setup, rules=RULES):
    """The device groups of the netlist that the deck simulates."""
    sources = [(str(path), path.read_text()) for path in (setup.netlist, FIXTURE)]
    netlist = netlist_groups.parse(sources + [(DECK, deck_text(setup))])
    return netlist_groups.Grouping(netlist, rules)


def evaluate(setup, log_text, groups=None):
    """The figures in print order, in mV and uVrms."""
    groups = groups or grouping(setup)
    values = printed_values(log_text)
    if values["op_v1_mv"] > OP_V1_MV:
        raise NoiseBenchError(f"the operating point moves v1 by {values['op_v1_mv']:.4g} mV (at most {OP_V1_MV})")
    if values["op_cm_shift_mv"] > OP_CM_MV:
        raise NoiseBenchError(f"the operating point moves the output common mode by "
                              f"{values['op_cm_shift_mv']:.4g} mV (at most {OP_CM_MV})")
    if not math.isclose(values["fclk_hz"], setup.fclk, rel_tol=1e-9):
        raise NoiseBenchError(f"the deck ran at fclk {values['fclk_hz']:g} Hz, not SIGNOFF_FCLK {setup.fclk:g} Hz")
    if values["cs1_f"] <= 0 or values["tk_k"] <= 0:
        raise NoiseBenchError(f"the log prints Cs1 {values['cs1_f']:g} F at {values['tk_k']:g} K")
    if absent := [name for name in NOT_SAMPLED if name not in groups.names]:
        raise NoiseBenchError(f"the group table has no {', '.join(absent)}")

    inband_path, wide_path = setup.folder / INBAND, setup.folder / WIDE
    _check_span(inband_path, 1, BAND_HZ)
    _check_span(wide_path, BAND_HZ, TOP_HZ)
    inband, _ = noise_groups.powers(inband_path, groups)
    wide, _ = noise_groups.powers(wide_path, groups)
    if empty := [name for name in NOT_SAMPLED if not groups.members[name]]:
        raise NoiseBenchError(f"no device of the density plot falls in {', '.join(empty)}")

    vn_inband = 1e6 * math.sqrt(sum(inband.values()))
    vn_sampled = 1e6 * math.sqrt(sum(power for group, power in wide.items() if group not in NOT_SAMPLED) / setup.osr)
    vn_ktc = 1e6 * math.sqrt(4 * BOLTZMANN * values["tk_k"] / (values["cs1_f"] * setup.osr))
    figures = [
        ("op_v1_mv", values["op_v1_mv"]),
        ("op_cm_shift_mv", values["op_cm_shift_mv"]),
        ("vn_inband_uvrms", vn_inband),
        ("vn_sampled_uvrms", vn_sampled),
        ("vn_ktc_uvrms", vn_ktc),
        ("vn_uvrms", math.sqrt(vn_inband ** 2 + vn_sampled ** 2 + vn_ktc ** 2)),
    ]
    figures += [(f"vn_inband_{group}_uvrms", 1e6 * math.sqrt(power)) for group, power in inband.items()]
    figures += [(f"vn_wide_{group}_uvrms", 1e6 * math.sqrt(power)) for group, power in wide.items()]
    return figures


def run(setup):
    groups = grouping(setup)
    log_text = simulate(setup)
    try:
        return evaluate(setup, log_text, groups)
    finally:
        for name in (INBAND, WIDE):
            (setup.folder / name).unlink(missing_ok=True)


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        figures = run(settings(environ))
    except (NoiseBenchError, noise_groups.NoiseError, netlist_groups.NetlistError, ValueError, OSError,
            subprocess.SubprocessError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("Estimate from .noise plus kT/C; ngspice has no periodic noise analysis.")
    for name, value in figures:
        print(f"{name} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
