"""Benches model and lane: taps trained by the RTL on the model of the corner, then the transistor lane."""

import argparse
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import measure, spice, unit_pulse
from bench.mismatch import mismatch_includes
from bench.unit_pulse import CLOCK_BUFFER, DATA_BUFFER, FRAME, IREF, PHASES, UI
from model.bathtub import write_bathtub
from model.link import Link, Taps
from model.transmitter import BUDGET, write_unit_pulse

WORD = 16 * UI

# start-up of ser16to4 (stated in its subcircuit): frame 0 begins on the first
# rising edge of ck0 at its input at least 80 ps after rst falls, clk_div first
# rises at the start of frame 1, and bit n of the first word captured leaves in
# lane n mod 4 of frame 5 + n div 4. Times below are those of the bench's own
# clock edges. clk_buf and the input buffers add 85 to 115 ps to each, so rst
# falls 105 to 140 ps ahead of the delayed edge that starts frame 0.
# rst spans two rising edges of ck0 because only the divider's first stage is reset.
# Over one edge frame 0 began a frame late at tt, and every bit left 160 ps after
# the time the lock search is centred on.
FRAME0 = 3 * FRAME
RST_FALL = FRAME0 - 40e-12
FIRST_FRAME = 5
LAUNCH = 200e-12

# ahead of the first word the lane sends the upper level for about 8 bits and then the lower one for
# about 20, whose channel tail lowers the far-pad levels of the first 16 bits by about 3 mV at tt
FIRST_COMPARED = 16
COMPARED = 256

# far-pad reach of the measurement beyond a compared bit: the lock searches 4 UI either
# way of the expected first bit, and the eye's phase scan, run on with the labels
# moved by one bit, samples up to 1.5 UI past a bit
LOCK_REACH = 4 * UI
PHASE_REACH = 1.5 * UI

# a bit reaches the far pad at most 2 UI ahead of its first cursor, one UI through the
# pre tap and one of the channel's precursor, which is 1e-3 to 2e-3 of the main cursor there
# and below 2e-5 of it a UI further out at tt and ss_hot
PRECURSOR_BITS = 2

# the data sources hold the last word, so the lane sends it again after the words
# sent, and the words must therefore reach every bit that the last far-pad sample sees
WORDS = math.ceil((FIRST_COMPARED + COMPARED + math.ceil((LOCK_REACH + PHASE_REACH) / UI) + PRECURSOR_BITS) / 16)

# noise, jitter and error rate of the statistical eye and the bit run
NOISE_MV = 1.0
JITTER_PS = 0.4
BER = 1e-12
MODEL_BITS = 100_000
MODEL_SEED = 1

MISMATCH_SEEDS = 8

# prbs31 of the logic's long_pattern mode, x^31 + x^28 + 1 from the all-ones state
PRBS31_STATE = 0x7FFFFFFF
PATTERNS = ("prbs7", "prbs31")

TRAINING_TIMEOUT = 1800
RESET_TAPS = spice.ROOT / "rtl" / "reset_taps.svh"

# 2 ps moves no eye figure by more than 0.1% from 1 ps at tt and takes a third fewer
# iterations, while 4 ps doubles the iterations a step
MAX_STEP = 2e-12

# the operating point is found by source stepping alone. With the start below, gmin stepping
# still failed at ss_hot with mismatch seed 2 after 50 CPU s, where source stepping took
# 113 iterations. The 1e8 ohm shunts carry 17.6 uA in all at tt against the lane's 7.8 mA.
# The start no longer needs them (tt and ss_cold converged without), and they stay so that
# the lane's figures are taken as before.
OPTIONS = ".option rshunt=1e8 klu gminsteps=0\n"

# level of each phase at ser16to4's clock pins at time zero, as clock_sources starts them
PHASES_AT_START = {"ck0": 1, "ck90": 0, "ck180": 0, "ck270": 0}

# nets of ser16to4 that the held flops set at time zero: b2 leaves the capture clock low,
# of the load enables only load2 is open, and the discharged capture register gives every
# word bit a 1
SER16TO4_NETS_AT_START = dict({"capture_clock": 0, "load0": 0, "load1": 0, "load2": 1, "load3": 0},
                              **{"word%d" % bit: 1 for bit in range(16)})

SER16TO4 = spice.ROOT / "analog" / "ser16to4.sp"
TX_LANE = spice.ROOT / "analog" / "tx_lane.sp"


class LaneError(RuntimeError):
    pass


@dataclass
class Training:
    taps: Taps
    trials: int
    fe_offset_mv: float
    best_count: int
    tap_fail: bool


def clock_sources(vdd):
    """The four phases, with ck270 held low up to its first low point.

    Otherwise ck0 and ck270 are both high at the operating point, which opens lane 0 of
    every serialiser on data from retimers whose held nodes float. The lane then starts
    as if it had sent one level for ever, and the channel's skin tail carries the end of
    it into the compared bits, 9 mV at the first and 1 mV at the last at tt.
    """
    lines = []
    for index, phase in enumerate(PHASES):
        low_until = 2 * UI if phase == "ck270" else 0.0
        lines.append(spice.smooth_clock(phase + "_src", phase + "_src", index * UI, FRAME, vdd,
                                        low_until=low_until))
        lines.append("Xbuf_%s 0 vddb %s_src %s %s\n" % (phase, phase, phase, CLOCK_BUFFER))
    return "".join(lines)


def clk_div_rise(edge):
    """The bench clock edge behind the edge-th rising edge of clk_div."""
    return FRAME0 + FRAME + edge * WORD


def first_frame_time():
    return FRAME0 + FIRST_FRAME * FRAME


def last_sample(delay):
    """Latest far-pad time that the lock and the eye can read for the compared bits."""
    return first_frame_time() + (FIRST_COMPARED + COMPARED - 1) * UI + delay + LOCK_REACH + PHASE_REACH


def data_sources(words, vdd):
    lines = []
    launches = [clk_div_rise(index) + LAUNCH for index in range(len(words))]
    for bit in range(16):
        values = [int(word[bit]) for word in words]
        lines.append(spice.smooth_levels("d%d_src" % bit, "d%d_src" % bit, 0, launches, values, vdd))
        lines.append("Xbuf_d%d 0 vddb d%d_src d%d %s\n" % (bit, bit, bit, DATA_BUFFER))
    return "".join(lines)


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def static_nodes(settings):
    lines = []
    for name, level in settings.items():
        lines.append("R%s %s %s 1\n" % (name, name, "vddb" if level else "0"))
    return "".join(lines)


def tap_settings(pre, main, post):
    settings = {}
    for name, value, width in (("main", main, 5), ("pre", abs(pre), 3), ("post", abs(post), 4)):
        for bit, level in enumerate(code_bits(value, width)):
            settings["%s%d" % (name, bit)] = level
    settings["pre_neg"] = int(pre < 0)
    settings["post_neg"] = int(post < 0)
    for phase in range(4):
        for bit in range(6):
            settings["dcc%d_%d" % (phase, bit)] = 0
    # the duty sensor is idle while data flow
    for name in ("ds_sel0", "ds_sel1", "ds_chop", "ds_strobe"):
        settings[name] = 0
    return settings


def lane_ports():
    ports = ["vdd", "0", "ck0", "ck90", "ck180", "ck270", "iref", "rst"]
    ports += ["d%d" % bit for bit in range(16)] + ["clk_div"]
    ports += ["main%d" % bit for bit in range(5)] + ["pre%d" % bit for bit in range(3)]
    ports += ["post%d" % bit for bit in range(4)] + ["pre_neg", "post_neg"]
    ports += ["dcc%d_%d" % (phase, bit) for phase in range(4) for bit in range(6)]
    ports += ["ds_sel0", "ds_sel1", "ds_chop", "ds_strobe", "ds_out"]
    return ports + ["txp", "txn"]


def instances(netlist, subckt):
    """The instances of a subcircuit in a netlist, as (name, nets, cell) with parameters left out."""
    body = re.search(r"(?ims)^\.subckt %s .*?^\.ends" % re.escape(subckt), netlist)
    if not body:
        raise LaneError("no subcircuit %s in its netlist" % subckt)
    found = []
    for line in re.sub(r"\n\+", " ", body.group(0)).splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 2 and words[0][0] in "Xx":
            found.append((words[0].lower(), words[1:-1], words[-1]))
    return found


def net_level(levels, instance, net):
    if net not in levels:
        raise LaneError("%s is on %s, whose level at time zero is not known" % (instance, net))
    return levels[net]


def stored_nodes(netlist, levels):
    """ser16to4's nodes that the start holds, as {node: level 0 or 1}, from its netlist and the
    levels of its nets at time zero.

    A tspc flop on a high clock leaves its first two stages floating, and on a low clock
    its last. These start discharged. A closed latch holds its loop, which starts at 0.
    An open latch is held at its input too, because near a fifth of the supply its keeper
    still fights the 1-fin pass gate. In source stepping at tt with seed 3 the node of one
    such latch moved by 80 mV within 0.7 mV of supply there, which the stepping could not
    follow. A net without a level in levels raises LaneError.
    """
    floating = {"ser16to4_state": {1: ("xstore.x", "xstore.y"), 0: ("x",)},
                "ser16to4_flop": {1: ("xstore.x", "xstore.y"), 0: ("x",)},
                "ser16to4_retimer": {1: ("x1", "y"), 0: ("x",)}}
    nodes, count = {}, 0
    for name, nets, cell in instances(netlist, "ser16to4"):
        if cell == "ser16to4_latch":
            nodes[name + ".n"] = net_level(levels, name, nets[0]) if net_level(levels, name, nets[1]) else 0
        elif cell in floating:
            nodes.update(("%s.%s" % (name, node), 0) for node in floating[cell][net_level(levels, name, nets[1])])
        else:
            continue
        count += 1
    if not count:
        raise LaneError("ser16to4's netlist has no flop or latch")
    return nodes


def start_conditions(vdd, ser16to4=SER16TO4, tx_lane=TX_LANE):
    """The .ic line that starts the lane's stored nodes at defined levels.

    ser16to4's dynamic nodes start discharged and its closed latches hold a 0, which is
    the state that leakage and the shunts had given them at tt. Each clk_buf's latch starts
    at the level of its phase. Near a sixth of the supply in source stepping at ff_cold with
    seed 6, the latch of the high phase sat at two thirds of that supply, and its four driver
    stages switched within 0.6 mV of supply, which the stepping could not follow. The duty
    sensor's output latch holds either state while the strobe is low, and starts with
    ds_out low.
    """
    try:
        block, lane = Path(ser16to4).read_text(), Path(tx_lane).read_text()
    except OSError as error:
        raise LaneError("no readable netlist: %s" % error) from None
    held, found = {}, set()
    for name, nets, cell in instances(lane, "tx_lane"):
        path = "xlane.%s." % name
        found.add(cell)
        if cell == "ser16to4":
            nodes = stored_nodes(block, dict(PHASES_AT_START, **SER16TO4_NETS_AT_START))
            held.update((path + node, level * vdd) for node, level in nodes.items())
        elif cell == "clk_buf":
            held[path + "latch"] = net_level(PHASES_AT_START, name, nets[0]) * vdd
        elif cell == "duty_sensor":
            held.update(spice.sensor_start("xlane." + name, vdd))
    missing = {"ser16to4", "clk_buf", "duty_sensor"} - found
    if missing:
        raise LaneError("tx_lane has no %s to start" % ", ".join(sorted(missing)))
    return spice.initial_conditions(held)


def prbs31(n, state=PRBS31_STATE):
    """PRBS31 as rtl/prbs.sv sends it with long_pattern set: each step outputs state[30] XOR state[27]
    and shifts it in at bit 0. From the all-ones state the first 28 bits are 0."""
    if isinstance(n, bool) or not isinstance(n, int) or n <= 0:
        raise ValueError("prbs31: bit count must be a positive whole number, got %r" % (n,))
    if isinstance(state, bool) or not isinstance(state, int) or not 0 < state < 1 << 31:
        raise ValueError("prbs31: state must be a nonzero 31-bit value, got %r" % (state,))
    bits = np.empty(n, dtype=int)
    for index in range(n):
        bit = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | bit) & 0x7FFFFFFF
        bits[index] = bit
    return bits


def pattern_bits(pattern, n):
    """The first n bits of the logic's pattern, prbs7 or prbs31, before precoding."""
    if pattern == "prbs7":
        return measure.prbs7(n)
    if pattern == "prbs31":
        return prbs31(n)
    raise ValueError("no pattern %r, only %s" % (pattern, " or ".join(PATTERNS)))


def lane_deck(corner, words, settings, stop, includes=None, pattern="prbs7"):
    vdd = corner.vdd
    deck = ["* pintrel lane, precoded %s through pads and channel\n" % pattern,
            corner.includes() if includes is None else includes,
            ".include %s\n" % (spice.ROOT / "analog" / "tx_lane.sp"),
            ".include %s\n" % (spice.ROOT / "channel" / "backplane.sp"),
            spice.kit_schematics([CLOCK_BUFFER, DATA_BUFFER]),
            "Vdd vdd 0 {vdd}\n",
            "Vbench vddb 0 {vdd}\n",
            "Iref vddb iref %g\n" % IREF,
            clock_sources(vdd),
            spice.pwl("rst_src", "rst_src", 1, [RST_FALL], [0], vdd),
            "Xbuf_rst 0 vddb rst_src rst %s\n" % DATA_BUFFER,
            data_sources(words, vdd),
            static_nodes(settings),
            "Xlane %s tx_lane\n" % " ".join(lane_ports()),
            "* ds_out into the logic's synchroniser\n",
            "Xsync 0 vddb ds_out ds_sync %s\n" % DATA_BUFFER,
            "Xchannel txp txn farp farn backplane\n",
            "* far pad and termination, fixed\n",
            "Cfarp farp 0 150f\nCfarn farn 0 150f\nRterm farp farn 100\n",
            OPTIONS,
            start_conditions(vdd),
            ".tran %.3e %.6e 0 %.3e\n" % (MAX_STEP / 2, stop, MAX_STEP),
            ".save v(farp) v(farn) i(Vdd) v(clk_div)\n",
            ".control\nrun\n",
            "wrdata far.txt v(farp)-v(farn) i(Vdd) v(clk_div)\n",
            ".endc\n.end\n"]
    return "".join(deck)


def run_stop(needed):
    """The transient's stop time, half a step past a whole number of steps beyond needed.

    A stop on a whole number of 2 ps steps left the last step one rounding error long
    at ss_hot, and ngspice aborted it as a time step too small after the whole run.
    """
    return (math.ceil(needed / MAX_STEP - 1e-6) + 0.5) * MAX_STEP


def transistor_lane(corner, folder, codes, precoded, delay, includes=None, pattern="prbs7"):
    """The transistor lane with the given taps, as (time, far-pad volts, supply current, stop, CPU seconds).

    delay runs from the opening of a bit's window at the bench clocks to its first
    cursor at the far pad, and sets how long the run goes on past the last compared bit.
    """
    words = precoded.reshape(-1, 16)
    if len(words) < WORDS:
        raise LaneError("%d words sent, and the compared bits need %d" % (len(words), WORDS))
    stop = run_stop(last_sample(delay))
    deck = lane_deck(corner, words, tap_settings(*codes), stop, includes, pattern)
    before = spice.cpu_seconds()
    spice.run(deck, folder, "lane", timeout=7200)
    cpu = spice.cpu_seconds() - before
    spice.check_operating_point((Path(folder) / "lane.log").read_text())
    time, (far, supply, _clk_div) = spice.read_wrdata(Path(folder) / "far.txt", 3)
    if time[-1] < stop * 0.999:
        raise LaneError("transient ended at %.3g s of %.3g s" % (time[-1], stop))
    return time, far, supply, stop, cpu


def read_reset_taps(path=RESET_TAPS):
    """The taps that the logic holds after reset and restores on tap_fail, from the include of the RTL."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LaneError("no readable reset taps in %s: %s" % (path, error)) from None
    values = {}
    for name in ("pre", "main", "post"):
        found = re.findall(r"(?m)^localparam int RESET_%s = (-?\d+);$" % name.upper(), text)
        if len(found) != 1:
            raise LaneError("%s: RESET_%s is given %d times, not once" % (path, name.upper(), len(found)))
        values[name] = int(found[0])
    try:
        return Taps(**values)
    except ValueError as error:
        raise LaneError("%s: %s" % (path, error)) from None


def read_training(path, reset_taps=RESET_TAPS):
    """The taps that the logic holds after the tap search, from its result file.

    A search that ended in tap_fail must hold the reset taps. Otherwise its taps must
    be a trial of its least count. A file that is not a whole search raises LaneError.
    """
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise LaneError("no readable training result in %s: %s" % (path, error)) from None
    if not isinstance(result, dict):
        raise LaneError("%s holds no training result" % path)

    def integer(record, key, where):
        value = record.get(key) if isinstance(record, dict) else None
        if isinstance(value, bool) or not isinstance(value, int):
            raise LaneError("%s: %s of %s is %r, not an integer" % (path, key, where, value))
        return value

    trials = result.get("trials")
    if not isinstance(trials, list) or not trials:
        raise LaneError("%s lists no trials" % path)
    if not isinstance(result.get("tap_fail"), bool):
        raise LaneError("%s: tap_fail is %r, not true or false" % (path, result.get("tap_fail")))

    tried = []
    for number, trial in enumerate(trials, 1):
        where = "trial %d" % number
        tried.append(tuple(integer(trial, key, where) for key in ("tag", "pre", "main", "post", "count")))
    tags = [trial[0] for trial in tried]
    if any(later <= earlier for earlier, later in zip(tags, tags[1:])):
        raise LaneError("%s: a trial tag repeats or falls" % path)
    least = min(trial[4] for trial in tried)
    if least < 0:
        raise LaneError("%s: a trial has a negative count" % path)

    offset = result.get("fe_offset_mv")
    if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not math.isfinite(offset) or offset < 0:
        raise LaneError("%s: fe_offset_mv is %r" % (path, offset))
    try:
        taps = Taps(*(integer(result, key, "the result") for key in ("pre", "main", "post")))
    except (TypeError, ValueError) as error:
        raise LaneError("%s: %s" % (path, error)) from None
    if taps.main < 1 or taps.units > BUDGET:
        raise LaneError("%s: taps %s are outside the driver's %d units" % (path, taps, BUDGET))

    # a failed search restores the reset taps, and any other keeps a trial of least count
    if result["tap_fail"]:
        reset = read_reset_taps(reset_taps)
        if taps != reset:
            raise LaneError("%s: the search ended in tap_fail with taps %s, not the reset taps %s"
                            % (path, taps, reset))
    elif (taps.pre, taps.main, taps.post) not in [trial[1:4] for trial in tried if trial[4] == least]:
        raise LaneError("%s: taps %s are no trial of the least count, %d" % (path, taps, least))
    return Training(taps=taps, trials=len(tried), fe_offset_mv=float(offset), best_count=least,
                    tap_fail=result["tap_fail"])


def train(pulse_path, folder):
    """The RTL tap search from the reset taps, its far-end counts answered by the model of this unit pulse."""
    folder = Path(folder)
    result = folder / "training.json"
    result.unlink(missing_ok=True)
    command = [sys.executable, "-m", "verif.train", "--pulse", str(pulse_path), "--out", str(result),
               "--work", str(folder / "train")]
    try:
        done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True, timeout=TRAINING_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LaneError("the tap search ran past %d s" % TRAINING_TIMEOUT) from None
    (folder / "training.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        said = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise LaneError("the tap search failed with exit %d: %s" % (done.returncode, said))
    return read_training(result)


def show(name, form, value):
    """Prints one figure and returns its line; a figure that is missing or not a finite number stops the bench."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LaneError("figure %s is missing or not a number: %r" % (name, value))
    line = "%s = %s" % (name, form % value)
    print(line, flush=True)
    return line


def mismatch_seed(text):
    """The --seed option: a whole number from 1 to MISMATCH_SEEDS."""
    try:
        seed = int(text)
    except ValueError:
        seed = None
    if seed is None or not 1 <= seed <= MISMATCH_SEEDS:
        raise argparse.ArgumentTypeError("a mismatch seed is a whole number from 1 to %d, not %r"
                                         % (MISMATCH_SEEDS, text))
    return seed


def gigabits(text):
    """The --rate option: a bit rate in Gb/s."""
    try:
        return unit_pulse.bit_rate(float(text))
    except (ValueError, unit_pulse.PulseError):
        raise argparse.ArgumentTypeError("a bit rate is a positive number of Gb/s, not %r" % text) from None


def main():
    parser = argparse.ArgumentParser(description="bench lane, or bench model with --model, at the corner of signoff")
    parser.add_argument("--model", action="store_true", help="stop after the model, as bench model")
    parser.add_argument("--seed", type=mismatch_seed,
                        help="draw the threshold mismatch of this seed in the transistor lane")
    parser.add_argument("--prbs31", action="store_true",
                        help="send the logic's precoded prbs31 through the transistor lane instead of prbs7")
    parser.add_argument("--rate", type=gigabits, default=unit_pulse.RATE,
                        help="bit rate in Gb/s of the unit pulse and the model, with --model only (default 25)")
    arguments = parser.parse_args()
    rate = arguments.rate
    if rate != unit_pulse.RATE and not arguments.model:
        parser.error("--rate is for the model; the transistor lane runs at 25 Gb/s")
    if arguments.model and arguments.seed is not None:
        parser.error("--seed draws mismatch in the transistor lane, which --model does not run")
    if arguments.model and arguments.prbs31:
        parser.error("--prbs31 sets the pattern of the transistor lane, which --model does not run")
    bench = "model" if arguments.model else "lane"
    prefix = "" if arguments.model else "model_"

    corner = spice.Corner()
    folder = corner.dir
    touchstone = spice.ROOT / "build" / "channel" / "backplane.s4p"
    if not touchstone.is_file():
        raise LaneError("missing %s; run 'make channel'" % touchstone)
    options = " --model" if arguments.model else ""
    if arguments.seed is not None:
        options = " --seed %d" % arguments.seed
        show("mismatch_seed", "%d", arguments.seed)
    sent_pattern = "prbs31" if arguments.prbs31 else "prbs7"
    if arguments.prbs31:
        options += " --prbs31"
    if rate != unit_pulse.RATE:
        options += " --rate %g" % rate.gbps
        show("rate_gbps", "%g", rate.gbps)
    run = "bench %s at %s (python3 -m bench.lane%s)" % (bench, corner.name, options)

    # unit pulse at the lane's operating point
    start = spice.cpu_seconds()
    pulse = unit_pulse.measure(corner, folder / "unit_pulse", rate=rate)
    pulse_path = folder / "unit_pulse.txt"
    write_unit_pulse(pulse_path, pulse, run)
    show("transistor_c_driver_ff", "%.2f", pulse.c_driver * 1e15)
    show("transistor_lane_offset_max_ps", "%.3f", max(abs(offset) for offset in pulse.lane_offsets_ps))
    show("unit_pulse_cpu_s", "%.1f", spice.cpu_seconds() - start)

    # tap search of the rtl on the model
    # after tap_fail the logic holds the reset taps, and the lane is judged at those
    start = spice.cpu_seconds()
    training = train(pulse_path, folder)
    taps = training.taps
    show("tap_fail", "%d", int(training.tap_fail))
    tap_lines = [show("tap_" + name, "%d", getattr(taps, name)) for name in ("pre", "main", "post")]
    show("trials", "%d", training.trials)
    show("best_count", "%d", training.best_count)
    show("fe_offset_mv", "%.2f", training.fe_offset_mv)
    show("training_cpu_s", "%.1f", spice.cpu_seconds() - start)

    # model with the trained taps
    start = spice.cpu_seconds()
    link = Link(pulse, touchstone=touchstone, ui=rate.ui)
    model = link.eye(taps)
    statistical = link.statistical_eye(taps, noise_mv=NOISE_MV, rj_ps=JITTER_PS, ber=BER)
    pattern = link.statistical_eye(taps, noise_mv=NOISE_MV, rj_ps=JITTER_PS, ber=BER, data="pattern")
    bit_run = link.bit_run(taps, bits=MODEL_BITS, seed=MODEL_SEED, noise_mv=NOISE_MV, rj_ps=JITTER_PS)
    write_bathtub(folder / "bathtub.txt", statistical, taps, corner.name, run)
    for name, form, value in (("eye_height_mv", "%.2f", model.height_mv),
                              ("eye_upper_mv", "%.2f", model.upper_mv),
                              ("eye_lower_mv", "%.2f", model.lower_mv),
                              ("eye_width_ui", "%.3f", model.width_ui),
                              ("level_ratio", "%.3f", model.level_ratio),
                              ("margin_mv", "%.2f", statistical.margin_mv),
                              ("margin_pattern_mv", "%.2f", pattern.margin_mv),
                              ("bits", "%d", bit_run.bits),
                              ("errors", "%d", bit_run.errors)):
        show(prefix + name, form, value)
    show("model_cpu_s", "%.1f", spice.cpu_seconds() - start)
    if arguments.model:
        return

    # precoded pattern through the transistor lane, timed by the model's sampling phase
    bits = pattern_bits(sent_pattern, WORDS * 16)
    precoded = measure.precode(bits, 0)
    delay = model.phase

    # a seed draws mismatch in the lane alone, so the unit pulse and the taps are those of the corner
    includes = None
    if arguments.seed is not None:
        includes = mismatch_includes(corner, folder / "mismatch", arguments.seed)
    time, far_v, supply, stop, cpu = transistor_lane(corner, folder, (taps.pre, taps.main, taps.post), precoded,
                                                     delay, includes, sent_pattern)

    # far-pad eye and decode over the compared bits
    sent = measure.levels(precoded[FIRST_COMPARED:FIRST_COMPARED + COMPARED], precoded[FIRST_COMPARED - 1])
    expected = first_frame_time() + FIRST_COMPARED * UI + delay
    t_first = measure.lock(time, far_v, sent, UI, expected - LOCK_REACH, expected + LOCK_REACH)
    eye = measure.measure_eye(time, far_v, sent, t_first, UI)
    errors, compared = measure.compare(eye.decoded, bits[FIRST_COMPARED:FIRST_COMPARED + COMPARED])

    # energy over the same bits as they leave the transmitter
    t_start = first_frame_time() + FIRST_COMPARED * UI
    energy = measure.energy_pj_per_bit(time, -supply, corner.vdd, t_start, t_start + COMPARED * UI)
    agreement = 100 * abs(model.height_mv - eye.height_mv) / abs(eye.height_mv)

    lines = [show(name, form, value) for name, form, value in (
        ("errors", "%d", errors),
        ("bits_compared", "%d", compared),
        ("eye_height_mv", "%.2f", eye.height_mv),
        ("eye_upper_mv", "%.2f", eye.upper_mv),
        ("eye_lower_mv", "%.2f", eye.lower_mv),
        ("eye_width_ui", "%.3f", eye.width_ui),
        ("level_ratio", "%.3f", eye.level_ratio),
        ("energy_pj_per_bit", "%.3f", energy),
        ("agreement_pct", "%.1f", agreement),
        ("simulated_bits", "%d", round(stop / UI)),
        ("cpu_s_per_bit", "%.2f", cpu / (stop / UI)),
        ("transient_cpu_s", "%.1f", cpu))]

    # for the eye plot
    lines += tap_lines + ["t_first = %.6e" % t_first, "eye_phase = %.6e" % eye.phase]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, unit_pulse.PulseError, LaneError, ValueError, OSError) as error:
        print("lane: %s" % error, file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_cpu()
