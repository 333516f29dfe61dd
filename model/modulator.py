"""Difference-equation model of the Whasel loop, in volts differential."""

import numpy as np

from model.ntf import B_PRIME

FULL_SCALE = 0.9   # V differential
STEP = 0.6         # DAC step, V differential
THRESHOLDS = np.array([-STEP, 0.0, STEP])


def quantise(y):
    """Thermometer count of the three comparators and the DAC level it selects."""
    count = int(np.sum(y > THRESHOLDS))
    return count, (2 * count - 3) / 3 * FULL_SCALE


def simulate(u, ratios, b_prime=B_PRIME):
    """Run the loop from the reset state: w = 0 and the first Cs2 transfer carries no charge.

    Per cycle n: y = u + w/b', v = Q(y), x = u - v and
    w[n+1] = w[n] + cf1 w[n] - cf2 w[n-1] + cs1 x[n] - cs2 x[n-1] (ratios to CI).
    """
    cf1, cf2, cs1, cs2 = (ratios[k] for k in ("cf1", "cf2", "cs1", "cs2"))
    length = len(u)
    w = np.zeros(length + 1)
    y = np.zeros(length)
    v = np.zeros(length)
    count = np.zeros(length, dtype=int)
    w_previous = 0.0
    x_previous = 0.0
    for n in range(length):
        y[n] = u[n] + w[n] / b_prime
        count[n], v[n] = quantise(y[n])
        x = u[n] - v[n]
        w[n + 1] = w[n] + cf1 * w[n] - cf2 * w_previous + cs1 * x - cs2 * x_previous
        w_previous, x_previous = w[n], x
    return {"w": w[:length], "y": y, "v": v, "count": count}


def sine(length, amplitude_dbfs, frequency, fs):
    n = np.arange(length)
    return FULL_SCALE * 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * frequency / fs * n)
