# ==============================================================================
# test_bitstream.py                    BS decoding and supply power from wrdata
# ==============================================================================

import subprocess

import numpy as np
import pytest

from conftest import CASES, HEADER, PERIOD_S
from scripts import bitstream

BITS = [int(bit) for bit in np.random.default_rng(5).integers(0, 2, 256)]


# ------------------------------------------------------------------------------
# Bits and alignment
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("release", ["high", "low"])
def test_pattern_in_each_half(record, release):
    path, strobe = record(BITS, release)
    decoded = bitstream.decode(path, 1.2)
    assert decoded.bits == BITS
    assert decoded.strobe_s == pytest.approx(strobe, abs=1e-12)


def test_release_in_low_half_strobes_one_period_later(record):
    high = bitstream.decode(record(BITS, "high", name="high.txt")[0], 1.2)
    low = bitstream.decode(record(BITS, "low", name="low.txt")[0], 1.2)
    assert low.strobe_s - high.strobe_s == pytest.approx(PERIOD_S, abs=1e-12)


def test_levels_near_thresholds(record):
    levels = {3: 0.62 * 1.2 if BITS[2] else 0.38 * 1.2, 4: 0.62 * 1.2 if BITS[3] else 0.38 * 1.2}
    path, _ = record(BITS, levels=levels)
    assert bitstream.decode(path, 1.2).bits == BITS


def test_extra_bits_are_ignored(record):
    path, _ = record(BITS + [1, 0, 1], levels={258: 0.6})
    assert bitstream.decode(path, 1.2).bits == BITS


def test_ngspice_case(tmp_path):
    # The record is made afresh by ngspice from its deck, so no waveform is kept.
    deck = tmp_path / "bitstream_short.sp"
    deck.write_text((CASES / "bitstream_short.sp").read_text())
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    decoded = bitstream.decode(tmp_path / "bitstream_short.wrdata", 1.2, count=8)
    assert decoded.bits == [1, 1, 0, 1, 0, 0, 1, 1]
    assert decoded.strobe_s == pytest.approx(3 * PERIOD_S + 1e-9, abs=1e-12)
    assert decoded.power_w == pytest.approx(1.2 ** 2 * 2400 / 2400.5 ** 2, rel=1e-5)


# ------------------------------------------------------------------------------
# Failing records
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("level", [0.6, 0.49, 0.71])
def test_mid_level_sample_fails(record, level):
    path, _ = record(BITS, "low", levels={100: level})
    with pytest.raises(bitstream.BitstreamError, match="bit 100"):
        bitstream.decode(path, 1.2)


@pytest.mark.parametrize("levels", [{30: 0.55, 200: 0.65}, {30: 0.65, 200: 0.55}])
def test_first_mid_level_sample_is_named(record, levels):
    path, _ = record(BITS, levels=levels)
    with pytest.raises(bitstream.BitstreamError, match="bit 30,"):
        bitstream.decode(path, 1.2)


def test_level_outside_band_decodes(record):
    path, _ = record(BITS, levels={100: 0.47, 101: 0.73})
    bits = bitstream.decode(path, 1.2).bits
    assert bits[99] == 0 and bits[100] == 1


def test_short_record_fails(record):
    path, _ = record(BITS, extra_periods=-0.2)
    with pytest.raises(bitstream.BitstreamError, match="255 bits"):
        bitstream.decode(path, 1.2)


def test_reset_never_released_fails(record):
    path, _ = record(BITS[:8])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if line.split()[0] == "time" or float(line.split()[0]) < 1.2e-6))
    with pytest.raises(bitstream.BitstreamError, match="no CLK falling edge"):
        bitstream.decode(path, 1.2, count=8)


def test_reset_high_at_start_fails(record):
    path, _ = record(BITS, release=-1e-6)
    with pytest.raises(bitstream.BitstreamError, match="not low at the start"):
        bitstream.decode(path, 1.2)


def test_wrong_supply_makes_levels_mid_level(record):
    path, _ = record(BITS)
    with pytest.raises(bitstream.BitstreamError, match="RESET_N is mid-level"):
        bitstream.decode(path, 2.2)


def test_clock_below_threshold_fails(record):
    path, _ = record(BITS)
    with pytest.raises(bitstream.BitstreamError, match="CLK never falls"):
        bitstream.decode(path, 2.4)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("release", ["high", "low"])
def test_power_from_first_strobe(record, release):
    path, _ = record(BITS, release, vdd_pin=1.19, current_a=0.5e-3, reset_current_a=5e-3)
    assert bitstream.decode(path, 1.2).power_w == pytest.approx(1.19 * 0.5e-3, rel=1e-4)


def test_power_window_order(record):
    low_first = bitstream.decode(record(BITS, current_a=2e-3, reset_current_a=1e-4, name="a.txt")[0], 1.2)
    high_first = bitstream.decode(record(BITS, current_a=1e-4, reset_current_a=2e-3, name="b.txt")[0], 1.2)
    assert low_first.power_w == pytest.approx(1.19 * 2e-3, rel=1e-4)
    assert high_first.power_w == pytest.approx(1.19 * 1e-4, rel=1e-4)


def test_power_of_sinking_supply_fails(record):
    path, _ = record(BITS, current_a=-0.5e-3, reset_current_a=-0.5e-3)
    with pytest.raises(bitstream.BitstreamError, match="not positive"):
        bitstream.decode(path, 1.2)


def test_power_window_outside_record_fails(record):
    found = bitstream.read(record(BITS)[0])
    with pytest.raises(bitstream.BitstreamError, match="outside"):
        bitstream.mean_power(found, found.time[-1] + 1e-9)


# ------------------------------------------------------------------------------
# Garbled files
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(bitstream.BitstreamError, match="no waveform"):
        bitstream.decode(tmp_path / "absent.txt", 1.2)


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(bitstream.BitstreamError, match="empty"):
        bitstream.decode(tmp_path / "empty.txt", 1.2)


def _edited(record, edit):
    path, _ = record(BITS)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "no column"),
    (lambda lines: [lines[0].replace("v(bs)", "v(bsx)")] + lines[1:], "no column v\\(bs\\)"),
    (lambda lines: lines[:50] + [lines[50].replace("e", "q", 1)] + lines[51:], "not numeric"),
    (lambda lines: lines[:50] + [" ".join(lines[50].split()[:-1])] + lines[51:], "columns"),
    (lambda lines: lines[:50] + [lines[50].replace(lines[50].split()[3], "nan", 1)] + lines[51:], "not finite"),
    (lambda lines: lines[:50] + [lines[52], lines[51]] + lines[53:], "out of order"),
    (lambda lines: lines[:2], "fewer than two"),
])
def test_garbled_file_fails(record, edit, message):
    with pytest.raises(bitstream.BitstreamError, match=message):
        bitstream.decode(_edited(record, edit), 1.2)


def test_columns_found_by_name(record):
    path, _ = record(BITS)
    order = [0, 3, 2, 1, 5, 4]
    names = HEADER.split()
    rows = [line.split() for line in path.read_text().splitlines()[1:]]
    path.write_text(" ".join(names[i] for i in order) + "\n" + "".join(" ".join(row[i] for i in order) + "\n" for row in rows))
    assert bitstream.decode(path, 1.2).bits == BITS
