"""The duty loop of ck0 closed on transistors, one transistor run for every decision of the RTL loop.

Each run lasts from one strobe to the next, so the filter integrates for the whole
decision time, and it starts from the filter voltages at the end of the run before.
"""

import argparse
import csv
import json
import os
import sys
from pathlib import Path

import numpy as np

from bench import duty, spice

SEED = 1
DECISIONS = 24
WAIT_CYCLES = 80
WORD_CYCLE = 1.28e-9
READ = 150e-12
KEPT = 2e-9
# a 3 ps step moves single high times by up to 0.1 ps, which the filter averages over the
# 680 periods of a decision, and it cuts a decision from about 50 to 35 CPU minutes
LOOP_STEP = 3e-12
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_CWIRE", "SIGNOFF_SEED")
TRACE_FIELDS = ("decision", "code", "chop", "ds_out", "interval_ns", "filter_mv", "error_ps", "cpu_s")


class Decisions:
    """Transistor decisions of the sensor for the RTL, with the filter carried from one to the next."""

    def __init__(self, config):
        corner = spice.Corner(config["environment"])
        self.vdd = corner.vdd
        self.deck = duty.Deck(corner, config["includes"], config["pins"], config["bias"])
        self.folder = Path(config["folder"])
        self.filters = tuple(config["filters"])
        self.trace = []

    def decide(self, codes, phase, chop, interval):
        name = "decision%02d" % (len(self.trace) + 1)
        logic = duty.held(phase, chop)
        logic["strobe"] = (0, [interval], [1])
        before = spice.cpu_seconds()
        time, values = self.deck.run(self.folder, name, [(0, tuple(codes))], logic, interval + READ,
                                     filters=self.filters, step=LOOP_STEP, keep_from=interval - KEPT)
        strobe = spice.crossings(time, values[duty.STROBE], self.vdd / 2, True)
        if len(strobe) != 1:
            raise duty.MeasureError("%s: %d strobe edges in the kept part" % (name, len(strobe)))
        seen = float(np.interp(strobe[0], time, values[duty.FILTER_P] - values[duty.FILTER_N]))
        decision = duty.logic_level(values[duty.OUT][-1], self.vdd, "%s ds_out" % name)
        error = duty.duty_error(time, values[phase], self.vdd, time[0] + duty.PERIOD / 2, strobe[0] - duty.PERIOD)
        self.filters = (float(values[duty.FILTER_P][-1]), float(values[duty.FILTER_N][-1]))
        self.trace.append({"decision": len(self.trace) + 1, "code": codes[phase], "chop": chop, "ds_out": decision,
                           "interval_ns": 1e9 * interval, "filter_mv": 1e3 * seen, "error_ps": 1e12 * error,
                           "cpu_s": spice.cpu_seconds() - before})
        write_trace(self.folder / "trace.csv", self.trace)
        return decision

    def finish(self, codes, fail, done):
        (self.folder / "loop.json").write_text(json.dumps({"codes": list(codes), "fail": fail, "done": done}))


def write_trace(path, trace):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=TRACE_FIELDS)
        writer.writeheader()
        for row in trace:
            writer.writerow({key: ("%.4f" % value if isinstance(value, float) else value)
                             for key, value in row.items()})


def read_trace(path):
    """Rows of a trace file as numbers; a missing, empty or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise duty.MeasureError("missing trace %s" % path)
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != TRACE_FIELDS:
            raise duty.MeasureError("%s: columns %s, expected %s" % (path, reader.fieldnames, TRACE_FIELDS))
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                rows.append({key: (int(row[key]) if key in ("decision", "code", "chop", "ds_out")
                                   else float(row[key])) for key in TRACE_FIELDS})
            except (TypeError, ValueError):
                raise duty.MeasureError("%s line %d is not a decision: %r" % (path, number, row)) from None
    if not rows:
        raise duty.MeasureError("%s holds no decision" % path)
    if [row["decision"] for row in rows] != list(range(1, len(rows) + 1)):
        raise duty.MeasureError("%s: decisions are not numbered 1 to %d in order" % (path, len(rows)))
    return rows


def start_code(step, zero, trip):
    """The first code at which the model's error exceeds the trip.

    From there the loop steps down in chop low, and in chop high too when its trip
    lies lower, so a good model reverses within two decisions in each chop state.
    """
    return int(np.floor((trip - zero) / step)) + 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--decisions", type=int, default=DECISIONS, help="largest count of decisions")
    arguments = parser.parse_args()
    if arguments.decisions < 1:
        raise duty.MeasureError("the count of decisions must be positive")
    corner = spice.Corner()
    folder = Path(corner.dir)
    vdd = corner.vdd

    deck = duty.seed_decks(corner, folder, [SEED])[SEED]
    seed_folder = folder / ("seed%d" % SEED)
    model = duty.seed_parameters(deck, seed_folder, vdd)

    # ck0 starts at the model's trip code in chop low, the others at the model's null
    steps, zeros = model["steps"], model["zero_code"]
    codes = [int(round(-zero / step)) for step, zero in zip(steps, zeros)]
    codes[0] = start_code(steps[0], zeros[0], model["trips"][0][0])
    error = zeros[0] + steps[0] * codes[0]
    drive = vdd * (error + model["selector"][0][0]) / duty.HIGH
    interval = (WAIT_CYCLES + 6) * WORD_CYCLE
    config = {"environment": {key: os.environ[key] for key in ENVIRONMENT if key in os.environ},
              "includes": deck.includes, "pins": deck.pins, "bias": deck.bias, "folder": str(seed_folder),
              "filters": [model["common"] + drive / 2, model["common"] - drive / 2],
              "start_codes": codes, "wait_cycles": WAIT_CYCLES, "first_interval": interval,
              "decisions": arguments.decisions}
    (folder / "loop_config.json").write_text(json.dumps(config, indent=1))
    predicted = [int(np.floor((trip - zeros[0]) / steps[0])) + 1 for trip in model["trips"][0]]
    print("# model of seed %d: ck0 step %.3f ps, trips %.2f and %.2f ps, trip codes %d and %d, settled code %d"
          % (SEED, 1e12 * steps[0], 1e12 * model["trips"][0][0], 1e12 * model["trips"][0][1], predicted[0],
             predicted[1], (predicted[0] + predicted[1]) // 2), flush=True)

    from verif import build
    for stale in ("trace.csv", "loop.json"):
        if (seed_folder / stale).exists():
            (seed_folder / stale).unlink()
    try:
        runner = build.build(folder / "logic")
        build.run(runner, "verif.duty_transistor", folder / "logic", {"DUTY_LOOP_CONFIG": str(folder / "loop_config.json")})
    except build.BenchError as error:
        raise duty.MeasureError("transistor loop: %s" % error)
    trace = read_trace(seed_folder / "trace.csv")
    try:
        result = json.loads((seed_folder / "loop.json").read_text())
    except (OSError, ValueError) as error:
        raise duty.MeasureError("the loop ended without its result: %s" % error)

    for row in trace:
        print("# decision %d: code %d, chop %d, ds_out %d, filter %.3f mV, error %.3f ps, %.0f CPU s"
              % (row["decision"], row["code"], row["chop"], row["ds_out"], row["filter_mv"], row["error_ps"],
                 row["cpu_s"]))
    print("decisions = %d" % len(trace))
    if result["done"]:
        print("settled_code = %d" % result["codes"][0])
        print("dcc_fail = %d" % (result["fail"] & 1))
    else:
        raise duty.MeasureError("ck0 not settled within %d decisions, trace in %s"
                                % (arguments.decisions, seed_folder / "trace.csv"))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, duty.MeasureError, OSError) as error:
        print("duty_loop: %s" % error, file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_cpu()
