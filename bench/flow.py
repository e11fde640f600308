import argparse
import fcntl
import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from bench import spice

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
# what the layout is made from: the logic, the flow's own files and the flow scripts' home
SOURCES = ("rtl/*.sv", "flow/config.mk", "flow/*.sdc", "flow/*.tcl", "flow/run.sh")
STAMP = "layout.json"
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


def source_key(root=ROOT):
    """sha256 over the name and text of every file that the layout is made from, and the flow's home"""
    root = Path(root)
    files = sorted({path for pattern in SOURCES for path in root.glob(pattern) if path.is_file()})
    if not any(path.suffix == ".sv" for path in files) or not (root / "flow" / "config.mk").is_file():
        raise FlowError("no logic or flow configuration under %s" % root)
    digest = hashlib.sha256(os.environ.get("FLOW_HOME", "/opt/orfs/flow").encode() + b"\0")
    for path in files:
        digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_stamp(work):
    """the stamp of a finished run in work, or None where there is none"""
    path = Path(work) / STAMP
    if not path.is_file():
        return None
    try:
        stamp = json.loads(path.read_text())
        if not isinstance(stamp.get("key"), str) or not isinstance(stamp.get("cpu_s"), (int, float)):
            raise ValueError("no key or cpu_s")
    except ValueError as error:
        raise FlowError("%s is garbled: %s" % (path, error)) from None
    return stamp


def run_flow(work):
    """runs the flow into work; returns its processor time in seconds"""
    if work.exists():
        shutil.rmtree(work)
    before = children_cpu()
    result = subprocess.run(["bash", str(RUN_SCRIPT), str(work)], cwd=ROOT)
    if result.returncode != 0:
        raise FlowError("the flow stopped with exit code %d (logs in %s)" % (result.returncode, work / "logs"))
    return children_cpu() - before


def layout(work, key):
    """makes the layout in work unless a finished run there was made from the same sources.

    A lock on work.lock lets a second caller wait for a run in progress (make test starts the flow ahead of
    signoff run, whose bench flow then reads the same run). Returns (made here, the flow's processor time in s).
    """
    work.parent.mkdir(parents=True, exist_ok=True)
    with open(work.parent / (work.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            stamp = read_stamp(work)
        except FlowError as error:
            print("flow: %s; the layout is made again" % error, file=sys.stderr)
            stamp = None
        if stamp is not None and stamp["key"] == key:
            return False, float(stamp["cpu_s"])
        cpu = run_flow(work)
        (work / STAMP).write_text(json.dumps({"key": key, "cpu_s": round(cpu, 1)}) + "\n")
        return True, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="makes the layout of tx_logic with the OpenROAD flow, unless build/flow "
                                                 "holds one made from the same sources, and prints its figures")
    parser.add_argument("--work", help="the flow's work folder (default: build/flow)")
    parser.add_argument("--read", action="store_true", help="read a finished run in --work, running nothing")
    args = parser.parse_args(argv)
    work = Path(args.work).resolve() if args.work else ROOT / "build" / "flow"

    flow_cpu = 0.0
    try:
        if not args.read:
            made, flow_cpu = layout(work, source_key())
            print("flow: %s (%s)" % ("made the layout" if made else "read the layout made from the same sources", work),
                  file=sys.stderr)
            if made:
                flow_cpu = 0.0  # already in this process's own count
        values = figures(work)
    except FlowError as error:
        print("flow: %s" % error, file=sys.stderr)
        return 1, flow_cpu

    print("route_violations = %d" % values["route_violations"])
    for corner in CORNERS:
        print("setup_slack_%s_ns = %.4f" % (corner, values["setup_slack_%s_ns" % corner]))
        print("hold_slack_%s_ns = %.4f" % (corner, values["hold_slack_%s_ns" % corner]))
    print("derate_pct = %.2f" % values["derate_pct"])
    print("word_setup_slack_ns = %.4f" % values["word_setup_slack_ns"])
    print("cells = %d" % values["cells"])
    print("core_area_um2 = %.1f" % values["core_area_um2"])
    return 0, flow_cpu


if __name__ == "__main__":
    status, flow_cpu = 1, 0.0
    try:
        status, flow_cpu = main()
    finally:
        spice.print_cpu(flow_cpu)
    sys.exit(status)
