"""cocotb side of bench.duty_loop: the RTL duty loop strobing the transistor sensor, one run a decision."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge
from cocotb.utils import get_sim_time

from verif.harness import CONTROL, DUTY, DUTY_WAIT, START_DUTY, Lane, pack_codes


@cocotb.test(timeout_time=10_000, timeout_unit="us")
async def transistor_loop(dut):
    from bench.duty_loop import Decisions

    config = json.loads(Path(os.environ["DUTY_LOOP_CONFIG"]).read_text())
    decisions = Decisions(config)
    lane = Lane(dut)
    await lane.reset()
    await lane.write(DUTY, pack_codes(config["start_codes"]))
    await lane.write(DUTY_WAIT, config["wait_cycles"])
    await lane.write(CONTROL, START_DUTY)

    strobe, last = 0, None
    while True:
        await FallingEdge(dut.clk_word)
        previous, strobe = strobe, int(dut.ds_strobe.value)
        if not strobe or previous:
            continue
        phase = int(dut.ds_sel.value)
        now = get_sim_time("ps") * 1e-12
        if phase != 0 or len(decisions.trace) >= config["decisions"]:
            break
        interval = now - last if last is not None else config["first_interval"]
        last = now
        dut.ds_out.value = decisions.decide(lane.codes(), phase, int(dut.ds_chop.value), interval)

    status = await lane.status()
    decisions.finish(lane.codes(), status.duty_fail, phase != 0)
