"""cocotb side of verif.train: one tap search from the reset taps, answered by the model."""

import json
import os

import cocotb

from verif.harness import TAPS, FarEnd, Lane, ModelCounts, offset_mv, search, unpack_taps

BITS_PER_TRIAL = 2032


@cocotb.test(timeout_time=500, timeout_unit="us")
async def train(dut):
    from model.link import UI, Link
    from model.transmitter import read_unit_pulse

    # a pulse taken at another bit rate than the lane's gives its UI in samples
    pulse = read_unit_pulse(os.environ["TRAIN_PULSE"])
    link = Link(pulse, ui=pulse.dt * int(pulse.notes["ui_samples"]) if "ui_samples" in pulse.notes else UI)
    lane = Lane(dut)
    await lane.reset()
    reset_taps = unpack_taps(await lane.read(TAPS))
    offset = await offset_mv(lane)
    far_end = FarEnd(lane, ModelCounts(link, offset, BITS_PER_TRIAL))
    status = await search(lane, far_end)
    assert status is not None, "tap search still busy at the cycle limit"

    pre, main, post = lane.lane_taps()
    if status.tap_fail:
        assert (pre, main, post) == reset_taps, \
            "tap_fail left taps %s on the lane, not the reset taps %s" % ((pre, main, post), reset_taps)
    result = {"pre": pre, "main": main, "post": post, "tap_fail": status.tap_fail, "fe_offset_mv": offset,
              "bits_per_trial": BITS_PER_TRIAL,
              "trials": [{key: trial[key] for key in ("tag", "pre", "main", "post", "count")}
                         for trial in far_end.trace]}
    with open(os.environ["TRAIN_OUT"], "w") as stream:
        json.dump(result, stream, indent=1)
    dut._log.info("search ended at %s after %d trials, tap_fail %d", (pre, main, post), len(far_end.trace),
                  status.tap_fail)
