# ==============================================================================
# test_sinc3.py                        NumPy sinc3 reference against known sums
# ==============================================================================

import math

import numpy as np
import pytest

from scripts import sinc3


def cic(bits, decimation=64):
    """Integrators and combs in plain integers, as an independent reference."""
    integral = [0, 0, 0]
    delay = [0, 0, 0]
    found = {}
    for index, bit in enumerate(bits, start=1):
        integral[0] += 1 if bit else -1
        integral[1] += integral[0]
        integral[2] += integral[1]
        if index % decimation == 0:
            value = integral[2]
            for stage in range(3):
                value, delay[stage] = value - delay[stage], value
            found[index] = value
    return found


def test_weights():
    response = sinc3.weights()
    assert response.size == sinc3.LENGTH == 190
    assert response.sum() == 2 ** 18 == sinc3.FULL_SCALE
    assert list(response[:3]) == [1, 3, 6]
    assert (response == response[::-1]).all()
    assert response.max() == 3072


def test_constant_inputs():
    assert sinc3.words([1] * 256) == {64: math.comb(66, 3), 128: 220480, 192: 2 ** 18, 256: 2 ** 18}
    assert sinc3.words([0] * 256)[256] == -2 ** 18
    assert sinc3.words([1, 0] * 128)[192] == 0
    assert sinc3.words([1, 0] * 128)[256] == 0


def test_window_is_bits_67_to_256():
    base = [0] * 256
    assert sinc3.word_at(base, 256) == -2 ** 18
    for position, change in ((66, 0), (67, 2), (68, 6), (256, 2), (161, 2 * 3072)):
        flipped = list(base)
        flipped[position - 1] = 1
        assert sinc3.word_at(flipped, 256) == -2 ** 18 + change, position


def test_matches_integrators_and_combs():
    bits = list(np.random.default_rng(7).integers(0, 2, 1024))
    assert sinc3.words(bits) == cic(bits)


def test_scale():
    assert sinc3.to_fs(2 ** 18) == 1.0
    assert sinc3.to_fs(-2 ** 17) == -0.5


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1]], "0101"])
def test_garbled_bits_raise(bits):
    with pytest.raises(ValueError):
        sinc3.words(bits)


def test_bit_outside_range_raises():
    with pytest.raises(ValueError):
        sinc3.word_at([1] * 100, 101)
