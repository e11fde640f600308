"""Setup and hold times of ser16to4's registers at one corner, each register kind in short decks of
a few copies with their real loads."""

from dataclasses import dataclass

import numpy as np

from bench import spice

PERIOD = 160e-12
FIRST_RISE = 80e-12
MAX_STEP = 2e-12
SETTLE = 20e-12

CLOCK_BUFFER = "BUFx24_ASAP7_75t_R"
DATA_BUFFER = "BUFx2_ASAP7_75t_R"
LOGIC_CLOCK_INPUT = "BUFx2_ASAP7_75t_R"

# offsets of the D change from the capturing edge at the pins, before it for setup and after it
# for hold. the first round spans them, and each later round splits the interval between the
# last pass and the first failure among the same number of copies
FIRST_OFFSETS = np.linspace(-30e-12, 95e-12, 6)
COPIES = 4
ROUNDS = 3

# where the capturing edge is expected after the source edge in the first round; the offsets
# are measured at the pins in every round, so the guess only places the first span
GUESS = {"phase": 10e-12, "enable": 25e-12, "capture": 60e-12}

# source edge of E1 after FIRST_RISE. the phase and enable kinds take the first clock edge as E1,
# because D holds at 0 from the start and nothing is read before E2. the capture clock first
# rises behind the divider's first toggle, a phase period later
LEAD = {"phase": 0.0, "enable": 0.0, "capture": PERIOD}

# a copy passes a check when its output ends the half period after the edge within 10% of the
# expected rail, crosses the midpoint once, and is at most 10% later than the copy with the
# widest offset
SETTLED = 0.1
PUSH_OUT = 0.1
REOPEN = 8e-12

# checks in the order of the capturing edges E2 to E5: setup of a 1, setup of a 0, hold of a 1,
# hold of a 0
CHECKS = (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0))


class RegisterError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kind:
    """One register as it is instanced: its cell line, the output measured, its clock and the
    gate (fins of pmos and nmos) or pass-device diffusion that loads each of its outputs."""
    line: str
    output: str
    invert: bool
    clock: str
    loads: tuple
    latch: bool = False


# loads of the most heavily loaded instance of each kind
KINDS = {
    "counter": Kind("d{i} ck q{i} qb{i} late{i} vdd 0 ser16to4_state size=2 drive=2", "q", False, "phase",
                    (("q", "gate", "lvt", 8, 8), ("qb", "gate", "lvt", 6, 6), ("late", "gate", "lvt", 9, 9))),
    "state": Kind("d{i} ck q{i} qb{i} late{i} vdd 0 ser16to4_state size=2 drive=2", "q", False, "phase",
                  (("q", "gate", "lvt", 2, 2), ("qb", "gate", "lvt", 7, 7), ("late", "gate", "lvt", 6, 6))),
    "capture": Kind("d{i} capture q{i} qb{i} vdd 0 ser16to4_flop", "q", False, "capture",
                    (("q", "pass", "lvt", 3, 3), ("qb", "pass", "lvt", 3, 3))),
    "latch": Kind("d{i} en enb qb{i} vdd 0 ser16to4_latch", "qb", True, "enable",
                  (("qb", "pass", "lvt", 2, 2),), latch=True),
    "retimer_main": Kind("d{i} ck out{i} outb{i} vdd 0 ser16to4_retimer size=2", "out", True, "phase",
                         (("out", "gate", "slvt", 80, 8), ("outb", "gate", "slvt", 80, 8))),
    "retimer": Kind("d{i} ck out{i} outb{i} vdd 0 ser16to4_retimer size=1", "out", True, "phase",
                    (("out", "gate", "slvt", 40, 4), ("outb", "gate", "slvt", 40, 4))),
}

CLOCK_NET = {"phase": "ck", "capture": "capture", "enable": "en"}

# the capture clock drives sixteen flops and each load enable six latches. the registers beyond
# the copies are stood in for by the gates of their clock pins
CLOCK_LOADS = {
    "capture": (("capture", 16, 2, 5),),
    "enable": (("en", 6, 1, 1), ("enb", 6, 1, 1)),
}

# periods of the capture clock driver's toggling input, more than a round needs
TOGGLES = 16


def crossings(time, wave, vdd, rising):
    """Midpoint crossings after the first SETTLE of the run, in which the undriven nets of a
    transient from zero (uic) settle."""
    found = spice.crossings(time, wave, vdd / 2, rising)
    return found[found > time[0] + SETTLE]


def test_period(kind):
    """Spacing of the capturing edges. The capture clock's driver toggles every phase period."""
    return 2 * PERIOD if kind.clock == "capture" else PERIOD


def device(name, drain, gate, source, bulk, kind, fins):
    return ("N%s %s %s %s %s %s l=21n nfin=%d asej={fin_area(%d)} adej={fin_area(%d)} "
            "psej={fin_perimeter(%d)} pdej={fin_perimeter(%d)}\n"
            % (name, drain, gate, source, bulk, kind, fins, fins, fins, fins, fins))


def gate_load(name, net, flavour, pfins, nfins):
    return (device(name + "_p", "vdd", net, "vdd", "vdd", "pmos_" + flavour, pfins)
            + device(name + "_n", "0", net, "0", "0", "nmos_" + flavour, nfins))


def loads(kind, index):
    """Gate loads sit with drain and source on their own rail, pass loads are off devices whose
    drain is the net."""
    lines = []
    for pin, style, flavour, pfins, nfins in kind.loads:
        net = "%s%d" % (pin, index)
        if style == "gate":
            lines.append(gate_load("load_" + net, net, flavour, pfins, nfins))
        else:
            lines.append(device("load_" + net + "_p", net, "vdd", "vdd", "vdd", "pmos_" + flavour, pfins))
            lines.append(device("load_" + net + "_n", net, "0", "0", "0", "nmos_" + flavour, nfins))
    return "".join(lines)


def clock_nets(kind, vdd, copies):
    """Clock drivers of one kind with the clock pins of the registers that are not copies."""
    lines = [spice.smooth_clock("ck_src", "ck_src", FIRST_RISE, PERIOD, vdd),
             "Xbuf_ck 0 vbench ck_src ck %s\n" % CLOCK_BUFFER]

    # the rest of a phase's load in the block's bench, the pulse gates of the three serialisers
    # and the block's other clock pins on ck0
    lines.append(gate_load("phase_serialisers", "ck", "slvt", 106, 156))
    lines.append(gate_load("phase_flops", "ck", "lvt", 8, 20))
    if kind.clock == "enable":
        lines.append("Xenable ck 0 en enb vdd 0 ser16to4_enable\n")
    elif kind.clock == "capture":
        # a counter flop toggles on every ck edge, so the capture clock runs at half the phase
        # rate with clk_div and the logic's clock input behind it
        toggles = FIRST_RISE + PERIOD / 2 + PERIOD * np.arange(TOGGLES)
        lines.append(spice.pwl("toggle", "toggle_src", 0, toggles, [(n + 1) % 2 for n in range(TOGGLES)], vdd))
        lines.append("Xbuf_toggle 0 vbench toggle_src toggle %s\n" % DATA_BUFFER)
        lines.append("Xdivider toggle ck div_q div div_late vdd 0 ser16to4_state size=2 drive=2\n")
        lines.append(gate_load("div_q_load", "div_q", "lvt", 4, 4))
        lines.append(gate_load("div_load", "div", "lvt", 3, 3))
        lines.append(gate_load("div_late_load", "div_late", "lvt", 6, 6))
        lines.append(device("buffer_p", "buffer", "div_q", "vdd", "vdd", "pmos_lvt", 4))
        lines.append(device("buffer_n", "buffer", "div_q", "0", "0", "nmos_lvt", 4))
        lines.append(device("capture_p", "capture", "buffer", "vdd", "vdd", "pmos_lvt", 12))
        lines.append(device("capture_n", "capture", "buffer", "0", "0", "nmos_lvt", 12))
        lines.append(device("divided_p", "divided", "capture", "vdd", "vdd", "pmos_lvt", 2))
        lines.append(device("divided_n", "divided", "capture", "0", "0", "nmos_lvt", 2))
        lines.append("Cbuffer buffer 0 {cwire}\nCcapture capture 0 {cwire}\nCdivided divided 0 {cwire}\n")
        lines.append("Xlogic 0 vbench divided logic %s\n" % LOGIC_CLOCK_INPUT)
    for net, count, pfins, nfins in CLOCK_LOADS.get(kind.clock, ()):
        others = count - copies
        if others > 0:
            lines.append(gate_load("clock_load_" + net, net, "lvt", others * pfins, others * nfins))
    return "".join(lines)


def capturing_edges(kind, time, wave, vdd):
    """Capturing edges from E1 on: rising, or falling for a load enable."""
    found = crossings(time, wave, vdd, kind.clock != "enable")
    return found[found > FIRST_RISE + LEAD[kind.clock] - PERIOD / 4]


def deck(corner, kind, sources, copies, stop, nets):
    vectors = " ".join("v(%s)" % net for net in nets)
    lines = []
    for index in range(copies):
        lines.append("Xcopy%d %s\n" % (index, kind.line.format(i=index)))
        lines.append(loads(kind, index))
    return """register times at %(corner)s
%(includes)s%(cells)s
.option klu
vbench vbench 0 %(vdd)g
vdd vdd 0 %(vdd)g
%(clocks)s%(sources)s%(copies)s
.control
tran 0.5p %(stop)g 0 %(step)g uic
wrdata times.txt %(vectors)s
.endc
.end
""" % dict(corner=corner.name, includes=corner.includes(),
           cells=spice.kit_schematics(sorted({CLOCK_BUFFER, DATA_BUFFER, LOGIC_CLOCK_INPUT})),
           vdd=corner.vdd, clocks=clock_nets(kind, corner.vdd, copies), sources=sources,
           copies="".join(lines), stop=stop, step=MAX_STEP, vectors=vectors)


def data_sources(times, vdd):
    lines = []
    for index, copy_times in enumerate(times):
        lines.append(spice.pwl("d%d" % index, "d%d_src" % index, 0, copy_times, [1, 0, 1, 0, 1], vdd))
        lines.append("Xbuf_d%d 0 vbench d%d_src d%d %s\n" % (index, index, index, DATA_BUFFER))
    return "".join(lines)


def sweep_times(edges, offsets, period, delay):
    """Source times of one copy's D from the capturing edges E1 to E5, its four offsets (one for
    each check) and the data buffer's delays (rise, fall). The copy sets up a 1 at E2 and a 0 at
    E3, then holds a 1 at E4 and a 0 at E5."""
    rise, fall = delay
    times = [edges[1] - offsets[0] - rise, edges[2] - offsets[1] - fall, edges[3] - period / 2 - rise,
             edges[3] + offsets[2] - fall, edges[4] + offsets[3] - rise]
    if np.any(np.diff(times) <= 0):
        raise RegisterError("offsets %s leave D changes out of order" % np.round(np.array(offsets) * 1e12, 1))
    return times


def judge(time, output, window, want, reference, vdd):
    """Delay of the output's one midpoint crossing in window from reference, or None when the
    output does not settle within SETTLED of the wanted rail or crosses more than once."""
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise RegisterError("no samples between %.1f and %.1f ps" % (window[0] * 1e12, window[1] * 1e12))
    found = np.sort(np.concatenate([spice.crossings(time[inside], output[inside], vdd / 2, rising)
                                    for rising in (True, False)]))
    final = np.interp(window[1], time, output)
    if abs(final - want * vdd) > SETTLED * vdd or len(found) != 1:
        return None
    return found[0] - reference


def bracket(offsets, delays, name, push_out=True):
    """(lowest pass, highest failure below it) of the run of passes down from the widest offset.
    delays holds each copy's delay, None for a copy that failed; the widest copy is the push-out
    reference and must pass. The failure is None when every copy passed."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) != len(delays) or len(offsets) < 2 or not np.all(np.isfinite(offsets)):
        raise RegisterError("%s: offsets and results do not pair up" % name)
    order = np.argsort(offsets)[::-1]
    widest = delays[order[0]]
    if widest is None or not widest > 0:
        raise RegisterError("%s: fails even %.1f ps from the edge" % (name, offsets[order[0]] * 1e12))
    found = offsets[order[0]]
    for index in order[1:]:
        delay = delays[index]
        if delay is None or (push_out and delay > (1 + PUSH_OUT) * widest):
            return found, offsets[index]
        found = offsets[index]
    return found, None


def threshold(offsets, delays, name, push_out=True):
    """Smallest offset from which every wider offset passes."""
    return bracket(offsets, delays, name, push_out)[0]


def pushes_out(kind, side):
    """A latch that holds has taken its value when it opened, which lies at a different distance
    from the D change for every copy, so only its settling counts."""
    return not (kind.latch and side == "hold")


def data_delays(time, waves, switches, vdd):
    """Rise and fall delays of the data buffers, the median over the copies of the delay from a
    source edge to the pin, matched to the nearest source edge."""
    rises, falls = [], []
    for index, times in enumerate(switches):
        times = np.asarray(times)
        for rising, found in ((True, rises), (False, falls)):
            pins = crossings(time, waves["d%d" % index], vdd, rising)
            sources = times[0::2] if rising else times[1::2]
            if len(pins) != len(sources):
                raise RegisterError("d%d switches %d times one way, not %d" % (index, len(pins), len(sources)))
            found.extend(pins - sources)
    return float(np.median(rises)), float(np.median(falls))


def measure_round(kind_name, time, waves, copies, vdd):
    """For each check, the offsets at the pins and the delays (None for a failure) of the copies,
    and the capturing edges."""
    kind = KINDS[kind_name]
    period = test_period(kind)
    edges = capturing_edges(kind, time, waves[CLOCK_NET[kind.clock]], vdd)
    if len(edges) < 5:
        raise RegisterError("%s: %d capturing edges, not 5" % (kind_name, len(edges)))
    # a start-up glitch taken for E1 would move every check to the wrong edge
    if np.any(np.abs(np.diff(edges[:5]) - period) > PERIOD / 8):
        raise RegisterError("%s: capturing edges at %s ps are not a test period apart"
                            % (kind_name, np.round(edges[:5] * 1e12, 1)))
    # a latch reopens half a period after it closes
    span = period / 2 - (REOPEN if kind.latch else 0)
    results = []
    for check, (side, value) in enumerate(CHECKS):
        edge = edges[1 + check]
        offsets, delays = [], []
        for index in range(copies):
            d = waves["d%d" % index]
            changes = np.sort(np.concatenate([crossings(time, d, vdd, rising) for rising in (True, False)]))
            if len(changes) != 5:
                raise RegisterError("%s: d%d changes %d times, not 5" % (kind_name, index, len(changes)))
            # the five changes are in the order that sweep_times gives them
            if side == "setup":
                offsets.append(edge - changes[check])
                reference = changes[check] if kind.latch else edge
            else:
                offsets.append(changes[check + 1] - edge)
                # a latch took the value held half a period ahead
                reference = changes[check] if kind.latch else edge
            delays.append(judge(time, waves["%s%d" % (kind.output, index)], (edge - period / 2, edge + span),
                                value ^ kind.invert, reference, vdd))
        results.append((offsets, delays))
    return results, edges[:5]


def characterise(corner, kind_name, folder):
    """Own setup and hold times of one kind, and for the capture register the delays of its clock
    and of clk_div behind it from the phase source edge, with the data buffers' delay."""
    kind = KINDS[kind_name]
    period = test_period(kind)
    extra = ["divided"] if kind.clock == "capture" else []

    # first round on guessed edges and buffer delays, then on the measured ones
    edges = FIRST_RISE + LEAD[kind.clock] + GUESS[kind.clock] + period * np.arange(5)
    delay = (0.0, 0.0)
    plans = [[offset] * len(CHECKS) for offset in FIRST_OFFSETS]
    gathered = [([], []) for _ in CHECKS]
    for round_index in range(ROUNDS):
        copies = len(plans)
        nets = list(dict.fromkeys(["ck", CLOCK_NET[kind.clock]] + extra + ["d%d" % index for index in range(copies)]
                                  + ["%s%d" % (kind.output, index) for index in range(copies)]))
        times = [sweep_times(edges, plan, period, delay) for plan in plans]
        stop = edges[4] + period / 2 + 50e-12
        run = folder / ("%s_%d" % (kind_name, round_index))
        spice.run(deck(corner, kind, data_sources(times, corner.vdd), copies, stop, nets), run, "round")
        time, values = spice.read_wrdata(run / "times.txt", len(nets))
        waves = dict(zip(nets, values))
        results, edges = measure_round(kind_name, time, waves, copies, corner.vdd)
        delay = data_delays(time, waves, times, corner.vdd)
        for check, (found, delays) in enumerate(results):
            gathered[check][0].extend(found)
            gathered[check][1].extend(delays)

        # next offsets inside each check's bracket; a check that passed down to the first span's
        # end keeps that end as its bound
        offsets = []
        for check, (side, value) in enumerate(CHECKS):
            low, high = bracket(*gathered[check], "%s %s of a %d" % (kind_name, side, value), pushes_out(kind, side))
            offsets.append([low] * COPIES if high is None else list(np.linspace(high, low, COPIES + 2)[1:-1]))
        plans = [[offset[copy] for offset in offsets] for copy in range(COPIES)]
        if kind.clock == "capture" and round_index == 0:
            clock = dict(capture_rise=source_delay(time, waves["capture"], corner.vdd),
                         clk_div_rise=source_delay(time, waves["divided"], corner.vdd),
                         data_delay=float(np.mean(delay)))

    found = {}
    for check, (side, value) in enumerate(CHECKS):
        found[(side, value)] = threshold(*gathered[check], "%s %s of a %d" % (kind_name, side, value),
                                         pushes_out(kind, side))
    result = dict(setup=max(found[("setup", 1)], found[("setup", 0)]),
                  hold=max(found[("hold", 1)], found[("hold", 0)]))
    if kind.clock == "capture":
        result["clock"] = clock
    return result


def source_delay(time, wave, vdd):
    """The longest delay of a net's rising edges from the phase source edge before each."""
    edges = crossings(time, wave, vdd, True)
    edges = edges[edges > FIRST_RISE + PERIOD]
    if len(edges) == 0:
        raise RegisterError("no edge to time against the phase source")
    return float(np.max((edges - FIRST_RISE) % PERIOD))
