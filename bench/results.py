"""Results of the last sign-off run for doc/results.rst and the README."""

import argparse
import csv
import dataclasses
import datetime
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "pintrel.toml"
RUN = ROOT / "build" / "signoff" / "pintrel"
README = ROOT / "README.md"
RESULTS = ROOT / "doc" / "results.rst"
CI_TIMES = ROOT / "build" / "ci_times.txt"
LAYOUT = ROOT / "doc" / "logic_layout.rst"
GENERATOR = "make results (python -m bench.results)"
BEGIN = "<!-- results: written by make results from the last sign-off run -->"
END = "<!-- end of results -->"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# the first pattern that matches a row's about text, or else its reason, names the source
SOURCES = (
    (r"\bextracted\b|\blayout\b", "extracted layout"),
    (r"\bmodel against transistors\b", "model and schematic"),
    (r"\bicarus\b", "RTL in Icarus"),
    (r"\bopenroad\b|\brouted\b", "OpenROAD flow"),
    (r"\btransistors?\b", "schematic"),
    (r"\bboard model\b", "channel model"),
    (r"\bflow\b", "OpenROAD flow"),
    (r"\bmodel\b", "model"),
)
CONTRADICTING_NETLIST = {"schematic": "layout", "extracted layout": "schematic"}

# block, bench, figure and instances in the lane
BLOCK_POWER = (
    ("clk_buf (4)", "clk_buf", "power_uw", 4),
    ("duty_sensor", "duty_sensor", "power_uw", 1),
    ("ser16to4", "ser16to4", "power_uw", 1),
    ("ser4to1 main", "ser4to1", "power_main_uw", 1),
    ("ser4to1 pre", "ser4to1", "power_pre_uw", 1),
    ("ser4to1 post", "ser4to1", "power_post_uw", 1),
    ("tx_driver and bias", "driver", "power_uw", 1),
)
LANE_ENERGY = ("lane", "energy_pj_per_bit")
ENERGY_ROW = "energy"
LANE_RATE = 25e9


class ResultsError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    low: float = None
    high: float = None
    unit: str = ""
    about: str = ""
    reason: str = ""
    stretch: bool = False
    corners: tuple = ()
    specification: bool = False

    def margin(self, value):
        sides = [value - self.low if self.low is not None else math.inf,
                 self.high - value if self.high is not None else math.inf]
        return min(sides)


@dataclasses.dataclass
class Result:
    row: Row
    source: str
    typical: str
    worst: str
    status: str


@dataclasses.dataclass
class Configuration:
    name: str
    rows: list
    corners: list
    benches: list


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError("missing %s" % path)
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ResultsError("%s: %s" % (path, error)) from None


def read_configuration(path=CONFIG, root=ROOT):
    """Rows, corners and benches of a configuration; rows of the files it includes are the specification's."""
    path = Path(path)
    top = read_toml(path)
    rows, corners, benches = [], [], []

    def collect(settings, specification):
        included = settings.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            collect(read_toml(Path(root) / name), True)
        corners.extend(corner["name"] for corner in settings.get("corner", []))
        benches.extend(bench["name"] for bench in settings.get("bench", []))
        for entry in settings.get("spec", []):
            if not entry.get("name"):
                raise ResultsError("%s: a [[spec]] row has no name" % path)
            rows.append(Row(entry["name"], entry.get("min"), entry.get("max"),
                            entry.get("unit", ""), entry.get("about", ""), entry.get("reason", ""),
                            bool(entry.get("stretch")), tuple(entry.get("corners", ())), specification))

    collect(top, False)
    if not corners:
        raise ResultsError("%s names no corner" % path)
    return Configuration(top.get("name", path.stem), rows, corners, benches)


def source_of(row):
    for text in (row.about, row.reason):
        for pattern, source in SOURCES:
            if re.search(pattern, text, re.I):
                return source
    raise ResultsError("row %s: its about text says neither model, schematic nor extracted layout" % row.name)


def read_values(path):
    """{row: [(value, where, netlist)]} in the order of the file."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError("missing %s" % path)
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise ResultsError("%s: header %r, expected %s" % (path, header, ",".join(VALUE_COLUMNS)))
        for number, record in enumerate(reader, 2):
            if len(record) != len(VALUE_COLUMNS) or not record[0] or not record[1]:
                raise ResultsError("%s line %d: unparsed %r" % (path, number, ",".join(record)))
            try:
                value = float(record[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ResultsError("%s line %d: value %r of row %s is not a number"
                                   % (path, number, record[2], record[0]))
            values.setdefault(record[0], []).append((value, record[1], record[4]))
    if not values:
        raise ResultsError("%s holds no figures" % path)
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError("missing %s; 'signoff sim' writes none, so results come only from 'signoff run'" % path)
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        shapes = [(report["name"], str), (report["verdict"], str), (report["not_run"], list),
                  (spec["items"], list), (spec["figures"], dict), (spec["notes"], list)]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ResultsError("%s is garbled or partial (%s: %s)" % (path, type(error).__name__, error)) from None
    if not all(isinstance(value, kind) for value, kind in shapes):
        raise ResultsError("%s is garbled: a field has the wrong type" % path)
    if report["not_run"]:
        raise ResultsError("%s is from a partial run that left out %s; results need a whole 'signoff run'"
                           % (path, ", ".join(map(str, report["not_run"]))))
    if report.get("early"):
        raise ResultsError("%s is from an early run; results need a whole 'signoff run'" % path)
    return report


def worst(row, values):
    """(value, where) with the least margin; the first of equals."""
    if not values:
        raise ResultsError("row %s has no values" % row.name)
    return min(values, key=lambda pair: row.margin(pair[0]))


def number(value):
    if value == int(value) and abs(value) < 1e9:
        return "%d" % value
    return "%.4g" % value


def quantity(value, unit):
    return ("%s %s" % (number(value), unit)).strip()


def limit_text(row):
    if row.low is not None and row.high is not None:
        text = "%s to %s" % (number(row.low), quantity(row.high, row.unit))
    elif row.low is not None:
        text = "at least " + quantity(row.low, row.unit)
    elif row.high is not None:
        text = "at most " + quantity(row.high, row.unit)
    else:
        text = "no limit"
    if row.corners:
        text += ", at " + " and ".join(row.corners)
    return text


def corner_of(where, corners):
    matches = [corner for corner in corners if where == corner or re.match(re.escape(corner) + r"[ _,]", where)]
    if not matches:
        raise ResultsError("%r is at no corner of the configuration (%s)" % (where, ", ".join(corners)))
    return max(matches, key=len)


def stretch_status(row, notes):
    pattern = re.compile(r"stretch row %s, (met|missed|measured|not measured)( on the schematic)?: (.*)"
                         % re.escape(row.name))
    found = [match for match in map(pattern.fullmatch, notes) if match]
    if not found:
        raise ResultsError("report.json says nothing of stretch row %s" % row.name)
    word, _, text = found[0].groups()
    if word == "not measured":
        raise ResultsError("stretch row %s has no figure: %s" % (row.name, text))
    return "stretch " + word


def binding_status(row, items, measured):
    found = [item for item in items if item.get("name") == row.name]
    if len(found) != 1:
        raise ResultsError("report.json holds %d items for row %s; the run is partial or older than the configuration"
                           % (len(found), row.name))
    item = found[0]
    reason = item.get("pending")
    if item.get("status") == "pass":
        if not measured:
            raise ResultsError("row %s passed in report.json but has no figure in values.csv" % row.name)
        return "met"
    if item.get("status") not in ("fail", "error"):
        raise ResultsError("row %s has status %r in report.json" % (row.name, item.get("status")))
    if reason:
        return ("missed, pending: " if measured else "pending: ") + reason
    if not measured:
        raise ResultsError("row %s has no figure and no pending line: %s" % (row.name, item.get("text", "")))
    return "missed"


def collect(configuration, report, values):
    spec = report["checks"]["spec"]
    known = {row.name for row in configuration.rows}
    strangers = sorted(set(values) - known)
    if strangers:
        raise ResultsError("values.csv holds rows that the configuration lacks: %s" % ", ".join(strangers))
    typical = "tt"
    if typical not in configuration.corners:
        raise ResultsError("the configuration has no corner tt for the typical column")
    results = []
    for row in configuration.rows:
        source = source_of(row)
        found = values.get(row.name, [])
        figure = spec["figures"].get("spec." + row.name)
        if found and figure is None or figure is not None and not found:
            raise ResultsError("report.json and values.csv disagree on whether row %s has a figure" % row.name)
        wrong = [netlist for _, _, netlist in found if netlist == CONTRADICTING_NETLIST.get(source)]
        if wrong:
            raise ResultsError("row %s is said to come from the %s, and values.csv has it from the %s netlist"
                               % (row.name, source, wrong[0]))
        pairs = [(value, where) for value, where, _ in found]
        status = stretch_status(row, spec["notes"]) if row.stretch else binding_status(row, spec["items"], bool(pairs))
        if not pairs:
            results.append(Result(row, source, "no figure", "no figure", status))
            continue
        value, where = worst(row, pairs)
        recorded = figure.get("value") if isinstance(figure, dict) else figure
        if not isinstance(recorded, (int, float)) or not math.isclose(value, recorded, rel_tol=1e-9, abs_tol=1e-12):
            raise ResultsError("row %s: values.csv gives %r as the worst, report.json %r" % (row.name, value, recorded))
        at_typical = [pair for pair in pairs if corner_of(pair[1], configuration.corners) == typical]
        typical_text = quantity(worst(row, at_typical)[0], row.unit) if at_typical else "not run at " + typical
        results.append(Result(row, source, typical_text, "%s (%s)" % (quantity(value, row.unit), where), status))
    return results


def corner_table(configuration, values):
    """(header, rows) of every row's figure at each corner, the worst where a corner has several."""
    header = ["Row"] + list(configuration.corners) + ["Limit"]
    rows = []
    for row in configuration.rows:
        by_corner = {}
        for value, where, _ in values.get(row.name, []):
            by_corner.setdefault(corner_of(where, configuration.corners), []).append((value, where))
        cells = [row.name]
        for corner in configuration.corners:
            if corner in by_corner:
                cells.append(quantity(worst(row, by_corner[corner])[0], row.unit))
            elif row.corners and corner not in row.corners:
                cells.append("not a row here")
            else:
                cells.append("no figure")
        rows.append(cells + [limit_text(row)])
    return header, rows


def read_figure(log, name, signed=False):
    """The one figure `name = value` that a bench run printed into its command.log; only a signed one may be negative."""
    log = Path(log)
    if not log.is_file():
        raise ResultsError("missing %s" % log)
    found = re.findall(r"(?m)^%s\s*=(.*)$" % re.escape(name), log.read_text(errors="replace"))
    if len(found) != 1:
        raise ResultsError("%s holds %d %s figures, not one" % (log, len(found), name))
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or (value < 0 and not signed):
        raise ResultsError("%s: unparsed %s figure %r" % (log, name, found[0].strip()))
    return value


# (figure, slow corner, fast corner, unit) of the table of the routed logic; ns figures are shown in ps
LAYOUT_FIGURES = (
    ("Worst setup slack", "setup_slack_slow_ns", "setup_slack_fast_ns", "ps"),
    ("Worst hold slack", "hold_slack_slow_ns", "hold_slack_fast_ns", "ps"),
    ("Violations after detailed routing", "route_violations", None, ""),
    ("Derate applied, early and late (slow corner)", "derate_pct", None, "%"),
    ("Word clock's worst setup slack (both corners)", "word_setup_slack_ns", None, "ps"),
    ("Cells (taps, fillers and decaps excluded)", "cells", None, ""),
    ("Core area", "core_area_um2", None, "um2"),
)


def layout_cell(log, name, unit):
    if name is None:
        return ""
    value = read_figure(log, name, signed=True)
    if unit == "ps":
        return "%.1f ps" % (value * 1000.0)
    if unit == "%":
        return "%.2f%%" % value
    if unit == "um2":
        return "%.1f um2" % value
    if value != int(value):
        raise ResultsError("%s: %s is %r, not a count" % (log, name, value))
    return "{:,}".format(int(value))


def layout_page(run, label):
    """The table of the routed logic for the datasheet, from the one run of bench flow in the sign-off run."""
    logs = sorted(Path(run).glob("spec/flow/*/command.log"))
    if len(logs) != 1:
        raise ResultsError("%s holds %d runs of bench flow, not one" % (run, len(logs)))
    log = logs[0]
    rows = [[figure, layout_cell(log, slow, unit), layout_cell(log, fast, unit)]
            for figure, slow, fast, unit in LAYOUT_FIGURES]
    minutes = read_cpu(log) / 60
    lines = [".. Written by %s from the last sign-off run; edits here are overwritten." % GENERATOR, "",
             "The table gives the figures of bench ``flow`` in the %s, from the routed layout of the logic. The flow "
             "that made the layout took %.1f CPU minutes. Slacks are the worst over every path group, and the word "
             "clock's slack is the worst setup slack of the paths it captures." % (label, minutes), ""]
    lines += rst_table("Routed logic, stock OpenROAD flow, asap7", ["Figure", "Slow corner", "Fast corner"], rows)
    return "\n".join(lines) + "\n"


def read_cpu(log):
    """Seconds of the one cpu_s figure that a bench run printed into its command.log."""
    return read_figure(log, "cpu_s")


def bench_cpu(run):
    """{(bench, folder name): CPU minutes} of every bench run of the sign-off run and of its fault runs."""
    folders = [("", path) for path in sorted((run / "spec").glob("*/*"))]
    folders += [("fault %s, " % path.parts[-5], path) for path in sorted((run / "faults").glob("*/run/spec/*/*"))]
    minutes = {}
    for prefix, folder in folders:
        if folder.is_dir():
            minutes[(prefix + folder.parent.name, folder.name)] = read_cpu(folder / "command.log") / 60
    if not minutes:
        raise ResultsError("%s holds no bench runs under spec/" % run)
    return minutes


def ledger(configuration, minutes):
    """(header, rows, total) of the CPU minutes table, corners as columns."""
    order = {name: index for index, name in enumerate(configuration.benches)}
    table = {}
    for (bench, folder), value in minutes.items():
        cells = table.setdefault(bench, {})
        corner = corner_of(folder, configuration.corners)
        cells[corner] = cells.get(corner, 0.0) + value
    benches = sorted(table, key=lambda bench: (bench.startswith("fault "), order.get(bench, len(order)), bench))
    header = ["Bench"] + list(configuration.corners) + ["All corners"]
    rows = [[bench] + ["%.1f" % table[bench][corner] if corner in table[bench] else "not run"
                       for corner in configuration.corners] + ["%.1f" % sum(table[bench].values())]
            for bench in benches]
    return header, rows, sum(minutes.values())


def block_power(configuration, run, values=None):
    """{corner: ([(block, uW)], lane uW)} from the block benches and bench lane of one run.

    A block that the lane holds several times counts as many times as it is instanced.
    """
    table = {}
    for corner in configuration.corners:
        blocks = []
        for block, bench, figure, count in BLOCK_POWER:
            blocks.append((block, count * read_figure(run / "spec" / bench / corner / "command.log", figure)))
        energy = read_figure(run / "spec" / LANE_ENERGY[0] / corner / "command.log", LANE_ENERGY[1])
        for value, where, _ in (values or {}).get(ENERGY_ROW, []):
            if where == corner and not math.isclose(value, energy, rel_tol=1e-6):
                raise ResultsError("row %s at %s is %r in values.csv and %r in the lane's command.log"
                                   % (ENERGY_ROW, corner, value, energy))
        table[corner] = (blocks, energy * 1e-12 * LANE_RATE * 1e6)
    return table


def power_cell(power, lane):
    shown = "%.0f" % power if power >= 1000 else "%.1f" % power
    return "%s uW, %.1f%%, %.4f pJ/bit" % (shown, 100 * power / lane, power / LANE_RATE * 1e6)


def power_table(configuration, table):
    """(header, rows, differences) of the power table; differences are the sum less the lane's, in % of the lane's."""
    header = ["Block"] + list(configuration.corners)
    rows = [[block] + [power_cell(dict(table[corner][0])[block], table[corner][1]) for corner in configuration.corners]
            for block, _, _, _ in BLOCK_POWER]
    sums = {corner: sum(power for _, power in table[corner][0]) for corner in configuration.corners}
    rows.append(["sum of the block benches"]
                + [power_cell(sums[corner], table[corner][1]) for corner in configuration.corners])
    rows.append(["lane (bench lane)"]
                + [power_cell(table[corner][1], table[corner][1]) for corner in configuration.corners])
    differences = {corner: 100 * (sums[corner] - table[corner][1]) / table[corner][1]
                   for corner in configuration.corners}
    return header, rows, differences


def power_text(label, differences):
    moves = ", ".join("%+.1f%% at %s" % (difference, corner) for corner, difference in differences.items())
    if min(differences.values()) > 0:
        relation = "more than"
    elif max(differences.values()) < 0:
        relation = "less than"
    else:
        relation = "both more and less than"
    return ("Each cell gives the block's power, its share of the lane's own power and its energy a bit at 25 Gb/s, "
            "from the %s. The block figures are the power_uw figures of benches clk_buf, duty_sensor, ser16to4 and "
            "driver and the power_main_uw, power_pre_uw and power_post_uw figures of bench ser4to1, each read from "
            "the command.log of its run. The clock buffer is counted four times, and the driver's figure holds the "
            "bias, which shares its supply in that bench. The lane's own figure is energy_pj_per_bit of bench lane "
            "times 25 Gb/s. All figures come from the schematic netlists." % label,
            "The block benches add up to %s the lane's own figure (%s). Each block bench loads its block with its "
            "real next stage, but at an operating point of its own. The driver bench holds codes (20, 4, 8) at dc, "
            "ser4to1 gives the larger of the figures of two tap settings, clk_buf runs at code 0, and the duty "
            "sensor's figure comes from its filter step run. The lane runs the taps that the search kept, with "
            "every duty code at 0 and the sensor idle. The split of the difference among these was not measured, "
            "so the shares are estimates, and the lane's own figure is the one that row energy judges."
            % (relation, moves))


def read_ci_times(path, report_path):
    """(wall seconds, CPU seconds) that .ci/run wrote after the run, or None where it wrote none.

    A file older than the run's report.json belongs to an earlier CI run and is not read.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_mtime < Path(report_path).stat().st_mtime:
        return None
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(wall_s|cpu_s)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or match.group(1) in values or not math.isfinite(value) or value < 0:
            raise ResultsError("%s: unparsed line %r" % (path, line))
        values[match.group(1)] = value
    if set(values) != {"wall_s", "cpu_s"}:
        raise ResultsError("%s gives %s, not wall_s and cpu_s" % (path, ", ".join(sorted(values)) or "nothing"))
    return values["wall_s"], values["cpu_s"]


def ci_sentence(ci_times):
    if ci_times is None:
        return "No CI time was recorded with this run, which was made outside .ci/run."
    wall, cpu = ci_times
    return ("The CI run that made it (.ci/run) took %.1f minutes of wall time for make test and %.1f CPU minutes "
            "in all, its own count of itself and every process it ran." % (wall / 60, cpu / 60))


def run_label(run, report):
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    try:
        shown = run.resolve().relative_to(ROOT)
    except ValueError:
        shown = run
    return "``signoff run`` in %s/ (signoff %s, verdict %s, report.json written %s UTC)" % (
        shown, report.get("version", "of unknown version"), report["verdict"], stamp.strftime("%Y-%m-%d %H:%M"))


def rst_cell(text):
    return re.sub(r"([*`|\\]|_(?=\W|$))", r"\\\1", str(text))


def rst_table(title, header, rows, literal=False):
    lines = [".. list-table:: " + title, "   :header-rows: 1", ""]
    for index, cells in enumerate([header] + rows):
        first = "``%s``" % cells[0] if literal and index else rst_cell(cells[0])
        lines.append("   * - " + first)
        lines += ["     - " + rst_cell(cell) for cell in cells[1:]]
    return lines


def markdown_table(header, rows, literal=False):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cells in rows:
        shown = [str(cell).replace("|", "\\|") for cell in cells]
        if literal:
            shown[0] = "`%s`" % cells[0]
        lines.append("| " + " | ".join(shown) + " |")
    return lines


RESULT_HEADER = ["Row", "Figure", "Source", "tt", "Worst corner", "Limit", "Status"]


def result_cells(result):
    return [result.row.name, result.row.about or result.row.name, result.source,
            result.typical, result.worst, limit_text(result.row), result.status]


def check_times(report):
    rows = []
    for name, check in report["checks"].items():
        seconds = check.get("seconds") if isinstance(check, dict) else None
        if not isinstance(seconds, (int, float)):
            raise ResultsError("report.json gives check %s no time" % name)
        rows.append([name, check.get("status", "unknown"), "%.1f" % (seconds / 60)])
    return rows


def results_page(report, results, bench_table, label, ci_times=None, corners=None, power=None):
    header, rows, total = bench_table
    specification = [result_cells(result) for result in results if result.row.specification]
    budgets = [result_cells(result) for result in results if not result.row.specification]
    lines = [".. generated by %s from the %s; do not edit" % (GENERATOR, label.replace("``", "")), "",
             "Every figure below comes from the %s, read from its report.json and spec/values.csv by "
             "``make results`` (``python -m bench.results``). The source column says whether a figure comes from "
             "the model, the schematic or an extracted layout, and the worst corner is the one with the least "
             "margin to the limit." % label,
             "", "Specification", "~~~~~~~~~~~~~", ""]
    lines += rst_table("Rows of the specification", RESULT_HEADER, specification, literal=True)
    if budgets:
        lines += ["", "Block budgets", "~~~~~~~~~~~~~", ""]
        lines += rst_table("Rows that the project adds for its block budgets", RESULT_HEADER, budgets, literal=True)
    if corners is not None:
        lines += ["", "Every corner", "~~~~~~~~~~~~", "",
                  "Each row's figure at each corner of the same run, the worst of a corner where a bench "
                  "prints several. A row that the specification judges at fewer corners is measured only there.",
                  ""]
        lines += rst_table("Rows at every corner", corners[0], corners[1], literal=True)
    if power is not None:
        power_header, power_rows, differences = power
        first, second = power_text(label, differences)
        lines += ["", "Power by block", "~~~~~~~~~~~~~~", "", first, ""]
        lines += rst_table("Power of each block at each corner", power_header, power_rows)
        lines += ["", second]
    lines += ["", "Simulation time", "~~~~~~~~~~~~~~~", "",
              "Every bench prints its own processor time as its last figure, cpu_s, the user and system time of "
              "the bench and of every process it ran; bench flow adds the time of the flow that made the layout it "
              "read, which make test starts ahead of the sign-off run. The table gives it in minutes for each bench "
              "run of the sign-off run and of its fault runs, read from the command.log of each run. The bench runs "
              "took %.1f CPU minutes in all; a whole CI run must stay under 180, so that it ends within 120 minutes "
              "on 2 cores, and the plan's ledger is 150. %s"
              % (total, ci_sentence(ci_times)), ""]
    lines += rst_table("CPU minutes of each bench run", header, rows)
    lines += ["", "The checks of the run took the following wall time, with bench runs side by side on the "
              "machine's cores.", ""]
    lines += rst_table("Wall minutes of each check", ["Check", "Status", "Minutes"], check_times(report))
    return "\n".join(lines) + "\n"


def readme_block(results, bench_table, label, ci_times=None):
    header, rows, total = bench_table
    label = label.replace("``", "`")
    lines = [BEGIN,
             "The table below is written by `make results` (`python -m bench.results`) from the %s. "
             "Source says whether a figure comes from the model, the schematic or an extracted layout, "
             "and the worst corner is the one with the least margin. The block budgets are in "
             "[doc/results.rst](doc/results.rst)." % label, ""]
    lines += markdown_table(RESULT_HEADER, [result_cells(result) for result in results if result.row.specification],
                            literal=True)
    lines += ["", "The bench runs took the processor time below, from the cpu_s figure that every bench prints, "
              "%.1f CPU minutes in all (bench flow with the flow that made the layout it read). A whole CI run must stay "
              "under 180, so that it ends within 120 minutes on 2 cores, and the plan's ledger is 150. %s" % (total, ci_sentence(ci_times)), ""]
    lines += markdown_table(["Bench", "CPU minutes, all corners"], [[cells[0], cells[-1]] for cells in rows])
    lines.append(END)
    return "\n".join(lines)


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError("README.md needs exactly one results block, from %r to %r" % (BEGIN, END))
    return text[:text.index(BEGIN)] + block + text[text.index(END) + len(END):]


def build(run, config=CONFIG, root=ROOT, ci_path=CI_TIMES):
    """(results page, README block) from one sign-off run folder."""
    run = Path(run)
    if not run.is_dir():
        raise ResultsError("no run folder %s; run 'signoff run signoff/pintrel.toml' (make signoff) first" % run)
    configuration = read_configuration(config, root)
    report = read_report(run / "report.json")
    if report["name"] != configuration.name:
        raise ResultsError("%s is a run of %s, not of %s" % (run, report["name"], configuration.name))
    values = read_values(run / "spec" / "values.csv")
    results = collect(configuration, report, values)
    bench_table = ledger(configuration, bench_cpu(run))
    label = run_label(run, report)
    ci_times = read_ci_times(ci_path, run / "report.json")
    power = power_table(configuration, block_power(configuration, run, values))
    return (results_page(report, results, bench_table, label, ci_times, corner_table(configuration, values), power),
            readme_block(results, bench_table, label, ci_times))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--readme", type=Path, default=README)
    parser.add_argument("--out", type=Path, default=RESULTS)
    parser.add_argument("--ci-times", type=Path, default=CI_TIMES)
    parser.add_argument("--layout", type=Path, default=LAYOUT)
    args = parser.parse_args()
    page, block = build(args.run, args.config, ci_path=args.ci_times)
    layout = layout_page(args.run, run_label(args.run, read_report(args.run / "report.json")))
    if not args.readme.is_file():
        raise ResultsError("missing %s" % args.readme)
    readme = replace_block(args.readme.read_text(), block)
    args.out.write_text(page)
    args.layout.write_text(layout)
    args.readme.write_text(readme)
    print("wrote %s, %s and the results block of %s" % (args.out, args.layout, args.readme))


if __name__ == "__main__":
    try:
        main()
    except ResultsError as error:
        print("results: %s" % error, file=sys.stderr)
        sys.exit(1)
