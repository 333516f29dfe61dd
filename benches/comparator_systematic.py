"""Systematic input offset of one comparator with thp - thn on its reference inputs, from a coarse and a fine staircase."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import bench_env, blocks, measure, thresholds  # noqa: E402

LEVEL_TIME = 1530e-9      # after the latch falls
EDGE_TIME = 755e-9
DECISION_TIME = 790e-9
LEAD_CYCLES = 1

STEP = 0.1745             # rp - rn
COARSE_SPAN, COARSE_STEP = 0.016, 0.002
FINE_SPAN, FINE_STEP = 0.0012, 0.0001
PRESET = 0.02             # from the threshold, sets the previous decision


def offset(time, inputs, references, decisions, vdd, cycles):
    """Midpoint of (sp - sn) - (rp - rn) at the latch edges of the last low and the first high
    decision among the given cycles of a rising staircase, or None unless it flips exactly once."""
    time = np.asarray(time, dtype=float)
    edges = np.asarray(cycles, dtype=float) * blocks.PERIOD + EDGE_TIME
    signal = measure.sample(time, inputs, edges) - measure.sample(time, references, edges)
    outputs = measure.sample(time, decisions, edges - EDGE_TIME + DECISION_TIME)
    if not np.all(np.isfinite(outputs)) or np.any(np.abs(outputs) < 0.6 * vdd):
        raise ValueError("the comparator output is between the rails at a decision")
    return thresholds.flip_offset(signal, outputs > 0)


def run(folder, steps, cycles, vdd):
    tokens = {"@TSTOP@": f"{len(steps) * blocks.PERIOD:.5e}",
              "@STAIRCASE_P@": blocks.staircase_pwl(steps, 1, LEVEL_TIME),
              "@STAIRCASE_N@": blocks.staircase_pwl(steps, -1, LEVEL_TIME)}
    blocks.run_deck("comparator_systematic.sp", folder, tokens)
    waves = measure.read_waveforms(pathlib.Path(folder) / "comparator_systematic" / "staircase.txt")
    return offset(waves["time"], waves["input"], waves["reference"], waves["decision"], vdd, cycles)


def main():
    folder = pathlib.Path(bench_env.environment("SIGNOFF_DIR", "comparator_systematic"))
    vdd = float(bench_env.environment("SIGNOFF_VDD", "comparator_systematic"))

    levels = thresholds.staircase((STEP,), COARSE_SPAN, COARSE_STEP)
    coarse = run(folder / "coarse", [levels[0]] * LEAD_CYCLES + levels,
                 LEAD_CYCLES + np.arange(len(levels)), vdd)
    if coarse is None:
        return 0

    # The threshold moves by a few tenths of a mV with the previous decision, which the SR
    # latch holds. Every fine level therefore follows a level well below or well above it,
    # and each staircase must flip exactly once.
    levels = thresholds.staircase((STEP + coarse,), FINE_SPAN, FINE_STEP)
    found = {}
    for name, preset in (("after_low", STEP + coarse - PRESET), ("after_high", STEP + coarse + PRESET)):
        steps = [preset] * LEAD_CYCLES + [level for pair in zip([preset] * len(levels), levels) for level in pair]
        found[name] = run(folder / name, steps, LEAD_CYCLES + 1 + 2 * np.arange(len(levels)), vdd)
    if any(value is None for value in found.values()):
        return 0
    for name, value in found.items():
        print(f"offset_{name}_mv = {value * 1e3:.4f}")
    print(f"offset_mv = {max(found.values(), key=abs) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
