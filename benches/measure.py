"""Figures of the 256-cycle loop run, from ngspice's written waveforms."""

import numpy as np

FULL_SCALE = 0.9        # V differential
SINC_LENGTH = 32
SINC_ORDER = 3


def read_waveforms(path):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise ValueError(f"{path}: no vector names on the first line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} columns where the header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: non-finite values or time running backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def sample(time, values, instants):
    """Values at the given instants, linearly interpolated; every instant must lie in the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("sampling instants outside the record")
    return np.interp(instants, time, values)


def peak_magnitude(time, values, start):
    """Largest |value| from start to the end of the record, over every time point."""
    window = time >= start
    if not np.any(window):
        raise ValueError("no time points after the start")
    return float(np.max(np.abs(values[window])))


def overload_ratio(comparator_input, ladder_step):
    """Peak comparator input at the latch instants over two ladder steps."""
    comparator_input = np.asarray(comparator_input, dtype=float)
    if comparator_input.size == 0 or not ladder_step > 0:
        raise ValueError("need comparator samples and a positive ladder step")
    return float(np.max(np.abs(comparator_input)) / (2.0 * ladder_step))


def dac_levels(bits, vdd):
    """DAC level (2N - 3)/3 x 0.9 V for N comparators high; bits has one row per comparator."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != 3:
        raise ValueError("need three comparator outputs")
    high = bits > vdd / 2
    undecided = np.abs(bits - vdd / 2) < 0.3 * vdd
    if np.any(undecided):
        raise ValueError("a comparator output is between the rails at a sampling instant")
    count = high.sum(axis=0)
    if np.any(np.diff(high.astype(int), axis=0) > 0):
        raise ValueError("comparator outputs are not a thermometer code")
    return (2 * count - 3) / 3 * FULL_SCALE


def decisions(bits, vdd):
    """Comparator outputs as booleans, one row per comparator; an output between the rails fails."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != 3 or bits.shape[1] == 0:
        raise ValueError("need three comparator outputs")
    if not np.all(np.isfinite(bits)) or np.any(np.abs(bits - vdd / 2) < 0.3 * vdd):
        raise ValueError("a comparator output is between the rails at a sampling instant")
    return bits > vdd / 2


def decision_errors(comparator_input, ladder_step, bits, vdd, band):
    """Decisions that disagree with the comparator input against its threshold, for inputs more
    than band away from it. Comparator k (dout0 to dout2) has its threshold at (k - 1) ladder steps."""
    comparator_input = np.asarray(comparator_input, dtype=float)
    ladder_step = np.broadcast_to(np.asarray(ladder_step, dtype=float), comparator_input.shape)
    high = decisions(bits, vdd)
    if comparator_input.ndim != 1 or high.shape[1] != comparator_input.size:
        raise ValueError("one comparator input and one decision of each comparator per cycle")
    if not np.all(np.isfinite(comparator_input)) or not np.all(ladder_step > 0) or not band >= 0:
        raise ValueError("need finite inputs, positive ladder steps and a band of zero or more")
    thresholds = np.outer(np.arange(3) - 1, ladder_step)
    distance = comparator_input[np.newaxis, :] - thresholds
    wrong = (distance > 0) != high
    return int(np.count_nonzero(wrong & (np.abs(distance) > band)))


def code_mismatches(output, cs1, cs2, first, vdd):
    """Cycles whose output code differs from the count of DAC elements at vrefp: Cs1's in the same
    cycle, or the transferring Cs2 path's one cycle later unless first holds it at vcm. Each of
    output, cs1 and cs2 has one row per bit and one column per cycle, sampled where the bits are
    held; first has one value per cycle."""
    count = [decisions(bits, vdd).sum(axis=0) for bits in (output, cs1, cs2)]
    first = np.asarray(first, dtype=float)
    if first.ndim != 1 or not np.all(np.isfinite(first)) or np.any(np.abs(first - vdd / 2) < 0.3 * vdd):
        raise ValueError("first must be one value per cycle at a rail")
    held = first > vdd / 2
    if not count[0].shape == count[1].shape == count[2].shape == held.shape or count[0].size < 2:
        raise ValueError("need two or more cycles, the same number for every signal")
    cs1_wrong = count[0] != count[1]
    cs2_wrong = np.concatenate(([False], (count[0][:-1] != count[2][1:]) & ~held[1:]))
    return int(np.count_nonzero(cs1_wrong | cs2_wrong))


def sinc_filter(record):
    kernel = np.ones(SINC_LENGTH)
    for _ in range(SINC_ORDER - 1):
        kernel = np.convolve(kernel, np.ones(SINC_LENGTH))
    kernel /= kernel.sum()
    if len(record) < len(kernel):
        raise ValueError(f"need at least {len(kernel)} samples for the sinc filter")
    return np.convolve(record, kernel, mode="valid")


def output_error(v, u):
    v, u = np.asarray(v, dtype=float), np.asarray(u, dtype=float)
    if v.shape != u.shape or v.ndim != 1 or v.size == 0:
        raise ValueError("output and input records differ in length")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(u)):
        raise ValueError("output or input record is not finite")
    return v - u


def mean_error_mv(v, u):
    """Mean of v - u over the record, mV differential."""
    return float(np.mean(output_error(v, u)) * 1e3)


def shaped_error_dbfs(v, u, less_mean=False):
    """rms of sinc3 (length 32) of v - u over the filter's valid outputs, against a full-scale sine.
    With less_mean the mean of v - u over the whole record is taken off first."""
    error = output_error(v, u)
    if less_mean:
        error = error - np.mean(error)
    filtered = sinc_filter(error)
    rms = np.sqrt(np.mean(filtered ** 2))
    return float(20 * np.log10(max(rms, 1e-12) / (FULL_SCALE / np.sqrt(2))))


def average_power(time, power, start, stop):
    """Mean of an instantaneous power over [start, stop], integrated on the simulator's own time points."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("averaging window outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, power)
    return float(np.trapezoid(values, grid) / (stop - start))
