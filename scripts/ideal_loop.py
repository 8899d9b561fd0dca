# ==============================================================================
# ideal_loop.py                        Ideal second-order loop equations
# ==============================================================================

import numpy as np

from scripts import sinc3

LAST_BIT = 256


def _inputs(x, count):
    values = np.broadcast_to(np.asarray(x, dtype=float), (count,)) if np.ndim(x) == 0 else np.asarray(x, dtype=float)
    if values.ndim != 1 or values.size != count or not np.isfinite(values).all():
        raise ValueError("x must be one finite value or one value a sample")
    return values


def scaled_loop(x, count=None):
    """Decisions (+1, -1) of the loop as built, with both states at half size."""
    count = np.size(x) if count is None else count
    x = _inputs(x, count)
    v1 = v2 = 0.0
    y = np.empty(count)
    for n in range(count):
        y[n] = 1.0 if v2 >= 0 else -1.0
        v1, v2 = v1 + 0.25 * (x[n] - y[n]), v2 + 0.5 * v1 - 0.25 * y[n]
    return y


def half_gain_loop(x, count=None):
    """Decisions (+1, -1) of the Boser-Wooley loop with half-gain integrators."""
    count = np.size(x) if count is None else count
    x = _inputs(x, count)
    u1 = u2 = 0.0
    y = np.empty(count)
    for n in range(count):
        y[n] = 1.0 if u2 >= 0 else -1.0
        u1, u2 = u1 + 0.5 * (x[n] - y[n]), u2 + 0.5 * u1 - 0.5 * y[n]
    return y


def macro_bits(x, count=LAST_BIT):
    """Bits 1 to count (1 means +1) of the built loop for a DC input, started as the macro starts.

    The quantizer is held in reset through the first integration, so that
    update uses y = -1 from v1 = v2 = 0. Bit 1 is the sign of v2 after it.
    """
    if np.ndim(x) != 0 or not np.isfinite(x):
        raise ValueError("x must be one finite DC value")
    v1 = v2 = 0.0
    y = -1.0
    bits = []
    for _ in range(count):
        v1, v2 = v1 + 0.25 * (x - y), v2 + 0.5 * v1 - 0.25 * y
        y = 1.0 if v2 >= 0 else -1.0
        bits.append(1 if y > 0 else 0)
    return bits


def expected_word(x):
    """Sinc3 word of bits 67 to 256 of the built loop at DC input x."""
    return sinc3.word_at(macro_bits(x, LAST_BIT), LAST_BIT)
