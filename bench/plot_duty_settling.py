"""Code of ck0 against decision in the duty loop closed on transistors, drawn into doc/plots/duty_settling.png."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from bench.duty import MeasureError
from bench.duty_loop import SEED, read_trace

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "duty_loop"
OUT = ROOT / "doc" / "plots" / "duty_settling.png"


def trace_file(runs):
    """The trace that make duty-loop leaves under its run folder."""
    path = Path(runs) / "spec" / "duty_loop" / "tt" / ("seed%d" % SEED) / "trace.csv"
    if not path.is_file():
        raise FileNotFoundError("no %s; run 'make duty-loop' first, or give the run folder" % path)
    return path


def draw(rows, source, out):
    figure, (codes, filters) = plt.subplots(2, 1, sharex=True, figsize=(7.2, 4.8), dpi=100)
    decision = [row["decision"] for row in rows]
    codes.step(decision, [row["code"] for row in rows], where="mid", color="k", linewidth=1)
    for chop, marker in ((0, "o"), (1, "s")):
        picked = [row for row in rows if row["chop"] == chop]
        for out_bit, colour in ((0, "C0"), (1, "C3")):
            points = [row for row in picked if row["ds_out"] == out_bit]
            if points:
                codes.plot([row["decision"] for row in points], [row["code"] for row in points], marker,
                           color=colour, label="chop %d, ds_out %d" % (chop, out_bit))
    codes.set_ylabel("ck0 duty code")
    codes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize="small")
    codes.grid(alpha=0.3)

    filters.plot(decision, [row["filter_mv"] for row in rows], ".-", color="C2")
    filters.set_xlabel("decision")
    filters.set_ylabel("filter_p - filter_n\nat the strobe (mV)")
    filters.grid(alpha=0.3)

    figure.suptitle("Duty loop of ck0 on transistors at tt, seed %d, %d decisions of %.0f ns (%s)"
                    % (SEED, len(rows), rows[0]["interval_ns"], source), fontsize="medium")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default=str(RUNS), help="run folder of make duty-loop")
    parser.add_argument("--out", default=str(OUT), help="PNG to write (default doc/plots/duty_settling.png)")
    arguments = parser.parse_args()
    path = trace_file(arguments.runs)
    draw(read_trace(path), "schematic", arguments.out)
    print("wrote %s from %s" % (arguments.out, path))


if __name__ == "__main__":
    try:
        main()
    except (OSError, MeasureError) as error:
        print("plot_duty_settling: %s" % error, file=sys.stderr)
        sys.exit(1)
