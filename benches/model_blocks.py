#!/usr/bin/env python3
# ==============================================================================
# model_blocks.py                      Block simulations for the loop model
# ==============================================================================

import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# No bytecode is written, to keep the repository clean when the bench runs from it.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.dont_write_bytecode = True

import noise as noise_bench  # noqa: E402
from model import fit  # noqa: E402
from scripts import spice_log  # noqa: E402

FIXTURE    = ROOT / "benches" / "integ1_fixture.inc"
LOOP_GAIN  = ROOT / "benches" / "loop_gain.ngs"
DECK       = "model_blocks.sp"
LOG        = "model_blocks.log"
RECORD     = "charge.wrdata"
COLUMNS    = "v(v1p) v(v1n) v(v2p) v(v2n) v(d)"
TIMEOUT_S  = 1800
HOLD_OHMS  = 100e6
RUN_HOLD_OHMS = 1e9

# The clocked run takes the whole-loop bench's tolerance, and the held points
# the sign-off one.
RUN_RELTOL  = 3e-4
HELD_RELTOL = 1e-4

# Output each side of the common mode (V) at which each OTA's gain is taken
SIDES1 = (-0.25, -0.21, -0.1, 0.0, 0.1, 0.21, 0.25)
SIDES2 = (-0.18, 0.0, 0.18)

_GAIN = re.compile(r"^MODEL gain(\d) (\S+) (\S+) (\S+)\s*$", re.M)


class BlockError(RuntimeError):
    pass


@dataclass
class Settings:
    header:  Path
    netlist: Path
    folder:  Path
    corner:  str
    vdd:     float
    vref:    float
    fclk:    float

    @property
    def osr(self):
        return self.fclk / (2 * noise_bench.BAND_HZ)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
SOURCES = """\
* Ci and Cs from the capacitor corner
VCI1   ci1_v  0      {40*(100*cap_carea+1.6e-15)*1e12}
VCI2   ci2_v  0      {8*(100*cap_carea+1.6e-15)*1e12}
VCS1   cs1_v  0      {10*(100*cap_carea+1.6e-15)*1e12}
BTK    tk_v   0      v = temper + 273.15
VFCLK  fclk_v 0      {fclk*1e-6}

* Test currents: 1 differential into the summing nodes, 2 into the outputs
.param inject1 = 0 inject2 = 0
IDP1   0      VG1N   dc 0 ac {inject1==1 ? 0.5 : 0}
IDN1   0      VG1P   dc 0 ac {inject1==1 ? -0.5 : 0}
IOP1   0      V1P    dc 0 ac {inject1==2 ? 0.5 : 0}
ION1   0      V1N    dc 0 ac {inject1==2 ? -0.5 : 0}
IDP2   0      VG2N   dc 0 ac {inject2==1 ? 0.5 : 0}
IDN2   0      VG2P   dc 0 ac {inject2==1 ? -0.5 : 0}
IOP2   0      V2P    dc 0 ac {inject2==2 ? 0.5 : 0}
ION2   0      V2N    dc 0 ac {inject2==2 ? -0.5 : 0}
"""

GAIN_LOOP = """\
* Stage {stage} gain against output
foreach side {sides}
  let x = $g{stage}p + $side
  alterparam hold{stage}p = $&x
  let x = $g{stage}n - $side
  alterparam hold{stage}n = $&x
  alterparam inject{stage} = 1
  reset
  op
  let x = v(v{stage}p) - v(v{stage}n)
  set out = "$&x"
  ac dec 1 10 100k
  let vga = v(vg{stage}n) - v(vg{stage}p)
  let voa = v(v{stage}p) - v(v{stage}n)
  set pa = "$curplot"
  alterparam inject{stage} = 2
  reset
  ac dec 1 10 100k
  let vga = {{$pa}}.vga
  let voa = {{$pa}}.voa
  let vgb = v(vg{stage}n) - v(vg{stage}p)
  let vob = v(v{stage}p) - v(v{stage}n)
  let yf = j(2*pi*frequency)*$ci{stage} + {conductance:g}
  source {loop_gain}
  let gain = mag(gota[0]/yo[0])
  let cin = imag(yg[4])/(2*pi*frequency[4])
  echo "MODEL gain{stage} $out $&gain $&cin"
end
alterparam hold{stage}p = $g{stage}p
alterparam hold{stage}n = $g{stage}n
alterparam inject{stage} = 0
"""


END_CHECK = """if x > 40
  echo "Error: the clocked transient ends with v1 at $&x mV"
end
"""


def _holds():
    """The noise bench's holds, after the model's own clocked run, which is written out."""
    holds = noise_bench.HOLDS.format(printed=" ".join(noise_bench.PRINTED), hold_cm=noise_bench.HOLD_CM)
    transient, marker = "tran 0.5n $&tstop_op 0 5n", "* Phase 2 operating point"
    if holds.count(transient) != 1 or holds.count(marker) != 1:
        raise BlockError("the noise bench's holds have changed, and the model's run has no place")
    holds = holds.replace(transient, f"option reltol={RUN_RELTOL:g}\ntran 0.5n $&tstop_model 0 5n\n"
                                     f"option reltol={HELD_RELTOL:g}")

    # The fit judges the decisions, so a loop that ends away from zero is
    # modelled, not refused, and its end state is printed instead.
    if holds.count(END_CHECK) != 1:
        raise BlockError("the noise bench's check of the run's end has changed")
    holds = holds.replace(END_CHECK, "let run_end_v1_mv = x\nprint run_end_v1_mv\n")
    return holds.replace(marker, f"wrdata {RECORD} {COLUMNS}\nalterparam rhold = {HOLD_OHMS:g}\n\n{marker}")


def deck_text(setup, with_noise):
    """One clocked run, held-phase gains, and the noise analyses if asked."""
    period = 1 / setup.fclk
    lines = [
        f"* Rovsig model block simulations, corner {setup.corner}",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        f'.include "{FIXTURE}"',
        ".param refp_ac = 1",
        "",
        "* Clocked run: RST released at the CLK fall at 5.5 periods, five",
        "* integrations of one input and five of the other, and v1 back at zero",
        f".param release = {RELEASE - 0.25:g}",
        f".param xclocked = {X_FIRST:g}",
        f".param xsecond = {X_SECOND:g}",
        f".param xswitch = {(RELEASE + COUNT - 1) * period + SWITCH_S:.9g}",
        f".csparam tstop_model = {(RELEASE + 2 * COUNT - 0.5) * period + 1e-9 - STOP_EARLY_S:.9g}",
        "",
        "* The holds and Ci shunts are 1 Gohm through the clocked run, as the",
        "* whole-loop bench leaks CMC1. At 100 Mohm the shunts would take 0.06 % of",
        "* v1 a cycle, which the fit would read as charge gain and offset, and left",
        "* open the ss_cold operating point fails.",
        f".param rhold = {RUN_HOLD_OHMS:g}",
        "",
        SOURCES,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        _holds(),
        "let x = v(ci1_v)*1e-12",
        "set ci1 = \"$&x\"",
        "let x = v(ci2_v)*1e-12",
        "set ci2 = \"$&x\"",
        "let ci1_f = $ci1",
        "let ci2_f = $ci2",
        "print ci1_f ci2_f",
        "",
        GAIN_LOOP.format(stage=1, sides=" ".join(f"{side:g}" for side in SIDES1), loop_gain=LOOP_GAIN,
                         conductance=1 / HOLD_OHMS),
        GAIN_LOOP.format(stage=2, sides=" ".join(f"{side:g}" for side in SIDES2), loop_gain=LOOP_GAIN,
                         conductance=1 / HOLD_OHMS),
    ]
    if with_noise:
        lines += [
            "* Noise at the phase 2 point with the holds of the clocked run",
            "alterparam state = 2",
            "reset",
            f"noise v(vg1n,vg1p) vrp dec {noise_bench.PER_DECADE} 1 {noise_bench.BAND_HZ:g} 1",
            "setplot previous",
            f"wrdata {noise_bench.INBAND} all",
            f"noise v(vg1n,vg1p) vrp dec {noise_bench.PER_DECADE} {noise_bench.BAND_HZ:g} {noise_bench.TOP_HZ:g} 1",
            "setplot previous",
            f"wrdata {noise_bench.WIDE} all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Quantizer offset
# ------------------------------------------------------------------------------
QUANTIZER_DECK = "model_quantizer.sp"
QUANTIZER_LOG  = "model_quantizer.log"
QUANTIZER_DATA = "model_quantizer.wrdata"
STEP_V         = 0.1e-3              # input step between strobes
LEVELS         = 17                  # strobes, from -0.8 to +0.8 mV


def quantizer_levels():
    return [(k - (LEVELS - 1) / 2) * STEP_V for k in range(LEVELS)]


def quantizer_deck_text(setup):
    """The quantizer and clock block strobing a staircase of inputs, one level a cycle."""
    period = 1 / setup.fclk
    points = []
    for k, level in enumerate(quantizer_levels()):
        start = (k + 1) * period + 50e-9
        points.append((start, level))
    plus = " ".join(f"{t:.9g} {setup.vdd / 2 + v / 2:.9g} {t + 2e-9:.9g} {setup.vdd / 2 + v / 2:.9g}"
                    for t, v in points)
    minus = " ".join(f"{t:.9g} {setup.vdd / 2 - v / 2:.9g} {t + 2e-9:.9g} {setup.vdd / 2 - v / 2:.9g}"
                     for t, v in points)
    first = quantizer_levels()[0]
    stop = (LEVELS + 2) * period
    return "\n".join([
        f"* Rovsig quantizer offset for the model, corner {setup.corner}",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        "",
        "* CLK rises at half a period, RESET_N inside the first phase 2, and the",
        "* first strobe follows the CLK rise at 1.5 periods. Each level is set",
        "* 50 ns into the phase 2 ahead of its strobe, through 2 kohm as from ota2.",
        f"VSUP   sup    0      {setup.vdd:g}",
        "RSUP   sup    VDD    0.5",
        "VGND   VSS    0      0",
        f"VCLK   clk_s  0      pulse(0 {setup.vdd:g} {period / 2 - 1e-9:.9g} 2n 2n {period / 2 - 2e-9:.9g} {period:.9g})",
        "RCLK   clk_s  CLK    50",
        f"VRES   res_s  0      pwl(0 0 {period / 4:.9g} 0 {period / 4 + 2e-9:.9g} {setup.vdd:g})",
        "RRES   res_s  RESET_N 50",
        f"VINP   inp_s  0      pwl(0 {setup.vdd / 2 + first / 2:.9g} {plus})",
        f"VINN   inn_s  0      pwl(0 {setup.vdd / 2 - first / 2:.9g} {minus})",
        "RINP   inp_s  V2P    2k",
        "RINN   inn_s  V2N    2k",
        "XCLK   VDD VSS CLK RESET_N D P1 P1B P1D P1DB P2 P2B P2D P2DB",
        "+      SELP SELPB SELN SELNB STRB RST RSTB rovsig_clocks",
        "XQ     VDD VSS V2P V2N STRB RST D BS rovsig_quantizer",
        "CBS    BS     VSS    100f",
        "",
        "* The operating point starts with gmin stepping and the SR latch at D = 0,",
        "* the state that reset leaves, because at ss_cold a plain Newton pass",
        "* fails and the transient's operating point with it.",
        ".option noopiter",
        f".nodeset v(xq.q)=0 v(xq.qb)={setup.vdd:g}",
        "",
        "* Clock lines loaded as across both integrators",
        *[f"XW{net:<5} {net:<6} VSS    cparasitic c=60f" for net in
          ("P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB", "SELP", "SELPB", "SELN", "SELNB")],
        "",
        ".control",
        f"tran 0.5n {stop:.9g} 0 5n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {QUANTIZER_DATA} v(d)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def quantizer_offset(setup):
    """The input (FS of v2) at which the decisions turn from -1 to +1."""
    setup.folder.mkdir(parents=True, exist_ok=True)
    (setup.folder / QUANTIZER_DECK).write_text(quantizer_deck_text(setup))
    data = setup.folder / QUANTIZER_DATA
    data.unlink(missing_ok=True)
    _run(setup.folder, QUANTIZER_DECK, QUANTIZER_LOG, [QUANTIZER_DATA])
    lines = data.read_text().splitlines()
    try:
        table = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BlockError(f"{QUANTIZER_DATA} holds a value that is not a number") from None
    if not lines or lines[0].split() != ["time", "v(d)"] or table.ndim != 2 or len(table) < 10:
        raise BlockError(f"{QUANTIZER_DATA} is not a record of time and v(d)")
    period = 1 / setup.fclk
    reads = np.array([(k + 2) * period - 20e-9 for k in range(LEVELS)])
    if reads[-1] > table[-1, 0]:
        raise BlockError(f"{QUANTIZER_DATA} ends before its last decision")
    return decision_offset(np.interp(reads, table[:, 0], table[:, 1]), setup.vdd) / setup.vref


def decision_offset(levels_d, vdd):
    """Mid-point between the lowest input decided +1 and the highest decided -1, in V.

    Near its threshold the latch alternates from one strobe to the next,
    because each decision leaves a little charge for the next one, so the
    mid-point of that band is taken.
    """
    levels_d = np.asarray(levels_d)
    if np.any(np.abs(levels_d - vdd / 2) < 0.3 * vdd):
        raise BlockError("D sits near mid-supply after a strobe")
    decisions = levels_d > vdd / 2
    if decisions[0] or not decisions[-1]:
        raise BlockError(f"the quantizer offset lies outside +/-{1e3 * quantizer_levels()[-1]:.2g} mV")
    inputs = quantizer_levels()
    lowest_plus = inputs[int(np.argmax(decisions))]
    highest_minus = inputs[len(inputs) - 1 - int(np.argmax(~decisions[::-1]))]
    return (lowest_plus + highest_minus) / 2


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def _run(folder, deck, log, outputs):
    try:
        # Notes on stderr can land inside a line of stdout, so the two are kept apart.
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BlockError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"ngspice did not finish within {TIMEOUT_S} s") from None
    (folder / log).write_text(done.stdout + "\n* stderr\n" + done.stderr)

    found = spice_log.log_errors(done.stdout + "\n" + done.stderr)
    if found:
        raise BlockError(f"ngspice reported an error: {found[0]} (see {folder / log})")
    if done.returncode != 0:
        raise BlockError(f"ngspice exited with code {done.returncode} (see {folder / log})")
    for name in outputs:
        if not (folder / name).is_file():
            raise BlockError(f"ngspice wrote no {name} (see {folder / log})")
    return done.stdout


def simulate(setup, with_noise):
    for path in (FIXTURE, LOOP_GAIN):
        if not path.is_file():
            raise BlockError(f"{path} does not exist")
    setup.folder.mkdir(parents=True, exist_ok=True)
    (setup.folder / DECK).write_text(deck_text(setup, with_noise))
    outputs = [RECORD] + ([noise_bench.INBAND, noise_bench.WIDE] if with_noise else [])
    for name in outputs:
        (setup.folder / name).unlink(missing_ok=True)
    return _run(setup.folder, DECK, LOG, outputs)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_record(path):
    """time, v1, v2 (V differential) and D (V) of a clocked run."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise BlockError(f"{path} is empty")
    names = lines[0].split()
    wanted = ["time"] + COLUMNS.split()
    if names != wanted:
        raise BlockError(f"{path} has the columns {names}, not {wanted}")
    try:
        table = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BlockError(f"{path} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(wanted) or len(table) < 100 or not np.isfinite(table).all():
        raise BlockError(f"{path} is not a finite table of {len(wanted)} columns")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise BlockError(f"the time of {path} runs backwards")
    return time, table[:, 1] - table[:, 2], table[:, 3] - table[:, 4], table[:, 5]


def printed_value(text, name):
    found = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BlockError(f"the log prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BlockError(f"the log prints {name} = {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"the log prints {name} = {found[0]}")
    return value


def gain_points(text, stage, count):
    """(output V, gain V/V, summing-node capacitance F) of one OTA, in the order taken."""
    points = []
    for found in _GAIN.finditer(text):
        if int(found[1]) != stage:
            continue
        try:
            point = tuple(float(found[k]) for k in (2, 3, 4))
        except ValueError:
            raise BlockError(f"a gain line of stage {stage} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in point):
            raise BlockError(f"a gain line of stage {stage} holds a value that is not finite")
        points.append(point)
    if len(points) != count:
        raise BlockError(f"the log gives {len(points)} gain points of stage {stage}, not {count}")
    return points


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
RELEASE      = 5.5     # periods, the CLK fall at which RST is released
COUNT        = 5       # integrations at each input
X_FIRST      = -0.4    # FS
X_SECOND     = 0.4
SWITCH_S     = 20e-9   # s into the phase 2 before the first integration of X_SECOND
STOP_EARLY_S = 6e-9    # s, the run ends ahead of the CLK rise that ends its last phase 2
BEFORE_EDGE  = 7e-9    # s, reading ahead of that rise
EARLY_S      = 181e-9  # s after the CLK fall, 180 ns into phase 2


def clocked_runs(path, vref, vdd, fclk):
    """The states and levels of the clocked run, in FS, as one run for each input."""
    time, v1, v2, d = read_record(path)
    period, total = 1 / fclk, 2 * COUNT
    ends = np.array([(RELEASE + k + 0.5) * period - BEFORE_EDGE for k in range(-1, total)])
    middles = np.array([(RELEASE + k + 0.25) * period for k in range(total)])
    early = np.array([(RELEASE + k) * period + EARLY_S for k in range(total)])
    if ends[-1] > time[-1] or ends[0] < time[0]:
        raise BlockError(f"{Path(path).name} ends at {time[-1]:.4g} s, before its last integration")
    levels = np.interp(middles, time, d)
    if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        raise BlockError(f"D of {Path(path).name} sits near mid-supply in an integrating phase")
    states1, states2 = np.interp(ends, time, v1) / vref, np.interp(ends, time, v2) / vref
    early1, early2 = np.interp(early, time, v1) / vref, np.interp(early, time, v2) / vref
    y = np.where(levels > vdd / 2, 1.0, -1.0)
    runs = []
    for index, x in enumerate((X_FIRST, X_SECOND)):
        first, last = index * COUNT, (index + 1) * COUNT
        runs.append(fit.Run(x=x, v1=states1[first:last + 1], v2=states2[first:last + 1], y=y[first:last],
                            v1_early=early1[first:last], v2_early=early2[first:last], after_reset=index == 0))
    return runs


def parameters(setup, text, noise_rms=0.0, comparator_offset=0.0):
    """The model's parameters from one run of the deck."""
    runs = clocked_runs(setup.folder / RECORD, setup.vref, setup.vdd, setup.fclk)
    points1, points2 = gain_points(text, 1, len(SIDES1)), gain_points(text, 2, len(SIDES2))
    at_rest1 = min(points1, key=lambda point: abs(point[0]))
    at_rest2 = min(points2, key=lambda point: abs(point[0]))
    load1 = fit.load(at_rest1[2], printed_value(text, "ci1_f"))
    load2 = fit.load(at_rest2[2], printed_value(text, "ci2_f"))
    return fit.parameters(runs, fit.gain_curve(points1, setup.vref), fit.gain_curve(points2, setup.vref),
                          load1, load2, comparator_offset=comparator_offset, noise_rms=noise_rms)
