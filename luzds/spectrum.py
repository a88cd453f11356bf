"""Spectra of the modulator's output codes."""
import numpy as np

from .waves import MeasurementError

# Hann window: a coherent tone lands in its own bin and one on each side
SIGNAL_HALF_WIDTH = 1


def sndr_db(codes, sample_rate, band_hz, signal_bin=None):
    """SNDR of a coherently sampled tone in [0, band_hz], Hann-windowed.

    DC and the tone each take three bins; every other bin in the band counts as noise and distortion.
    """
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 64:
        raise MeasurementError(f"{count} samples are too few for a spectrum")
    window = np.hanning(count + 1)[:-1]
    power = np.abs(np.fft.rfft(window * (codes - codes.mean()))) ** 2
    last = int(np.floor(band_hz / sample_rate * count))
    if signal_bin is None:
        signal_bin = SIGNAL_HALF_WIDTH + 1 + int(np.argmax(power[SIGNAL_HALF_WIDTH + 1:last + 1]))
    low, high = signal_bin - SIGNAL_HALF_WIDTH, signal_bin + SIGNAL_HALF_WIDTH
    if low <= SIGNAL_HALF_WIDTH or high > last:
        raise MeasurementError(f"tone bin {signal_bin} is not inside the band (bins 2 to {last})")
    signal = power[low:high + 1].sum()
    in_band = np.arange(SIGNAL_HALF_WIDTH + 1, last + 1)
    noise_bins = in_band[(in_band < low) | (in_band > high)]
    noise = power[noise_bins].sum()
    if noise <= 0:
        raise MeasurementError("no noise in the band; the record is not a modulator output")
    return 10 * np.log10(signal / noise)


def one_bin_amplitude(samples, cycles):
    """Peak amplitude of the tone that completes exactly `cycles` periods in the record."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if cycles <= 0 or cycles >= count / 2:
        raise MeasurementError(f"{cycles} tone periods do not fit a {count}-sample record")
    phase = np.exp(-2j * np.pi * cycles * np.arange(count) / count)
    return 2 * abs(np.dot(samples, phase)) / count


def level_dbfs(amplitude, full_scale):
    return 20 * np.log10(amplitude / full_scale)
