# ==============================================================================
# test_ideal_loop.py                   Built loop against the half-gain loop
# ==============================================================================

import numpy as np
import pytest

from scripts import ideal_loop, sinc3


# ------------------------------------------------------------------------------
# Bit equality of the scaled and half-gain loops
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("x", np.round(np.arange(-0.9, 0.9001, 0.05), 2))
def test_same_bits_at_dc(x):
    scaled = ideal_loop.scaled_loop(x, 4096)
    assert np.array_equal(scaled, ideal_loop.half_gain_loop(x, 4096))
    assert np.mean(scaled) == pytest.approx(x, abs=0.01)


def test_same_bits_for_sine():
    n = np.arange(2 ** 14)
    x = 10 ** (-6 / 20) * np.sin(2 * np.pi * 37 * n / 2 ** 14)
    scaled = ideal_loop.scaled_loop(x)
    assert np.array_equal(scaled, ideal_loop.half_gain_loop(x))
    assert set(np.unique(scaled)) == {-1.0, 1.0}


def test_gain_change_is_seen():
    x = np.full(4096, 0.3)
    y = ideal_loop.scaled_loop(x)
    v1 = v2 = 0.0
    doubled = []
    for value in x:
        doubled.append(1.0 if v2 >= 0 else -1.0)
        v1, v2 = v1 + 0.5 * (value - doubled[-1]), v2 + 0.5 * v1 - 0.25 * doubled[-1]
    assert not np.array_equal(y, doubled)


# ------------------------------------------------------------------------------
# Macro start and expected words
# ------------------------------------------------------------------------------
def test_first_bits_by_hand():
    # v2 after each update at x = 0: 0.25, 0.125, -0.125, 0, -0.25
    assert ideal_loop.macro_bits(0.0, 5) == [1, 1, 0, 1, 0]


@pytest.mark.parametrize("x", [-0.9, -0.43, 0.07, 0.38, 0.9])
def test_first_bit_is_one(x):
    assert ideal_loop.macro_bits(x, 1) == [1]


@pytest.mark.parametrize("x, word", [(-0.43, -112740), (0.07, 18354), (0.38, 99608)])
def test_expected_words(x, word):
    assert ideal_loop.expected_word(x) == word
    assert sinc3.to_fs(word) == pytest.approx(x, abs=3e-4)


def test_expected_word_uses_bits_67_to_256():
    bits = ideal_loop.macro_bits(-0.43)
    assert ideal_loop.expected_word(-0.43) == sinc3.word_at(bits, 256)
    assert ideal_loop.expected_word(-0.43) == sinc3.word_at([1 - bit for bit in bits[:66]] + bits[66:], 256)


@pytest.mark.parametrize("x", [np.nan, np.inf, [0.1, 0.2]])
def test_garbled_dc_input_raises(x):
    with pytest.raises(ValueError):
        ideal_loop.macro_bits(x)


def test_wrong_input_length_raises():
    with pytest.raises(ValueError):
        ideal_loop.scaled_loop(np.zeros(10), 12)
