"""Input offset of each quantizer comparator as connected in the top, from a coarse and a fine staircase."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import bench_env, blocks, measure, thresholds  # noqa: E402

PERIOD = 1562.5e-9
LEVEL_TIME = 1530e-9      # after the latch falls
EDGE_TIME = 755e-9        # latch edge, where the inputs are read
DECISION_TIME = 790e-9

TAP = 0.171               # nominal ladder step at the comparator inputs
COARSE_SPAN, COARSE_STEP = 0.045, 0.005
FINE_SPAN, FINE_STEP = 0.0035, 0.00025

# Figure names by comparator (dout0 to dout2). offset_mv holds the comparator whose mean +- 3 sigma
# reaches furthest from zero, the upper one in the 30-sample run at ss_cold (-20.3 mV). The outer
# two sit about 8 mV inside their taps here, because the decoupled taps sag with the kickback while
# the 200 ohm source holds sp and sn. The middle one is centred with the largest sigma (5.0 mV).
FIGURES = ("offset_lower_mv", "offset_middle_mv", "offset_mv")
REFERENCES = ("lower", None, "upper")


def pwl(levels, sign):
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        edge = (n - 1) * PERIOD + LEVEL_TIME
        points += [(edge, levels[n - 1]), (edge + 2e-9, levels[n])]
    return " ".join(f"{time:.5e} {0.6 + sign * level / 2:.6f}" for time, level in points)


def run(folder, levels, vdd):
    """Decisions and inputs at every latch edge; inputs[k] is (sp - sn) - (rp - rn) of comparator k."""
    tokens = {"@STAIRCASE_P@": pwl(levels, 1), "@STAIRCASE_N@": pwl(levels, -1),
              "@TSTOP@": f"{len(levels) * PERIOD:.5e}"}
    blocks.run_deck("comparator_offset.sp", folder, tokens)
    waves = measure.read_waveforms(pathlib.Path(folder) / "comparator_offset" / "staircase.txt")
    edges = np.arange(len(levels)) * PERIOD + EDGE_TIME
    signal = measure.sample(waves["time"], waves["input"], edges)
    inputs = [signal - (measure.sample(waves["time"], waves[name], edges) if name else 0.0) for name in REFERENCES]
    bits = [measure.sample(waves["time"], waves[f"dout{k}"], edges - EDGE_TIME + DECISION_TIME) for k in range(3)]
    return signal, inputs, measure.decisions(np.asarray(bits) / 2 + vdd / 2, vdd)


def main():
    folder = pathlib.Path(bench_env.environment("SIGNOFF_DIR", "comparator_offset"))
    vdd = float(bench_env.environment("SIGNOFF_VDD", "comparator_offset"))

    coarse = thresholds.staircase((-TAP, 0.0, TAP), COARSE_SPAN, COARSE_STEP)
    signal, _, high = run(folder / "coarse", coarse, vdd)
    centres = [thresholds.flip_offset(signal, high[k]) for k in range(3)]

    # A comparator that found no single flip keeps its nominal window and prints nothing.
    found = [centre is not None for centre in centres]
    nominal = (-TAP, 0.0, TAP)
    fine = thresholds.staircase([centre if centre is not None else nominal[k] for k, centre in enumerate(centres)],
                                FINE_SPAN, FINE_STEP)
    _, inputs, high = run(folder / "fine", fine, vdd)
    for k in range(3):
        offset = thresholds.flip_offset(inputs[k], high[k])
        if found[k] and offset is not None:
            print(f"{FIGURES[k]} = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
