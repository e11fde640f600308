"""The RTL duty loop on the model's measured clock paths and sensors, one case after another.

As a cocotb module it runs the cases of $DUTY_CASES and writes $DUTY_OUT. settle()
builds tx_logic in Icarus and runs it from Python.
"""

import json
import os
from pathlib import Path

import cocotb

from verif import build
from verif.harness import CONTROL, DUTY, DUTY_WAIT, START_DUTY, DutySensor, Lane, pack_codes

# the model decides at once, so a short wait changes no decision and saves simulation time
WAIT_CYCLES = 6
CYCLE_LIMIT = 60_000


@cocotb.test(timeout_time=5000, timeout_unit="us")
async def settle_cases(dut):
    from model.duty import ClockPath, Sensor

    cases = json.loads(Path(os.environ["DUTY_CASES"]).read_text())
    lane = Lane(dut)
    await lane.reset()
    await lane.write(DUTY_WAIT, WAIT_CYCLES)
    results = []
    for case in cases:
        clock = ClockPath(step_ps=case["steps_ps"], injected_ps=case["injected_ps"])
        sensor = DutySensor(lane, clock, Sensor(trip_ps=case["trip_ps"])).start()
        await lane.write(DUTY, pack_codes(case.get("start_codes", (0, 0, 0, 0))))
        await lane.write(CONTROL, START_DUTY)
        status = await lane.wait_done("duty_busy", CYCLE_LIMIT)
        sensor.stop()
        assert status is not None, "duty loop still busy after %d cycles" % CYCLE_LIMIT
        codes = lane.codes()
        results.append({"codes": list(codes), "fail": status.duty_fail, "decisions": len(sensor.strobes),
                        "model_error_ps": [clock.error_ps(phase, code) for phase, code in enumerate(codes)]})
    Path(os.environ["DUTY_OUT"]).write_text(json.dumps(results, indent=1))


def settle(cases, work):
    """[{codes, fail, decisions, model_error_ps}] for each case; a failed build or run raises build.BenchError."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    inputs, out = work / "duty_cases.json", work / "duty_settled.json"
    inputs.write_text(json.dumps(cases, indent=1))
    if out.exists():
        out.unlink()
    runner = build.build(work)
    outcome = build.run(runner, "verif.duty_settle", work, {"DUTY_CASES": str(inputs), "DUTY_OUT": str(out)})
    if not outcome.get("settle_cases"):
        raise build.BenchError("the duty loop simulation failed, see %s" % (work / "sim.log"))
    try:
        results = json.loads(out.read_text())
    except (OSError, ValueError) as error:
        raise build.BenchError("no readable result in %s: %s" % (out, error)) from None
    if len(results) != len(cases):
        raise build.BenchError("%d results for %d cases" % (len(results), len(cases)))
    return results
