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
FINE_SPAN, FINE_STEP = 0.0015, 0.0001


def offset(time, inputs, references, decisions, vdd, cycles):
    """Midpoint of (sp - sn) - (rp - rn) at the latch edges of the last low and the first high
    decision of a rising staircase after the lead cycles, or None unless it flips exactly once."""
    time = np.asarray(time, dtype=float)
    edges = (LEAD_CYCLES + np.arange(cycles)) * blocks.PERIOD + EDGE_TIME
    signal = measure.sample(time, inputs, edges) - measure.sample(time, references, edges)
    outputs = measure.sample(time, decisions, edges - EDGE_TIME + DECISION_TIME)
    if not np.all(np.isfinite(outputs)) or np.any(np.abs(outputs) < 0.6 * vdd):
        raise ValueError("the comparator output is between the rails at a decision")
    return thresholds.flip_offset(signal, outputs > 0)


def run(folder, levels, vdd):
    steps = [levels[0]] * LEAD_CYCLES + list(levels)
    tokens = {"@TSTOP@": f"{len(steps) * blocks.PERIOD:.5e}",
              "@STAIRCASE_P@": blocks.staircase_pwl(steps, 1, LEVEL_TIME),
              "@STAIRCASE_N@": blocks.staircase_pwl(steps, -1, LEVEL_TIME)}
    blocks.run_deck("comparator_systematic.sp", folder, tokens)
    waves = measure.read_waveforms(pathlib.Path(folder) / "comparator_systematic" / "staircase.txt")
    return offset(waves["time"], waves["input"], waves["reference"], waves["decision"], vdd, len(levels))


def main():
    folder = pathlib.Path(bench_env.environment("SIGNOFF_DIR", "comparator_systematic"))
    vdd = float(bench_env.environment("SIGNOFF_VDD", "comparator_systematic"))

    coarse = run(folder / "coarse", thresholds.staircase((STEP,), COARSE_SPAN, COARSE_STEP), vdd)
    if coarse is None:
        return 0
    fine = run(folder / "fine", thresholds.staircase((STEP + coarse,), FINE_SPAN, FINE_STEP), vdd)
    if fine is not None:
        print(f"offset_mv = {fine * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
