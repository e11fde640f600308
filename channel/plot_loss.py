"""Plots the backplane's differential and common-mode insertion loss to doc/plots/channel_loss.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import channel

ROOT = Path(__file__).resolve().parent.parent
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"
MARKS = (6.25e9, 12.5e9)


def main():
    freq = np.arange(10e6, 25e9 + 1, 10e6)
    loss = channel.insertion_loss_db(freq)
    common = channel.common_loss_db(freq)
    marked = channel.insertion_loss_db(MARKS)

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    axes.plot(freq / 1e9, loss, color="tab:blue", linewidth=1.2, label="differential, 100 ohm")
    axes.plot(freq / 1e9, common, color="tab:orange", linewidth=1.0, linestyle="--", label="common mode, 25 ohm")
    axes.plot(np.array(MARKS) / 1e9, marked, "o", color="tab:red", markersize=5)
    for mark, value in zip(MARKS, marked):
        axes.annotate("%.2f dB at %g GHz" % (value, mark / 1e9), (mark / 1e9, value),
                      textcoords="offset points", xytext=(8, 8), fontsize=8)
    axes.set_xlim(0, 25)
    axes.set_ylim(0, np.ceil(max(loss.max(), common.max()) / 5) * 5)
    axes.invert_yaxis()
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("Backplane channel, pad to pad, pads excluded", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper right", fontsize=8)
    figure.text(0.01, 0.01, "python3 -m channel.gen_backplane --touchstone (channel model, ngspice ac)",
                fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    print("wrote %s" % PLOT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
