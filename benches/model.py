"""Runs the block decks at the corner and sample that signoff sets, then the behavioural model on their figures."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks  # noqa: E402
from model import behaviour  # noqa: E402

PARAMETER_FIGURES = ("ci_pf", "cf1", "cf2a", "cf2b", "ota_gain_db", "settling_error", "phase2_noise_v2")


def main():
    folder = pathlib.Path(blocks.environment("SIGNOFF_DIR"))
    params = blocks.parameters(folder, noise=True)

    # The thermal noise sequence follows the mismatch sample, so each sample draws its own.
    seed = int(os.environ.get("SIGNOFF_SEED") or 0) + 1
    result = behaviour.figures(params, seed=seed)

    for name in behaviour.SCALAR_FIGURES:
        print(f"{name} = {result[name]:.6g}")
    for name in PARAMETER_FIGURES:
        print(f"{name} = {params[name]:.6g}")
    for k in range(3):
        print(f"cs1_{k} = {params['cs1'][k]:.6g}")
        print(f"comparator_offset{k}_v = {params['comparator_offsets_v'][k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
