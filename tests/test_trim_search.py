# ==============================================================================
# test_trim_search.py                  Trim search on known offset tables
# ==============================================================================

import math
import sys

import numpy as np
import pytest

from model import trim_search
from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import trim_search as search_bench  # noqa: E402

VREF  = 0.6
NOISE = search_bench.noise_rms(27)


def linear_table(offset_v, step_v=0.68e-3):
    return offset_v + step_v * (np.arange(64) - 32)


# ------------------------------------------------------------------------------
# Search on the model
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset_mv", [-9.7, -2.1, 0.2, 4.4, 12.9])
def test_search_finds_the_smallest_offset(offset_mv):
    table = linear_table(offset_mv * 1e-3)
    result = trim_search.search(table, VREF, NOISE)
    assert abs(table[result.code]) <= np.min(np.abs(table)) + 1e-9
    assert result.conversions <= trim_search.MAX_CONVERSIONS


def test_search_handles_a_carry_error_at_mid_scale():
    table = linear_table(-5.0e-3)
    table[32:] += 0.5e-3
    result = trim_search.search(table, VREF, NOISE)
    assert result.code == int(np.argmin(np.abs(table)))


def test_search_with_a_step_a_fifth_off_nominal():
    table = linear_table(7.0e-3, step_v=0.5e-3)
    result = trim_search.search(table, VREF, NOISE)
    assert abs(table[result.code]) <= 0.25e-3 + 1e-9


def test_search_reads_the_decimated_offset():
    assert trim_search.decimated_offset(0.3e-3, VREF, NOISE, 1) == pytest.approx(0.5e-3, abs=0.05e-3)
    assert trim_search.decimated_offset(-0.3e-3, VREF, NOISE, 1) == pytest.approx(-0.5e-3, abs=0.05e-3)


@pytest.mark.parametrize("table", [np.full(63, 1e-3), np.r_[np.full(63, 1e-3), np.nan]])
def test_garbled_table_fails(table):
    with pytest.raises(trim_search.TrimError):
        trim_search.search(table, VREF, NOISE)


# ------------------------------------------------------------------------------
# Bench reading the sweep
# ------------------------------------------------------------------------------
def write_sweep(path, offsets_mv):
    codes = np.arange(0, 63.0001, 0.05)
    values = np.interp(codes, np.arange(64), offsets_mv)
    path.write_text(" v-sweep vos\n" + "".join(f" {c:.10e} {v:.10e}\n" for c, v in zip(codes, values)))


def test_bench_reads_codes_and_prints_the_residual(tmp_path):
    # The nulling voltage falls by a step a code, as the sweep of the trim bench shows.
    offsets_mv = 1e3 * linear_table(-3.1e-3, step_v=-0.68e-3)
    write_sweep(tmp_path / search_bench.SWEEP, offsets_mv)
    offsets_v = search_bench.read_sweep(tmp_path / search_bench.SWEEP)
    assert offsets_v[27] == pytest.approx(offsets_mv[27] * 1e-3)
    figures = dict(search_bench.figures(offsets_v, 27))
    assert figures["search_code"] == 27
    assert figures["search_residual_mv"] == pytest.approx(abs(offsets_mv[27]))


def test_bench_with_the_trim_reversed_misses_the_code(tmp_path):
    offsets_v = linear_table(-3.1e-3, step_v=0.68e-3)
    figures = dict(search_bench.figures(offsets_v, 27))
    assert figures["search_residual_mv"] > 1.0


@pytest.mark.parametrize("text", ["", " v-sweep vout\n 0 1\n", " v-sweep vos\n 0 1\n 0.05 x\n"])
def test_bench_rejects_garbled_sweep(tmp_path, text):
    (tmp_path / search_bench.SWEEP).write_text(text)
    with pytest.raises(search_bench.SearchBenchError):
        search_bench.read_sweep(tmp_path / search_bench.SWEEP)


def test_bench_without_sweep_fails(tmp_path, capsys):
    assert search_bench.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"}) != 0
    assert "does not exist" in capsys.readouterr().err


def test_ktc_noise_a_sample():
    in_band = math.sqrt(4 * 1.380649e-23 * 300.15 / (1.52e-12 * 128))
    assert search_bench.noise_rms(27) == pytest.approx(in_band * math.sqrt(128) / 0.6, rel=1e-6)
    assert search_bench.noise_rms(85) > search_bench.noise_rms(-40)
