"""Margins with scaled wire loads against the last sign-off run, as a table in doc/datasheet.rst."""

import argparse
import dataclasses
import datetime
import math
import re
import sys
from pathlib import Path

from bench import results
from bench.level_ratio_seeds import FIGURE_LINE, SeedsError, number
from bench.results import ResultsError
from bench.spice import WIRE_LOAD

NOMINAL = results.RUN
SCALED = results.ROOT / "build" / "wire_loads"
DATASHEET = results.ROOT / "doc" / "datasheet.rst"
GENERATOR = "make wire-loads (python -m bench.wire_loads)"
BEGIN = ".. wire-loads: written by %s from its run and the last sign-off run; do not edit" % GENERATOR
END = ".. end of wire-loads"

CORNERS = ("tt", "ss_hot", "ss_cold")

# the longest benches first, so that the parallel runs end close together
BENCHES = ("lane", "duty", "model", "ser16to4", "clk_buf", "ser4to1", "duty_sensor", "driver", "return_loss")

# every run of make wire-loads as (factor, benches, corners); the first factor fills the main table
PLAN = ((2.0, BENCHES, CORNERS),
        (3.0, ("ser16to4", "lane"), ("ss_hot",)))

# figures that no row of the configuration reads, as (bench.figure, min, max, unit) with the plan's budget
BLOCK_FIGURES = (
    ("ser16to4.capture_setup_ps", None, None, "ps"),
    ("ser16to4.capture_hold_ps", None, None, "ps"),
    ("ser16to4.clk_div_period_error_ps", None, None, "ps"),
    ("ser16to4.clk_div_delay_ps", None, None, "ps"),
    ("ser16to4.window_margin_ps", None, None, "ps"),
    ("driver.output_cap_ff", None, 40, "fF"),
    ("clk_buf.error_at_zero_ps", None, None, "ps"),
    ("duty.dcc_fail", None, None, ""),
    ("model.margin_pattern_mv", None, None, "mV"),
)

PASSED = "passed"
FAILED = "failed"
NOT_RUN = "not run"
HEADER = re.compile(r"(?m)^\.include\s+\S*header\.spice\s*$")
COMMENT = "#"


@dataclasses.dataclass
class Figure:
    name: str
    bench: str
    figure: str
    row: results.Row
    source: str
    configured: bool = True


@dataclasses.dataclass
class BenchRun:
    bench: str
    corner: str
    factor: float
    folder: Path
    status: str = NOT_RUN
    reason: str = ""
    figures: dict = dataclasses.field(default_factory=dict)
    cpu_s: float = None
    finished: str = ""

    def label(self):
        return "%s at %s, wire load x%g" % (self.bench, self.corner, self.factor)


def scaled_folder(runs, factor, bench, corner):
    return Path(runs) / ("x%g" % factor) / bench / corner


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(results.ROOT))
    except ValueError:
        return str(path)


def stamp(path):
    return datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc).strftime(
        "%Y-%m-%d %H:%M UTC")


def row_figures(config, root):
    """{row: 'bench.figure'} over the configuration and the files it includes."""
    figures = {}

    def collect(path):
        settings = results.read_toml(path)
        included = settings.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            collect(Path(root) / name)
        for entry in settings.get("spec", []):
            figure = entry.get("figure", "")
            if not re.fullmatch(r"\w+\.\w+", figure):
                raise ResultsError("%s: row %s has no figure of the form BENCH.NAME" % (path, entry.get("name")))
            figures[entry["name"]] = figure

    collect(Path(config))
    return figures


def expected_figures(configuration, figures, benches=BENCHES, block_figures=BLOCK_FIGURES):
    """Every row that the benches feed, in the configuration's order, then the block figures."""
    expected = []
    for row in configuration.rows:
        bench, name = figures[row.name].split(".")
        if bench in benches:
            expected.append(Figure(row.name, bench, name, row, results.source_of(row)))
    for full, low, high, unit in block_figures:
        bench, name = full.split(".")
        if bench in benches:
            row = results.Row(full, low, high, unit)
            expected.append(Figure(full, bench, name, row, "model" if bench == "model" else "schematic", False))
    return expected


def runs_to_make(config, root, runs, plan=PLAN):
    """(factor, bench, corner, folder) of every run in the plan whose bench the configuration has."""
    configuration = results.read_configuration(config, root)
    order = []
    for _, benches, _ in plan:
        order += [bench for bench in benches if bench not in order]
    made = []
    for bench in order:
        if bench not in configuration.benches:
            print("wire_loads: bench %s is not in %s and is left out of the run" % (bench, config), file=sys.stderr)
            continue
        for factor, benches, corners in plan:
            if bench in benches:
                made += [(factor, bench, corner, scaled_folder(runs, factor, bench, corner)) for corner in corners]
    return made


def read_log(path):
    """(figures, lines said besides them) of one bench's command.log."""
    figures, said = {}, []
    for index, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line or line.startswith(COMMENT):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            said.append(line)
            continue
        name, text = match.groups()
        where = "%s line %d, %s" % (path, index, name)
        if name in figures:
            raise ResultsError("%s is printed twice" % where)
        try:
            figures[name] = number(text, float, where)
        except SeedsError as error:
            raise ResultsError("garbled log: %s" % error) from None
    return figures, said


def signoff_reason(path, bench, corner):
    """The line of signoff sim's own output on this run, or its last line."""
    path = Path(path)
    if not path.is_file():
        return ""
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    named = [line for line in lines if line.startswith("%s %s:" % (bench, corner))]
    return (named or lines or [""])[-1]


def judged_at(row, corner):
    return not row.corners or corner in row.corners


def row_values(values, expected, bench, corner, corners):
    """{row: [(value, where)]} of one bench at one corner in a values.csv."""
    found = {}
    for figure in expected:
        if figure.bench != bench:
            continue
        pairs = [(value, where) for value, where, _ in values.get(figure.name, [])
                 if results.corner_of(where, corners) == corner]
        wrong = [netlist for _, _, netlist in values.get(figure.name, [])
                 if netlist == results.CONTRADICTING_NETLIST.get(figure.source)]
        if wrong:
            raise ResultsError("row %s comes from the %s netlist" % (figure.name, wrong[0]))
        if pairs:
            found[figure.name] = pairs
    return found


def read_bench_run(run, values, expected, corners, scaled):
    """Fills in one bench run from its command.log, checked against the run's values.csv.

    A scaled run is one signoff sim call for one bench and corner, so a values.csv without the bench's
    rows there means that signoff took no value from it. The sign-off run writes none of a bench's rows
    when one of its corners fails, so there the log alone says whether this corner failed.
    """
    log = run.folder / "spec" / run.bench / run.corner / "command.log"
    if not log.is_file():
        run.status = NOT_RUN
        if run.folder.is_dir():
            run.reason = "signoff left no command.log in %s" % shown(log.parent)
        else:
            own = signoff_reason(signoff_log(run.folder), run.bench, run.corner)
            run.reason = own or "no run folder %s" % shown(run.folder)
        return run

    run.finished = stamp(log)
    run.figures, said = read_log(log)
    run.cpu_s = run.figures.get("cpu_s")
    found = row_values(values or {}, expected, run.bench, run.corner, corners)
    judged = [figure for figure in expected if figure.bench == run.bench and figure.configured
              and judged_at(figure.row, run.corner)]
    if said and found:
        raise ResultsError("%s holds the unparsed line %r, but signoff took the run's values" % (log, said[0]))
    if said:
        run.status, run.reason = FAILED, said[-1]
    elif run.cpu_s is None:
        run.status, run.reason = FAILED, "its log ends without cpu_s, so the bench was cut off"
    elif values is None:
        run.status, run.reason = FAILED, "signoff sim wrote no values.csv"
    elif scaled and judged and not found:
        run.status = FAILED
        run.reason = signoff_reason(signoff_log(run.folder), run.bench, run.corner) or "signoff took no value"
    else:
        run.status = PASSED

    for figure in expected:
        if figure.name not in found:
            continue
        printed = run.figures.get(figure.figure)
        recorded = results.worst(figure.row, found[figure.name])[0]
        if printed is None or not math.isclose(printed, recorded, rel_tol=1e-9, abs_tol=1e-12):
            raise ResultsError("row %s at %s: values.csv of %s gives %r, the bench's log %r"
                               % (figure.name, run.corner, run.folder, recorded, printed))
    return run


def scaled_values(folder):
    """The rows of one scaled run's values.csv, {} where it holds only its header, None where it is missing."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        return None
    if [line for line in path.read_text().splitlines() if line.strip()] == [",".join(results.VALUE_COLUMNS)]:
        return {}
    return results.read_values(path)


def signoff_log(folder):
    """Where make wire-loads keeps signoff sim's own output of a run, beside its folder."""
    folder = Path(folder)
    return folder.with_name(folder.name + ".log")


def cwire_params(text):
    return [float(value) for value in re.findall(r"(?mi)^\.param\s+cwire\s*=\s*([-+0-9.eE]+)\s*$", text)]


def check_wire_load(run):
    """The corner's cwire, after checking that every deck of the run took it times the run's factor."""
    folder = run.folder / "spec" / run.bench / run.corner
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
    return found[-1]


def same_cells(nominal, scaled):
    """Fails where the two runs simulated different cell netlists, which the change would mix in."""
    texts = []
    for run in (nominal, scaled):
        path = run.folder / "spec" / run.bench / run.corner / "cells.spice"
        if not path.is_file():
            raise ResultsError("missing %s" % path)
        texts.append(path.read_text(errors="replace"))
    if texts[0] != texts[1]:
        raise ResultsError("bench %s at %s ran other cells than the sign-off run did; run signoff first"
                           % (scaled.bench, scaled.corner))


@dataclasses.dataclass
class Entry:
    """One figure of one bench run as the table shows it."""
    text: str
    value: float = None
    margin: float = None


def entry(figure, run):
    if run.status == NOT_RUN:
        return Entry("not run: %s" % run.reason)
    printed = run.figures.get(figure.figure)
    if run.status == FAILED:
        text = "failed: %s" % run.reason
        if printed is not None:
            text += " (printed %s)" % results.quantity(printed, figure.row.unit)
        return Entry(text)
    if printed is None:
        return Entry("not printed by %s at %s" % (run.bench, run.corner))
    text = results.quantity(printed, figure.row.unit)
    if figure.row.low is None and figure.row.high is None:
        return Entry(text, printed)
    if not judged_at(figure.row, run.corner):
        return Entry(text + ", not judged at %s" % run.corner, printed)
    margin = round(figure.row.margin(printed), 9)
    text += ", margin %s" % results.quantity(margin, figure.row.unit)
    if margin < 0:
        text = "**%s, %s**" % (text, "stretch missed" if figure.row.stretch else "missed")
    return Entry(text, printed, margin)


def signed(value, unit):
    value = round(value, 9)
    return ("%s %s" % ("%+.4g" % value if value else "0", unit)).strip()


def change(first, second, unit):
    """How the margin moved from the first entry to the second, or the figure where it has no margin."""
    if first.margin is not None and second.margin is not None:
        return signed(second.margin - first.margin, unit)
    if first.value is not None and second.value is not None:
        return "figure " + signed(second.value - first.value, unit)
    return "not compared"


def largest_loss(lines):
    """The line of a binding limit that lost the largest share of its nominal margin, or None.

    Shares are compared because the figures have different units.
    """
    compared = [line for line in lines if not line.figure.row.stretch and line.scaled.margin is not None
                and line.nominal.margin is not None and line.nominal.margin > 0]
    if not compared:
        return None
    return max(compared, key=lambda line: (line.nominal.margin - line.scaled.margin) / line.nominal.margin)


@dataclasses.dataclass
class Line:
    figure: Figure
    corner: str
    nominal: Entry
    scaled: Entry


def rst_table(title, header, rows):
    """A list-table whose cells are escaped, except the bold marks that entry() puts around a missed limit."""
    lines = [".. list-table:: " + title, "   :header-rows: 1", ""]
    for index, cells in enumerate([header] + rows):
        shown = []
        for cell in cells:
            bold = cell.startswith("**") and cell.endswith("**") and len(cell) > 4
            text = results.rst_cell(cell[2:-2] if bold else cell)
            shown.append("**%s**" % text if bold else text)
        if index:
            shown[0] = "``%s``" % cells[0]
        lines.append("   * - " + shown[0])
        lines += ["     - " + cell for cell in shown[1:]]
    return lines


def femtofarads(values):
    shown = sorted({round(value * 1e15, 4) for value in values})
    return " and ".join("%g fF" % value for value in shown) if shown else "unknown"


@dataclasses.dataclass
class Collected:
    nominal_label: str
    nominal: dict
    scaled: dict
    expected: list
    cwire: set


def collect(nominal_folder, scaled_runs, config, root, plan=PLAN, block_figures=BLOCK_FIGURES):
    configuration = results.read_configuration(config, root)
    for _, _, corners in plan:
        for corner in corners:
            if corner not in configuration.corners:
                raise ResultsError("%s has no corner %s" % (config, corner))
    benches = sorted({bench for _, names, _ in plan for bench in names})
    expected = expected_figures(configuration, row_figures(config, root), benches, block_figures)

    nominal_folder = Path(nominal_folder)
    report = results.read_report(nominal_folder / "report.json")
    if report["name"] != configuration.name:
        raise ResultsError("%s is a run of %s, not of %s" % (nominal_folder, report["name"], configuration.name))
    values = results.read_values(nominal_folder / "spec" / "values.csv")
    label = "sign-off run of %s in %s/ (signoff %s, verdict %s)" % (
        stamp(nominal_folder / "report.json"), shown(nominal_folder), report.get("version", "of unknown version"),
        report["verdict"])

    nominal, scaled = {}, {}
    for factor, names, corners in plan:
        for bench in names:
            for corner in corners:
                if (bench, corner) not in nominal:
                    run = BenchRun(bench, corner, 1.0, nominal_folder)
                    nominal[(bench, corner)] = read_bench_run(run, values, expected, configuration.corners, False)
                run = BenchRun(bench, corner, factor, scaled_folder(scaled_runs, factor, bench, corner))
                if bench not in configuration.benches:
                    run.reason = "bench %s is not in %s" % (bench, config)
                else:
                    read_bench_run(run, scaled_values(run.folder), expected, configuration.corners, True)
                scaled[(factor, bench, corner)] = run

    cwire = set()
    for run in list(nominal.values()) + list(scaled.values()):
        if run.status == PASSED:
            cwire.add(check_wire_load(run))
    for (factor, bench, corner), run in scaled.items():
        if run.status == PASSED and nominal[(bench, corner)].status == PASSED:
            same_cells(nominal[(bench, corner)], run)
    return Collected(label, nominal, scaled, expected, cwire)


def lines_of(collected, factor, bench_corners):
    lines = []
    for figure in collected.expected:
        for bench, corner in bench_corners:
            if bench == figure.bench:
                lines.append(Line(figure, corner, entry(figure, collected.nominal[(bench, corner)]),
                                  entry(figure, collected.scaled[(factor, bench, corner)])))
    return lines


def gaps(collected):
    """Every run that failed or was not made, and every figure that a passing run did not print."""
    found = []
    for run in list(collected.nominal.values()) + list(collected.scaled.values()):
        where = "the sign-off run" if run.factor == 1 else "the run with wire load x%g" % run.factor
        if run.status != PASSED:
            found.append("%s at %s in %s %s: %s" % (run.bench, run.corner, where, run.status, run.reason))
            continue
        for figure in collected.expected:
            if figure.bench == run.bench and figure.figure not in run.figures:
                found.append("%s at %s in %s: not printed" % (figure.name, run.corner, where))
    return found


def run_rows(collected):
    rows = []
    for (factor, bench, corner), run in collected.scaled.items():
        status = run.status if run.status == PASSED else "%s: %s" % (run.status, run.reason)
        rows.append([bench, corner, "x%g" % factor, status, run.finished or "not finished",
                     "%.1f" % run.cpu_s if run.cpu_s is not None else "not printed"])
    return rows


def summary(collected, lines, factor):
    runs = list(collected.scaled.values())
    finished = sorted(run.finished for run in runs if run.finished)
    cpu = sum(run.cpu_s for run in runs if run.cpu_s is not None)
    broken = [run for run in runs if run.status != PASSED]
    text = []
    if len(finished) == 1:
        text.append("The run finished at %s and took %.1f CPU minutes by its own cpu_s figure."
                    % (finished[0], cpu / 60))
    elif finished:
        text.append("The %d runs finished between %s and %s and took %.1f CPU minutes by their own cpu_s figures."
                    % (len(finished), finished[0], finished[-1], cpu / 60))
    if broken:
        text.append("%d of them failed or were not run: %s." % (len(broken), ", ".join(
            "%s (%s)" % (run.label(), run.status) for run in broken)))
    else:
        text.append("Every run passed.")
    line = largest_loss(lines)
    if line is not None and line.scaled.margin < line.nominal.margin:
        unit = line.figure.row.unit
        text.append("With wire load x%g the margin falls most in %s at %s, by %s or %.0f%% of its nominal %s."
                    % (factor, line.figure.name, line.corner,
                       results.quantity(round(line.nominal.margin - line.scaled.margin, 9), unit),
                       100 * (line.nominal.margin - line.scaled.margin) / line.nominal.margin,
                       results.quantity(line.nominal.margin, unit)))
    text.append(missed_text(lines, factor))
    return " ".join(text)


def missed_text(lines, factor):
    missed = ["%s at %s" % (line.figure.name, line.corner) for line in lines
              if line.scaled.margin is not None and line.scaled.margin < 0 and not line.figure.row.stretch]
    if missed:
        return "With wire load x%g these limits are missed: %s." % (factor, ", ".join(missed))
    return "No limit is missed with wire load x%g by a figure that a run gave." % factor


def block(collected, plan=PLAN):
    main_factor, benches, corners = plan[0]
    main = lines_of(collected, main_factor, [(bench, corner) for bench in benches for corner in corners])
    cwire = sorted(collected.cwire)
    text = [BEGIN, "",
            "The nominal figures come from the %s, from its spec/values.csv and the command.log of each bench "
            "run, with cwire at %s on every local net. The scaled figures come from ``signoff sim`` runs with "
            "%s set, one run for each bench, corner and wire load, listed in the table of runs with the time "
            "each finished. Every figure comes from the schematic netlists, or from the model where the source "
            "column says so. A margin is the distance to the nearer limit, and a missed limit is set in bold."
            % (collected.nominal_label, femtofarads(cwire), WIRE_LOAD), ""]
    header = ["Figure", "Corner", "Source", "Limit", "Nominal wire load", "Wire load x%g" % main_factor,
              "Margin change"]
    cells = [[line.figure.name, line.corner, line.figure.source, results.limit_text(line.figure.row),
              line.nominal.text, line.scaled.text, change(line.nominal, line.scaled, line.figure.row.unit)]
             for line in main]
    text += rst_table("Margins with nominal wire loads and wire load x%g (cwire %s)"
                      % (main_factor, femtofarads([value * main_factor for value in cwire])), header, cells)

    for factor, benches, corners in plan[1:]:
        pairs = [(bench, corner) for bench in benches for corner in corners]
        extra = lines_of(collected, factor, pairs)
        doubled = {(line.figure.name, line.corner): line.scaled for line in lines_of(collected, main_factor, pairs)}
        header = ["Figure", "Corner", "Limit", "Nominal wire load", "Wire load x%g" % main_factor,
                  "Wire load x%g" % factor, "Margin change from nominal"]
        cells = [[line.figure.name, line.corner, results.limit_text(line.figure.row), line.nominal.text,
                  doubled[(line.figure.name, line.corner)].text, line.scaled.text,
                  change(line.nominal, line.scaled, line.figure.row.unit)] for line in extra]
        text += ["", "The margin run takes bench%s %s at %s with wire load x%g (cwire %s)."
                 % ("es" if len(benches) > 1 else "", " and ".join(benches), " and ".join(corners), factor,
                    femtofarads([value * factor for value in cwire])), ""]
        text += rst_table("Margin run with wire load x%g" % factor, header, cells)
        text += ["", missed_text(extra, factor)]

    text += ["", summary(collected, main, main_factor), ""]
    text += rst_table("Runs with scaled wire loads", ["Bench", "Corner", "Wire load", "Status", "Finished",
                                                      "CPU s"], run_rows(collected))
    text += ["", END]
    return "\n".join(text)


def replace_block(text, new):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError("the datasheet needs exactly one wire loads block, from %r to %r" % (BEGIN, END))
    return text[:text.index(BEGIN)] + new + text[text.index(END) + len(END):]


def build(nominal_folder, scaled_runs, config=results.CONFIG, root=results.ROOT, plan=PLAN,
          block_figures=BLOCK_FIGURES):
    """(datasheet block, gaps) from the sign-off run and the runs with scaled wire loads."""
    for factor, _, _ in plan:
        if not factor > 0 or factor == 1:
            raise ResultsError("a wire load factor must be a positive number other than 1, not %r" % factor)
    if not Path(scaled_runs).is_dir():
        raise ResultsError("no run folder %s; run 'make wire-loads' first" % scaled_runs)
    collected = collect(nominal_folder, scaled_runs, config, root, plan, block_figures)
    return block(collected, plan), gaps(collected)


def main(argv=None):
    parser = argparse.ArgumentParser(description="margins with scaled wire loads against the last sign-off run")
    parser.add_argument("--nominal", type=Path, default=NOMINAL, help="sign-off run folder with report.json")
    parser.add_argument("--scaled", type=Path, default=SCALED, help="folder of the runs of make wire-loads")
    parser.add_argument("--config", type=Path, default=results.CONFIG)
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    parser.add_argument("--partial", action="store_true", help="exit 0 when runs or figures are missing")
    parser.add_argument("--runs", action="store_true",
                        help="print the factor, bench, corner and folder of every run to make, and stop")
    args = parser.parse_args(argv)
    if args.runs:
        for factor, bench, corner, folder in runs_to_make(args.config, results.ROOT, args.scaled, PLAN):
            print("%g %s %s %s" % (factor, bench, corner, folder))
        return 0

    text, missing = build(args.nominal, args.scaled, args.config, results.ROOT, PLAN, BLOCK_FIGURES)
    if not args.datasheet.is_file():
        raise ResultsError("missing %s" % args.datasheet)
    args.datasheet.write_text(replace_block(args.datasheet.read_text(), text))
    print("wrote the wire loads table of %s" % args.datasheet)
    for gap in missing:
        print("wire_loads: %s" % gap, file=sys.stderr)
    if missing and not args.partial:
        print("wire_loads: %d runs or figures missing" % len(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ResultsError as error:
        print("wire_loads: %s" % error, file=sys.stderr)
        sys.exit(1)
