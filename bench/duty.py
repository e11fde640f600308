import concurrent.futures
import json
import re
import sys
from pathlib import Path

import numpy as np

from bench import spice
from bench.clk_buf import IREF, SERIALISERS, code_bits, pin_deck, pin_load
from bench.mismatch import mismatch_includes

PHASES = ("ck0", "ck90", "ck180", "ck270")
PERIOD = 160e-12
UI = PERIOD / 4
HIGH = PERIOD / 2
EDGE = 10e-12
# a 2 ps step moved the high times by 0.03 ps against 1 ps at tt and took two thirds of the
# CPU time; 3 ps moved them by up to 0.1 ps from one period to the next
STEP = 2e-12
QUIET_STEP = 2.5e-12
START = 20e-12

# ck0 and ck180 fall late, ck90 and ck270 early
INJECTED = (4e-12, -4e-12, 4e-12, -4e-12)
SEEDS = tuple(range(1, 9))
# seeds run two at a time, one ngspice each, so that the bench's wall time fits the sign-off run
SEED_WORKERS = 2
CLOCK_DRIVER = "BUFx4_ASAP7_75t_R"
LOGIC_DRIVER = "BUFx2_ASAP7_75t_R"

# drive run: ck0 and ck90 sensed in both chop states with every phase at codes near the null of a
# 4 ps error at a 0.45 ps step less 4, then ck180 and ck270 with every phase at those codes plus 4
NULL_CODES = (-9, 9, -9, 9)
CODE_SPREAD = 4
LOW_CODES = tuple(code - CODE_SPREAD for code in NULL_CODES)
HIGH_CODES = tuple(code + CODE_SPREAD for code in NULL_CODES)
# every change flips one control bit, and the codes change only once
STATES = ((0, 0), (0, 1), (1, 1), (1, 0), (3, 0), (3, 1), (2, 1), (2, 0))

# After a change of sel or chop the new selection reaches the sensor 21 (ff_cold) to 41 ps (ss_hot)
# later. Drive edges behind clock edges that come less than 120 ps after that are off by up to 7 ps
# at first and 0.3 ps later on, and the later ones by at most 0.02 ps. The schedule is therefore
# timed against the clock edges at the serialiser inputs, which the clock path puts 100 to 130 ps
# behind the source edges. Each change comes CHANGE_LEAD ahead of such an edge of the new phase,
# and the window opens WINDOW_LEAD ahead of it, after the drive edge behind the clock edge before.
CHANGE_LEAD = 178e-12
WINDOW_LEAD = 25e-12
# A pulse already in clk_buf when the codes change falls up to 7 ps off, and at ss_hot the sensor's
# drive edge behind the next clock edge still moved by 0.21 ps. Pulses that entered 20 ps after the
# new codes fell up to 0.06 ps off the next ones. The clock edge that times the window and the one
# before it therefore come from pulses that enter the clock path this long after the new codes.
CODE_LEAD = 100e-12
# a change reaches the drive no sooner than this
DISTURB = 20e-12
# the first state starts at time zero and senses from the first rising source edge after this,
# which follows a whole pulse of the clock path's own start
FIRST_EDGE = 100e-12
# Over 8 seeds the first drive edge of a window came 47 to 54 ps after it opened at tt, 54 to 63 ps
# at ss_hot and 58 to 68 ps at ss_hot with doubled wire loads. Its copy a period later must pass
# before the next change can reach the drive.
FIRST_DRIVE_EDGE = 85e-12
CHECK_END = FIRST_DRIVE_EDGE + PERIOD
SETTLED_TOLERANCE = 0.05e-12

# clock path run, held in the state that the drive run starts from and read from its second pulses
CLOCK_PATH_STOP = START + 3 * PERIOD
CLOCK_PATH_FROM = START + PERIOD
CLOCK_SPREAD = 1e-12

# Clock edges move by up to 0.1 ps within 110 ps of a change of sel or chop, pulses by up to 0.03 ps
# within 180 ps of a change of code, and the first pulse after power-up by 1 ps. The code steps take
# only pulses that rise after these times and fall before the next change.
CLOCK_SETTLE = 130e-12
CODE_SETTLE = 200e-12
START_SETTLE = 200e-12

# comparator runs with the filter preset and the clocks held; at ss_hot ds_out rises by 215 ps
# even 30 uV above the threshold
STROBE_AT = 80e-12
READ_AT = 280e-12
SPAN = 8e-12
BISECTIONS = 5
# The offsets of 8 seeds at the five corners lay between -16.3 and 11.3 mV, 2.2 ps of sensed error
# or less (sign-off run of 2026-12-21 22:50 UTC). Levels more than 1.2 ps from zero are run only
# where the bracket ends on one, which takes three runs for a threshold within 1.5 ps and four within 2.
NEAR = 1.2e-12

# a comparator run ends once both sides of the strongarm and ds_out sit within this share of a rail
DECIDED = 0.1

# settled codes
SETTLED_PERIODS = 1
MEASURED_PERIODS = 1

VECTORS = ("v(cko0)", "v(cko90)", "v(cko180)", "v(cko270)", "v(xsense.drive_p)", "v(xsense.drive_n)",
           "v(xsense.filter_p)", "v(xsense.filter_n)", "v(strobe)", "v(ds_out)")
DRIVE_P, DRIVE_N, FILTER_P, FILTER_N, STROBE, OUT = range(4, 10)


class MeasureError(ValueError):
    pass


# measurements

def pulses(time, value, vdd, begin, end):
    """(rise, fall) of every whole high pulse at vdd/2 whose rising edge lies in [begin, end)."""
    rises = spice.crossings(time, value, vdd / 2, True)
    falls = spice.crossings(time, value, vdd / 2, False)
    found = []
    for rise in rises[(rises >= begin) & (rises < end)]:
        later = falls[falls > rise]
        if not len(later):
            raise MeasureError("pulse rising at %.2f ps never falls" % (rise * 1e12))
        found.append((rise, later[0]))
    return found


def duty_error(time, value, vdd, begin, end):
    """Mean high time less half a period over the whole pulses rising in [begin, end), in seconds."""
    found = pulses(time, value, vdd, begin, end)
    if not found:
        raise MeasureError("no whole clock pulse rises between %.1f and %.1f ps" % (begin * 1e12, end * 1e12))
    return float(np.mean([fall - rise for rise, fall in found])) - HIGH


def mean_over(time, value, begin, end):
    """Time average of value over [begin, end]."""
    time, value = spice.check_waveform(time, value)
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError("window %.1f to %.1f ps lies outside the waveform" % (begin * 1e12, end * 1e12))
    inside = (time > begin) & (time < end)
    times = np.concatenate(([begin], time[inside], [end]))
    values = np.concatenate(([np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.trapezoid(values, times) / (end - begin))


def sensed_error(mean_v, chop, vdd):
    """Duty error that a mean drive difference stands for, in seconds, from mean = vdd * error / 80 ps."""
    sign = 1 if chop == 0 else -1
    return sign * mean_v * HIGH / vdd


def trip_point(error, mean_v, threshold_v, chop, vdd):
    """Duty error at which ds_out flips, and the selector's own error, both in seconds.

    error is the phase's true duty error and mean_v the mean drive difference seen
    with it. The selector's error is the sensed error less the true one. ds_out
    is 1 while the drive difference is above the comparator's threshold in chop
    low, and below it in chop high, where the output is swapped back.
    """
    selector = sensed_error(mean_v, chop, vdd) - error
    return sensed_error(threshold_v, chop, vdd) - selector, selector


def code_steps(errors):
    """Per phase (step, error at code 0) in seconds from {(code per phase): [error per phase]} at two codes."""
    if len(errors) != 2:
        raise MeasureError("code steps need two sets of codes, got %d" % len(errors))
    (low_codes, low_errors), (high_codes, high_errors) = errors.items()
    result = []
    for phase in range(len(PHASES)):
        span = high_codes[phase] - low_codes[phase]
        if span == 0:
            raise MeasureError("%s: both runs at code %d give no step" % (PHASES[phase], low_codes[phase]))
        step = (high_errors[phase] - low_errors[phase]) / span
        if not step > 0:
            raise MeasureError("%s: the high time falls as the code rises (%.3g ps a step)"
                               % (PHASES[phase], step * 1e12))
        result.append((step, low_errors[phase] - low_codes[phase] * step))
    return result


def rise_skews(phase_pulses):
    """Each rising edge less the last rise of the phase before it, less 40 ps, in seconds."""
    skews = []
    for phase, found in enumerate(phase_pulses):
        before = np.array([rise for rise, _ in phase_pulses[phase - 1]])
        for rise, _ in found:
            earlier = before[(before < rise) & (before > rise - 2 * UI)]
            if len(earlier):
                skews.append(rise - earlier[-1] - UI)
    if not skews:
        raise MeasureError("no adjacent rising edges to compare")
    return skews


def window_errors(phase_pulses):
    """Each serialiser window less 40 ps, in seconds, with its lane.

    Lane k opens on the rising edge of ck(k) and closes on the falling edge of
    ck(k-1), from the ck(k-1) pulse that rose last before it.
    """
    windows = []
    for lane, found in enumerate(phase_pulses):
        for rise, _ in found:
            closing = [fall for other, fall in phase_pulses[lane - 1] if rise - 2 * UI < other < rise]
            if closing:
                windows.append((lane, closing[-1] - rise - UI))
    missing = set(range(len(phase_pulses))) - {lane for lane, _ in windows}
    if missing:
        raise MeasureError("no window of lanes %s" % sorted(missing))
    return windows


def worst(values):
    """(value, key) of the largest magnitude in {key: value}; a missing or non-finite value fails."""
    if not values:
        raise MeasureError("nothing to take the worst of")
    for key, value in values.items():
        if value is None or not np.isfinite(value):
            raise MeasureError("%s has no finite value" % (key,))
    key = max(values, key=lambda item: abs(values[item]))
    return values[key], key


def bisect(decide, low, high, count, near=None):
    """Bracket (a, b) of width (high - low) / 2**count where decide(level) goes from 0 to 1.

    The ends themselves are not run. Both ends of the bracket must have been decided, 0 below
    and 1 above, so a comparator that does not flip, or flips within one bracket of low or
    high, fails.

    With near given, a level further than near from the middle of the range is taken as decided
    toward that middle, 1 above it and 0 below, and is run only when the bracket ends on it. A
    run that disagrees sends the search on from there. For a decision that rises with the level
    this gives the bracket of the plain search, with fewer runs whenever the flip lies near the
    middle.
    """
    centre = (low + high) / 2
    decided = {}
    while True:
        bottom, top, assumed = low, high, set()
        for _ in range(count):
            middle = (bottom + top) / 2
            if middle in decided:
                decision = decided[middle]
            elif near is not None and abs(middle - centre) > near:
                decision = int(middle > centre)
                assumed.add(middle)
            else:
                decision = decided[middle] = decide(middle)
            if decision:
                top = middle
            else:
                bottom = middle
        ends = assumed & {bottom, top}
        if not ends:
            break
        for level in sorted(ends):
            decided[level] = decide(level)
    if bottom == low or top == high:
        raise MeasureError("decision %s at every level from %.4g to %.4g" % (
            int(bottom == low), bottom, top))
    return bottom, top


def logic_level(value, vdd, what):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise MeasureError("%s is undecided at %.3f V" % (what, value))


# decks

def skewed_clock(name, node, first_rise, high, vdd, edge=EDGE):
    """Behavioural clock of one period with rising edges centred on first_rise + n periods and a high time
    of its own, made by moving the threshold on a sine and the sine with it.

    Like spice.smooth_clock it sets no breakpoints, which would cut the time step at every edge.
    The slope at a crossing falls by cos(asin(threshold)), 0.3% for a 4 ps error.
    """
    omega = 2 * np.pi / PERIOD
    threshold = np.sin(omega * (HIGH - high) / 2)
    sharpness = 2 * np.arctanh(0.8) * PERIOD / (2 * np.pi * 0.8 * edge)
    shift = (high - HIGH) / 2
    return "B%s %s 0 V = %.6g*0.5*(1+tanh(%.6g*(sin(%.12g*(time-%.6e))-(%.9g))))\n" % (
        name, node, vdd, sharpness, omega, first_rise + shift, threshold)


class Deck:
    """One deck structure for every run of a seed, so that each run draws the same mismatch."""

    def __init__(self, corner, includes, pins, bias):
        self.corner = corner
        self.includes = includes
        self.pins = pins
        self.bias = bias

    def text(self, title, codes, logic, stop, clocks=True, filters=None, step=STEP, keep_from=0.0, stops=()):
        """codes is [(time, codes of the four phases)], starting at time zero, and stops are ngspice
        stop commands that may end the run ahead of stop."""
        vdd = self.corner.vdd
        lines = [title, self.includes, spice.kit_schematics([CLOCK_DRIVER, LOGIC_DRIVER])]
        lines.append("vbench bench 0 %.6g" % vdd)
        lines.append("vdd vdd 0 %.6g" % vdd)

        # phases with the injected error on their falling edges
        for index, phase in enumerate(PHASES):
            name = phase + "_src"
            if clocks:
                lines.append(skewed_clock(name, name, START + EDGE / 2 + index * UI, HIGH + INJECTED[index],
                                          vdd).rstrip())
            else:
                lines.append("V%s %s 0 0" % (name, name))
            lines.append("xdrive_%s 0 bench %s %s %s" % (phase, name, phase, CLOCK_DRIVER))

        # duty codes, static but for the steps of the schedule
        if codes[0][0] != 0:
            raise MeasureError("the code schedule must start at time zero")
        for index in range(len(PHASES)):
            for bit in range(6):
                levels = [code_bits(phase_codes[index])[bit] for _, phase_codes in codes]
                node = "dcc%d_%d" % (index, bit)
                lines.append(spice.pwl(node, node, levels[0], [time for time, _ in codes[1:]], levels[1:],
                                       vdd).rstrip())

        # sensor controls from the logic
        for node in ("sel0", "sel1", "chop", "strobe"):
            initial, times, levels = logic[node]
            lines.append(spice.pwl(node + "_src", node + "_src", initial, times, levels, vdd).rstrip())
            lines.append("xdrive_%s 0 bench %s_src %s %s" % (node, node, node, LOGIC_DRIVER))

        # bias for the serialiser tails
        lines.append("iref bench iref %.6g" % IREF)
        lines.append("xbias iref vbn vbs vdd 0 bias")

        # the lane's clock path and the sensor on it
        outputs = " ".join("cko" + phase[2:] for phase in PHASES)
        for index, phase in enumerate(PHASES):
            pins = " ".join("dcc%d_%d" % (index, bit) for bit in range(6))
            lines.append("xclock%d %s cko%s %s vdd 0 clk_buf" % (index, phase, phase[2:], pins))
        for copy, size in SERIALISERS:
            data = " ".join("vdd 0" if lane % 2 else "0 vdd" for lane in range(4))
            lines.append("xser_%s %s %s vbs %sp %sn vdd 0 ser4to1 size=%d" % (copy, data, outputs, copy, copy, size))
        # ser16to4 clock pins as the capacitance measured on a real one at this corner
        for phase in PHASES:
            lines.append("cpins_%s cko%s 0 %.6g" % (phase, phase[2:], self.pins[phase]))
        lines.append("xsense %s sel0 sel1 chop strobe ds_out vdd 0 duty_sensor" % outputs)
        # the logic's synchroniser input
        lines.append("xsync 0 bench ds_out sync %s" % LOGIC_DRIVER)

        preset = dict(self.bias)
        if filters is not None:
            preset.update({"xsense.filter_p": filters[0], "xsense.filter_n": filters[1]})
        lines.append(spice.initial_conditions(preset).rstrip())

        # KLU factors these matrices in half the time of the default solver, with the same waveforms within 40 nV
        lines.append(".options klu")
        # uic, as in the clock buffer's bench, because these devices reach an operating point
        # only through gmin stepping; every figure leaves out the first period
        lines.append(".tran %.6gp %.6gp %.6gp %.6gp uic" % (STEP * 1e12, stop * 1e12, keep_from * 1e12, step * 1e12))
        # rusage puts the run's time points and Newton iterations in its log
        lines.append(".control\n%srun\nwrdata %s.txt %s\nrusage all\n.endc\n.end\n" % (
            "".join(command + "\n" for command in stops), title, " ".join(VECTORS)))
        return "\n".join(lines)

    def run(self, folder, name, codes, logic, stop, **options):
        # the start from uic can stop on a too-small time step at one step limit and pass at another,
        # so such a run is made once more with half the limit
        try:
            simulate(self.text(name, codes, logic, stop, **options), folder, name)
        except spice.SimulationError as error:
            log = Path(folder) / (name + ".log")
            if not (log.is_file() and "timestep too small" in log.read_text().lower()):
                raise
            options["step"] = options.get("step", STEP) / 2
            print("# %s: %s, run again with a %.3g ps step limit" % (name, error, options["step"] * 1e12), flush=True)
            simulate(self.text(name, codes, logic, stop, **options), folder, name)
        try:
            return spice.read_wrdata(Path(folder) / (name + ".txt"), len(VECTORS))
        except ValueError as error:
            raise MeasureError("%s: %s" % (name, error))


PAUSED = "ngspice: doAnalyses: pause requested"


def simulate(text, folder, name):
    """spice.run, which also takes a run that one of the deck's own stop commands ended.

    ngspice logs such a stop as a paused analysis, which spice.run refuses. The run is taken
    only if its log names the stop condition and holds no other failure.
    """
    try:
        spice.run(text, folder, name)
    except spice.SimulationError as error:
        log = Path(folder) / (name + ".log")
        if str(error) != PAUSED or not log.is_file():
            raise
        written = log.read_text()
        if "condition met: stop" not in written:
            raise
        spice.check_log(re.sub(r"(?im)^doanalyses: pause requested\s*$", "", written))


def held(sel=0, chop=0, strobe=0):
    return {"sel0": (sel & 1, [], []), "sel1": (sel >> 1, [], []), "chop": (chop, [], []),
            "strobe": (strobe, [], [])}


def source_edges(phase, stop):
    """Centres of the rising and of the falling edges of a phase's source clock from time zero to stop."""
    rises = START + EDGE / 2 + phase * UI + PERIOD * np.arange(-1, int(stop / PERIOD) + 1)
    falls = rises + HIGH + INJECTED[phase]
    return [edges[(edges >= 0) & (edges < stop)] for edges in (rises, falls)]


def clock_delays(time, values, vdd, begin):
    """Per phase (rising, falling) delay from the centres of the source edges to the crossings at
    the serialiser clock inputs, in seconds.

    Every source edge from begin that leaves a period of the run behind it counts, and each must
    find its crossing within that period. Their delays must agree within CLOCK_SPREAD, because the
    run holds the codes and the sensor, and the mean is returned.
    """
    delays = []
    for phase in range(len(PHASES)):
        pair = []
        for direction, edges in zip((True, False), source_edges(phase, time[-1] - PERIOD)):
            edges = edges[edges >= begin]
            crossings = spice.crossings(time, values[phase], vdd / 2, direction)
            found = []
            for edge in edges:
                later = crossings[(crossings > edge) & (crossings < edge + PERIOD)]
                if not len(later):
                    raise MeasureError("%s: no %s edge at the serialiser inputs within a period of the source "
                                       "edge at %.1f ps" % (PHASES[phase], "rising" if direction else "falling",
                                                            edge * 1e12))
                found.append(later[0] - edge)
            if not found:
                raise MeasureError("%s: no %s source edge between %.1f and %.1f ps" % (
                    PHASES[phase], "rising" if direction else "falling", begin * 1e12, (time[-1] - PERIOD) * 1e12))
            if max(found) - min(found) > CLOCK_SPREAD:
                raise MeasureError("%s: %s clock path delays %.2f to %.2f ps" % (
                    PHASES[phase], "rising" if direction else "falling", min(found) * 1e12, max(found) * 1e12))
            pair.append(float(np.mean(found)))
        delays.append(tuple(pair))
    return delays


def measure_clock_path(deck, folder, vdd):
    """Clock path delays of each phase with the codes and sensor state that the drive run starts from."""
    phase, chop = STATES[0]
    time, values = deck.run(folder, "clock_path", [(0, state_codes(0))], held(phase, chop), CLOCK_PATH_STOP,
                            filters=(vdd / 2, vdd / 2))
    return clock_delays(time, values, vdd, CLOCK_PATH_FROM)


def drive_schedule(delays):
    """Change time and window opening of each state, the code schedule and the stop time of the drive run.

    delays holds the (rising, falling) clock path delay of each phase. The first state needs no
    change and starts at time zero. Each later change comes CHANGE_LEAD ahead of an edge of the new
    phase at the serialiser inputs, the first edge that lets the window before it and the copy of
    its first drive edge pass before the change can reach the drive. Where the codes change, that
    edge and the one before it must come from pulses that enter the clock path CODE_LEAD after the
    new codes, which then come ahead of the change where the clock path is long enough.
    """
    if len(delays) != len(PHASES) or not all(0 < delay < PERIOD for pair in delays for delay in pair):
        raise MeasureError("clock path delays %s do not time four phases" % (delays,))
    changes, opens, codes = [], [], [(0.0, state_codes(0))]
    for index, (phase, _) in enumerate(STATES):
        horizon = (opens[-1] if opens else FIRST_EDGE) + 4 * PERIOD + CHANGE_LEAD
        rises, falls = source_edges(phase, horizon)
        if index == 0:
            candidates = [(rise + delays[phase][0], rise) for rise in rises if rise >= FIRST_EDGE]
            earliest = -np.inf
        else:
            candidates = sorted([(rise + delays[phase][0], rise - PERIOD) for rise in rises]
                                + [(fall + delays[phase][1], fall - HIGH - INJECTED[phase]) for fall in falls])
            earliest = opens[-1] + CHECK_END - DISTURB
        new_codes = index > 0 and state_codes(index) != state_codes(index - 1)
        for edge, pulse_start in candidates:
            change = edge - CHANGE_LEAD
            code_change = min(change, pulse_start - CODE_LEAD) if new_codes else change
            if min(change, code_change) >= earliest:
                break
        else:
            raise MeasureError("state %d: no clock edge of %s fits the schedule" % (index, PHASES[phase]))
        changes.append(0.0 if index == 0 else float(change))
        opens.append(float(edge - WINDOW_LEAD))
        if new_codes:
            codes.append((float(code_change), state_codes(index)))
    return changes, opens, codes, opens[-1] + CHECK_END


def next_changes(changes, codes, stop):
    """Time of the next change of the controls or of the codes after each state's own change, or stop."""
    boundaries = sorted(set(changes[1:]) | {time for time, _ in codes[1:]})
    found = []
    for change in changes:
        later = [boundary for boundary in boundaries if boundary > change]
        found.append(later[0] if later else stop)
    return found


def state_ends(changes, codes, stop):
    """Time of each state up to which its drive is its own, before the next change can reach it."""
    return [end if end == stop else end + DISTURB for end in next_changes(changes, codes, stop)]


def state_codes(index):
    return LOW_CODES if STATES[index][0] < 2 else HIGH_CODES


def drive_logic(changes):
    logic = {}
    for node, pick in (("sel0", lambda state: state[0] & 1), ("sel1", lambda state: state[0] >> 1),
                       ("chop", lambda state: state[1])):
        logic[node] = (pick(STATES[0]), changes[1:], [pick(state) for state in STATES[1:]])
    logic["strobe"] = (0, [], [])
    return logic


def window_error(time, clock, drive, vdd, chop, begin, end):
    """High time less half a period of the two clock edges behind drive_p's edges in [begin, end), in seconds.

    drive_p follows the clock in chop low and its complement in chop high, each of its edges less
    than half a period after the clock edge that causes it. When the window holds a falling clock edge
    ahead of a rising one, they belong to two pulses and the high time is taken across the period,
    which is what the window's mean sees.
    """
    edges = {}
    for rising in (True, False):
        found = spice.crossings(time, drive, vdd / 2, rising)
        found = found[(found >= begin) & (found < end)]
        if len(found) != 1:
            raise MeasureError("%d %s drive edges between %.1f and %.1f ps" % (
                len(found), "rising" if rising else "falling", begin * 1e12, end * 1e12))
        clock_rising = rising == (chop == 0)
        causes = spice.crossings(time, clock, vdd / 2, clock_rising)
        causes = causes[(causes < found[0]) & (causes > found[0] - HIGH)]
        if not len(causes):
            raise MeasureError("no clock edge within %.0f ps ahead of the drive edge at %.1f ps"
                               % (HIGH * 1e12, found[0] * 1e12))
        edges[clock_rising] = causes[-1]
    return (edges[False] - edges[True]) % PERIOD - HIGH


def edge_shift(time, drive, begin, end):
    """Time from the first edge of the drive difference in [begin, begin + PERIOD) to the next edge
    of the same direction, less a period, in seconds. That next edge must come before end.

    One edge moved by some time moves the window's sensed error by as much, so the result
    compares directly with SETTLED_TOLERANCE.
    """
    edges = {rising: spice.crossings(time, drive, 0.0, rising) for rising in (True, False)}
    first, rising = None, None
    for direction, found in edges.items():
        found = found[(found >= begin) & (found < begin + PERIOD)]
        if len(found) and (first is None or found[0] < first):
            first, rising = found[0], direction
    if first is None:
        raise MeasureError("no drive edge between %.1f and %.1f ps" % (begin * 1e12, (begin + PERIOD) * 1e12))
    later = edges[rising][edges[rising] > first + PERIOD / 2]
    if not len(later) or later[0] >= end:
        raise MeasureError("the %s drive edge at %.1f ps has no copy a period later before %.1f ps" % (
            "rising" if rising else "falling", first * 1e12, end * 1e12))
    return float(later[0] - first) - PERIOD


def measure_drive(time, values, vdd, opens, ends):
    """[(true error of the sensed phase, mean drive difference, edge shift)] for each state, in seconds
    and volts.

    The true error comes from the clock edges behind the window's own drive edges, so that a clock
    edge still moving after a change of code is seen alike by both.
    """
    drive = values[DRIVE_P] - values[DRIVE_N]
    sensed = []
    for (phase, chop), start, end in zip(STATES, opens, ends):
        # The first drive edge of the window is the one nearest the change, and the schedule keeps
        # its copy a period later inside the state, so the check always has an edge to compare. The
        # second edge is not compared, because its copy would take about 80 ps more a state.
        shift = edge_shift(time, drive, start, end)
        if abs(shift) > SETTLED_TOLERANCE:
            raise MeasureError("sensed %s chop %d: the first drive edge of the window is %.3f ps off its copy "
                               "a period later" % (PHASES[phase], chop, shift * 1e12))
        mean = mean_over(time, drive, start, start + PERIOD)
        error = window_error(time, values[phase], values[DRIVE_P], vdd, chop, start, start + PERIOD)
        sensed.append((error, mean, shift))
    return sensed


def settled_from(changes, codes):
    """Time of each state from which clock pulses rise settled."""
    settled = [START_SETTLE]
    for before, change in zip(changes, changes[1:]):
        begin = change + CLOCK_SETTLE
        for time, _ in codes[1:]:
            if before < time <= change:
                begin = max(begin, time + CODE_SETTLE)
        settled.append(begin)
    return settled


def code_errors(time, values, vdd, changes, codes, stop):
    """{codes: mean high time less half a period of each phase} over the whole pulses that rise settled
    and fall before the next change, in seconds. A phase without such a pulse at some codes fails."""
    ends = next_changes(changes, codes, stop)
    edges = [(spice.crossings(time, value, vdd / 2, True), spice.crossings(time, value, vdd / 2, False))
             for value in values[:len(PHASES)]]
    found = {}
    for index, (begin, end) in enumerate(zip(settled_from(changes, codes), ends)):
        lists = found.setdefault(state_codes(index), [[] for _ in PHASES])
        for phase, (rises, falls) in enumerate(edges):
            for rise in rises[(rises >= begin) & (rises < end)]:
                later = falls[falls > rise]
                if len(later) and later[0] < end:
                    lists[phase].append(later[0] - rise - HIGH)
    for key, lists in found.items():
        for phase, errors in enumerate(lists):
            if not errors:
                raise MeasureError("%s: no settled pulse at code %d" % (PHASES[phase], key[phase]))
    return {key: [float(np.mean(errors)) for errors in lists] for key, lists in found.items()}


def measure_settled(time, values, vdd):
    begin = START + SETTLED_PERIODS * PERIOD
    end = begin + MEASURED_PERIODS * PERIOD
    errors = [duty_error(time, values[index], vdd, begin, end) for index in range(len(PHASES))]
    found = [pulses(time, values[index], vdd, begin - PERIOD / 2, end) for index in range(len(PHASES))]
    return errors, rise_skews(found), window_errors(found)


def decided_stops(vdd):
    """Stop commands that end a comparator run once its decision can no longer change.

    The strobe stays high to the end of the run, so a strongarm whose two sides have reached
    opposite rails holds its decision, and ds_out must already show it. A run that meets
    neither condition goes on to READ_AT and is read there.
    """
    low, high = DECIDED * vdd, (1 - DECIDED) * vdd
    return ["stop when time > %.6gp when v(xsense.low_p) < %.6g when v(xsense.low_n) > %.6g when v(ds_out) > %.6g"
            % (STROBE_AT * 1e12, low, high, high),
            "stop when time > %.6gp when v(xsense.low_n) < %.6g when v(xsense.low_p) > %.6g when v(ds_out) < %.6g"
            % (STROBE_AT * 1e12, low, high, low)]


def comparator_threshold(deck, folder, common, vdd):
    """Filter difference at the strobe at which ds_out rises in chop low, in volts.

    The clocks are held, so the filter drifts by about 35 mV/ns toward the held drive;
    the bracket is taken from the differences seen at the strobe.
    """
    span = vdd * SPAN / HIGH
    logic = held()
    logic["strobe"] = (0, [STROBE_AT], [1])
    runs = []

    def decide(difference):
        name = "comparator_%02d" % len(runs)
        time, values = deck.run(folder, name, [(0, (0,) * len(PHASES))], logic, READ_AT, clocks=False,
                                filters=(common + difference / 2, common - difference / 2), step=QUIET_STEP,
                                stops=decided_stops(vdd))
        strobe = spice.crossings(time, values[STROBE], vdd / 2, True)
        strobe = strobe[strobe > STROBE_AT / 2]
        if len(strobe) != 1:
            raise MeasureError("%s: %d strobe edges" % (name, len(strobe)))
        seen = float(np.interp(strobe[0], time, values[FILTER_P] - values[FILTER_N]))
        decision = logic_level(values[OUT][-1], vdd, "%s ds_out" % name)
        runs.append((seen, decision))
        return decision

    bisect(decide, -span, span, BISECTIONS, near=vdd * NEAR / HIGH)
    ones = [seen for seen, decision in runs if decision]
    zeros = [seen for seen, decision in runs if not decision]
    return (min(ones) + max(zeros)) / 2


def seed_parameters(deck, folder, vdd, delays=None):
    """Code steps, trip points and sensor errors of one seed, in seconds.

    delays are the clock path delays that time the drive run, measured on this deck when not given.
    """
    if delays is None:
        delays = measure_clock_path(deck, folder, vdd)
    changes, opens, codes, stop = drive_schedule(delays)
    # The filter starts where it sits in the loop. From 0 V it charges all through the run, and its
    # load on the two drive inverters moved each sensed mean by up to 0.08 ps at tt and 0.14 ps at
    # ss_hot, with opposite signs in the two chop states.
    time, values = deck.run(folder, "drive", codes, drive_logic(changes), stop, filters=(vdd / 2, vdd / 2))
    sensed = measure_drive(time, values, vdd, opens, state_ends(changes, codes, stop))
    steps = code_steps(code_errors(time, values, vdd, changes, codes, stop))
    common = mean_over(time, (values[DRIVE_P] + values[DRIVE_N]) / 2, opens[0], opens[-1] + PERIOD)
    threshold = comparator_threshold(deck, folder, common, vdd)

    trips, selector = [[None, None] for _ in PHASES], [[None, None] for _ in PHASES]
    for (phase, chop), (error, mean, _) in zip(STATES, sensed):
        trips[phase][chop], selector[phase][chop] = trip_point(error, mean, threshold, chop, vdd)
    return {"steps": [step for step, _ in steps], "zero_code": [zero for _, zero in steps], "trips": trips,
            "selector": selector, "threshold": threshold, "common": common,
            "edge_shifts": [shift for _, _, shift in sensed]}


def seed_decks(corner, folder, seeds):
    """A Deck for each mismatch seed, with the ser16to4 clock pin load and the bias point of this corner."""
    spice.run(pin_deck(corner, "pins.txt"), folder / "pins", "pins")
    pins = pin_load(folder / "pins" / "pins.txt", corner.vdd)
    bias = spice.bias_point(corner, folder / "bias", IREF)
    return {seed: Deck(corner, mismatch_includes(corner, folder / ("seed%d" % seed), seed).rstrip(), pins, bias)
            for seed in seeds}


def in_parallel(jobs, workers=SEED_WORKERS):
    """Results of the jobs in their order, run side by side; the first failure, in job order, is raised."""
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def main():
    corner = spice.Corner()
    folder = Path(corner.dir)
    vdd = corner.vdd

    decks = seed_decks(corner, folder, SEEDS)
    # One clock path run times the drive runs of every seed. Mismatch moved the falling delays by up
    # to 5 ps over seeds 1 to 4 at ss_hot, and the windows leave at least 12 ps on either side.
    delays = measure_clock_path(decks[SEEDS[0]], folder / "clock_path", vdd)
    print("# clock path %s ps" % " ".join("%s %.2f/%.2f" % (phase, 1e12 * rising, 1e12 * falling)
                                          for phase, (rising, falling) in zip(PHASES, delays)), flush=True)
    parameters = dict(zip(SEEDS, in_parallel(
        [lambda seed=seed: seed_parameters(decks[seed], folder / ("seed%d" % seed), vdd, delays)
         for seed in SEEDS])))
    for seed in SEEDS:
        print("# seed %d: steps %s ps, trips %s ps, comparator %.2f mV, largest edge shift %.3f ps" % (
            seed, " ".join("%.3f" % (1e12 * step) for step in parameters[seed]["steps"]),
            " ".join("%.2f/%.2f" % (1e12 * low, 1e12 * high) for low, high in parameters[seed]["trips"]),
            1e3 * parameters[seed]["threshold"],
            1e12 * max(abs(shift) for shift in parameters[seed]["edge_shifts"])), flush=True)

    # the RTL loop on the model of each seed
    from verif import build
    from verif.duty_settle import settle
    cases = [{"steps_ps": [1e12 * step for step in parameters[seed]["steps"]],
              "injected_ps": [1e12 * error for error in parameters[seed]["zero_code"]],
              "trip_ps": [[1e12 * trip for trip in pair] for pair in parameters[seed]["trips"]]}
             for seed in SEEDS]
    try:
        settled = settle(cases, folder / "logic")
    except build.BenchError as error:
        raise MeasureError("duty loop on the model: %s" % error)

    residual, chopped, skew, window = {}, {}, {}, {}
    failed = 0
    records = []
    stop = START + (SETTLED_PERIODS + MEASURED_PERIODS) * PERIOD + HIGH + UI
    runs = in_parallel([lambda seed=seed, result=result: decks[seed].run(
        folder / ("seed%d" % seed), "settled", [(0, tuple(result["codes"]))], held(), stop)
        for seed, result in zip(SEEDS, settled)])
    for seed, case, result, (time, values) in zip(SEEDS, cases, settled, runs):
        failed += bin(result["fail"]).count("1")
        codes = tuple(result["codes"])
        errors, skews, windows = measure_settled(time, values, vdd)
        for phase in range(len(PHASES)):
            residual[(seed, PHASES[phase])] = errors[phase]
            chopped[(seed, PHASES[phase])] = -sum(parameters[seed]["trips"][phase]) / 2
        for index, value in enumerate(skews):
            skew[(seed, index)] = value
        for index, (lane, value) in enumerate(windows):
            window[(seed, lane, index)] = value
        records.append({"seed": seed, "codes": codes, "fail": result["fail"], "decisions": result["decisions"],
                        "model_error_ps": result["model_error_ps"], "error_ps": [1e12 * value for value in errors],
                        "steps_ps": case["steps_ps"], "zero_code_ps": case["injected_ps"], "trip_ps": case["trip_ps"],
                        "selector_ps": [[1e12 * value for value in pair] for pair in parameters[seed]["selector"]],
                        "comparator_mv": 1e3 * parameters[seed]["threshold"],
                        "edge_shift_ps": [1e12 * shift for shift in parameters[seed]["edge_shifts"]],
                        "rise_skew_ps": [1e12 * value for value in skews],
                        "window_error_ps": [[lane, 1e12 * value] for lane, value in windows]})
        print("# seed %d: codes %s, fail %#x, residual %s ps" % (
            seed, " ".join("%d" % code for code in codes), result["fail"],
            " ".join("%.2f" % (1e12 * value) for value in errors)))
    (folder / "duty.json").write_text(json.dumps(records, indent=1))

    worst_residual, where = worst(residual)
    worst_chopped, chopped_where = worst(chopped)
    print("# worst residual at seed %d %s, worst chop residual at seed %d %s" % (where + chopped_where))
    print("residual_ps = %.4g" % abs(1e12 * worst_residual))
    print("chop_residual_ps = %.4g" % abs(1e12 * worst_chopped))
    print("rise_skew_ps = %.4g" % abs(1e12 * worst(skew)[0]))
    print("window_error_ps = %.4g" % abs(1e12 * worst(window)[0]))
    print("dcc_fail = %d" % failed)
    print("pin_load_ff = %.4g" % (1e15 * max(decks[SEEDS[0]].pins.values())))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError) as error:
        print("duty: %s" % error, file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_cpu()
