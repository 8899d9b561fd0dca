# ==============================================================================
# spectrum.py                          In-band SNDR of a bitstream
# ==============================================================================

import math

import numpy as np

SAMPLES     = 2 ** 16
SIGNAL_BIN  = 67
LEAK_BINS   = 4
OSR         = 128


class SpectrumError(ValueError):
    pass


def window(count):
    """Four-term Blackman-Harris window, whose leakage falls below 92 dB 4 bins out."""
    n = np.arange(count)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    return (a[0] - a[1] * np.cos(2 * np.pi * n / count) + a[2] * np.cos(4 * np.pi * n / count)
            - a[3] * np.cos(6 * np.pi * n / count))


def sine(amplitude, count=SAMPLES, signal_bin=SIGNAL_BIN):
    """A coherent sine of the given amplitude (FS) on one FFT bin."""
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(count) / count)


def power_spectrum(samples):
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 64 or not np.isfinite(values).all():
        raise SpectrumError("the record must be one finite row of 64 or more samples")
    shaped = (values - values.mean()) * window(values.size)
    return np.abs(np.fft.rfft(shaped)) ** 2


def sndr_db(samples, signal_bin=SIGNAL_BIN, osr=OSR):
    """Signal against all else in the band, from bin LEAK_BINS up to the band edge."""
    spectrum = power_spectrum(samples)
    edge = len(np.asarray(samples)) // (2 * osr)
    if not LEAK_BINS < signal_bin - LEAK_BINS or signal_bin + LEAK_BINS > edge:
        raise SpectrumError(f"signal bin {signal_bin} is not inside the band of {edge} bins")
    signal = spectrum[signal_bin - LEAK_BINS + 1:signal_bin + LEAK_BINS].sum()
    band = spectrum[LEAK_BINS:edge + 1].sum()
    rest = band - signal
    if signal <= 0 or rest <= 0:
        raise SpectrumError("the band holds no signal or no noise")
    return 10 * math.log10(signal / rest)
