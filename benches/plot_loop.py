"""Plot of the OTA output and the output code of a loop run, from its written waveforms."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import measure  # noqa: E402
from benches.loop_timing import SAMPLE_DECISION, SAMPLE_INPUT, cycle_starts  # noqa: E402


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m benches.plot_loop WAVES.txt OUT.png")
    waves = measure.read_waveforms(argv[1])
    time = waves["time"]
    starts = cycle_starts()
    vdd = float(np.max(waves["dout0"]))
    bits = [measure.sample(time, waves[f"dout{k}"], starts + SAMPLE_DECISION) for k in range(3)]
    code = measure.dac_levels(bits, vdd)
    u = measure.sample(time, waves["inp"] - waves["inn"], starts + SAMPLE_INPUT)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.plot(time * 1e6, waves["outp"] - waves["outn"], linewidth=0.6)
    top.axhline(0.35, color="red", linewidth=0.6, linestyle="--")
    top.axhline(-0.35, color="red", linewidth=0.6, linestyle="--")
    top.set_ylabel("OTA output (V diff)")
    bottom.step(starts * 1e6, code, where="post", linewidth=0.6, label="output code")
    bottom.plot(starts * 1e6, u, linewidth=0.8, label="input")
    bottom.set_ylabel("V diff")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
