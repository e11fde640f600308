"""Far-pad eye of a transistor lane run, drawn into doc/plots/eye_tt.png or the worst corner's eye_<corner>.png."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bench import lane, measure, spice

RUNS = spice.ROOT / "build" / "signoff" / "pintrel" / "spec" / "lane"
RUN = RUNS / "tt"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


def signoff_run(run=None):
    """A lane run of the last sign-off run (tt unless given), which the results tables also come from."""
    run = RUN if run is None else run
    missing = [name for name in ("far.txt", "figures.txt") if not (run / name).is_file()]
    if missing:
        raise FileNotFoundError("the last sign-off run left no %s in %s; run 'make signoff' first, or give --run"
                                % (" or ".join(missing), run))
    return run


def worst_run(runs=None):
    """The corner whose lane run has the smallest eye, over every corner of the sign-off run."""
    runs = RUNS if runs is None else runs
    heights = {}
    for corner in CORNERS:
        run = signoff_run(runs / corner)
        heights[corner] = read_figures(run / "figures.txt")["eye_height_mv"]
    corner = min(heights, key=heights.get)
    return corner, runs / corner


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        if not value:
            raise ValueError("%s: unparsed line %r" % (path, line))
        figures[name.strip()] = float(value)
    for name in ("t_first", "eye_phase", "eye_height_mv", "eye_width_ui", "errors", "bits_compared", "tap_pre",
                 "tap_main", "tap_post"):
        if name not in figures:
            raise ValueError("%s: no figure %s" % (path, name))
    return figures


def shown(run):
    try:
        return run.resolve().relative_to(spice.ROOT)
    except ValueError:
        return run


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, help="lane run folder (default: that of the last sign-off run at tt)")
    parser.add_argument("--worst", action="store_true", help="the corner of the last sign-off run with the smallest eye")
    parser.add_argument("--out", type=Path, help="default doc/plots/eye_<corner>.png")
    args = parser.parse_args()
    if args.worst and args.run:
        parser.error("--worst picks its run from the last sign-off run")
    corner = "tt"
    if args.worst:
        corner, run = worst_run()
    else:
        run = args.run or signoff_run()
        corner = run.name if run.name in CORNERS else "tt"
    out = args.out or spice.ROOT / "doc" / "plots" / ("eye_%s.png" % corner)

    time, (far, _supply, _clk_div) = spice.read_wrdata(run / "far.txt", 3)
    figures = read_figures(run / "figures.txt")
    bits = measure.prbs7(lane.WORDS * 16)
    precoded = measure.precode(bits, 0)
    sent = measure.levels(precoded[lane.FIRST_COMPARED:lane.FIRST_COMPARED + lane.COMPARED],
                          precoded[lane.FIRST_COMPARED - 1])
    centre = figures["t_first"] + figures["eye_phase"]

    # two-UI traces centred on each compared bit
    figure, axis = plt.subplots(figsize=(5.5, 4.0), dpi=90)
    span = np.linspace(-lane.UI, lane.UI, 161)
    colours = {1: "tab:red", 0: "tab:gray", -1: "tab:blue"}
    for index, level in enumerate(sent):
        axis.plot(span * 1e12, 1e3 * np.interp(centre + index * lane.UI + span, time, far),
                  color=colours[int(level)],
                  linewidth=0.4, alpha=0.5)
    axis.set_xlabel("time from the smaller eye's best phase (ps)")
    axis.set_ylabel("far-pad differential (mV)")
    axis.set_title("far-pad eye, transistor lane at %s (schematic)" % corner, fontsize=9)
    figure.text(0.01, 0.01, "taps pre %d, main %d, post %d from the tap search on the model\n"
              "%d bits compared, %d errors, smaller eye %.1f mV high, open over %.2f UI of phase\n"
              "run: bench lane at %s in %s" % (figures["tap_pre"], figures["tap_main"], figures["tap_post"],
                                               figures["bits_compared"], figures["errors"],
                                               figures["eye_height_mv"], figures["eye_width_ui"], corner, shown(run)),
                fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    figure.savefig(out)
    print("wrote %s" % out)


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, ValueError, spice.SimulationError) as error:
        print("plot_eye: %s" % error, file=sys.stderr)
        sys.exit(1)
