"""SNDR of a coherently sampled tone."""

import numpy as np

# Bins given to the tone and to DC on each side of their centre. A Hann window puts a coherent tone into three bins.
TONE_HALF_WIDTH = 1
DC_BINS = 2


def _hann_power(record, signal_bin, band_bins):
    """Power of each bin of the record under a periodic Hann window, the tone's first and last bin, and the length."""
    record = np.asarray(record, dtype=float)
    count = len(record)
    if record.ndim != 1 or count < 64:
        raise ValueError("a record of 64 samples at least is needed")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not finite")
    low, high = signal_bin - TONE_HALF_WIDTH, signal_bin + TONE_HALF_WIDTH
    if low < DC_BINS or high > band_bins or band_bins >= count // 2:
        raise ValueError(f"the tone (bin {signal_bin}) and its side bins must lie inside bins {DC_BINS} to {band_bins}, below half the record")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return np.abs(np.fft.rfft(record * window)) ** 2, low, high, count


def tone_dbfs(record, signal_bin, band_bins):
    """Amplitude of the tone in dB of a full-scale sine of amplitude 1, from its three bins.

    The window puts N A / 4 into the tone's bin and N A / 8 into each side bin, so the three hold 3 (N A)^2 / 32.
    """
    power, low, high, count = _hann_power(record, signal_bin, band_bins)
    signal = power[low:high + 1].sum()
    if signal <= 0:
        raise ValueError("no tone in the band")
    return float(10 * np.log10(signal * 32 / 3) - 20 * np.log10(count))


def sndr_db(record, signal_bin, band_bins):
    """SNDR in dB of a record that holds a whole number of periods of one tone.

    The record is weighted by a periodic Hann window, which keeps the leakage of a slow drift of the modulator's mean out of
    the band, where a plain rectangular record of 512 cycles read up to 20 dB low. Signal is the power of the tone's
    three bins. Noise and distortion are read from every other bin of the band above DC, and the mean of those bins
    stands in for the bins that the tone and DC take, so white noise reads as its whole in-band power.
    """
    power, low, high, _ = _hann_power(record, signal_bin, band_bins)
    signal = power[low:high + 1].sum()
    noise_bins = [k for k in range(DC_BINS, band_bins + 1) if not low <= k <= high]
    if len(noise_bins) < 4:
        raise ValueError("too few noise bins in the band")
    # The window scales the three bins of a tone and each bin of white noise alike, so the ratio needs no correction.
    noise = power[noise_bins].mean() * band_bins
    if signal <= 0 or noise <= 0:
        raise ValueError("no tone, or no noise, in the band")
    return float(10 * np.log10(signal / noise))


def noise_dbfs(record, signal_bin, band_bins):
    """In-band noise and distortion in dB of a full-scale sine of amplitude 1: the tone's level less the SNDR."""
    return tone_dbfs(record, signal_bin, band_bins) - sndr_db(record, signal_bin, band_bins)
