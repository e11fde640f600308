"""Level ratio of the transistor lane over mismatch seeds, from the runs of make level-ratio-seeds, into the datasheet."""

import argparse
import datetime
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.rst"
LIMITS = ROOT / "signoff" / "pintrel.limits.toml"
BENCH = "lane_seed"
GENERATOR = "make level-ratio-seeds (python -m bench.level_ratio_seeds)"
BEGIN = ".. level-ratio-seeds: written by %s from its runs; do not edit" % GENERATOR
END = ".. end of level-ratio-seeds"
RATIO_ROW = "level_ratio"

FIGURES = {"mismatch_seed": int, "level_ratio": float, "eye_height_mv": float, "errors": int, "bits_compared": int}
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
FAILURE_LINE = re.compile(r"^lane: (.+)$")


class SeedsError(Exception):
    pass


@dataclass
class Run:
    seed: int
    corner: str
    level_ratio: float = None
    eye_height_mv: float = None
    errors: int = None
    bits_compared: int = None
    cpu_s: float = None
    failure: str = ""

    def ratio_margin(self, limits):
        low, high = limits
        return min(self.level_ratio - low, high - self.level_ratio)


def ratio_limits(path=LIMITS):
    """The bounds of the specification's level_ratio row."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SeedsError("no readable limits in %s: %s" % (path, error)) from None
    bounds = [(row.get("min"), row.get("max")) for row in rows if row.get("name") == RATIO_ROW]
    if len(bounds) != 1 or not all(isinstance(value, (int, float)) for value in bounds[0]):
        raise SeedsError("%s holds no single %s row with a min and a max" % (path, RATIO_ROW))
    return tuple(float(value) for value in bounds[0])


def log_path(runs, seed, corner):
    return Path(runs) / ("seed%d" % seed) / "spec" / BENCH / corner / "command.log"


def number(text, kind, where):
    try:
        value = kind(text)
    except ValueError:
        raise SeedsError("%s: %r is not a%s number" % (where, text, "" if kind is float else " whole")) from None
    if not math.isfinite(value):
        raise SeedsError("%s: %r is not a finite number" % (where, text))
    return value


def read_run(path, seed, corner):
    """One run's figures from its command log.

    A run that stopped before its figures is returned with its failure, because the sweep records
    failures too. A missing log, an unparsed line, a garbled or repeated figure, or another seed's
    figures raise SeedsError.
    """
    path = Path(path)
    if not path.is_file():
        raise SeedsError("no log of seed %d at %s: %s (the run is missing)" % (seed, corner, path))
    figures, failures = {}, []
    for number_of_line, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = "%s line %d" % (path, number_of_line)
        line = line.strip()
        if not line:
            continue
        failure = FAILURE_LINE.match(line)
        if failure:
            failures.append(failure.group(1))
            continue
        figure = FIGURE_LINE.match(line)
        if not figure:
            raise SeedsError("%s: unparsed %r" % (where, line))
        name, text = figure.groups()
        if name in figures:
            raise SeedsError("%s: %s is printed twice" % (where, name))
        figures[name] = number(text, FIGURES.get(name, float), "%s, %s" % (where, name))

    if figures.get("mismatch_seed", seed) != seed:
        raise SeedsError("%s holds the figures of seed %d, not %d" % (path, figures["mismatch_seed"], seed))
    run = Run(seed, corner, cpu_s=figures.get("cpu_s"))
    missing = [name for name in FIGURES if name not in figures]
    if failures or missing:
        said = failures[-1] if failures else "the bench stopped without %s" % ", ".join(missing)
        # the datasheet names files from the project's root, never from this machine's folders
        run.failure = said.replace(str(Path.cwd()) + "/", "")
        return run
    if figures["bits_compared"] <= 0 or figures["errors"] < 0 or figures["errors"] > figures["bits_compared"]:
        raise SeedsError("%s: %d errors in %d bits compared" % (path, figures["errors"], figures["bits_compared"]))
    run.level_ratio = figures["level_ratio"]
    run.eye_height_mv = figures["eye_height_mv"]
    run.errors = figures["errors"]
    run.bits_compared = figures["bits_compared"]
    return run


def read_runs(runs, seeds, corners):
    if not seeds or not corners:
        raise SeedsError("no seeds or no corners to read")
    return [read_run(log_path(runs, seed, corner), seed, corner) for corner in corners for seed in seeds]


def worst_ratio(runs, limits):
    """The finished run whose level ratio lies closest to a limit, or outside by most."""
    finished = [run for run in runs if not run.failure]
    return min(finished, key=lambda run: run.ratio_margin(limits)) if finished else None


def smallest_eye(runs):
    finished = [run for run in runs if not run.failure]
    return min(finished, key=lambda run: run.eye_height_mv) if finished else None


def finished_at(runs_folder, runs):
    latest = max(log_path(runs_folder, run.seed, run.corner).stat().st_mtime for run in runs)
    return datetime.datetime.fromtimestamp(latest, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def table(runs):
    lines = [".. list-table:: Level ratio of the transistor lane over mismatch seeds, schematic",
             "   :header-rows: 1", "",
             "   * - Seed", "     - Corner", "     - Level ratio", "     - Eye height", "     - Errors",
             "     - Bits compared"]
    for run in runs:
        lines += ["   * - %d" % run.seed, "     - %s" % run.corner]
        if run.failure:
            lines += ["     - failed: %s" % run.failure, "     - no figure", "     - no figure", "     - no figure"]
        else:
            lines += ["     - %.3f" % run.level_ratio, "     - %.2f mV" % run.eye_height_mv,
                      "     - %d" % run.errors, "     - %d" % run.bits_compared]
    return lines


def section(runs_folder, runs, limits):
    """The text between the markers: the run, the table and the worst figures."""
    low, high = limits
    lines = ["The table below comes from the transistor lane on the schematic netlists, run by ``make "
             "level-ratio-seeds`` into %s (the last run finished at %s)." % (runs_folder, finished_at(runs_folder, runs)),
             ""]
    lines += table(runs) + [""]

    worst, smallest = worst_ratio(runs, limits), smallest_eye(runs)
    failed = [run for run in runs if run.failure]
    if worst is None:
        lines.append("No run finished, so the sweep gives no level ratio.")
    else:
        verdict = "within" if worst.ratio_margin(limits) >= 0 else "outside"
        finished = [run for run in runs if not run.failure]
        lines.append("The worst level ratio is %.3f (seed %d, %s), %s the specification's %g to %g. The smallest eye "
                     "is %.2f mV (seed %d, %s). The finished runs made %d errors in %d compared bits."
                     % (worst.level_ratio, worst.seed, worst.corner, verdict, low, high, smallest.eye_height_mv,
                        smallest.seed, smallest.corner, sum(run.errors for run in finished),
                        sum(run.bits_compared for run in finished)))
    if failed:
        lines.append("")
        lines.append("%d of the %d runs failed and give no figure." % (len(failed), len(runs)))
    timed = [run.cpu_s for run in runs if run.cpu_s is not None]
    if len(timed) == len(runs):
        lines += ["", "The runs took %.1f CPU minutes in all." % (sum(timed) / 60)]
    else:
        lines += ["", "The %d runs that printed their CPU time took %.1f CPU minutes, and %d were cut off before it."
                  % (len(timed), sum(timed) / 60, len(runs) - len(timed))]
    return lines


def replace_section(text, lines):
    """The datasheet with everything between the markers replaced; each marker must appear exactly once."""
    for marker in (BEGIN, END):
        count = text.count(marker + "\n")
        if count != 1:
            raise SeedsError("the datasheet holds the line %r %d times, not once" % (marker, count))
    head, rest = text.split(BEGIN + "\n")
    if END + "\n" not in rest:
        raise SeedsError("the end marker comes before the start marker in the datasheet")
    _, tail = rest.split(END + "\n")
    return head + BEGIN + "\n\n" + "\n".join(lines) + "\n\n" + END + "\n" + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="level ratio over mismatch seeds into the datasheet")
    parser.add_argument("runs", help="folder of the runs, one seedN folder of signoff sim output a seed")
    parser.add_argument("--seeds", type=int, nargs="+", required=True)
    parser.add_argument("--corners", required=True, help="corners with commas between them")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args(argv)
    corners = [name for name in arguments.corners.split(",") if name]

    limits = ratio_limits(arguments.limits)
    runs = read_runs(arguments.runs, arguments.seeds, corners)
    path = Path(arguments.datasheet)
    if not path.is_file():
        raise SeedsError("missing %s" % path)
    path.write_text(replace_section(path.read_text(), section(arguments.runs, runs, limits)))

    failed = [run for run in runs if run.failure]
    for run in failed:
        print("seed %d at %s failed: %s" % (run.seed, run.corner, run.failure), file=sys.stderr)
    worst = worst_ratio(runs, limits)
    if worst is None:
        return 1
    print("worst level ratio %.3f (seed %d, %s), written to %s" % (worst.level_ratio, worst.seed, worst.corner, path))
    if worst.ratio_margin(limits) < 0:
        print("the level ratio of seed %d at %s is outside %g to %g" % ((worst.seed, worst.corner) + limits),
              file=sys.stderr)
    return 1 if failed or worst.ratio_margin(limits) < 0 else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SeedsError, OSError) as error:
        print("level_ratio_seeds: %s" % error, file=sys.stderr)
        sys.exit(1)
