import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from bench import spice

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("asap7") / "tx_logic" / "base"
CORNERS = ("slow", "fast")
WORD_CLOCK = "clk_word"

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
SLACK_LINE = re.compile(r"slack (\S+) (setup|hold) (\S+) " + NUMBER + "$")
DERATE_LINE = re.compile(r"derate (max|min) " + NUMBER + " " + NUMBER + "$")
CELLS_LINE = re.compile(r"cells (\d+)$")
CORE_LINE = re.compile(r"core_area_um2 " + NUMBER + "$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")


class FlowError(Exception):
    pass


def read_flow_report(path):
    """slacks in ps by corner, check and clock, the derate delays, cells and core area"""
    path = Path(path)
    if not path.is_file():
        raise FlowError("no flow report %s" % path)
    slacks = {}
    derate = {}
    cells = core = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = SLACK_LINE.match(line)
        if match:
            corner, check, clock, value = match.groups()
            slacks.setdefault((corner, check), []).append((clock, float(value)))
            continue
        match = DERATE_LINE.match(line)
        if match:
            if match.group(1) in derate:
                raise FlowError("%s:%d: second derate %s line" % (path, number, match.group(1)))
            derate[match.group(1)] = (float(match.group(2)), float(match.group(3)))
            continue
        match = CELLS_LINE.match(line)
        if match and cells is None:
            cells = int(match.group(1))
            continue
        match = CORE_LINE.match(line)
        if match and core is None:
            core = float(match.group(1))
            continue
        raise FlowError("%s:%d: unparsed line %r" % (path, number, line))

    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError("%s: no %s slack at corner %s" % (path, check, corner))
    for delay in ("max", "min"):
        if delay not in derate:
            raise FlowError("%s: no derate %s line" % (path, delay))
    if cells is None or core is None:
        raise FlowError("%s: no cell count or core area" % path)
    return {"slacks": slacks, "derate": derate, "cells": cells, "core_area_um2": core}


def worst_slack(slacks, corner, check, clock=None):
    """least slack over the path groups of one corner and check, in ps"""
    values = [value for name, value in slacks.get((corner, check), []) if clock is None or name == clock]
    if not values:
        raise FlowError("no %s slack at corner %s%s" % (check, corner, "" if clock is None else " for " + clock))
    return min(values)


def derate_pct(derate):
    """smaller of the late and early derates, from one path's data delay as timed and with no derate"""
    late_timed, late_plain = derate["max"]
    early_timed, early_plain = derate["min"]
    if late_plain <= 0 or early_plain <= 0:
        raise FlowError("a derate path has no delay without derate")
    late = 100.0 * (late_timed / late_plain - 1.0)
    early = 100.0 * (1.0 - early_timed / early_plain)
    return min(late, early)


def read_route_violations(path):
    """violations left after the last iteration of the detailed router, from its log"""
    path = Path(path)
    if not path.is_file():
        raise FlowError("no detailed route log %s" % path)
    counts = [int(match.group(1)) for match in map(VIOLATIONS_LINE.search, path.read_text().splitlines()) if match]
    if not counts:
        raise FlowError("%s: no count of violations" % path)
    if "Elapsed time" not in path.read_text():
        raise FlowError("%s: the detailed router did not finish" % path)
    return counts[-1]


def figures(work):
    """the figures that the bench prints, from a finished run in work"""
    work = Path(work)
    report = read_flow_report(work / "reports" / DESIGN / "6_flow.rpt")
    slacks = report["slacks"]
    values = {"route_violations": read_route_violations(work / "logs" / DESIGN / "5_2_route.log")}
    for corner in CORNERS:
        values["setup_slack_%s_ns" % corner] = worst_slack(slacks, corner, "setup") / 1000.0
        values["hold_slack_%s_ns" % corner] = worst_slack(slacks, corner, "hold") / 1000.0
    values["derate_pct"] = derate_pct(report["derate"])
    values["word_setup_slack_ns"] = min(worst_slack(slacks, corner, "setup", WORD_CLOCK) for corner in CORNERS) / 1000.0
    values["cells"] = report["cells"]
    values["core_area_um2"] = report["core_area_um2"]
    return values


def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    result = subprocess.run(["bash", str(RUN_SCRIPT), str(work)], cwd=ROOT)
    if result.returncode != 0:
        raise FlowError("the flow stopped with exit code %d (logs in %s)" % (result.returncode, work / "logs"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="runs the OpenROAD flow of tx_logic and prints its figures")
    parser.add_argument("--work", help="the flow's work folder (default: flow/ in the run's folder)")
    parser.add_argument("--read", action="store_true", help="read a finished run in --work, running nothing")
    args = parser.parse_args(argv)

    if args.work:
        work = Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"

    try:
        if not args.read:
            run_flow(work)
        values = figures(work)
    except FlowError as error:
        print("flow: %s" % error, file=sys.stderr)
        return 1

    print("route_violations = %d" % values["route_violations"])
    for corner in CORNERS:
        print("setup_slack_%s_ns = %.4f" % (corner, values["setup_slack_%s_ns" % corner]))
        print("hold_slack_%s_ns = %.4f" % (corner, values["hold_slack_%s_ns" % corner]))
    print("derate_pct = %.2f" % values["derate_pct"])
    print("word_setup_slack_ns = %.4f" % values["word_setup_slack_ns"])
    print("cells = %d" % values["cells"])
    print("core_area_um2 = %.1f" % values["core_area_um2"])
    return 0


if __name__ == "__main__":
    try:
        status = main()
    finally:
        spice.print_cpu()
    sys.exit(status)
