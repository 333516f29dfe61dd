"""In-band SNDR of a modulator output record."""

import numpy as np

SIGNAL_BINS = 4   # main lobe of the Blackman-Harris window on each side
DC_BINS = 4


def blackman_harris(length):
    n = np.arange(length)
    a0, a1, a2, a3 = 0.35875, 0.48829, 0.14128, 0.01168
    phase = 2 * np.pi * n / length
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def sndr_db(v, frequency, fs, band):
    """SNDR of record v over 0 <= f < band, for a tone at frequency.

    A four-term Blackman-Harris window keeps the leakage of a tone that is off its bin
    below -92 dB. The band's upper edge is excluded, so a tone at band/2 puts its
    second harmonic just outside it.
    """
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or len(v) < 256 or not np.all(np.isfinite(v)):
        raise ValueError("need a finite one-dimensional record of at least 256 samples")
    length = len(v)
    power = np.abs(np.fft.rfft((v - np.mean(v)) * blackman_harris(length))) ** 2
    resolution = fs / length
    tone = int(round(frequency / resolution))
    last = int(np.ceil(band / resolution)) - 1
    if not DC_BINS + SIGNAL_BINS < tone < last - SIGNAL_BINS:
        raise ValueError("the tone must lie inside the band, clear of DC")
    signal = power[tone - SIGNAL_BINS: tone + SIGNAL_BINS + 1].sum()
    noise = power[DC_BINS + 1: last + 1].sum() - signal
    return 10 * np.log10(signal / noise)
