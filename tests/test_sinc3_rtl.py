# ==============================================================================
# test_sinc3_rtl.py                    rovsig_sinc3 in Icarus against NumPy
# ==============================================================================

import numpy as np
import pytest

from scripts import ideal_loop, sinc3, sinc3_icarus


def test_all_ones(tmp_path):
    words = sinc3_icarus.decode([1] * 256, tmp_path)
    assert words == sinc3.words([1] * 256)
    assert words[192] == words[256] == 2 ** 18


def test_all_zeros(tmp_path):
    assert sinc3_icarus.decode([0] * 256, tmp_path)[256] == -2 ** 18


def test_alternating(tmp_path):
    words = sinc3_icarus.decode([1, 0] * 128, tmp_path)
    assert words == sinc3.words([1, 0] * 128)
    assert words[192] == words[256] == 0


def test_dc_pattern(tmp_path):
    bits = ideal_loop.macro_bits(0.38)
    words = sinc3_icarus.decode(bits, tmp_path)
    assert words == sinc3.words(bits)
    assert words[256] == ideal_loop.expected_word(0.38)


def test_random_bits(tmp_path):
    bits = list(np.random.default_rng(11).integers(0, 2, 1024))
    assert sinc3_icarus.decode(bits, tmp_path) == sinc3.words(bits)


def test_bad_bits_raise(tmp_path):
    with pytest.raises(ValueError):
        sinc3_icarus.decode([1, 0, 2] * 30, tmp_path)
    with pytest.raises(ValueError):
        sinc3_icarus.decode([1] * 63, tmp_path)


def test_missing_icarus_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sinc3_icarus.IcarusError, match="not on PATH"):
        sinc3_icarus.decode([1] * 128, tmp_path)


# ------------------------------------------------------------------------------
# Reader output
# ------------------------------------------------------------------------------
RESET = "RESET 0 00000000000000000000"
ONES  = "01000000000000000000"


def test_parse_signed_words():
    text = f"{RESET}\nWORD 64 11111111111111111111\nWORD 128 {ONES}\nDONE 128\n"
    assert sinc3_icarus.parse(text, 128) == {64: -1, 128: 2 ** 18}


@pytest.mark.parametrize("text, message", [
    (f"{RESET}\nWORD 64 0100000000000000000x\nWORD 128 {ONES}\nDONE 128\n", "unknown"),
    (f"RESET x 00000000000000000000\nWORD 64 {ONES}\nWORD 128 {ONES}\nDONE 128\n", "unknown"),
    (f"RESET 0 0000000000000000000z\nWORD 64 {ONES}\nWORD 128 {ONES}\nDONE 128\n", "unknown"),
    (f"{RESET}\nUNKNOWN 64 x\nWORD 128 {ONES}\nDONE 128\n", "unknown"),
    (f"{RESET}\nWORD 128 {ONES}\nDONE 128\n", "missing"),
    (f"{RESET}\nWORD 64 {ONES}\nWORD 128 {ONES}\n", "stopped"),
    (f"WORD 64 {ONES}\nWORD 128 {ONES}\nDONE 128\n", "no reset"),
    (f"{RESET}\nWORD 64 {ONES}\nWORD 100 {ONES}\nWORD 128 {ONES}\nDONE 128\n", "unexpected"),
    (f"{RESET}\nWORD 64 0100\nWORD 128 {ONES}\nDONE 128\n", "unexpected line"),
    (f"{RESET}\nERROR bit 70 missing\n", "unexpected line"),
    ("", "no reset"),
])
def test_parse_rejects(text, message):
    with pytest.raises(sinc3_icarus.IcarusError, match=message):
        sinc3_icarus.parse(text, 128)
