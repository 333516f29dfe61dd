"""Quantizer decisions near each threshold against the DWA's decision edge: the decision delay as
the overdrive falls, and the output code against the codes of both DAC paths in every trial."""

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import bench_env, blocks, measure, thresholds  # noqa: E402
from benches.loop_timing import PERIOD, SAMPLE_LEVELS  # noqa: E402

STEPS = 13                     # bisection steps a comparator
SPAN = 16e-3                   # u either side of each nominal threshold, 4.6 mV of y
NOMINAL = (-0.6, 0.0, 0.6)     # thresholds in u
LATCH_EDGE = 755e-9
SAMPLE_Y = LATCH_EDGE - 1e-9
SAMPLE_CS1 = SAMPLE_LEVELS     # phi2
SAMPLE_AFTER = PERIOD + 15e-9  # sel_d registered on phi1, dout held until the next dec

# The delay follows a - tau ln(overdrive) while the latch regenerates from a small imbalance.
# Above a few mV the integration phase sets it, and below a microvolt of y the solver's own
# error does.
FIT_RANGE = (1e-6, 3e-3)
REFERENCE_OVERDRIVE = 2e-3           # the loop bench's decision band

def bisect(decide, centre, span, steps):
    """Inputs tried by bisection of [centre - span, centre + span], each with what decide(u)
    returned; decide's record must hold "high", the decision."""
    low, high = centre - span, centre + span
    tried = []
    for _ in range(steps):
        u = 0.5 * (low + high)
        record = decide(u)
        tried.append((u, record))
        if record["high"]:
            high = u
        else:
            low = u
    return tried


def rising_crossing(time, values, level, start):
    """First time after start at which values rise through level, or None. A signal already
    above level at start fails, because its edge was never seen."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    after = time >= start
    if not np.any(after):
        raise ValueError("no time points after the start")
    if np.interp(start, time, values) >= level:
        raise ValueError("the signal is already high at the start")
    index = np.flatnonzero(after & (values >= level))
    if index.size == 0:
        return None
    j = index[0]
    return float(time[j - 1] + (level - values[j - 1]) * (time[j] - time[j - 1]) / (values[j] - values[j - 1]))


def trial_record(waves, comparator, vdd):
    """Figures of one trial: y before the latch edge, the decision, the comparator's and dwa_dec's
    rising crossings after the latch edge, and the codes of the output and of both DAC paths."""
    time = waves["time"]
    half = vdd / 2
    if measure.sample(time, waves["v(first)"], [SAMPLE_AFTER])[0] > half:
        raise ValueError("the Cs2 path is still held at vcm after the trial cycle")
    output, cs1, cs2 = (measure.decisions([measure.sample(time, waves[f"v({name}{k})"], [instant]) for k in range(3)],
                                          vdd).sum()
                        for name, instant in (("dout", SAMPLE_AFTER), ("sel", SAMPLE_CS1), ("seld", SAMPLE_AFTER)))
    latch = waves[f"v(therm{comparator})"]
    state = measure.sample(time, latch, [SAMPLE_CS1])[0]
    if abs(state - half) < 0.3 * vdd:
        raise ValueError("the comparator's latch is between the rails in phi2")
    return {
        "y": float(measure.sample(time, waves["y"], [SAMPLE_Y])[0]),
        "high": bool(state > half),
        "decided": rising_crossing(time, latch, half, LATCH_EDGE),
        "dec": rising_crossing(time, waves["v(dwa_dec)"], half, LATCH_EDGE),
        "codes": (int(output), int(cs1), int(cs2)),
    }


def delay_fit(overdrives, delays):
    """Least-squares delay = a - tau ln(overdrive) through the points inside FIT_RANGE; (a, tau)."""
    overdrives, delays = np.asarray(overdrives, dtype=float), np.asarray(delays, dtype=float)
    inside = (overdrives >= FIT_RANGE[0]) & (overdrives <= FIT_RANGE[1])
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three decisions inside the fitted overdrive range")
    slope, intercept = np.polyfit(np.log(overdrives[inside]), delays[inside], 1)
    if not slope < 0:
        raise ValueError("the decision delay does not grow as the overdrive falls")
    return float(intercept), float(-slope)


def figures(trials):
    """Figures of the three comparators' bisections; trials[k] holds comparator k's (u, record)."""
    if len(trials) != 3:
        raise ValueError("need the trials of three comparators")
    result = {"code_mismatches": 0, "late_decisions": 0}
    decs = [record["dec"] for mine in trials for _, record in mine]
    if not decs or any(dec is None for dec in decs):
        raise ValueError("dwa_dec did not rise in a trial")
    dec_delay = max(decs) - LATCH_EDGE
    result["dec_delay_ns"] = dec_delay * 1e9
    delays_2mv, windows = [], []
    for comparator in range(3):
        mine = trials[comparator]
        if len(mine) < 2:
            raise ValueError(f"fewer than two trials of comparator {comparator}")
        u = np.array([value for value, _ in mine])
        y = np.array([record["y"] for _, record in mine])
        high = np.array([record["high"] for _, record in mine])
        offset, gain = thresholds.summer_line(u, y)
        threshold = thresholds.bisection_threshold(u, high)
        overdrive = gain * (u - threshold)

        crossed = [(od, record["decided"] - LATCH_EDGE) for od, (_, record) in zip(overdrive, mine)
                   if record["decided"] is not None]
        intercept, tau = delay_fit([od for od, _ in crossed], [delay for _, delay in crossed])
        delays_2mv.append(intercept - tau * math.log(REFERENCE_OVERDRIVE))
        windows.append(math.exp((intercept - dec_delay) / tau))
        result[f"threshold{comparator}_mv"] = (offset + gain * threshold) * 1e3
        result[f"tau{comparator}_ns"] = tau * 1e9
        result[f"delay_2mv{comparator}_ns"] = delays_2mv[-1] * 1e9
        result[f"window{comparator}_uv"] = windows[-1] * 1e6
        result["late_decisions"] += sum(1 for _, record in mine
                                        if record["decided"] is not None and record["decided"] > record["dec"])
        result["code_mismatches"] += sum(1 for _, record in mine if len(set(record["codes"])) > 1)
    result["delay_2mv_ns"] = max(delays_2mv) * 1e9
    result["late_window_uv"] = max(windows) * 1e6
    return result


def main():
    folder = pathlib.Path(bench_env.environment("SIGNOFF_DIR", "late_decision"))
    vdd = float(bench_env.environment("SIGNOFF_VDD", "late_decision"))
    template = blocks.prepare((ROOT / "benches" / "late_decision.sp").read_text(),
                              bench_env.environment("SIGNOFF_HEADER", "late_decision"),
                              bench_env.environment("SIGNOFF_NETLIST", "late_decision"),
                              {"@VDD@": f"{vdd:g}", "@HALF@": f"{vdd / 2:g}"})
    bench_env.build_logic(folder)
    count = 0

    def decide(comparator):
        def run(u):
            nonlocal count
            (folder / "deck.sp").write_text(template.replace("@U@", f"{u:.12e}"))
            bench_env.run_ngspice(folder, "late_decision")
            waves = folder / f"trial{count}.txt"
            (folder / "trial.txt").rename(waves)
            count += 1
            return trial_record(measure.read_waveforms(waves), comparator, vdd)
        return run

    try:
        trials = [bisect(decide(k), NOMINAL[k], SPAN, STEPS) for k in range(3)]
        result = figures(trials)
    except ValueError as error:
        raise SystemExit(f"late_decision: {error}; see {folder}") from None
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
