"""Margins with every wire load doubled against the last sign-off run, as a table in doc/datasheet.rst."""

import argparse
import dataclasses
import datetime
import math
import re
import sys
from pathlib import Path

from bench import results
from bench.results import ResultsError
from bench.spice import WIRE_LOAD

NOMINAL = results.RUN
DOUBLED = results.ROOT / "build" / "wire_loads"
DATASHEET = results.ROOT / "doc" / "datasheet.rst"
FACTOR = 2.0
GENERATOR = "make wire-loads (python -m bench.wire_loads)"
BEGIN = ".. wire-loads: written by %s from its run and the last sign-off run; do not edit" % GENERATOR
END = ".. end of wire-loads"

CORNERS = ("tt", "ss_hot", "ss_cold")
ROWS = ("eye_height", "eye_width", "level_ratio", "ser16to4_setup", "ser16to4_hold", "retimer_delay_min",
        "retimer_delay_max", "serialiser_swing", "serialiser_edge", "driver_wrong_side", "driver_code_error",
        "return_loss", "duty_residual", "margin_1e12", "energy")

NOT_RUN = "not run"
NO_FIGURE = "no figure (bench failed)"
HEADER = re.compile(r"(?m)^\.include\s+\S*header\.spice\s*$")


@dataclasses.dataclass
class Run:
    folder: Path
    factor: float
    label: str
    values: dict
    cwire: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Line:
    row: results.Row
    corner: str
    source: str
    nominal: object
    doubled: object


def row_benches(config, root):
    """{row: bench} from each row's figure, over the configuration and the files it includes."""
    benches = {}

    def collect(path):
        settings = results.read_toml(path)
        included = settings.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            collect(Path(root) / name)
        for entry in settings.get("spec", []):
            figure = entry.get("figure", "")
            if "." not in figure:
                raise ResultsError("%s: row %s has no figure of the form BENCH.NAME" % (path, entry.get("name")))
            benches[entry["name"]] = figure.split(".")[0]

    collect(Path(config))
    return benches


def configured(config, root, wanted):
    """The wanted benches that the configuration has, in order; the others are named on stderr."""
    known = results.read_configuration(config, root).benches
    for bench in wanted:
        if bench not in known:
            print("wire_loads: bench %s is not in %s and is left out of the run" % (bench, config), file=sys.stderr)
    return [bench for bench in wanted if bench in known]


def stamp(path):
    return datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc).strftime(
        "%Y-%m-%d %H:%M UTC")


def read_nominal(folder):
    folder = Path(folder)
    report = results.read_report(folder / "report.json")
    values = results.read_values(folder / "spec" / "values.csv")
    label = "sign-off run, report.json of %s (signoff %s, verdict %s)" % (
        stamp(folder / "report.json"), report.get("version", "of unknown version"), report["verdict"])
    return Run(folder, 1.0, label, values)


def read_doubled(folder, factor):
    folder = Path(folder)
    if not folder.is_dir():
        raise ResultsError("no run folder %s; run 'make wire-loads' first" % folder)
    values = results.read_values(folder / "spec" / "values.csv")
    label = stamp(folder / "spec" / "values.csv")
    return Run(folder, factor, label, values)


def cwire_params(text):
    return [float(value) for value in re.findall(r"(?mi)^\.param\s+cwire\s*=\s*([-+0-9.eE]+)\s*$", text)]


def check_wire_load(run, bench, corner):
    """Checks that every deck of one bench run took the corner's cwire times the run's factor."""
    folder = run.folder / "spec" / bench / corner
    if (bench, corner) in run.cwire:
        return run.cwire[(bench, corner)]
    header = folder / "header.spice"
    if not header.is_file():
        raise ResultsError("missing %s" % header)
    found = cwire_params(header.read_text())
    if not found:
        raise ResultsError("%s sets no cwire" % header)
    expected = found[-1] * run.factor
    decks = {deck: deck.read_text(errors="replace") for deck in sorted(folder.rglob("*.sp"))}
    decks = {deck: text for deck, text in decks.items() if HEADER.search(text)}
    if not decks:
        raise ResultsError("no deck under %s takes the corner's header, so its wire load is unknown" % folder)
    for deck, text in decks.items():
        taken = (cwire_params(text[HEADER.search(text).end():]) or found)[-1]
        if not math.isclose(taken, expected, rel_tol=1e-4):
            raise ResultsError("%s runs with cwire %.4g F, not %.4g F (%g times the corner's)"
                               % (deck, taken, expected, run.factor))
    run.cwire[(bench, corner)] = found[-1]
    return found[-1]


def same_cells(nominal, doubled, bench, corner):
    """Fails where the two runs simulated different cell netlists, which the change would mix in."""
    texts = []
    for run in (nominal, doubled):
        path = run.folder / "spec" / bench / corner / "cells.spice"
        if not path.is_file():
            raise ResultsError("missing %s" % path)
        texts.append(path.read_text(errors="replace"))
    if texts[0] != texts[1]:
        raise ResultsError("bench %s at %s ran other cells than the sign-off run did; run signoff first"
                           % (bench, corner))


def figure(run, row, bench, corner, corners):
    """(value, where) with the least margin at one corner, or the reason there is none."""
    found = [(value, where) for value, where, netlist in run.values.get(row.name, [])
             if results.corner_of(where, corners) == corner]
    wrong = [netlist for value, where, netlist in run.values.get(row.name, [])
             if netlist == results.CONTRADICTING_NETLIST.get(results.source_of(row))]
    if wrong:
        raise ResultsError("row %s comes from the %s netlist in %s" % (row.name, wrong[0], run.folder))
    if found:
        check_wire_load(run, bench, corner)
        return results.worst(row, found)
    if row.corners and corner not in row.corners:
        return "not judged at %s" % corner
    if (run.folder / "spec" / bench / corner).is_dir():
        return NO_FIGURE
    return NOT_RUN


def collect(nominal, doubled, config, root, rows=ROWS, corners=CORNERS):
    configuration = results.read_configuration(config, root)
    known = {row.name: row for row in configuration.rows}
    benches = row_benches(config, root)
    missing = [name for name in rows if name not in known]
    if missing:
        raise ResultsError("%s has no rows %s" % (config, ", ".join(missing)))
    lines = []
    for name in rows:
        row = known[name]
        bench = benches[name]
        for corner in corners:
            if corner not in configuration.corners:
                raise ResultsError("%s has no corner %s" % (config, corner))
            pair = [figure(run, row, bench, corner, configuration.corners) for run in (nominal, doubled)]
            if all(isinstance(item, tuple) for item in pair):
                same_cells(nominal, doubled, bench, corner)
            lines.append(Line(row, corner, results.source_of(row), *pair))
    return lines


def figure_text(row, item):
    if not isinstance(item, tuple):
        return item
    value, where = item
    margin = row.margin(value)
    text = "%s, margin %s" % (results.quantity(value, row.unit), results.quantity(round(margin, 9), row.unit))
    if margin < 0:
        text += ", missed"
    return text


def change_text(line):
    if not (isinstance(line.nominal, tuple) and isinstance(line.doubled, tuple)):
        return "not compared"
    change = round(line.doubled[0] - line.nominal[0], 9)
    return ("%s %s" % ("%+.4g" % change if change else "0", line.row.unit)).strip()


def gaps(lines):
    """Figures that a run should have given and did not."""
    found = []
    for line in lines:
        for label, item in (("sign-off", line.nominal), ("doubled", line.doubled)):
            if item in (NOT_RUN, NO_FIGURE):
                found.append("%s at %s in the %s run: %s" % (line.row.name, line.corner, label, item))
    return found


def femtofarads(values):
    shown = sorted({round(value * 1e15, 4) for value in values})
    return " and ".join("%g fF" % value for value in shown) if shown else "unknown"


def block(nominal, doubled, lines):
    nominal_cwire = list(nominal.cwire.values()) + list(doubled.cwire.values())
    doubled_cwire = [value * doubled.factor for value in nominal_cwire]
    header = ["Row", "Corner", "Source", "Nominal wire load", "Wire load x%g" % doubled.factor, "Change", "Limit"]
    cells = [[line.row.name, line.corner, line.source, figure_text(line.row, line.nominal),
              figure_text(line.row, line.doubled), change_text(line), results.limit_text(line.row)]
             for line in lines]
    text = [BEGIN, "",
            "The nominal figures come from the %s, with cwire at %s on every local net. The figures with scaled "
            "wire loads come from ``signoff sim`` with %s=%g (values.csv of %s), with cwire at %s. Every figure "
            "comes from the schematic netlists, or from the model where the source column says so. The margin is "
            "the distance to the nearer limit and is negative where the limit is missed. A bench that left no "
            "results in a run is marked %s."
            % (nominal.label, femtofarads(nominal_cwire), WIRE_LOAD, doubled.factor, doubled.label,
               femtofarads(doubled_cwire), results.rst_cell(NOT_RUN)), ""]
    text += results.rst_table("Margins with nominal and doubled wire loads", header, cells, literal=True)
    text += ["", END]
    return "\n".join(text)


def replace_block(text, new):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError("the datasheet needs exactly one wire loads block, from %r to %r" % (BEGIN, END))
    return text[:text.index(BEGIN)] + new + text[text.index(END) + len(END):]


def build(nominal_folder, doubled_folder, factor=FACTOR, config=results.CONFIG, root=results.ROOT,
          rows=ROWS, corners=CORNERS):
    """(datasheet block, gaps) from the sign-off run and the run with scaled wire loads."""
    if not factor > 0 or factor == 1:
        raise ResultsError("the wire load factor must be a positive number other than 1, not %r" % factor)
    nominal = read_nominal(nominal_folder)
    doubled = read_doubled(doubled_folder, factor)
    lines = collect(nominal, doubled, config, root, rows, corners)
    return block(nominal, doubled, lines), gaps(lines)


def main():
    parser = argparse.ArgumentParser(description="margins with scaled wire loads against the last sign-off run")
    parser.add_argument("--nominal", type=Path, default=NOMINAL, help="sign-off run folder with report.json")
    parser.add_argument("--doubled", type=Path, default=DOUBLED, help="'signoff sim' folder of the scaled run")
    parser.add_argument("--factor", type=float, default=FACTOR, help="%s of the scaled run" % WIRE_LOAD)
    parser.add_argument("--config", type=Path, default=results.CONFIG)
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    parser.add_argument("--partial", action="store_true", help="exit 0 when figures are missing")
    parser.add_argument("--configured", nargs="+", metavar="BENCH",
                        help="print those of these benches that the configuration has, and stop")
    args = parser.parse_args()
    if args.configured:
        print(" ".join(configured(args.config, results.ROOT, args.configured)))
        return 0

    text, missing = build(args.nominal, args.doubled, args.factor, args.config, rows=ROWS, corners=CORNERS)
    if not args.datasheet.is_file():
        raise ResultsError("missing %s" % args.datasheet)
    args.datasheet.write_text(replace_block(args.datasheet.read_text(), text))
    print("wrote the wire loads table of %s" % args.datasheet)
    for gap in missing:
        print("wire_loads: missing %s" % gap, file=sys.stderr)
    if missing and not args.partial:
        print("wire_loads: %d figures missing" % len(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ResultsError as error:
        print("wire_loads: %s" % error, file=sys.stderr)
        sys.exit(1)
