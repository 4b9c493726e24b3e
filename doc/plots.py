#!/usr/bin/env python3
"""Datasheet curves from the tone and paths runs and the recorded model sweeps (make plots)."""
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import bitstream  # noqa: E402

FULL_SCALE = 0.4


def tone(run_folder, output):
    waves = bitstream.read_waves(os.path.join(run_folder, "waves.txt"))
    bits, read_at = bitstream.decisions(waves, 213, 426)
    time = waves["time"]
    inputs = np.interp(read_at, time, waves["v(inp)"] - waves["v(inn)"]) / FULL_SCALE

    # a 16-tap boxcar stands in for the decimator, centred on its window
    smooth = np.convolve(2 * bits - 1, np.ones(16) / 16, mode="same")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=90)
    axis.step(read_at * 1e6, 2 * bits - 1, where="post", lw=0.3, color="0.75", label="BIT")
    axis.plot(read_at * 1e6, smooth, lw=1.2, label="BIT, 16-cycle mean")
    axis.plot(read_at * 1e6, inputs, lw=1.2, ls="--", label="input")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("share of full scale")
    axis.set_title("-6 dBFS tone at 300.5 kHz, tt, extracted core")
    axis.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def path_sum(run_folder, output):
    rows = np.loadtxt(os.path.join(run_folder, "path_sum.txt"))
    frequency, gain, phase = rows[:, 0], rows[:, 1], rows[:, 3]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=90, sharex=True)
    upper.semilogx(frequency, gain)
    upper.axhline(0.5, color="r", lw=0.8)
    upper.axhline(-0.5, color="r", lw=0.8)
    upper.set_ylabel("gain (dB)")
    upper.set_title("Path sum over the first integrator, tt, extracted core, no mismatch")
    lower.semilogx(frequency, phase)
    lower.axhline(5, color="r", lw=0.8)
    lower.axhline(-5, color="r", lw=0.8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(output)


def table(folder, name):
    path = os.path.join(folder, f"tt_{name}.txt")
    if not os.path.isfile(path):
        raise SystemExit(f"plots: no recorded sweep {path} (make sweeps)")
    return np.loadtxt(path, ndmin=2)


def small_figure():
    return plt.subplots(figsize=(6, 3.2), dpi=90)


def model_spectrum(folder, output):
    rows = table(folder, "spectrum")
    figure, axis = small_figure()
    axis.semilogx(rows[:, 0], rows[:, 1], lw=0.8)
    axis.axvline(1e6, color="r", lw=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS per bin")
    axis.set_title("Bitstream, -6 dBFS at 300 kHz, 65536 cycles, tt, model")
    figure.tight_layout()
    figure.savefig(output)


def sndr_level(folder, output):
    rows = table(folder, "level")
    figure, axis = small_figure()
    axis.plot(rows[:, 0], rows[:, 1], marker="o", ms=3)
    axis.axhline(54, color="r", lw=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 1 MHz (dB)")
    axis.set_title("SNDR against level, 300 kHz, tt, model")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def stf(folder, output):
    rows = table(folder, "stf")
    figure, axis = small_figure()
    axis.semilogx(rows[:, 0], rows[:, 1], marker="o", ms=3)
    axis.axhline(-10, color="r", lw=0.8)
    axis.axvline(10e6, color="r", lw=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("signal transfer (dB)")
    axis.set_title("Signal transfer against frequency, -6 dBFS tones, tt, model")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def noise_bias(path, output):
    rows = np.loadtxt(path, ndmin=2)
    figure, axis = small_figure()
    axis.plot(rows[:, 0], rows[:, 1], marker="o", label="weighted over both DAC states")
    axis.plot(rows[:, 0], rows[:, 2], marker="o", label="between pulses")
    axis.plot(rows[:, 0], rows[:, 3], marker="o", label="in a pulse")
    axis.axhline(40, color="tab:red", lw=0.8)
    axis.set_xlabel("IBIAS over its nominal 10 uA")
    axis.set_ylabel("input noise (uVrms)")
    axis.set_title("Noise against IBIAS, ss_cold, 105 C, extracted core (estimate)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def interferer(folder, output):
    rows = table(folder, "interferer")
    figure, axis = small_figure()
    axis.semilogx(rows[:, 0], rows[:, 1], marker="o", ms=3)
    axis.plot([5e6, 10e6], [0, 6], "rv", label="plan: 0 dBFS at 5 MHz, +6 dBFS at 10 MHz")
    axis.set_xlabel("interferer frequency (Hz)")
    axis.set_ylabel("allowed level (dBFS)")
    axis.set_title("Interferer for 1 dB in-band noise rise, -20 dBFS wanted, tt, model")
    axis.legend(loc="lower right", fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    tone(sys.argv[1], "doc/tone.png")
    path_sum(sys.argv[2], "doc/path_sum.png")
    model_spectrum(sys.argv[3], "doc/spectrum.png")
    sndr_level(sys.argv[3], "doc/sndr_level.png")
    stf(sys.argv[3], "doc/stf.png")
    interferer(sys.argv[3], "doc/interferer.png")
    noise_bias("runs/noise_bias.txt", "doc/noise_bias.png")
