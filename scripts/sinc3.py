# ==============================================================================
# sinc3.py                             Sinc3 decimator reference in NumPy
# ==============================================================================

import numpy as np

DECIMATION = 64
FULL_SCALE = DECIMATION ** 3
LENGTH     = 3 * (DECIMATION - 1) + 1


def weights(decimation=DECIMATION):
    """Impulse response of the sinc3 filter, as integers."""
    box = np.ones(decimation, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def as_levels(bits):
    """Bits (1 and 0) as +1 and -1."""
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0 or not np.isin(array, (0, 1)).all():
        raise ValueError("bits must be a non-empty list of 0 and 1")
    return 2 * array.astype(np.int64) - 1


def _filtered(levels, last, response):
    if not 1 <= last <= levels.size:
        raise ValueError(f"bit {last} is outside the {levels.size} bits given")
    first = max(1, last - response.size + 1)
    window = levels[first - 1:last]
    return int(np.dot(response[:window.size], window[::-1]))


def word_at(bits, last, decimation=DECIMATION):
    """Filter output after bit 'last' (1-based), with the filter empty before bit 1."""
    return _filtered(as_levels(bits), last, weights(decimation))


def words(bits, decimation=DECIMATION):
    """Every output word, one after each multiple of the decimation, as {last bit: word}."""
    levels, response = as_levels(bits), weights(decimation)
    return {last: _filtered(levels, last, response) for last in range(decimation, levels.size + 1, decimation)}


def to_fs(word, decimation=DECIMATION):
    return word / decimation ** 3
