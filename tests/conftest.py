# ==============================================================================
# conftest.py              Shared paths, synthetic waveforms and the deck runner
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import spice_log  # noqa: E402

CASES    = ROOT / "tests" / "cases"
PERIOD_S = 1 / 2.56e6
EDGE_S   = 2e-9
HEADER   = "time v(clk) v(reset_n) v(bs) v(vdd) i(vsupply)"


class CaseError(Exception):
    pass


def run_case(folder, name, deck, root=ROOT, timeout=120):
    """Runs a deck as signoff runs one, with the project root on ngspice's sourcepath."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{root}' )\n")
    (folder / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    errors = spice_log.log_errors(log)
    if done.returncode or errors:
        raise CaseError(f"ngspice exit {done.returncode}: {'; '.join(errors[:4])}")
    return log


def _ramp_up(at, vdd):
    return [(at - EDGE_S / 2, 0.0), (at + EDGE_S / 2, vdd)]


def write_record(path, bits, release_s, vdd=1.2, vdd_pin=1.19, current_a=0.5e-3, reset_current_a=5e-3,
                 levels=None, extra_periods=1.0, period=PERIOD_S, delay_s=20e-9):
    """Writes a wrdata-like record of a macro that puts out 'bits', and returns its first strobe.

    CLK crosses mid-swing rising at k*period + EDGE_S/2. The macro leaves reset
    at the first falling edge with RESET_N high and strobes at the next rising
    edge; BS moves delay_s after each strobe. levels maps a bit index (1-based)
    to a forced BS level in volts. The supply draws reset_current_a until the
    first strobe and current_a after it.
    """
    levels = levels or {}
    falling = np.arange(0, 2000) * period + period / 2 + EDGE_S / 2
    released = falling[falling > max(release_s, 0)][0]
    strobe = released + period / 2
    end = strobe + (len(bits) - 1) * period + period / 2 + extra_periods * period

    clock = [(0.0, 0.0)]
    for cycle in range(int(end / period) + 2):
        start = cycle * period
        clock += [(start, 0.0), (start + EDGE_S, vdd), (start + period / 2, vdd), (start + period / 2 + EDGE_S, 0.0)]
    reset = [(0.0, 0.0), *_ramp_up(release_s, vdd)] if release_s > EDGE_S else [(0.0, vdd)]

    stream = [(0.0, 0.0)]
    for index, bit in enumerate(bits, start=1):
        level = levels.get(index, vdd if bit else 0.0)
        change = strobe + (index - 1) * period + delay_s
        stream += [(change - EDGE_S / 2, stream[-1][1]), (change + EDGE_S / 2, level)]
    supply = [(0.0, reset_current_a), (strobe, reset_current_a), (strobe + 1e-12, current_a)]

    corners = sorted({round(t, 15) for wave in (clock, reset, stream, supply) for t, _ in wave if t <= end} | {end})
    time = np.array(corners)

    def at(wave):
        times, values = zip(*wave)
        return np.interp(time, times, values)

    table = np.column_stack([time, at(clock), at(reset), at(stream), np.full(time.size, vdd_pin), -at(supply)])
    with open(path, "w") as file:
        file.write(f" {HEADER}\n")
        for row in table:
            file.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")
    return strobe


def release_time(half, cycle=3, period=PERIOD_S):
    """A quarter period into CLK high ('high') or CLK low ('low') of the given cycle."""
    high = cycle * period + EDGE_S / 2
    return high + period / 4 if half == "high" else high + 3 * period / 4


@pytest.fixture
def record(tmp_path):
    def make(bits, release="high", name="record.txt", **options):
        path = tmp_path / name
        start = release_time(release) if isinstance(release, str) else release
        strobe = write_record(path, bits, start, **options)
        return path, strobe
    return make


def write_density(path, frequency, columns, total=None):
    """Writes a wrdata-like density file. columns is a list of (name, density); the
    total spectrum defaults to the root sum of squares of the device columns."""
    frequency = np.asarray(frequency, dtype=float)
    columns = [(name, np.broadcast_to(np.asarray(density, dtype=float), frequency.shape)) for name, density in columns]
    if total is None:
        sources = {name for name, _ in columns if any(name.startswith(other + "_") for other, _ in columns)}
        total = np.sqrt(sum(density ** 2 for name, density in columns if name not in sources))
    names = ["frequency", "frequency", "inoise_spectrum"] + [name for name, _ in columns] + ["onoise_spectrum"]
    table = np.column_stack([frequency, frequency, np.zeros_like(frequency)] + [density for _, density in columns]
                            + [np.broadcast_to(total, frequency.shape)])
    with open(path, "w") as file:
        file.write(" " + " ".join(f"{name:<20}" for name in names) + "\n")
        for row in table:
            file.write(" " + " ".join(f"{value: .12e}" for value in row) + "\n")
    return path


def log_grid(low, high, per_decade=20):
    decades = round(np.log10(high / low))
    return low * 10 ** (np.arange(decades * per_decade + 1) / per_decade)
