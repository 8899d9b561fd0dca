# ==============================================================================
# test_model.py                        Loop model, fit and SNDR known answers
# ==============================================================================

import math

import numpy as np
import pytest

from model import fit, loop, spectrum
from scripts import ideal_loop


def half_gain_bits(x, count):
    """Bits of the half-gain Boser-Wooley loop, started as the macro leaves reset."""
    x = np.broadcast_to(np.asarray(x, float), (count,))
    u1 = u2 = 0.0
    y, bits = -1.0, []
    for n in range(count):
        u1, u2 = u1 + 0.5 * (x[n] - y), u2 + 0.5 * u1 - 0.5 * y
        y = 1.0 if u2 >= 0 else -1.0
        bits.append(1 if y > 0 else 0)
    return np.array(bits)


def mean_level(x, parameters, count=2 ** 15):
    return float(np.mean(2.0 * loop.run(x, parameters, count=count) - 1))


# ------------------------------------------------------------------------------
# Ideal form
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("x", [-0.9, -0.43, 0.0, 0.07, 0.38, 0.9])
def test_ideal_bits_equal_half_gain_loop_at_dc(x):
    assert np.array_equal(loop.run(x, count=4096), half_gain_bits(x, 4096))


def test_ideal_bits_equal_half_gain_loop_for_sine():
    x = spectrum.sine(0.5, count=2 ** 14, signal_bin=17)
    assert np.array_equal(loop.run(x), half_gain_bits(x, x.size))


def test_ideal_dc_result_is_the_built_loop_word():
    for x in (-0.43, 0.07, 0.38):
        assert loop.dc_result(x) == pytest.approx(ideal_loop.expected_word(x) / 64 ** 3, abs=0)


# ------------------------------------------------------------------------------
# Known errors move the DC result by the equations
# ------------------------------------------------------------------------------
# The mean of y settles at (a_x x + o) / a_y, so each term has a known effect.
@pytest.mark.parametrize("x", [0.4, -0.3])
def test_input_gain_error_scales_the_result(x):
    error = 0.02
    moved = loop.with_values(loop.IDEAL, input_gain1=0.25 * (1 + error))
    assert mean_level(x, moved) - mean_level(x, loop.IDEAL) == pytest.approx(error * x, abs=0.1 * abs(error * x))


@pytest.mark.parametrize("x", [0.4, -0.3])
def test_capacitor_ratio_error_divides_the_result(x):
    error = 0.03
    moved = loop.with_values(loop.IDEAL, dac_gain1=0.25 * (1 - error))
    expected = x / (1 - error) - x
    assert mean_level(x, moved) - mean_level(x, loop.IDEAL) == pytest.approx(expected, abs=0.1 * abs(expected))


def test_offset_shifts_the_result_by_offset_over_dac_gain():
    moved = loop.with_values(loop.IDEAL, offset1=0.25 * 0.01)
    assert mean_level(0.2, moved) - mean_level(0.2, loop.IDEAL) == pytest.approx(0.01, abs=0.001)
    moved = loop.with_values(loop.IDEAL, offset1=-0.25 * 0.01)
    assert mean_level(0.2, moved) - mean_level(0.2, loop.IDEAL) == pytest.approx(-0.01, abs=0.001)


def test_finite_gain_follows_charge_conservation():
    gain = loop.Gain((-2.0, 2.0), (100.0, 100.0))
    v, delta, f1, f2 = 0.3, 0.1, 1.2, 1.45
    expected = (v * (1 + f1 / 100) + delta) / (1 + f2 / 100)
    assert loop.integrate(v, delta, gain, f1, f2, 0.0) == pytest.approx(expected, rel=1e-12)
    assert loop.integrate(v, delta, None, f1, f2, 0.0) == pytest.approx(v + delta)


def test_settling_leaves_its_fraction_of_the_step():
    assert loop.integrate(0.2, 0.1, None, 1, 1.25, 0.01) == pytest.approx(0.3 - 0.001)


# ------------------------------------------------------------------------------
# SNDR of known signals
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("noise_fs", [1e-4, 1e-3])
def test_known_tone_gives_its_sndr(noise_fs):
    count, amplitude = spectrum.SAMPLES, 0.5
    rng = np.random.default_rng(7)
    record = spectrum.sine(amplitude, count) + rng.normal(0, noise_fs, count)
    # White noise spreads evenly, and the band holds bins 4 to count/256.
    band_bins = count // (2 * spectrum.OSR) - spectrum.LEAK_BINS + 1 - (2 * spectrum.LEAK_BINS - 1)
    inband = noise_fs ** 2 * band_bins / (count / 2)
    expected = 10 * math.log10(amplitude ** 2 / 2 / inband)
    assert spectrum.sndr_db(record) == pytest.approx(expected, abs=0.5)


def test_harmonic_counts_as_distortion():
    count = spectrum.SAMPLES
    clean = spectrum.sine(0.5, count) + np.random.default_rng(3).normal(0, 1e-6, count)
    distorted = clean + spectrum.sine(0.5e-3, count, signal_bin=3 * spectrum.SIGNAL_BIN)
    assert spectrum.sndr_db(distorted) == pytest.approx(60.0, abs=0.5)


def test_ideal_loop_sndr_at_minus_6_dbfs():
    bits = loop.run(spectrum.sine(0.5))
    assert 83 < spectrum.sndr_db(2.0 * bits - 1) < 87


def test_noise_lowers_model_sndr_as_expected():
    noise = fit.noise_rms(12.8, 0.6, 128)
    noisy = loop.with_values(loop.IDEAL, noise_rms=noise)
    ideal = spectrum.sndr_db(2.0 * loop.run(spectrum.sine(0.5)) - 1)
    quantization = 0.125 / 10 ** (ideal / 10)
    expected = 10 * math.log10(0.125 / (quantization + (12.8e-6 / 0.6) ** 2))
    assert spectrum.sndr_db(2.0 * loop.run(spectrum.sine(0.5), noisy, seed=5) - 1) == pytest.approx(expected, abs=1.0)


# ------------------------------------------------------------------------------
# Fit recovers known parameters
# ------------------------------------------------------------------------------
def synthetic_runs(parameters, count=8):
    runs = []
    for x in (0.5, -0.5):
        bits, states = loop.run(x, parameters, count=count, states=True)
        y = np.concatenate([[-1.0], 2.0 * bits[:-1] - 1])
        v1 = np.concatenate([[0.0], states[:, 0]])
        v2 = np.concatenate([[0.0], states[:, 1]])
        runs.append(fit.Run(x=x, v1=v1, v2=v2, y=y, v1_early=v1[1:], v2_early=v2[1:]))
    return runs


def test_fit_recovers_charge_gains_and_offsets():
    gain1 = loop.Gain((-1.0, 0.0, 1.0), (2000.0, 4000.0, 2000.0))
    gain2 = loop.Gain((-1.0, 1.0), (1000.0, 1000.0))
    known = loop.Parameters(input_gain1=0.2512, dac_gain1=0.2490, offset1=3e-4, feedback1=1.3,
                            state_gain2=0.497, dac_gain2=0.2508, offset2=-2e-4, feedback2=1.1,
                            gain1=gain1, gain2=gain2)
    found = fit.parameters(synthetic_runs(known), gain1, gain2, 1.3 - 1 + 0.2512, 1.1 - 1 + 0.497 + 0.2508)
    for name in ("input_gain1", "dac_gain1", "offset1", "state_gain2", "dac_gain2", "offset2"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), abs=1e-9), name


def test_fit_sees_a_swapped_input_sign():
    runs = synthetic_runs(loop.IDEAL)
    runs[0].x, runs[1].x = runs[1].x, runs[0].x
    with pytest.raises(fit.FitError):
        fit.parameters(runs, None, None, 0.25, 0.75)


def test_gain_curve_sorts_points_and_scales_to_fs():
    curve = fit.gain_curve([(0.12, 3000, 0), (-0.12, 2000, 0), (0.0, 4000, 0)], 0.6)
    assert curve.outputs == pytest.approx((-0.2, 0.0, 0.2))
    assert curve.gains == (2000, 4000, 3000)
    assert curve.at(0.1) == pytest.approx(3500)


def test_feedback_from_summing_node_capacitance():
    assert fit.load(3e-12, 4e-12) == pytest.approx(0.75)
    assert fit.feedback(0.75, 0.25) == pytest.approx(1.5)
    with pytest.raises(fit.FitError):
        fit.feedback(0.125, 0.25)
    with pytest.raises(fit.FitError):
        fit.load(3e-12, 0.0)


# ------------------------------------------------------------------------------
# Missing or garbled parameters fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values", [
    {"input_gain1": float("nan")}, {"dac_gain1": 0.0}, {"feedback1": 0.9}, {"settling1": 0.7},
    {"noise_rms": -1e-6}, {"offset2": float("inf")}, {"gain1": "60 dB"}, {"state_gain2": None},
])
def test_garbled_parameter_fails(values):
    with pytest.raises(loop.ModelError):
        loop.Parameters(**values)


def test_garbled_gain_curve_fails():
    with pytest.raises(loop.ModelError):
        loop.Gain((0.0, 0.0), (1000.0, 1000.0))
    with pytest.raises(loop.ModelError):
        loop.Gain((0.0,), (1000.0,))
    with pytest.raises(loop.ModelError):
        loop.Gain((0.0, 1.0), (1000.0, float("nan")))


def test_missing_run_fails():
    with pytest.raises(fit.FitError):
        fit.parameters(synthetic_runs(loop.IDEAL)[:1], None, None, 0.25, 0.75)
    with pytest.raises(fit.FitError):
        fit.Run(x=0.5, v1=[0.0, 0.1], v2=[0.0, 0.1, 0.2], y=[1.0, -1.0], v1_early=[0, 0], v2_early=[0, 0])
    with pytest.raises(fit.FitError):
        fit.Run(x=0.5, v1=[0, 0.1, 0.2], v2=[0, 0.1, 0.2], y=[1.0, 0.5], v1_early=[0, 0], v2_early=[0, 0])


def test_spectrum_rejects_garbled_record():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.full(1024, np.nan))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.zeros(32))


def test_record_round_trip_and_garbled_record():
    known = loop.Parameters(input_gain1=0.251, gain1=loop.Gain((-1.0, 1.0), (900.0, 1000.0)), release1=1e-4)
    record = loop.to_record(known)
    assert loop.from_record(record) == known
    with pytest.raises(loop.ModelError):
        loop.from_record({name: value for name, value in record.items() if name != "offset1"})
    with pytest.raises(loop.ModelError):
        loop.from_record(dict(record, gain1={"outputs_fs": [0.0, 1.0]}))
