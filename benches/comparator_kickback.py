"""Shift of each comparator's threshold when the other two latch 20 ns late, through the real summer and ladder."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import bench_env, blocks, thresholds  # noqa: E402


def main():
    folder = pathlib.Path(bench_env.environment("SIGNOFF_DIR", "comparator_kickback"))
    vdd = float(bench_env.environment("SIGNOFF_VDD", "comparator_kickback"))
    text = blocks.prepare((ROOT / "benches" / "comparator_kickback.sp").read_text(),
                          bench_env.environment("SIGNOFF_HEADER", "comparator_kickback"),
                          bench_env.environment("SIGNOFF_NETLIST", "comparator_kickback"))
    (folder / "deck.sp").write_text(text)
    output = bench_env.run_ngspice(folder, "comparator_kickback")

    trials = thresholds.read_trials(output)
    if len(trials) != 42:
        raise SystemExit(f"comparator_kickback: {len(trials)} trials in {folder / 'deck.log'}, not 42")
    try:
        levels, shifts, worst = thresholds.kickback(trials, vdd)
    except ValueError as error:
        raise SystemExit(f"comparator_kickback: {error}") from None
    for k in range(3):
        print(f"threshold{k}_mv = {levels[k] * 1e3:.4f}")
        print(f"shift{k}_mv = {shifts[k] * 1e3:.4f}")
    print(f"kickback_mv = {worst * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
