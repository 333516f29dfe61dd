"""Quantizer step at the comparator inputs from the latch edge until the comparators have decided."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import bench_env  # noqa: E402
from benches import measure  # noqa: E402

WAVES = "quantizer_waves.txt"
PERIOD = 1562.5e-9
LATCH_EDGE = 755e-9
LOW_CYCLES = (1, 3)      # u one DAC level below mid-scale
HIGH_CYCLE = 2           # u one level above
COMPARATORS = (2, 1, 0)
DECISION_LIMIT = 20e-9   # dec registers the decision 20 ns after the latch edge; still low then is a failed run
GRID = 0.01e-9


def edge(cycle):
    return cycle * PERIOD + LATCH_EDGE


def decision_delay(time, first, second, start, vdd):
    """Time from start until either of two outputs, both low at start, passes vdd/2."""
    outputs = np.maximum(first, second)
    if measure.sample(time, outputs, [start])[0] > vdd / 4:
        raise ValueError("comparator outputs are not in reset at the latch edge")
    after = np.flatnonzero((time > start) & (time <= start + DECISION_LIMIT) & (outputs >= vdd / 2))
    if after.size == 0:
        raise ValueError(f"no decision within {DECISION_LIMIT * 1e9:g} ns of the latch edge")
    index = after[0]
    before = max(index - 1, 0)
    crossing = np.interp(vdd / 2, [outputs[before], outputs[index]], [time[before], time[index]])
    return float(max(crossing, start) - start)


def steps(time, y, taps, stop):
    """Signal and ladder step at offsets 0 to stop after the latch edges. The signal step is the
    high cycle's y less the mean of the two low cycles' y, and the ladder step the smallest tap
    difference of the three cycles."""
    offsets = np.append(np.arange(0.0, stop, GRID), stop)
    high = measure.sample(time, y, edge(HIGH_CYCLE) + offsets)
    low = np.mean([measure.sample(time, y, edge(cycle) + offsets) for cycle in LOW_CYCLES], axis=0)
    ladder = np.min([measure.sample(time, taps, edge(cycle) + offsets)
                     for cycle in (*LOW_CYCLES, HIGH_CYCLE)], axis=0)
    return offsets, high - low, ladder


def figures(waves):
    time = waves["time"]
    vdd = float(np.median(waves["supply"]))
    if not vdd > 0:
        raise ValueError("no supply in the record")
    delays = [decision_delay(time, waves[f"ia{k}"], waves[f"ib{k}"], edge(cycle), vdd)
              for k in COMPARATORS for cycle in (*LOW_CYCLES, HIGH_CYCLE)]
    stop = max(delays)
    offsets, signal, ladder = steps(time, waves["sump"] - waves["sumn"], waves["thp"] - waves["thn"], stop)
    if not signal[0] > 0 or not ladder[0] > 0:
        raise ValueError("no positive step at the latch edge")
    return {
        "step_mv": 1e3 * min(signal.min(), ladder.min()),
        "signal_step_mv": 1e3 * signal.min(),
        "ladder_step_mv": 1e3 * ladder.min(),
        "step_ratio": ladder[-1] / signal[-1],
        "edge_signal_mv": 1e3 * signal[0],
        "edge_ladder_mv": 1e3 * ladder[0],
        "edge_ratio": ladder[0] / signal[0],
        "decision_ns": 1e9 * stop,
    }


def main():
    folder = pathlib.Path(bench_env.environment("SIGNOFF_DIR", "quantizer"))
    try:
        result = figures(measure.read_waveforms(folder / WAVES))
    except (OSError, KeyError, ValueError) as failure:
        raise SystemExit(f"quantizer: {failure}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
