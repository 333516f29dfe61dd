"""Input offset of each quantizer comparator as connected in the top, from a coarse and a fine staircase."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import bench_env, blocks, measure, thresholds  # noqa: E402

LEVEL_TIME = 1530e-9      # after the latch falls
EDGE_TIME = 755e-9        # latch edge, where the inputs are read
DECISION_TIME = 790e-9

TAP = 0.171               # nominal ladder step at the comparator inputs
COARSE_SPAN, COARSE_STEP = 0.045, 0.005
FINE_SPAN, FINE_STEP = 0.0035, 0.00025

# Figure names by comparator (dout0 to dout2). offset_mv holds the middle comparator, whose
# spread is the largest in the 30-sample run at ss_cold (sigma 5.03 mV, against 4.23 and
# 3.86 mV for the upper and lower ones).
FIGURES = ("offset_lower_mv", "offset_mv", "offset_upper_mv")
REFERENCES = ("lower", None, "upper")


def run(folder, levels, vdd):
    """Inputs and decisions at every latch edge; levels[k] is comparator k's staircase, and
    inputs[k] its (sp - sn) - (rp - rn)."""
    tokens = {"@TSTOP@": f"{len(levels[0]) * blocks.PERIOD:.5e}"}
    for k in range(3):
        tokens[f"@STAIRCASE_P{k}@"] = blocks.staircase_pwl(levels[k], 1, LEVEL_TIME)
        tokens[f"@STAIRCASE_N{k}@"] = blocks.staircase_pwl(levels[k], -1, LEVEL_TIME)
    blocks.run_deck("comparator_offset.sp", folder, tokens)
    waves = measure.read_waveforms(pathlib.Path(folder) / "comparator_offset" / "staircase.txt")
    edges = np.arange(len(levels[0])) * blocks.PERIOD + EDGE_TIME
    signals = [measure.sample(waves["time"], waves[f"input{k}"], edges) for k in range(3)]
    inputs = [signals[k] - (measure.sample(waves["time"], waves[name], edges) if name else 0.0)
              for k, name in enumerate(REFERENCES)]
    bits = [measure.sample(waves["time"], waves[f"dout{k}"], edges - EDGE_TIME + DECISION_TIME) for k in range(3)]
    return signals, inputs, measure.decisions(np.asarray(bits) / 2 + vdd / 2, vdd)


def main():
    folder = pathlib.Path(bench_env.environment("SIGNOFF_DIR", "comparator_offset"))
    vdd = float(bench_env.environment("SIGNOFF_VDD", "comparator_offset"))

    nominal = (-TAP, 0.0, TAP)
    coarse = [thresholds.staircase((centre,), COARSE_SPAN, COARSE_STEP) for centre in nominal]
    signals, _, high = run(folder / "coarse", coarse, vdd)
    centres = [thresholds.flip_offset(signals[k], high[k]) for k in range(3)]

    # A comparator that found no single flip keeps its nominal window and prints nothing.
    found = [centre is not None for centre in centres]
    fine = [thresholds.staircase((centre if centre is not None else nominal[k],), FINE_SPAN, FINE_STEP)
            for k, centre in enumerate(centres)]
    _, inputs, high = run(folder / "fine", fine, vdd)
    for k in range(3):
        offset = thresholds.flip_offset(inputs[k], high[k])
        if found[k] and offset is not None:
            print(f"{FIGURES[k]} = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
