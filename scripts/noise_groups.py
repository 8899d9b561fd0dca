# ==============================================================================
# noise_groups.py                      Noise densities summed by device group
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SCALE     = "frequency"
OUTPUT    = "onoise_"
TOTAL     = "onoise_spectrum"
STARTS    = (SCALE, OUTPUT, "inoise_")
TOLERANCE = 0.01


class NoiseError(RuntimeError):
    pass


@dataclass
class Spectrum:
    frequency: np.ndarray
    total:     np.ndarray
    devices:   dict


# ------------------------------------------------------------------------------
# Density file
# ------------------------------------------------------------------------------
def _names(header):
    """Column names of a wrdata header.

    The kit's OSDI resistors name their sources with spaces (nr1_body 1/f
    noise), so a word that does not start a vector name is joined to the name
    before it.
    """
    names = []
    for word in header.split():
        if word.startswith(STARTS):
            names.append(word)
        elif names:
            names[-1] += " " + word
        else:
            raise NoiseError(f"the header starts with {word!r}, not {SCALE}")
    return names


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"the density file {path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise NoiseError(f"{path} is empty")
    names = _names(lines[0])
    if not names or names[0] != SCALE:
        raise NoiseError(f"{path} has no {SCALE} column first")
    if TOTAL not in names:
        raise NoiseError(f"{path} has no {TOTAL} column")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise NoiseError(f"{path} line {number} has {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NoiseError(f"{path} line {number} is not a row of numbers: {line.strip()[:80]!r}") from None
    if len(rows) < 2:
        raise NoiseError(f"{path} holds {len(rows)} frequencies, too few to integrate")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a value that is not finite")
    if np.any(table < 0):
        raise NoiseError(f"{path} holds a negative frequency or density")

    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"the frequencies of {path} do not rise from above zero")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(index)
    devices = {}
    for name in device_columns(columns):
        if len(columns[name]) > 1:
            raise NoiseError(f"{path} holds the device column {name} twice")
        devices[name[len(OUTPUT):]] = table[:, columns[name][0]]
    return Spectrum(frequency=frequency, total=table[:, columns[TOTAL][0]], devices=devices)


def device_columns(names):
    """The output columns that are a device's total, in file order.

    ngspice follows each device's total (onoise_rsup) with its own sources
    (onoise_rsup_thermal), and a PSP device lists two sources as _flicker. A
    column whose name is another column's name plus an underscore and more is
    one of that device's sources, so it is left out.
    """
    outputs = [name for name in dict.fromkeys(names) if name.startswith(OUTPUT) and name != TOTAL]
    known = set(outputs)
    return [name for name in outputs
            if not any(name[:cut] in known for cut in range(len(OUTPUT), len(name)) if name[cut] == "_")]


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------
def integrate(frequency, density):
    """Integrated noise power in V^2 of a density in V/rtHz.

    Each interval is taken as a power law in f, so white and 1/f noise are
    integrated exactly on any spacing. The integral over ln f of q = f*S^2 is
    then the span times the logarithmic mean of q at its ends. An interval
    with a zero end falls back to the trapezoid over ln f.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.shape != power.shape or frequency.size < 2:
        raise NoiseError("the frequencies and densities do not form one spectrum")
    weighted = frequency * power
    low, high = weighted[:-1], weighted[1:]
    span = np.log(frequency[1:] / frequency[:-1])

    parts = span * (low + high) / 2
    positive = (low > 0) & (high > 0)
    ratio = np.zeros_like(span)
    ratio[positive] = np.log(high[positive] / low[positive])
    curved = np.abs(ratio) > 1e-6
    parts[curved] = span[curved] * (high[curved] - low[curved]) / ratio[curved]
    return float(np.sum(parts))


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
def check_total(spectrum, path=""):
    summed = sum((density ** 2 for density in spectrum.devices.values()), np.zeros_like(spectrum.total))
    expected = spectrum.total ** 2
    error = np.abs(summed - expected)
    worst = int(np.argmax(error - TOLERANCE * expected))
    if error[worst] > TOLERANCE * expected[worst]:
        share = summed[worst] / expected[worst] if expected[worst] > 0 else math.inf
        raise NoiseError(f"the device columns of {path or 'the spectrum'} add up to {share:.4f} of the total power "
                         f"at {spectrum.frequency[worst]:.6g} Hz")


def powers(path, grouping):
    """Integrated noise power in V^2 of each group, in the order of the grouping's names, and of the whole
    spectrum. The grouping puts a device name of the density plot in one of its names (group_of)."""
    spectrum = read(path)
    if not spectrum.devices:
        raise NoiseError(f"{path} holds no device columns")
    check_total(spectrum, path)

    result = {group: 0.0 for group in grouping.names}
    for device, density in spectrum.devices.items():
        group = grouping.group_of(device)
        if group not in result:
            raise NoiseError(f"the device {device} falls in {group}, which is not one of the groups")
        result[group] += integrate(spectrum.frequency, density)
    return result, integrate(spectrum.frequency, spectrum.total)
