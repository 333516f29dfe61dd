import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import behaviour  # noqa: E402
from model.ntf import FS  # noqa: E402
from model.spectrum import blackman_harris  # noqa: E402

SIZE = (7, 4)
DPI = 90


def spectrum_dbfs(v):
    window = blackman_harris(len(v))
    amplitude = np.abs(np.fft.rfft((v - np.mean(v)) * window)) * 2 / np.sum(window)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude / behaviour.FULL_SCALE)


def plot_ntf(params, path):
    frequency = np.logspace(2, np.log10(FS / 2), 2000)
    ntf = behaviour.loop_transfer(params, 2 * np.pi * frequency / FS)[0]
    zero = behaviour.ntf_zero_hz(params)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency, 20 * np.log10(np.abs(ntf)), linewidth=0.8)
    axes.axvline(behaviour.BAND, color="grey", linestyle="--", linewidth=0.8, label="band edge 10 kHz")
    axes.axvline(zero, color="red", linestyle=":", linewidth=0.8, label=f"zero pair {zero / 1e3:.2f} kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|NTF| (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_spectrum(params, amplitude_dbfs, seed, path):
    u = behaviour.tone(amplitude_dbfs)
    frequency = np.fft.rfftfreq(len(u), 1 / FS)

    figure, axes = plt.subplots(figsize=SIZE)
    for dwa, label in ((False, "DWA off"), (True, "DWA on")):
        v = behaviour.simulate(u, params, dwa=dwa, noise_seed=seed)["v"]
        axes.semilogx(frequency[1:], spectrum_dbfs(v)[1:], linewidth=0.5, label=label)
    axes.axvline(behaviour.BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output (dBFS)")
    axes.set_title(f"input {amplitude_dbfs:g} dBFS at {behaviour.TONE_HZ:.1f} Hz, 2^16 points, Blackman-Harris",
                   fontsize=9)
    axes.set_ylim(-160, 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_sndr(result, path):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(result["amplitudes_dbfs"], result["sndr_db"], marker="o", label="DWA on")
    axes.plot(result["amplitudes_dbfs"], result["sndr_nodwa_db"], marker="s", label="DWA off")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR over 10 kHz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the Whasel behavioural model.")
    parser.add_argument("params", help="parameter set, JSON")
    parser.add_argument("outdir")
    parser.add_argument("--seed", type=int, default=1, help="thermal noise seed")
    parser.add_argument("--silent", action="store_true", help="leave the thermal noise out")
    args = parser.parse_args(argv)
    params = behaviour.load_params(args.params)
    seed = None if args.silent else args.seed
    os.makedirs(args.outdir, exist_ok=True)

    result = behaviour.figures(params, seed=seed)
    plot_ntf(params, os.path.join(args.outdir, "ntf.png"))
    plot_spectrum(params, result["peak_amplitude_dbfs"], seed, os.path.join(args.outdir, "spectrum.png"))
    plot_sndr(result, os.path.join(args.outdir, "sndr_amplitude.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
