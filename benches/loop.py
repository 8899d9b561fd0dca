#!/usr/bin/env python3
# ==============================================================================
# loop.py                              Whole-loop bench, decoded by the RTL
# ==============================================================================

import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# No bytecode is written, to keep the repository clean when the bench runs from it.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.dont_write_bytecode = True

import model_blocks  # noqa: E402
import noise as noise_bench  # noqa: E402
from model import fit as model_fit, loop as model_loop  # noqa: E402
from scripts import bitstream, sinc3, sinc3_icarus, spice_log  # noqa: E402

TOP        = ROOT / "ip" / "rovsig.spice"
WAVEFORM   = "loop.wrdata"
DECK       = "loop.sp"
LOG        = "loop.log"
BITS       = 256
EDGE_S     = 2e-9
EDGE_STEPS = 10
GUARD_S    = 20e-9
GUARD_STEP = 0.5e-9
MAX_STEP_S = 5e-9
RELTOL     = 3e-4
RELEASE_S  = 1e-6
TRIM_CODE  = 32
R_SUPPLY   = 0.5
R_INPUT    = 100
R_SOURCE   = 50
R_TRIM     = 1e3
C_BS       = 100e-15
R_LEAK     = 1e9
SAVED      = " ".join(name for key, name in bitstream.COLUMNS.items() if key != "time")

class LoopError(RuntimeError):
    pass


@dataclass
class Settings:
    header:   Path
    netlist:  Path
    folder:   Path
    vdd:      float
    temp:     float
    corner:   str
    vcm:      float
    vref:     float
    fclk:     float
    dc_input: float


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
def settings(environ):
    values = {}
    for key in ("HEADER", "NETLIST", "DIR", "VDD", "TEMP", "CORNER", "VCM", "VREF", "FCLK", "DC_INPUT"):
        text = environ.get(f"SIGNOFF_{key}", "").strip()
        if not text:
            raise LoopError(f"SIGNOFF_{key} is not set")
        values[key] = text

    numbers = {}
    for key in ("VDD", "TEMP", "VCM", "VREF", "FCLK", "DC_INPUT"):
        try:
            numbers[key] = float(values[key])
        except ValueError:
            raise LoopError(f"SIGNOFF_{key} is not a number: {values[key]!r}") from None
        if not math.isfinite(numbers[key]):
            raise LoopError(f"SIGNOFF_{key} is not finite")
    for key in ("VDD", "VREF", "FCLK"):
        if numbers[key] <= 0:
            raise LoopError(f"SIGNOFF_{key} must be positive")
    if abs(numbers["DC_INPUT"]) >= 1:
        raise LoopError(f"SIGNOFF_DC_INPUT {numbers['DC_INPUT']} is outside full scale")

    for key in ("HEADER", "NETLIST"):
        if not Path(values[key]).is_file():
            raise LoopError(f"SIGNOFF_{key} file {values[key]} does not exist")
    return Settings(header=Path(values["HEADER"]).resolve(), netlist=Path(values["NETLIST"]).resolve(),
                    folder=Path(values["DIR"]).resolve(), vdd=numbers["VDD"], temp=numbers["TEMP"],
                    corner=values["CORNER"], vcm=numbers["VCM"], vref=numbers["VREF"], fclk=numbers["FCLK"],
                    dc_input=numbers["DC_INPUT"])


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def timing(fclk, dc_input):
    """RESET_N release (mid-swing), the expected first strobe, the last bit's sample and the stop time.

    CLK starts high and its edges fall where a clock that rose at t = 0 would
    have them, so they cross mid-swing EDGE_S/2 after each ramp starts. RESET_N is released a quarter period into CLK high for a negative
    input and into CLK low otherwise, so both halves of CLK are exercised.
    """
    period = 1 / fclk
    cycle = math.ceil(RELEASE_S / period - 1e-9)
    high = cycle * period + EDGE_S / 2
    if dc_input < 0:
        release = high + period / 4
        strobe = high + period
    else:
        release = high + period / 2 + period / 4
        strobe = high + 2 * period
    last_sample = strobe + (BITS - 1) * period + period / 2
    return release, strobe, last_sample, last_sample + period


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
def ramp(start, low, high):
    """A linear edge of EDGE_S from low to high, as EDGE_STEPS equal segments."""
    return [(start + EDGE_S * k / EDGE_STEPS, low + (high - low) * k / EDGE_STEPS) for k in range(EDGE_STEPS + 1)]


def guard(end, level):
    """Corners at a held level after an edge, while the clock chain and the quantizer switch."""
    steps = round(GUARD_S / GUARD_STEP)
    return [(end + GUARD_STEP * k, level) for k in range(1, steps + 1)]


def clock_points(vdd, period, stop):
    """CLK starts high, falls at (k + 1/2) periods and rises at whole periods, until stop."""
    points = [(0.0, vdd)]
    fall = period / 2
    while fall < stop:
        rise = fall + period / 2
        points += ramp(fall, vdd, 0.0) + guard(fall + EDGE_S, 0.0)
        points += ramp(rise, 0.0, vdd) + guard(rise + EDGE_S, vdd)
        fall += period
    return points


def pwl(points, per_line=6):
    pairs = [f"{time:.12g} {level:.6g}" for time, level in points]
    lines = [" ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck_text(setup):
    vdd, vcm, vref, x = setup.vdd, setup.vcm, setup.vref, setup.dc_input
    period = 1 / setup.fclk
    release, _, _, stop = timing(setup.fclk, x)
    trims = [(TRIM_CODE >> bit) & 1 for bit in range(5, -1, -1)]

    lines = [
        f"* Rovsig whole loop, dc_input {x:g}, corner {setup.corner}",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        f'.include "{TOP}"',
        "",
        "* Supply",
        f"vsupply  vdd_source 0 dc {vdd:.6g}",
        f"rsupply  vdd_source vdd {R_SUPPLY:g}",
        "",
        "* Input, reference and common mode",
        f"vinp     inp_source  0 dc {vcm + x * vref / 2:.9g}",
        f"rinp     inp_source  inp {R_INPUT:g}",
        f"vinn     inn_source  0 dc {vcm - x * vref / 2:.9g}",
        f"rinn     inn_source  inn {R_INPUT:g}",
        f"vrefp    refp_source 0 dc {vcm + vref / 2:.9g}",
        f"rrefp    refp_source refp {R_SOURCE:g}",
        f"vrefn    refn_source 0 dc {vcm - vref / 2:.9g}",
        f"rrefn    refn_source refn {R_SOURCE:g}",
        f"vvcm     vcm_source  0 dc {vcm:.9g}",
        f"rvcm     vcm_source  vcm {R_SOURCE:g}",
        "",
        "* Clock and reset",
        "* Every ramp is cut into segments, and CLK holds extra corners for 20 ns after",
        "* each edge, so the step stays short while the inputs cross the first gates'",
        "* thresholds and the clock chain and latches switch. ngspice restarts a rejected",
        "* step of the kit's OSDI devices from the diverged iterate, so one long step",
        "* across a latch's switching point ends the run.",
        f"vclk     clk_source 0 {pwl(clock_points(vdd, period, stop))}",
        f"rclk     clk_source clk {R_SOURCE:g}",
        f"vreset   reset_source 0 {pwl([(0.0, 0.0)] + ramp(release - EDGE_S / 2, 0.0, vdd))}",
        f"rreset   reset_source reset_n {R_SOURCE:g}",
        "",
        f"* Trim code {TRIM_CODE}",
    ]
    for bit, level in zip(range(5, -1, -1), trims):
        lines.append(f"rtrim{bit}   trim{bit} {'vdd' if level else '0'} {R_TRIM:g}")
    lines += [
        "",
        "* Output load",
        f"cbs      bs 0 {C_BS:g}",
        "",
        "* CMC1 has no DC path, and with it floating the ss_cold operating point fails.",
        "* The leak on its test pin carries about 0.6 nA, against the 5 Mohm that the",
        "* refresh capacitors make at 2.56 MHz, so it moves CMC1 by about 3 mV.",
        f"rleak    cmc1 0 {R_LEAK:g}",
        "",
        "xdut vdd 0 inp inn refp refn vcm clk reset_n trim5 trim4 trim3 trim2 trim1 trim0 bs",
        "+ vg1p vg1n cmc1 vg2p vg2n cmc2 rovsig",
        "",
        "* The operating point starts with gmin stepping. A first plain Newton pass that",
        "* diverges leaves the OSDI devices at its last iterate, and the ss_cold point",
        "* at -0.43 FS then failed every later method.",
        ".option noopiter",
        "",
        "* Three times the sign-off reltol cuts the run by a fifth and moved the decoded",
        "* result by at most 0.006 % FS at tt (design notes, note 1.18).",
        f".option reltol={RELTOL:g}",
        f".save {SAVED}",
        f".tran 1n {stop:.9g} 0 {MAX_STEP_S:g}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "* Corners leave time points closer than ten digits apart.",
        "set numdgt=16",
        f"wrdata {WAVEFORM} {SAVED}",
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
    if not TOP.is_file():
        raise LoopError(f"the top level {TOP} does not exist")
    setup.folder.mkdir(parents=True, exist_ok=True)
    (setup.folder / DECK).write_text(deck_text(setup))
    waveform = setup.folder / WAVEFORM
    waveform.unlink(missing_ok=True)

    # No time-out of its own: a run at ss_hot takes about an hour on a loaded
    # machine, and the bench's minutes in signoff/rovsig.toml stop one that hangs.
    try:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=setup.folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise LoopError("ngspice is not on PATH") from None
    (setup.folder / LOG).write_text(done.stdout)

    found = log_errors(done.stdout)
    if found:
        raise LoopError(f"ngspice reported an error: {found[0]} (see {setup.folder / LOG})")
    if done.returncode != 0:
        raise LoopError(f"ngspice exited with code {done.returncode} (see {setup.folder / LOG})")
    if not waveform.is_file():
        raise LoopError(f"ngspice wrote no {WAVEFORM} (see {setup.folder / LOG})")
    return waveform


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def evaluate(setup, waveform):
    """Decodes the record and returns the figures in print order."""
    decoded = bitstream.decode(waveform, setup.vdd, BITS)
    (setup.folder / "loop_bits.txt").write_text("".join(f"{bit}\n" for bit in decoded.bits))

    words = sinc3_icarus.decode(decoded.bits, setup.folder)
    if BITS not in words:
        raise LoopError(f"the decimator gave no word after bit {BITS}")
    word = words[BITS]
    reference = sinc3.word_at(decoded.bits, BITS)
    if word != reference:
        raise LoopError(f"the RTL word {word} differs from the NumPy sinc3 word {reference}")

    decoded_fs = sinc3.to_fs(word)
    return [
        ("error_pct_fs", 100 * abs(decoded_fs - setup.dc_input)),
        ("power_mw", decoded.power_w * 1e3),
        ("decoded_fs", decoded_fs),
        ("bits", BITS),
    ]


def model_result(setup):
    """The model's decoded result at this input, from its own block simulations at this corner."""
    blocks = model_blocks.Settings(header=setup.header, netlist=setup.netlist, folder=setup.folder,
                                   corner=setup.corner, vdd=setup.vdd, vref=setup.vref, fclk=setup.fclk)
    parameters = model_blocks.parameters(blocks, model_blocks.simulate(blocks, with_noise=False))
    return model_loop.dc_result(setup.dc_input, parameters)


def run(setup):
    waveform = simulate(setup)
    try:
        figures = evaluate(setup, waveform)
    finally:
        waveform.unlink(missing_ok=True)

    modelled = model_result(setup)
    decoded = dict(figures)["decoded_fs"]
    return figures + [("model_diff_pct_fs", 100 * abs(modelled - decoded)), ("model_fs", modelled)]


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        figures = run(settings(environ))
    except (LoopError, bitstream.BitstreamError, sinc3_icarus.IcarusError, model_blocks.BlockError,
            noise_bench.NoiseBenchError, model_fit.FitError, model_loop.ModelError, ValueError, OSError,
            subprocess.SubprocessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.12g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
