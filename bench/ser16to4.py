"""Testbench of ser16to4 at one corner."""

import math
import sys

import numpy as np

from bench import register_times, spice

UI = 40e-12
FRAME = 4 * UI
WORD = 4 * FRAME
EDGE = 10e-12

# a 2 ps step ceiling moved no figure by more than 0.2 ps from a 1 ps one at tt, ss_hot and
# ff_cold, and took 40 to 50% less CPU time. with the clocks' smooth edges a 3 ps one stops
# the run at ff_cold (timestep too small at ck0)
MAX_STEP = 2e-12

PHASES = ("ck0", "ck90", "ck180", "ck270")
COPIES = ("main", "pre", "post")
RETIMER_CLOCK = ("ck180", "ck270", "ck0", "ck90")
SIZES = {"main": 2, "pre": 1, "post": 1}
IREF = 50e-6

# one buffer a phase drives the block and the three serialisers, as one clk_buf does in the lane
CLOCK_BUFFER = "BUFx24_ASAP7_75t_R"
DATA_BUFFER = "BUFx2_ASAP7_75t_R"
LOGIC_CLOCK_INPUT = "BUFx2_ASAP7_75t_R"

# the kit buffers are their schematic views, about a hundred nodes a cell smaller than the
# extracted ones, and klu solves the matrix. together they cut the run time by a third.
OPTIONS = ".option klu"

# ck0 rises at its source at FIRST_EDGE + n*FRAME, and rst falls with ck0
# half a frame before the edge that starts frame 0. two frames of reset moved no figure from
# three by more than 0.001 ps at tt and ss_hot. with one, clk_div missed its first rise in frame 1
FIRST_EDGE = 60e-12
RESET_FRAMES = 2

# even words are launched at the rising edge of clk_div and odd ones LATE_MARGIN ahead of the
# capture register's setup time before its clock, both at the pins and timed from the register
# deck's estimate of the clock path. the run fails when either lands further than LAUNCH_TOLERANCE
# from its aim
LATE_MARGIN = 40e-12
LAUNCH_TOLERANCE = 10e-12

# clk_div runs from the same tanh phases, so any departure from four ck0 periods beyond the
# solver's step is a divider fault
PERIOD_TOLERANCE = 2e-12

# bit 0 of the first word captured after reset is sent in frame 5
FIRST_FRAME = 5

# every bit of d[15:0] rises and falls, every lane of every copy carries both values and both
# edges on each side of the polarity switch, and the word edges give all four bit pairs, all
# within four checked words and the one launched after them
WORDS = (0xB52A, 0xC8F2, 0x3695, 0x392B, 0xDE18)
CHECKED_WORDS = 4

# pre_neg and post_neg switch once, just ahead of the retiming edges of frame SWITCH_FRAME,
# so that one run carries both polarities on every pre and post lane
POLARITY = ((0, 1), (1, 0))
SWITCH_FRAME = 13
SWITCH_LEAD = 20e-12


class MeasureError(RuntimeError):
    pass


def check_times(name, times):
    """Event times must be finite and strictly increasing, unlike the samples of a waveform."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError("%s: times are not a finite list" % name)
    if np.any(np.diff(times) <= 0):
        raise MeasureError("%s: times do not increase" % name)
    return times


def edge_times(time, value, level):
    """Rising and falling crossings of level, leaving out the first picoseconds of the run.

    A transient that starts from zero (uic) settles the undriven nets in the first
    picosecond, which can cross the level without being an edge.
    """
    rises = spice.crossings(time, value, level, True)
    falls = spice.crossings(time, value, level, False)
    settled = time[0] + EDGE
    return rises[rises > settled], falls[falls > settled]


def register_margins(name, edges, changes, start, stop, skip=None):
    """Worst setup and hold of one register over its clock edges in [start, stop].

    Setup is the edge less the last change of D before it, and hold is the next
    change of D less the edge. An edge with no change on one side of it gives no
    figure for that side, and a register whose D never changes fails. Edges inside
    skip, a (first, last) pair, are left out.
    """
    edges = check_times(name + " clock", edges)
    changes = check_times(name + " D", changes)
    edges = edges[(edges >= start) & (edges <= stop)]
    if skip is not None:
        edges = edges[(edges < skip[0]) | (edges > skip[1])]
    if len(edges) == 0:
        raise MeasureError("%s: no clock edge between %.1f and %.1f ps" % (name, start * 1e12, stop * 1e12))
    if len(changes) == 0:
        raise MeasureError("%s: D never changes" % name)
    after = np.searchsorted(changes, edges, side="right")
    setups = edges[after > 0] - changes[after[after > 0] - 1]
    holds = changes[after[after < len(changes)]] - edges[after < len(changes)]
    if len(setups) == 0 or len(holds) == 0:
        raise MeasureError("%s: D does not change on both sides of the clock edges" % name)
    return setups.min(), holds.min()


def output_delays(name, clock_rises, changes):
    """Delay of every output change from the last rising clock edge before it."""
    clock_rises = check_times(name + " clock", clock_rises)
    changes = check_times(name + " output", changes)
    if len(changes) == 0:
        raise MeasureError("%s: output never changes" % name)
    index = np.searchsorted(clock_rises, changes, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("%s: output changes before the first clock edge" % name)
    return changes - clock_rises[index]


def retimed_outside(clock_rises, changes, skip):
    """Output changes whose retiming edge, the last rising clock edge before each, lies outside
    skip, a (first, last) pair or None. A change ahead of every clock edge is kept."""
    clock_rises = check_times("clock", clock_rises)
    changes = check_times("output", changes)
    if skip is None:
        return changes
    index = np.searchsorted(clock_rises, changes, side="right") - 1
    edges = np.where(index >= 0, clock_rises[np.maximum(index, 0)], -math.inf)
    return changes[(edges < skip[0]) | (edges > skip[1])]


def windows(name, opens, closes):
    """Pairs each window opening with the first closing edge after it."""
    opens = check_times(name + " opening", opens)
    closes = check_times(name + " closing", closes)
    index = np.searchsorted(closes, opens, side="right")
    keep = index < len(closes)
    if not np.any(keep):
        raise MeasureError("%s: no complete window" % name)
    ends = closes[index[keep]]
    width = ends - opens[keep]
    if np.any(width > 2 * UI):
        raise MeasureError("%s: a window lasts %.1f ps" % (name, width.max() * 1e12))
    return np.column_stack((opens[keep], ends))


def window_margin(name, spans, changes):
    """Worst distance of an output change from the nearest window edge, negative inside a window."""
    spans = np.asarray(spans, dtype=float)
    changes = check_times(name + " output", changes)
    if spans.ndim != 2 or spans.shape[1] != 2 or len(spans) == 0:
        raise MeasureError("%s: no windows" % name)
    if len(changes) == 0:
        raise MeasureError("%s: output never changes" % name)
    worst = math.inf
    for change in changes:
        inside = (spans[:, 0] <= change) & (change <= spans[:, 1])
        if np.any(inside):
            span = spans[inside][0]
            distance = -min(change - span[0], span[1] - change)
        else:
            distance = np.min(np.abs(spans - change))
        worst = min(worst, distance)
    return worst


def count_devices(netlist, cell):
    """Transistors of one subcircuit with its instances expanded."""
    cells = {}
    current = None
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif key.startswith(".ends"):
            current = None
        elif current is not None and key[0] in "nmx":
            cells[current].append(words)

    def count(name, depth=0):
        if name not in cells:
            raise MeasureError("subcircuit %s is not in the netlist" % name)
        if depth > 20:
            raise MeasureError("subcircuit %s nests too deep" % name)
        total = 0
        for words in cells[name]:
            if words[0][0].lower() == "x":
                target = [w for w in words[1:] if "=" not in w][-1].lower()
                total += count(target, depth + 1)
            else:
                total += 1
        return total

    return count(cell.lower())


def serial_stream(words):
    return [(word >> bit) & 1 for word in words for bit in range(16)]


def expected(stream, copy, lane, frame, pre_neg, post_neg):
    """Bit that a lane must carry in the window of one frame, or None where the stream has none."""
    index = 4 * (frame - FIRST_FRAME) + lane + {"main": 0, "pre": 1, "post": -1}[copy]
    if index < 0 or index >= len(stream):
        return None
    invert = {"main": 0, "pre": pre_neg, "post": post_neg}[copy]
    return stream[index] ^ invert


def inversion(copy, retime, switch):
    """Inversion of a copy for the bit retimed at `retime` when its polarity input switches at
    `switch`, or None within a frame of the switch, where the bit may take either polarity."""
    if copy == "main":
        return 0
    if retime < switch - FRAME:
        return POLARITY[0][COPIES.index(copy) - 1]
    if retime > switch + FRAME:
        return POLARITY[1][COPIES.index(copy) - 1]
    return None


def coverage(words):
    """Fails unless every lane of every copy carries both values and both edges on each side of
    the polarity switch, every bit of d[15:0] rises and falls, and every word edge pair occurs."""
    if len(words) < CHECKED_WORDS + 1:
        raise MeasureError("%d words for %d checked ones and the next" % (len(words), CHECKED_WORDS))
    stream = serial_stream(words)
    halves = (range(FIRST_FRAME, SWITCH_FRAME - 1), range(SWITCH_FRAME + 1, FIRST_FRAME + 4 * CHECKED_WORDS))
    for frames in halves:
        for copy in COPIES:
            for lane in range(4):
                values = [expected(stream, copy, lane, frame, 0, 0) for frame in frames]
                seen = set(values) - {None}
                if seen != {0, 1}:
                    raise MeasureError("%s%d carries only %s in frames %d to %d"
                                       % (copy, lane, sorted(seen), frames[0], frames[-1]))
                steps = {pair for pair in zip(values, values[1:]) if None not in pair}
                if not {(0, 1), (1, 0)} <= steps:
                    raise MeasureError("%s%d does not both rise and fall in frames %d to %d"
                                       % (copy, lane, frames[0], frames[-1]))
    for bit in range(16):
        levels = [(word >> bit) & 1 for word in words[:CHECKED_WORDS + 1]]
        if not {(0, 1), (1, 0)} <= set(zip(levels, levels[1:])):
            raise MeasureError("d%d does not both rise and fall" % bit)
    pairs = {(stream[16 * n - 1], stream[16 * n]) for n in range(1, CHECKED_WORDS + 1)}
    if len(pairs) != 4:
        raise MeasureError("word edges give only %s" % sorted(pairs))


def frame_zero():
    return FIRST_EDGE + RESET_FRAMES * FRAME


def stop_time():
    return frame_zero() + (FIRST_FRAME + 4 * CHECKED_WORDS) * FRAME + UI


def switch_time():
    """Source time at which pre_neg and post_neg switch."""
    return frame_zero() + SWITCH_FRAME * FRAME - 2 * UI - SWITCH_LEAD


def sources(vdd, launches):
    lines = []

    # quarter-rate phases, without the breakpoints of a PWL source, which cut the time step at every edge
    for index, phase in enumerate(PHASES):
        lines.append(spice.smooth_clock(phase, phase + "_src", FIRST_EDGE + index * UI, FRAME, vdd))

    # reset and polarity
    lines.append(spice.pwl("rst", "rst_src", 1, [frame_zero() - FRAME / 2], [0], vdd))
    for index, name in enumerate(("pre_neg", "post_neg")):
        lines.append(spice.pwl(name, name + "_src", POLARITY[0][index], [switch_time()],
                               [POLARITY[1][index]], vdd))

    # words launched at both ends of the window
    for bit in range(16):
        levels = [(word >> bit) & 1 for word in WORDS]
        lines.append(spice.pwl("d%d" % bit, "d%d_src" % bit, 0, launches, levels, vdd))

    for node in PHASES:
        lines.append("Xbuf_%s 0 vbench %s_src %s %s\n" % (node, node, node, CLOCK_BUFFER))
    for node in ["rst", "pre_neg", "post_neg"] + ["d%d" % bit for bit in range(16)]:
        lines.append("Xbuf_%s 0 vbench %s_src %s %s\n" % (node, node, node, DATA_BUFFER))
    return "".join(lines)


def output_names():
    names = []
    for copy in COPIES:
        for lane in range(4):
            names += ["d%s%d" % (copy, lane), "d%s%d_b" % (copy, lane)]
    return names


def latched(copy, lane, group):
    """Whether a lane reads a group from its own latch rather than from the capture register."""
    if copy == "pre" and lane == 3 and group == 3:
        return False
    return group == 3 or (group == 2 and lane >= 2)


def registers():
    """Clock net, active edge and D nets of every flop and latch in the block."""
    table = {}
    for bit in range(16):
        table["word%d" % bit] = ("xdut.capture_clock", True, ["d%d" % bit])
    for name, clock, data in (("a2", "ck0", "xdut.next_a2_b"), ("b2", "ck0", "xdut.a2_held"),
                              ("a0", "ck180", "xdut.b2_q"), ("b0", "ck180", "xdut.a2_q"),
                              ("a1", "ck270", "xdut.b2_q"), ("b1", "ck270", "xdut.a2_q"),
                              ("a3", "ck90", "xdut.a1_q"), ("b3", "ck90", "xdut.b1_q")):
        table["state_" + name] = (clock, True, [data])
    for copy in COPIES:
        offset = {"main": 0, "pre": 1, "post": -1}[copy]
        for lane in range(4):
            table["retime_%s%d" % (copy, lane)] = (RETIMER_CLOCK[lane], True, ["xdut.lane_%s%d" % (copy, lane)])
            for group in range(4):
                if latched(copy, lane, group):
                    table["held_%s%d_%d" % (copy, lane, group)] = (
                        "xdut.load%d" % lane, False, ["xdut.word%d" % (4 * group + lane + offset)])
    return table


def register_kind(name):
    """The characterised kind of a register of registers()."""
    if name.startswith("word"):
        return "capture"
    if name in ("state_a2", "state_b2"):
        return "counter"
    if name.startswith("state_"):
        return "state"
    if name.startswith("retime_main"):
        return "retimer_main"
    if name.startswith("retime_"):
        return "retimer"
    if name.startswith("held_"):
        return "latch"
    raise MeasureError("register %s has no characterised kind" % name)


def margins_after(raw, own):
    """Setup and hold margins (setup, hold) left after the register's own times."""
    if not all(np.isfinite(value) for value in (*raw, own["setup"], own["hold"])):
        raise MeasureError("margin from a figure that is not finite")
    return raw[0] - own["setup"], raw[1] - own["hold"]


def worst_margins(raw, own):
    """Each register's margins after its own times, and the worst setup and hold over them."""
    if not raw:
        raise MeasureError("no register margins")
    after = {name: margins_after(pair, own[register_kind(name)]) for name, pair in raw.items()}
    return after, min(s for s, _ in after.values()), min(h for _, h in after.values())


def divider_error(ck0_rises, divided_rises, start, stop):
    """Worst departure of a clk_div period from four ck0 periods, signed, over every rising edge
    of clk_div after start. clk_div must keep rising up to a period before stop."""
    ck0 = check_times("ck0", ck0_rises)
    divided = check_times("clk_div", divided_rises)
    ck0 = ck0[(ck0 > start) & (ck0 < stop)]
    divided = divided[(divided > start) & (divided < stop)]
    if len(ck0) < 5:
        raise MeasureError("ck0 rises %d times after start-up" % len(ck0))
    period = 4 * np.mean(np.diff(ck0))
    if len(divided) < 2:
        raise MeasureError("clk_div rises %d times after start-up" % len(divided))
    if stop - divided[-1] > period + PERIOD_TOLERANCE:
        raise MeasureError("clk_div last rises %.1f ps before the end of the run" % (1e12 * (stop - divided[-1])))
    errors = np.diff(divided) - period
    return errors[np.argmax(np.abs(errors))]


def check_divider(error):
    if not abs(error) <= PERIOD_TOLERANCE:
        raise MeasureError("a clk_div period is %.1f ps off four ck0 periods" % (1e12 * error))


def launch_times(estimate):
    """Source times of the words' changes, from the register deck's delays of clk_div and the
    capture clock after a ck0 source edge and of the data buffers."""
    times = []
    for n in range(len(WORDS)):
        edge = frame_zero() + FRAME + n * WORD
        if n % 2 == 0:
            pin = edge + estimate["clk_div_rise"]
        else:
            pin = edge + 2 * FRAME + estimate["capture_rise"] - estimate["capture_setup"] - LATE_MARGIN
        times.append(pin - estimate["data_delay"])
    return times


def launch_lags(divided_rises, launched, capture_rises, own_setup):
    """Lag of each even word's launch from its clk_div rise, and how far each odd word's launch
    lies ahead of the capture register's setup time."""
    divided_rises = check_times("clk_div", divided_rises)
    launched = check_times("d[15:0]", launched)
    capture_rises = check_times("capture clock", capture_rises)
    early, late = [], []
    for n, rise in enumerate(divided_rises[:len(WORDS)]):
        near = launched[(launched > rise - FRAME) & (launched < rise + 3 * FRAME)]
        if len(near) == 0:
            continue
        after = capture_rises[capture_rises > near[0]]
        if len(after) == 0:
            raise MeasureError("no capture edge after the word launched at %.1f ps" % (1e12 * near[0]))
        if n % 2 == 0:
            early.append(near[0] - rise)
        else:
            late.append(after[0] - own_setup - near[-1])
    if not early or not late:
        raise MeasureError("d[15:0] is not launched at both ends of the window")
    return np.array(early), np.array(late)


def probes():
    nets = list(PHASES) + ["rst", "clk_div", "pre_neg", "post_neg"] + output_names()
    for clock, _, data in registers().values():
        for net in [clock] + data:
            if net not in nets:
                nets.append(net)
    return nets


def serialisers():
    lines = []
    for copy in COPIES:
        data = " ".join("d{0}{1} d{0}{1}_b".format(copy, lane) for lane in range(4))
        lines.append("X%s %s %s vbs %sp %sn vdd_serial 0 ser4to1 size=%d\n"
                     % (copy, data, " ".join(PHASES), copy, copy, SIZES[copy]))
    return "".join(lines)


def deck(corner, wave, nets, bias, launches):
    """The transient starts from zero (uic) because the dynamic nodes of the block float while
    the clocks are static, and ngspice does not reliably find an operating point. Reset takes
    hold in the first frames."""
    vectors = " ".join("v(%s)" % net for net in nets)
    return """ser16to4 at %(corner)s, pre_neg and post_neg switched at %(switch).1f ps
%(includes)s%(cells)s
%(options)s
vbench vbench 0 %(vdd)g
vdut vdd_dut 0 %(vdd)g
vserial vdd_serial 0 %(vdd)g

%(stimulus)s
Xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck0 ck90 ck180 ck270 rst pre_neg post_neg clk_div
+ dmain0 dmain0_b dmain1 dmain1_b dmain2 dmain2_b dmain3 dmain3_b
+ dpre0 dpre0_b dpre1 dpre1_b dpre2 dpre2_b dpre3 dpre3_b
+ dpost0 dpost0_b dpost1 dpost1_b dpost2 dpost2_b dpost3 dpost3_b vdd_dut 0 ser16to4

* the logic's clock input, estimated as one kit buffer
Xlogic 0 vbench clk_div logic_clock %(logic)s

* serialisers on the same phases
* their outputs carry only their own wire load, since the driver gates reach the
* data pins only through the switch and steering overlaps
%(serialisers)s
* tails from the bench reference, preset to the bias point
iref vbench iref %(iref)g
Xbias iref vbn vbs vdd_serial 0 bias
%(bias)s
.control
tran 0.5p %(stop)g 0 %(step)g uic
wrdata %(wave)s %(vectors)s i(vdut)
.endc
.end
""" % dict(corner=corner.name, switch=1e12 * switch_time(), includes=corner.includes(),
           cells=spice.kit_schematics(sorted({CLOCK_BUFFER, DATA_BUFFER, LOGIC_CLOCK_INPUT})),
           options=OPTIONS, vdd=corner.vdd, stimulus=sources(corner.vdd, launches),
           logic=LOGIC_CLOCK_INPUT, serialisers=serialisers(), iref=IREF, bias=spice.initial_conditions(bias),
           stop=stop_time(), step=MAX_STEP, wave=wave, vectors=vectors)


def measure(time, waves, vdd, own):
    """Figures and mapping errors of one run. waves maps net names to voltages and 'supply' to the
    current of the block's own source, and own maps each register kind to its own setup and hold
    times."""
    time = check_times("time", time)
    for name, wave in waves.items():
        if len(wave) != len(time) or not np.all(np.isfinite(wave)):
            raise MeasureError("waveform %s is garbled" % name)
    edges = {name: edge_times(time, wave, vdd / 2) for name, wave in waves.items() if name != "supply"}

    def rises(name):
        return edges[name][0]

    def falls(name):
        return edges[name][1]

    def changes(names):
        return np.sort(np.concatenate([np.concatenate(edges[name]) for name in names]))

    # start-up as stated in the subcircuit
    released = falls("rst")
    if len(released) != 1:
        raise MeasureError("rst falls %d times" % len(released))
    ck0 = rises("ck0")
    start = ck0[ck0 > released[0]]
    if len(start) == 0:
        raise MeasureError("ck0 stops before rst falls")
    start = start[0]
    divided = rises("clk_div")
    divided = divided[divided > released[0]]
    if len(divided) == 0 or not start + FRAME < divided[0] < start + 1.5 * FRAME:
        raise MeasureError("clk_div does not first rise at the start of frame 1")
    stop = time[-1] - UI

    # every clk_div period, and its delay from ck0 at the pins
    period_error = divider_error(ck0, divided, start, stop)
    behind = np.searchsorted(ck0, divided, side="right") - 1
    clk_div_delay = np.max(divided - ck0[behind])

    # polarity switch at the block's pins
    switch = {"main": None}
    for copy in ("pre", "post"):
        moves = changes([copy + "_neg"])
        moves = moves[moves > start]
        if len(moves) != 1:
            raise MeasureError("%s_neg changes %d times" % (copy, len(moves)))
        switch[copy] = moves[0]

    # register margins after each register's own times, without the retimings of pre and post
    # next to the switch
    raw = {}
    for name, (clock, rising, data) in registers().items():
        clock_edges = rises(clock) if rising else falls(clock)
        copy = name[len("retime_"):-1] if name.startswith("retime_") else "main"
        skip = None if switch[copy] is None else (switch[copy] - FRAME, switch[copy] + FRAME)
        raw[name] = register_margins(name, clock_edges, changes(data), start, stop, skip)
    worst, setup, hold = worst_margins(raw, own)

    # capture window at the pins against clk_div, which falls one inverter after the capture clock
    capture = rises("xdut.capture_clock")
    capture = capture[(capture > start) & (capture < stop)]
    divided_falls = falls("clk_div")
    index = np.searchsorted(divided_falls, capture)
    if len(capture) == 0 or np.any(index >= len(divided_falls)):
        raise MeasureError("clk_div does not fall after every capture edge")
    skew = divided_falls[index] - capture
    capture_setup = own["capture"]["setup"] + skew.max()
    capture_hold = own["capture"]["hold"] - skew.min()
    # bits that change together can cross at the same instant
    launched = np.unique(changes(["d%d" % bit for bit in range(16)]))
    early, late = launch_lags(divided, launched, capture, own["capture"]["setup"])

    # serialiser windows, opened by ck(k) and closed by ck(k-1)
    spans = []
    for lane in range(4):
        opens = rises(PHASES[lane])
        spans.append(windows("lane %d" % lane, opens[opens > start], falls(PHASES[lane - 1])))

    # retimer delay and window margin, without the retimings of pre and post next to the switch,
    # because a polarity change reaches their D inputs inside the setup time and slows the output
    delays = []
    margin = math.inf
    for copy in COPIES:
        skip = None if switch[copy] is None else (switch[copy] - FRAME, switch[copy] + FRAME)
        for lane in range(4):
            clock = rises(RETIMER_CLOCK[lane])
            for net in ("d%s%d" % (copy, lane), "d%s%d_b" % (copy, lane)):
                later = changes([net])
                later = retimed_outside(clock, later[later > start], skip)
                delays.append(output_delays(net, clock, later))
                margin = min(margin, window_margin(net, spans[lane], later))
    delays = np.concatenate(delays)

    # lane contents at the window centres
    stream = serial_stream(WORDS)
    errors = []
    checked, skipped = 0, 0
    seen = {}
    for copy in COPIES:
        for lane in range(4):
            true = waves["d%s%d" % (copy, lane)]
            complement = waves["d%s%d_b" % (copy, lane)]
            for frame in range(FIRST_FRAME, FIRST_FRAME + 4 * CHECKED_WORDS):
                nominal = start + frame * FRAME + lane * UI
                invert = inversion(copy, nominal - 2 * UI, switch[copy])
                if invert is None:
                    skipped += 1
                    continue
                want = expected(stream, copy, lane, frame, invert, invert)
                if want is None:
                    continue
                span = spans[lane][np.argmin(np.abs(spans[lane][:, 0] - nominal))]
                if abs(span[0] - nominal) > UI / 2:
                    raise MeasureError("no window of lane %d in frame %d" % (lane, frame))
                centre = span.mean()
                got = int(np.interp(centre, time, true) > np.interp(centre, time, complement))
                checked += 1
                seen.setdefault((copy, lane, invert), set()).add(want)
                if got != want:
                    errors.append("%s%d frame %d: expected %d, got %d" % (copy, lane, frame, want, got))
    for copy in COPIES:
        for lane in range(4):
            for invert in ((0,) if copy == "main" else (0, 1)):
                if seen.get((copy, lane, invert)) != {0, 1}:
                    raise MeasureError("%s%d with inversion %d is not checked at both values" % (copy, lane, invert))

    # supply power over whole words
    first = start + FIRST_FRAME * FRAME
    words = int((stop - first) // WORD)
    if words < 1:
        raise MeasureError("run holds no whole word after start-up")
    power = spice.mean_power(time, waves["supply"], vdd, first, first + words * WORD)

    return dict(setup=setup, hold=hold, delay_min=delays.min(), delay_max=delays.max(), window=margin,
                power=power, errors=errors, checked=checked, skipped=skipped, worst=worst,
                period_error=period_error, clk_div_delay=clk_div_delay, capture_setup=capture_setup,
                capture_hold=capture_hold, early=early, late=late)


def simulate(corner, bias, own, launches):
    wave = "ser16to4.txt"
    nets = probes()
    spice.run(deck(corner, wave, nets, bias, launches), corner.dir, "ser16to4")
    time, values = spice.read_wrdata(corner.dir / wave, len(nets) + 1)
    waves = dict(zip(nets, values[:-1]))
    waves["supply"] = values[-1]
    return measure(time, waves, corner.vdd, own)


def check_launches(early, late):
    """Fails unless the early words land at the rising edge of clk_div and the late ones
    LATE_MARGIN ahead of the capture setup time, both within LAUNCH_TOLERANCE."""
    if np.max(np.abs(early)) > LAUNCH_TOLERANCE:
        raise MeasureError("an early word is launched %.1f ps from the rising edge of clk_div"
                           % (1e12 * early[np.argmax(np.abs(early))]))
    if np.max(np.abs(late - LATE_MARGIN)) > LAUNCH_TOLERANCE:
        raise MeasureError("a late word reaches the capture register %.1f ps ahead of its setup time, not %.1f"
                           % (1e12 * late[np.argmax(np.abs(late - LATE_MARGIN))], 1e12 * LATE_MARGIN))


def main():
    corner = spice.Corner()
    coverage(WORDS)
    devices = count_devices(corner.netlist.read_text(), "ser16to4")
    own = {}
    for kind in register_times.KINDS:
        own[kind] = register_times.characterise(corner, kind, corner.dir / "registers")
        print("# own times of the %s: setup %.1f ps, hold %.1f ps"
              % (kind.replace("_", " "), 1e12 * own[kind]["setup"], 1e12 * own[kind]["hold"]))
    estimate = dict(own["capture"]["clock"], capture_setup=own["capture"]["setup"])
    bias = spice.bias_point(corner, corner.dir / "bias", IREF)
    result = simulate(corner, bias, own, launch_times(estimate))

    print("# %d lane windows checked, %d wrong, %d left out next to the polarity switch"
          % (result["checked"], len(result["errors"]), result["skipped"]))
    print("# early words launched %.1f to %.1f ps after clk_div rises, late words %.1f to %.1f ps "
          "ahead of the capture setup time" % (1e12 * result["early"].min(), 1e12 * result["early"].max(),
                                              1e12 * result["late"].min(), 1e12 * result["late"].max()))
    for line in result["errors"]:
        print("# mismatch: %s" % line)
    for name, (s, h) in sorted(result["worst"].items(), key=lambda item: min(item[1]))[:3]:
        print("# tightest %s: setup %.1f ps, hold %.1f ps after its own times" % (name, 1e12 * s, 1e12 * h))

    figures = dict(
        setup_margin_ps=1e12 * result["setup"],
        hold_margin_ps=1e12 * result["hold"],
        retimer_delay_min_ps=1e12 * result["delay_min"],
        retimer_delay_max_ps=1e12 * result["delay_max"],
        window_margin_ps=1e12 * result["window"],
        clk_div_period_error_ps=1e12 * result["period_error"],
        clk_div_delay_ps=1e12 * result["clk_div_delay"],
        capture_setup_ps=1e12 * result["capture_setup"],
        capture_hold_ps=1e12 * result["capture_hold"],
        power_uw=1e6 * result["power"],
        devices=devices)
    for name, value in figures.items():
        print("%s = %.4g" % (name, value))
    check_divider(result["period_error"])
    if result["errors"]:
        raise MeasureError("lane contents differ from the mapping")
    check_launches(result["early"], result["late"])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, register_times.RegisterError) as error:
        print("ser16to4 bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_cpu()
