import math
import sys
from pathlib import Path

import numpy as np

from bench import spice

PHASES = ("ck0", "ck90", "ck180", "ck270")
PERIOD = 160e-12
UI = PERIOD / 4
HIGH = PERIOD / 2
CLOCK_DRIVER = "BUFx4_ASAP7_75t_R"
LOGIC_DRIVER = "BUFx2_ASAP7_75t_R"
SYNCHRONISER = "BUFx2_ASAP7_75t_R"
STEP = 2e-12

# filter run: preset a quarter of the supply away from the mean on each side, then timed over whole periods
TAU_PRESET = 0.25
TAU_FIRST = 3
TAU_PERIODS = 9

# strobe runs: the filter is preset to this duty error and one strobe decides. The bench clocks
# leave the kit buffers with several ps of duty error, which pulls the preset filter by about
# 4 mV a ns at tt, so the strobe comes early and the preset is well above that drift and the ripple.
STROBE_INPUT = 2e-12
STROBE_AT = 3 * PERIOD + 25e-12
STROBE_STOP = STROBE_AT + 300e-12
RIPPLE_FIRST = 1

# a decision must absorb a 4 ps step in the sensed error down to half the smallest duty code step
ERROR_STEP = 4e-12
RESOLUTION = 0.15e-12

# (chop, sign of filter_p - filter_n, latch state before the strobe, ds_out after it)
# every case flips ds_out, and together they take both comparator directions, both chop states
# and both output edges
STROBE_CASES = ((0, 1, 0, 1), (1, -1, 1, 1), (0, -1, 1, 0), (1, 1, 0, 0))


class MeasureError(ValueError):
    pass


def window_mean(time, value, begin, end):
    time, value = spice.check_waveform(time, value)
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError("window %.1f to %.1f ps lies outside the waveform (%.1f to %.1f ps)"
                           % (begin * 1e12, end * 1e12, time[0] * 1e12, time[-1] * 1e12))
    inside = (time > begin) & (time < end)
    times = np.concatenate(([begin], time[inside], [end]))
    values = np.concatenate(([np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.trapezoid(values, times) / (end - begin))


def filter_tau(time, drive, output, begin, end):
    """Time constant of an RC filter from one stretch of its drive and output, in seconds.

    Over whole periods the output moves by (mean drive - mean output) / tau per second,
    so the ripple drops out.
    """
    time, drive = spice.check_waveform(time, drive)
    time, output = spice.check_waveform(time, output)
    moved = np.interp(end, time, output) - np.interp(begin, time, output)
    pull = window_mean(time, drive, begin, end) - window_mean(time, output, begin, end)
    if abs(moved) < 1e-6 or moved * pull <= 0:
        raise MeasureError("filter output moved %.3g V against a pull of %.3g V" % (moved, pull))
    return pull * (end - begin) / moved


def ripple(time, difference, vdd, begin, periods):
    """Half the peak-to-peak ripple of filter_p - filter_n over whole periods, as duty error in seconds.

    The slow drift of the preset filter is taken out period by period. A difference of
    vdd stands for 80 ps of duty error.
    """
    time, difference = spice.check_waveform(time, difference)
    spans = []
    for index in range(periods):
        start = begin + index * PERIOD
        stop = start + PERIOD
        if stop > time[-1]:
            raise MeasureError("ripple window ends at %.1f ps, after the run" % (stop * 1e12))
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 8:
            raise MeasureError("too few samples in the ripple window at %.1f ps" % (start * 1e12))
        times, values = time[inside], difference[inside]
        slope = (values[-1] - values[0]) / (times[-1] - times[0])
        flat = values - slope * (times - times[0])
        spans.append(flat.max() - flat.min())
    return max(spans) / 2 * HIGH / vdd


def strobe_delay(time, strobe, out, vdd, expect):
    """Time from the rising edge of strobe to ds_out settled at `expect` (0 or 1), in seconds.

    ds_out must cross half the supply towards the expected level after the strobe, and
    stay within 10% of that rail from 10 ps after the crossing to the end of the run.
    """
    time, strobe = spice.check_waveform(time, strobe)
    time, out = spice.check_waveform(time, out)
    edges = spice.crossings(time, strobe, vdd / 2, True)
    if len(edges) != 1:
        raise MeasureError("expected one rising strobe edge, found %d" % len(edges))
    edge = edges[0]
    crossings = spice.crossings(time, out, vdd / 2, bool(expect))
    crossings = crossings[crossings > edge]
    if not len(crossings):
        raise MeasureError("ds_out never %s after the strobe" % ("rose" if expect else "fell"))
    settle = crossings[-1]
    rail = vdd if expect else 0.0
    after = time > settle + 10e-12
    if not np.any(after):
        raise MeasureError("the run ends before ds_out settles")
    if np.max(np.abs(out[after] - rail)) > 0.1 * vdd:
        raise MeasureError("ds_out leaves the %s rail after it switched" % ("upper" if expect else "lower"))
    before = (time > edge - PERIOD) & (time < edge)
    if np.any(np.abs(out[before] - (vdd - rail)) > 0.1 * vdd):
        raise MeasureError("ds_out was not at the opposite level before the strobe")
    return settle - edge


def decision_time(tau, strobe):
    """Time for one decision: the filter takes ERROR_STEP down to RESOLUTION, then the strobe resolves."""
    if not tau > 0 or not strobe >= 0:
        raise MeasureError("time constant %r and strobe delay %r must be positive" % (tau, strobe))
    return tau * math.log(ERROR_STEP / RESOLUTION) + strobe


def figures(taus, strobes, ripples, power):
    """Bench figures from the time constants of both filters, every strobe delay and ripple (s) and power (W)."""
    for name, values in (("time constants", taus), ("strobe delays", strobes), ("ripples", ripples)):
        if not len(values):
            raise MeasureError("no %s measured" % name)
    slowest = max(taus)
    return {"filter_tau_ns": slowest * 1e9,
            "filter_tau_min_ns": min(taus) * 1e9,
            "strobe_ps": max(strobes) * 1e12,
            "ripple_ps": max(ripples) * 1e12,
            "decision_ns": decision_time(slowest, max(strobes)) * 1e9,
            "power_uw": power * 1e6}


def deck(corner, title, waves, chop, preset, stop, latch=None, strobe_at=None):
    """One sensor on phase 0 with bench clocks, preset filter and, when strobe_at is given, one strobe."""
    vdd = corner.vdd
    lines = [title, corner.includes(), spice.kit_schematics(sorted({CLOCK_DRIVER, LOGIC_DRIVER, SYNCHRONISER}))]
    lines.append("vbench bench 0 %.6g" % vdd)
    lines.append("vdut dut 0 %.6g" % vdd)
    for index, phase in enumerate(PHASES):
        lines.append(spice.smooth_clock(phase + "_src", phase + "_src", index * UI, PERIOD, vdd).rstrip())
        lines.append("xbuf_%s 0 bench %s_src %s %s" % (phase, phase, phase, CLOCK_DRIVER))

    # controls through kit cells, the logic's own drive
    levels = {"sel0": 0, "sel1": 0, "chop": chop}
    for name, level in levels.items():
        lines.append("v%s_src %s_src 0 %.6g" % (name, name, level * vdd))
        lines.append("xbuf_%s 0 bench %s_src %s %s" % (name, name, name, LOGIC_DRIVER))
    if strobe_at is None:
        lines.append("vstrobe_src strobe_src 0 0")
    else:
        lines.append(spice.pwl("strobe_src", "strobe_src", 0, [strobe_at], [1], vdd).rstrip())
    lines.append("xbuf_strobe 0 bench strobe_src strobe %s" % LOGIC_DRIVER)

    lines.append("xsense ck0 ck90 ck180 ck270 sel0 sel1 chop strobe ds_out dut 0 duty_sensor")
    lines.append("xsync 0 bench ds_out sync %s" % SYNCHRONISER)

    nodes = {"xsense.filter_p": preset[0], "xsense.filter_n": preset[1]}
    if latch is not None:
        nodes.update({"xsense.high": latch * vdd, "xsense.high_b": (1 - latch) * vdd})
    lines.append(spice.initial_conditions(nodes).rstrip())
    lines.append(".tran %.6gp %.6gp 0 %.6gp" % (STEP * 0.5e12, stop * 1e12, STEP * 1e12))
    lines.append(".control\nrun\nwrdata %s v(xsense.drive_p) v(xsense.drive_n) v(xsense.filter_p) "
                 "v(xsense.filter_n) v(strobe) v(ds_out) i(vdut)\n.endc\n.end\n" % waves)
    return "\n".join(lines)


def read(folder, name):
    time, values = spice.read_wrdata(Path(folder) / (name + ".txt"), 7)
    return time, dict(zip(("drive_p", "drive_n", "filter_p", "filter_n", "strobe", "out", "supply"), values))


def main():
    corner = spice.Corner()
    folder = Path(corner.dir)
    vdd = corner.vdd

    # filter time constant from a step, both filters
    stop = (TAU_FIRST + TAU_PERIODS + 1) * PERIOD
    preset = ((0.5 - TAU_PRESET) * vdd, (0.5 + TAU_PRESET) * vdd)
    spice.run(deck(corner, "duty_sensor filter step", "tau.txt", 0, preset, stop), folder, "tau")
    time, waves = read(folder, "tau")
    begin, end = TAU_FIRST * PERIOD, (TAU_FIRST + TAU_PERIODS) * PERIOD
    taus = [filter_tau(time, waves["drive_" + side], waves["filter_" + side], begin, end) for side in "pn"]
    power = spice.mean_power(time, waves["supply"], vdd, begin, end)

    # one strobe for each case, filter preset at STROBE_INPUT of duty error
    offset = vdd * STROBE_INPUT / HIGH / 2
    strobes, ripples = [], []
    for index, (chop, sign, latch, expect) in enumerate(STROBE_CASES):
        name = "strobe%d" % index
        preset = (vdd / 2 + sign * offset, vdd / 2 - sign * offset)
        spice.run(deck(corner, "duty_sensor strobe", name + ".txt", chop, preset, STROBE_STOP, latch, STROBE_AT),
                  folder, name)
        time, waves = read(folder, name)
        strobes.append(strobe_delay(time, waves["strobe"], waves["out"], vdd, expect))
        ripples.append(ripple(time, waves["filter_p"] - waves["filter_n"], vdd, RIPPLE_FIRST * PERIOD,
                              int(STROBE_AT // PERIOD) - RIPPLE_FIRST - 1))

    result = figures(taus, strobes, ripples, power)
    for name in ("filter_tau_ns", "filter_tau_min_ns", "decision_ns", "strobe_ps", "ripple_ps", "power_uw"):
        print("%s = %.4g" % (name, result[name]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError) as error:
        print("duty_sensor: %s" % error, file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_cpu()
