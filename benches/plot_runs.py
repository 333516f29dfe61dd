"""Datasheet plots from transistor runs: the OTA's loop gain and the power by supply."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import measure  # noqa: E402
from benches.loop_timing import PERIOD, RELEASE, cycle_starts  # noqa: E402

SUPPLIES = {"p_vdd": "vdd", "p_vrefp": "vrefp", "p_vrefn": "vrefn", "p_vcm": "vcm"}


def read_loop_gain(path):
    """Columns frequency, phi1_db, phi1_deg, phi2_db, phi2_deg as ota_stability writes them."""
    with open(path) as handle:
        header = handle.readline().split()
    expected = ["frequency", "phi1_db", "phi1_deg", "phi2_db", "phi2_deg"]
    if header != expected:
        raise ValueError(f"{path}: columns {header}, expected {expected}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(expected) or len(data) < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not a finite table of {len(expected)} columns")
    return {name: data[:, k] for k, name in enumerate(expected)}


def supply_power_uw(waves):
    """Average power of each supply over the 256 converting cycles, uW."""
    stop = cycle_starts()[-1] + PERIOD
    return {label: measure.average_power(waves["time"], waves[name], RELEASE, stop) * 1e6
            for name, label in SUPPLIES.items()}


def plot_loop_gain(path, out):
    curves = read_loop_gain(path)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for phase in ("phi1", "phi2"):
        top.semilogx(curves["frequency"], curves[f"{phase}_db"], linewidth=0.8, label=phase)
        bottom.semilogx(curves["frequency"], curves[f"{phase}_deg"], linewidth=0.8, label=phase)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_power(path, out):
    power = supply_power_uw(measure.read_waveforms(path))
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.bar(list(power), list(power.values()))
    for k, value in enumerate(power.values()):
        axis.text(k, value, f"{value:.1f}", ha="center", va="bottom", fontsize=8)
    axis.set_ylabel("power (uW)")
    axis.set_title(f"delivered in all {sum(max(0.0, value) for value in power.values()):.1f} uW", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv):
    plots = {"loop-gain": plot_loop_gain, "power": plot_power}
    if len(argv) != 4 or argv[1] not in plots:
        raise SystemExit("usage: python3 -m benches.plot_runs loop-gain|power INPUT.txt OUT.png")
    plots[argv[1]](argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
