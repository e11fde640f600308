"""Draws the model's bathtub at one corner from the bathtub file of a model bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model.bathtub import DATA, read_bathtub

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "pintrel" / "spec" / "model"
LIMIT_MV = 10
UI_PS = 40


def signoff_file(corner):
    """The bathtub of bench model at this corner in the last sign-off run."""
    path = RUN / corner / "bathtub.txt"
    if not path.is_file():
        raise FileNotFoundError("the last sign-off run left no %s; run 'make signoff' first, or give --file" % path)
    return path


def draw(bathtub, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    axis.plot(bathtub.phase_ps / UI_PS, bathtub.upper_mv, color="tab:red", label="upper eye")
    axis.plot(bathtub.phase_ps / UI_PS, bathtub.lower_mv, color="tab:blue", linestyle="--", label="lower eye")
    axis.axhline(LIMIT_MV, color="black", linewidth=0.8, linestyle=":", label="10 mV limit")
    axis.set_ylim(bottom=min(0, LIMIT_MV - 5, bathtub.margin_mv - 5))
    axis.set_xlabel("sampling phase from the smaller eye's best (UI)")
    axis.set_ylabel("vertical opening (mV)")
    axis.set_title("statistical eye of %s at an estimated %g, model at %s"
                   % (DATA[bathtub.data], bathtub.ber, bathtub.corner), fontsize=9)
    span = ("every cursor over %d UI convolved" if bathtub.data == "random" else "%d bits a phase") % bathtub.bits
    axis.text(0.01, 0.98, "taps pre %d, main %d, post %d\n%g mV rms noise, %g ps rms jitter\n%s\n"
              "margin %.1f mV, %s eye" % (*bathtub.taps, bathtub.noise_mv, bathtub.rj_ps, span,
                                          bathtub.margin_mv, bathtub.smaller),
              transform=axis.transAxes, fontsize=7, verticalalignment="top")
    figure.text(0.01, 0.01, "run: %s" % bathtub.run, fontsize=6)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", type=Path, help="bathtub file (default: bench model of the last sign-off run)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, help="default: doc/plots/bathtub_CORNER.png")
    args = parser.parse_args()

    bathtub = read_bathtub(args.file or signoff_file(args.corner))
    if bathtub.corner != args.corner:
        raise ValueError("the bathtub file is of corner %s, not %s" % (bathtub.corner, args.corner))
    out = args.out or ROOT / "doc" / "plots" / ("bathtub_%s.png" % bathtub.corner)
    draw(bathtub, out)
    print("wrote %s" % out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print("plot_bathtub: %s" % error, file=sys.stderr)
        sys.exit(1)