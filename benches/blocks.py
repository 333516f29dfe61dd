"""Block runs that give the behavioural model its parameters, at the corner and sample that signoff sets."""

import json
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import bench_env  # noqa: E402
from benches import measure  # noqa: E402


# The summing node's own capacitance over CI, from the extracted OTA input pair and the
# bank's top-plate wiring. It enters only as (1 + cpar)/A, under 1e-5 of the zero term.
CPAR = 0.04


def environment(name):
    return bench_env.environment(name, "blocks")


# QUANTIZER STAIRCASE
# u steps once a cycle through a window around each threshold, after two cycles that let
# the summer and latches leave their initial state. A coarse pass covers six sigma of the
# widest comparator offset spread on either side of each nominal threshold, taken to u
# through the summer, whose gain for u is the 170 mV quantizer step over the 0.6 V threshold
# spacing. A fine pass then steps through the coarse pass's bracket. Each cycle costs about a
# second of staircase run in every model sample.
PERIOD = 1562.5e-9
STEP_TIME = 1000e-9       # u moves in phase 2, after the decision is held
DECISION_TIME = 785e-9    # before phi2
LEAD_CYCLES = 2
CENTRES = (-0.6, 0.0, 0.6)
COMPARATOR_OFFSET_SIGMA = 6e-3  # V at the comparator input; the widest is 5.03 mV at ss_cold
SUMMER_GAIN = 0.1745 / 0.6     # ladder step over the DAC step
WINDOW_HALF_WIDTH = 6 * COMPARATOR_OFFSET_SIGMA / SUMMER_GAIN
STAIR = 0.02              # coarse pass
WINDOW_CYCLES = 2 * math.ceil(WINDOW_HALF_WIDTH / STAIR)
FINE_STAIR = 0.002        # 0.57 mV at the comparator
FINE_CYCLES = 2 * math.ceil((STAIR / 2 + FINE_STAIR) / FINE_STAIR)


def staircase_levels(centres=CENTRES, stair=STAIR, cycles=WINDOW_CYCLES):
    levels = [centre - cycles / 2 * stair + (j + 0.5) * stair for centre in centres for j in range(cycles)]
    return [levels[0]] * LEAD_CYCLES + levels


def staircase_pwl(levels, sign, step_time=STEP_TIME):
    """Differential staircase about 0.6 V, one level a cycle, each moving at step_time."""
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        edge = (n - 1) * PERIOD + step_time
        points += [(edge, levels[n - 1]), (edge + 2e-9, levels[n])]
    return " ".join(f"{time:.5e} {0.6 + sign * level / 2:.6f}" for time, level in points)


def staircase_thresholds(levels, decisions, cycles=WINDOW_CYCLES, single_flip=True):
    """Threshold in u of comparator k in window k, after as many levels as it decided low;
    decisions has one row per comparator and one column per cycle.

    The coarse pass must flip once, where this is midway between the last low and the first
    high decision. In 2 mV steps a comparator can decide against its input within about 2 mV
    of its threshold, because its decision follows its previous one, so the fine pass counts
    its low decisions instead."""
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.shape != (3, len(levels)) or len(levels) != LEAD_CYCLES + 3 * cycles:
        raise ValueError("need three comparators' decisions for every cycle of the staircase")
    thresholds = []
    for k in range(3):
        start = LEAD_CYCLES + k * cycles
        window = decisions[k, start:start + cycles]
        flips = np.count_nonzero(np.diff(window.astype(int)))
        if window[0] or not window[-1] or (single_flip and flips != 1):
            raise ValueError(f"comparator {k} does not flip once inside its window")
        first_high = start + cycles - np.count_nonzero(window)
        thresholds.append(0.5 * (levels[first_high - 1] + levels[first_high]))
    return thresholds


def prepare(text, header, netlist, tokens=None):
    """A deck with the run's models and cells; plain decks get them after their title line."""
    for token, value in (tokens or {}).items():
        text = text.replace(token, value)
    if "@HEADER@" in text:
        for token, value in {"@HEADER@": header, "@NETLIST@": netlist, "@ROOT@": str(ROOT)}.items():
            text = text.replace(token, value)
        return text
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def parse(output, deck):
    figures = {}
    for line in output.splitlines():
        match = bench_env.FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SystemExit(f"blocks: {deck} printed {match.group(1)} = {match.group(2)}, not a number") from None
            figures.setdefault(match.group(1), []).append(value)
    return figures


def run_deck(deck, folder, tokens=None):
    """Runs benches/DECK in its own subfolder and returns its printed figures by name."""
    folder = pathlib.Path(folder) / pathlib.Path(deck).stem
    folder.mkdir(parents=True, exist_ok=True)
    text = prepare((ROOT / "benches" / deck).read_text(), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                   tokens)
    (folder / "deck.sp").write_text(text)
    return parse(bench_env.run_ngspice(folder, f"blocks {deck}"), deck)


def one(figures, name, deck):
    values = figures.get(name)
    if not values or len(values) != 1:
        raise SystemExit(f"blocks: {deck} printed {name} {len(values or [])} times, not once")
    return values[0]


def mean_of_sides(figures, name, deck):
    return 0.5 * (one(figures, f"{name}_p", deck) + one(figures, f"{name}_n", deck))


def bank_parameters(figures, deck="capbank_ratios.sp"):
    """Ratios to CI of the extracted bank, the mean of the p and n sides."""
    return {
        "ci_pf": 0.5 * (one(figures, "ci_p_pf", deck) + one(figures, "ci_n_pf", deck)),
        "cf1": mean_of_sides(figures, "cf1", deck),
        "cf2a": mean_of_sides(figures, "cf2a", deck),
        "cf2b": mean_of_sides(figures, "cf2b", deck),
        "cs1": [mean_of_sides(figures, f"cs1_{k}", deck) for k in range(3)],
        "cs2a": [mean_of_sides(figures, f"cs2a_{k}", deck) for k in range(3)],
        "cs2b": [mean_of_sides(figures, f"cs2b_{k}", deck) for k in range(3)],
    }


def staircase_pass(folder, name, levels):
    """Runs the staircase deck on LEVELS in its own subfolder and returns the decisions."""
    stop = len(levels) * PERIOD
    tokens = {"@STAIRCASE_P@": staircase_pwl(levels, 1), "@STAIRCASE_N@": staircase_pwl(levels, -1),
              "@TSTOP@": f"{stop:.5e}"}
    folder = pathlib.Path(folder) / name
    run_deck("quantizer_offsets.sp", folder, tokens)
    waves = measure.read_waveforms(folder / "quantizer_offsets" / "staircase.txt")
    instants = np.arange(len(levels)) * PERIOD + DECISION_TIME
    bits = [measure.sample(waves["time"], waves[f"dout{k}"], instants) for k in range(3)]
    return measure.decisions(bits, float(environment("SIGNOFF_VDD")))


def comparator_offsets(folder):
    """Each comparator's threshold in y less its nominal (k - 1) x 0.6 V, through the real summer."""
    levels = staircase_levels()
    coarse = staircase_thresholds(levels, staircase_pass(folder, "coarse", levels))
    levels = staircase_levels(coarse, FINE_STAIR, FINE_CYCLES)
    fine = staircase_thresholds(levels, staircase_pass(folder, "fine", levels), FINE_CYCLES, single_flip=False)
    return [threshold - centre for threshold, centre in zip(fine, CENTRES)]


def phase2_noise(figures, deck="ota_noise.sp"):
    """Variance across CI from .noise, trusted only if the kit's rppd shows its 4kTR there."""
    ratio = one(figures, "rppd_noise_ratio", deck)
    if not 0.9 < ratio < 1.1:
        raise SystemExit(f"blocks: rppd noise is {ratio:.3g} of 4kTR in .noise, so the noise figure is not trusted")
    return one(figures, "phase2_noise_v2", deck)


def parameters(folder, noise=True):
    """Every model parameter from block runs in FOLDER; without noise the noise deck is not run."""
    bank = run_deck("capbank_ratios.sp", folder)
    gain = run_deck("ota_gain.sp", folder)
    settling = run_deck("ota_settling.sp", folder)
    result = bank_parameters(bank)
    result.update({
        "cpar": CPAR,
        "ota_gain_db": one(gain, "dc_gain_db", "ota_gain.sp"),
        "settling_error": one(settling, "settling_error", "ota_settling.sp"),
        "phase2_noise_v2": phase2_noise(run_deck("ota_noise.sp", folder)) if noise else 0.0,
        "temperature_c": float(environment("SIGNOFF_TEMP")),
        "comparator_offsets_v": comparator_offsets(folder),
    })
    if result["ota_gain_db"] <= 0:
        raise SystemExit("blocks: the OTA gain run left its operating point")
    (pathlib.Path(folder) / "model_parameters.json").write_text(json.dumps(result, indent=1) + "\n")
    return result
