"""Runs the 256-cycle loop deck on transistors at the corner that signoff sets and prints its figures."""

import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import bench_env, blocks, measure  # noqa: E402
from benches.loop_timing import (CYCLES, PERIOD, RELEASE, RESET_CYCLES, SAMPLE_COMPARATOR,  # noqa: E402
                                 SAMPLE_DECISION, SAMPLE_INPUT, SAMPLE_LEVELS, cycle_starts)
from model import behaviour  # noqa: E402

# A decision counts as wrong only when its input lies more than this from the threshold. With
# no mismatch drawn, a lone comparator's threshold under the loop's solver settings agrees with
# a tight-tolerance reference within 0.25 mV, and the kickback on the summing node and on the
# taps is sized to cancel. 2 mV stays well below the 3 to 47 mV by which a step across the
# regeneration moved a threshold.
DECISION_BAND = 2e-3


def environment(name):
    return bench_env.environment(name, "loop")


def write_spiceinit(folder):
    bench_env.write_spiceinit(folder, "loop")


def write_deck(folder, vdd):
    stop = (RESET_CYCLES + CYCLES) * PERIOD + 50e-9
    deck = (ROOT / "benches" / "loop.sp").read_text()
    for token, value in {"@HEADER@": environment("SIGNOFF_HEADER"), "@NETLIST@": environment("SIGNOFF_NETLIST"),
                         "@ROOT@": str(ROOT), "@VDD@": f"{vdd:g}", "@HALF@": f"{vdd / 2:g}", "@TSTOP@": f"{stop:.4e}",
                         "@RELEASE@": f"{RELEASE * 1e9:.1f}n", "@RELEASED@": f"{RELEASE * 1e9 + 2:.1f}n"}.items():
        deck = deck.replace(token, value)
    path = folder / "loop.sp"
    path.write_text(deck)
    return path


def rms_ratio(u, w, params):
    """Model over transistor rms of the differential OTA output at the end of phi1, from the same
    input samples and the same reset state, with the thermal noise left out as in the transient.

    The two runs part at the first decision whose comparator input lies within the model's error
    of its threshold, and from there the ratio compares two trajectories. On the saved tt and
    ff_hot runs of this bench (extracted core), draws of the model's thresholds within 1 mV in y
    and of its DAC level within 0.2 % gave a ratio of 1.022 and 1.007 with a sigma of 3 %."""
    model = behaviour.simulate(u, params, dwa=True, noise_seed=None)["w"]
    w = np.asarray(w, dtype=float)
    if len(model) != len(w) or not np.any(w):
        raise ValueError("need one nonzero transistor sample per model cycle")
    return float(np.sqrt(np.mean(model ** 2)) / np.sqrt(np.mean(w ** 2)))


def step_error(u, w, counts, params):
    """Rms of the model's one-cycle prediction error of w over the rms of w, each cycle started
    from the transistor's own w and decision, so that no earlier decision carries over."""
    w = np.asarray(w, dtype=float)
    if len(w) < 2 or not np.any(w[1:]):
        raise ValueError("need two or more transistor samples, not all zero")
    predicted = behaviour.simulate(u, params, dwa=True, noise_seed=None, replay=(w, counts))["w"]
    error = predicted[:-1] - w[1:]
    return float(np.sqrt(np.mean(error ** 2)) / np.sqrt(np.mean(w[1:] ** 2)))


def figures(waves, vdd, params):
    time = waves["time"]
    starts = cycle_starts()
    differential = waves["outp"] - waves["outn"]

    u = measure.sample(time, waves["inp"] - waves["inn"], starts + SAMPLE_INPUT)
    w = measure.sample(time, differential, starts + SAMPLE_INPUT)
    bits = [measure.sample(time, waves[f"dout{k}"], starts + SAMPLE_DECISION) for k in range(3)]
    v = measure.dac_levels(bits, vdd)
    comparator = measure.sample(time, waves["sump"] - waves["sumn"], starts + SAMPLE_COMPARATOR)
    ladder = measure.sample(time, waves["thp"] - waves["thn"], starts + SAMPLE_COMPARATOR)
    errors = measure.decision_errors(comparator, ladder, bits, vdd, DECISION_BAND)
    levels = starts + SAMPLE_LEVELS
    cs1 = [measure.sample(time, waves[f"sel{k}"], levels) for k in range(3)]
    cs2 = [measure.sample(time, waves[f"seld{k}"], levels) for k in range(3)]
    mismatches = measure.code_mismatches(bits, cs1, cs2, measure.sample(time, waves["first"], levels), vdd)

    stop = starts[-1] + PERIOD
    power = sum(max(0.0, measure.average_power(time, waves[name], RELEASE, stop))
                for name in ("p_vdd", "p_vrefp", "p_vrefn", "p_vcm"))
    return {
        "ota_peak_v": measure.peak_magnitude(time, differential, RELEASE),
        "overload_ratio": measure.overload_ratio(comparator, float(np.mean(ladder))),
        "shaped_error_dbfs": measure.shaped_error_dbfs(v, u),
        "mean_error_mv": measure.mean_error_mv(v, u),
        "shaped_error_less_mean_dbfs": measure.shaped_error_dbfs(v, u, less_mean=True),
        "decision_errors": errors,
        "code_mismatches": mismatches,
        "power_uw": power * 1e6,
        "ladder_step_mv": float(np.mean(ladder)) * 1e3,
        "ota_end_phi1_rms_v": float(np.sqrt(np.mean(w ** 2))),
        "rms_ratio": rms_ratio(u, w, params),
        "model_step_error": step_error(u, w, measure.decisions(bits, vdd).sum(axis=0), params),
    }


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    params = blocks.parameters(folder / "blocks", noise=False)
    bench_env.build_logic(folder)
    write_spiceinit(folder)
    deck = write_deck(folder, vdd)
    (folder / "loop_waves.txt").unlink(missing_ok=True)
    with open(folder / "loop.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"loop: ngspice exited with {result.returncode}; see {folder / 'loop.log'}")
    for name, value in figures(measure.read_waveforms(folder / "loop_waves.txt"), vdd, params).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
