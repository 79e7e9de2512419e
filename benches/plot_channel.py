#!/usr/bin/python3
# ============================================================================
# plot_channel.py  channel insertion loss plot
# ============================================================================
# Generates doc/channel_loss.png from the AC wrdata of the channel bench.
# Usage: benches/plot_channel.py [RUNDIR or channel_ac.txt] [channel_loss.png]
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NYQUIST_HZ = 750e6
SPAN_HZ = 5e9


def read_s21(path):
    with open(path) as data:
        names = data.readline().split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(names):
        sys.exit(f"plot_channel.py: {path} has {table.shape[1]} columns for {len(names)} names")
    column = {name.lower(): table[:, index] for index, name in enumerate(names)}
    for name in ("frequency", "s21_re", "s21_im"):
        if name not in column:
            sys.exit(f"plot_channel.py: {path} holds no {name}")
    return column["frequency"], column["s21_re"] + 1j * column["s21_im"]


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/channel"
    if os.path.isdir(source):
        source = os.path.join(source, "channel_ac.txt")
    target = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "channel_loss.png")

    frequency, s21 = read_s21(source)
    shown = (frequency > 0) & (frequency <= SPAN_HZ)
    loss_db = -20 * np.log10(np.abs(s21[shown]))
    nyquist_db = -20 * np.log10(np.abs(np.interp(NYQUIST_HZ, frequency, np.abs(s21))))

    # plot
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(frequency[shown] / 1e9, loss_db, color="tab:blue", linewidth=1.5)
    axes.axvline(NYQUIST_HZ / 1e9, color="tab:red", linestyle="--", linewidth=1)
    axes.plot([NYQUIST_HZ / 1e9], [nyquist_db], "o", color="tab:red")
    axes.annotate(f"{nyquist_db:.2f} dB at 750 MHz", (NYQUIST_HZ / 1e9, nyquist_db),
                  xytext=(12, -4), textcoords="offset points", color="tab:red")
    axes.set_xlim(0, SPAN_HZ / 1e9)
    axes.set_ylim(0, np.ceil(loss_db.max()))
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Insertion loss (dB)")
    axes.set_title("Package route, one side between 50 ohm ports")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
