"""Charge that one clock cycle of the switch array leaves on each summing node, p against n."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import bench_env  # noqa: E402
from benches import measure  # noqa: E402

WAVES = "switch_injection_waves.txt"
START = 0.0             # operating point, every switch of phase 1 closed
END = 1555e-9           # 13 ns after p2 and b2 have opened
FC_PER_VOLT = 1.0       # 1 fF integrators


def figures(waves):
    time = waves["time"]
    p = FC_PER_VOLT * np.diff(measure.sample(time, waves["qgp"], [START, END]))[0]
    n = FC_PER_VOLT * np.diff(measure.sample(time, waves["qgn"], [START, END]))[0]
    return {
        "injection_fc": abs(p - n),
        "differential_fc": p - n,
        "common_fc": (p + n) / 2,
    }


def main():
    folder = pathlib.Path(bench_env.environment("SIGNOFF_DIR", "switch_injection"))
    try:
        result = figures(measure.read_waveforms(folder / WAVES))
    except (OSError, KeyError, ValueError) as failure:
        raise SystemExit(f"switch_injection: {failure}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
