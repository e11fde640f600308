import sys
from pathlib import Path

import numpy as np

from bench import spice

CODES = (-32, -16, 0, 16, 31)
PERIOD = 160e-12
UI = PERIOD / 4
EDGE = 10e-12
START = 20e-12

# the high time, delay and edges of the second cycle agree with those of the fifth within
# 0.01 ps at tt and ss_hot, so two cycles are measured after one
CYCLES = 3

# the last measured pulse has fallen to 10% 70 ps after the end of its cycle at ss_hot and 26 to
# 61 ps at the other corners, and a run cut short of that fails on the missing crossing
TAIL = 100e-12

# steps of 1 ps here and 2 ps in the clock-pin run moved no row's figure by more than
# 0.1 ps from 0.5 and 1 ps at tt and ss_hot, and cut the CPU time by about a fifth. 1.5 ps here
# moved the edge figure by 0.22 ps at tt
STEP = 1e-12
SETTLED = 0.1e-12
DRIVER = "BUFx4_ASAP7_75t_R"
PHASES = ("ck0", "ck90", "ck180", "ck270")
IREF = 50e-6

# every measured instance drives the ck0 pins of its own main, pre and post serialisers
SERIALISERS = (("main", 2), ("pre", 1), ("post", 1))

# ser16to4 clock-pin run: reset and one turn of the divider. the charge of every pin edge
# repeats from one turn to the next from the fourth period on, at tt and ss_hot
PIN_BUFFER = "BUFx12f_ASAP7_75t_R"
PIN_RESET = 1.5 * PERIOD
PIN_FIRST = 4 * PERIOD
PIN_FRAMES = 4
PIN_STEP = 2e-12
PIN_WORD = 0x9D2B


class MeasureError(ValueError):
    pass


def code_bits(code):
    if not -32 <= code <= 31 or int(code) != code:
        raise MeasureError("duty code %r is outside -32..31" % (code,))
    word = int(code) & 63
    return [(word >> bit) & 1 for bit in range(6)]


def first(times, after, what):
    later = times[times > after]
    if not len(later):
        raise MeasureError("no %s after %.2f ps" % (what, after * 1e12))
    return later[0]


def last(times, before, what):
    earlier = times[times <= before]
    if not len(earlier):
        raise MeasureError("no %s before %.2f ps" % (what, before * 1e12))
    return earlier[-1]


def cycle(time, value, vdd, after):
    """Edges of the first high pulse that starts after `after`, all in seconds."""
    middle = vdd / 2
    rise = first(spice.crossings(time, value, middle, True), after, "rising edge")
    fall = first(spice.crossings(time, value, middle, False), rise, "falling edge")
    rise_10 = last(spice.crossings(time, value, 0.1 * vdd, True), rise, "10% rising crossing")
    rise_90 = first(spice.crossings(time, value, 0.9 * vdd, True), rise, "90% rising crossing")
    fall_90 = last(spice.crossings(time, value, 0.9 * vdd, False), fall, "90% falling crossing")
    fall_10 = first(spice.crossings(time, value, 0.1 * vdd, False), fall, "10% falling crossing")
    return {"rise": rise, "fall": fall, "high": fall - rise,
            "rise_edge": rise_90 - rise_10, "fall_edge": fall_10 - fall_90}


def settled_cycle(time, clock, output, vdd, starts):
    """Output pulse and its delay from the clock in each cycle; the cycles must agree."""
    pulses = []
    for start in starts:
        clock_edge = cycle(time, clock, vdd, start)
        pulse = cycle(time, output, vdd, clock_edge["rise"])
        pulse["delay"] = pulse["rise"] - clock_edge["rise"]
        pulse["input_high"] = clock_edge["high"]
        pulses.append(pulse)
    for key in ("high", "delay"):
        values = [pulse[key] for pulse in pulses]
        if max(values) - min(values) > SETTLED:
            raise MeasureError("%s moves by %.3f ps between cycles" % (key, (max(values) - min(values)) * 1e12))
    return pulses


def figures(high, delay, edges, input_high=None, power=None):
    """Figures in ps and uW from high times and delays per code (s), edges (s) and power (W)."""
    missing = [code for code in CODES if code not in high or code not in delay]
    if missing:
        raise MeasureError("no measurement for codes %s" % missing)
    if not len(edges):
        raise MeasureError("no edges measured")
    steps = [(high[b] - high[a]) / (b - a) for a, b in zip(CODES, CODES[1:])]
    delays = [delay[code] for code in CODES]
    result = {
        "step_ps": (high[31] - high[-32]) / 63,
        "range_ps": min(high[31] - high[0], high[0] - high[-32]),
        "rise_shift_ps": max(delays) - min(delays),
        "edge_ps": max(edges),
        "step_min_ps": min(steps),
        "step_max_ps": max(steps),
    }
    result = {name: value * 1e12 for name, value in result.items()}
    if input_high is not None:
        result["error_at_zero_ps"] = (high[0] - input_high) * 1e12
    if power is not None:
        result["power_uw"] = power * 1e6
    return result


def read_waves(path, columns):
    try:
        time, values = spice.read_wrdata(path, columns)
    except ValueError as error:
        raise MeasureError("%s: %s" % (path, error))
    if not len(time) or not all(np.all(np.isfinite(v)) for v in [time] + values):
        raise MeasureError("%s holds no finite waveform" % path)
    return time, values


def source(vdd, phase=0, name="source"):
    # no PWL breakpoints, each of which cuts the time step at every edge
    return spice.smooth_clock(name, name, START + EDGE / 2 + phase * UI, PERIOD, vdd, EDGE)


def edge_capacitance(time, voltage, current, vdd, start):
    """Largest charge over swing of the edges of one pin after start, in farads.

    Each edge is taken over half a unit interval either side of its mid-level
    crossing, which holds the whole edge and none of the other phases' edges.
    """
    time, voltage = spice.check_waveform(time, voltage)
    time, current = spice.check_waveform(time, current)
    edges = np.sort(np.concatenate([spice.crossings(time, voltage, vdd / 2, rising) for rising in (True, False)]))
    edges = edges[(edges - UI / 2 >= start) & (edges + UI / 2 <= time[-1])]
    if len(edges) < 2:
        raise MeasureError("fewer than two whole edges after %.1f ps" % (start * 1e12))
    values = []
    for edge in edges:
        begin, end = edge - UI / 2, edge + UI / 2
        inside = (time > begin) & (time < end)
        times = np.concatenate(([begin], time[inside], [end]))
        currents = np.concatenate(([np.interp(begin, time, current)], current[inside],
                                   [np.interp(end, time, current)]))
        swing = np.interp(end, time, voltage) - np.interp(begin, time, voltage)
        if abs(swing) < vdd / 2:
            raise MeasureError("edge at %.1f ps swings only %.3f V" % (edge * 1e12, swing))
        values.append(np.trapezoid(currents, times) / swing)
    if min(values) <= 0:
        raise MeasureError("a pin gives back charge on its own edge")
    return max(values)


def pin_deck(corner, waves):
    vdd = corner.vdd
    stop = PIN_FIRST + PIN_FRAMES * PERIOD + UI
    lines = ["ser16to4 clock pins at %s" % corner.name, corner.includes(), spice.kit_schematics([PIN_BUFFER])]
    lines.append("vbench bench 0 %.6g" % vdd)
    lines.append("vdut dut 0 %.6g" % vdd)

    # phases through 0 V sources that read the pin currents
    for index, phase in enumerate(PHASES):
        name = phase + "_src"
        lines.append(spice.smooth_clock(name, name, START + index * UI, PERIOD, vdd).rstrip())
        lines.append("xbuf_%s 0 bench %s %s_buf %s" % (phase, name, phase, PIN_BUFFER))
        lines.append("vsense_%s %s_buf %s 0" % (phase, phase, phase))
    lines.append(spice.pwl("rst_src", "rst_src", 1, [PIN_RESET], [0], vdd).rstrip())
    lines.append("xbuf_rst 0 bench rst_src rst %s" % PIN_BUFFER)

    # a fixed word, so that the retimers of every lane toggle within the turn
    word = " ".join("bench" if (PIN_WORD >> bit) & 1 else "0" for bit in range(16))
    outputs = " ".join("o%d" % index for index in range(24))
    lines.append("xdut %s %s rst 0 0 clk_div %s dut 0 ser16to4" % (word, " ".join(PHASES), outputs))

    lines.append(".tran %.6gp %.6gp 0 %.6gp uic" % (STEP * 1e12, stop * 1e12, PIN_STEP * 1e12))
    vectors = " ".join("v(%s) i(vsense_%s)" % (phase, phase) for phase in PHASES)
    lines.append(".control\nrun\nwrdata %s %s\n.endc\n.end\n" % (waves, vectors))
    return "\n".join(lines)


def pin_load(path, vdd, start=PIN_FIRST):
    """Clock-pin capacitance of ser16to4 per phase, from its edges after start."""
    time, values = read_waves(path, 2 * len(PHASES))
    return {phase: edge_capacitance(time, values[2 * index], values[2 * index + 1], vdd, start)
            for index, phase in enumerate(PHASES)}


def deck(corner, waves, clock_load, bias):
    lines = ["clk_buf duty code sweep", corner.includes(), spice.kit_schematics([DRIVER]), ".option klu"]
    lines.append("vbench bench 0 %.6g" % corner.vdd)
    lines.append("vphases phases 0 %.6g" % corner.vdd)
    lines.append("vserial serial 0 %.6g" % corner.vdd)
    for index, phase in enumerate(PHASES):
        lines.append(source(corner.vdd, index, phase + "_src").rstrip())

    # one bias for every serialiser tail
    lines.append("iref bench iref %.6g" % IREF)
    lines.append("xbias iref vbn vbs serial 0 bias")
    lines.append(spice.initial_conditions(bias).rstrip())

    # each code has its own clock buffer and supply, so no instance loads another
    for index, code in enumerate(CODES):
        pins = " ".join("supply%d" % index if bit else "0" for bit in code_bits(code))
        lines.append("vsupply%d supply%d 0 %.6g" % (index, index, corner.vdd))
        lines.append("xdriver%d 0 bench ck0_src ck%d %s" % (index, index, DRIVER))
        lines.append("xbuf%d ck%d out%d %s supply%d 0 clk_buf" % (index, index, index, pins, index))

        # the other phases of its serialisers come from clk_buf at code 0, so that the pulse gates
        # switch in the order and with the edges of the lane
        clocks = ["out%d" % index]
        for phase in PHASES[1:]:
            node = "%s_%d" % (phase, index)
            lines.append("xdriver_%s 0 bench %s_src %s_in %s" % (node, phase, node, DRIVER))
            lines.append("xbuf_%s %s_in %s 0 0 0 0 0 0 phases 0 clk_buf" % (node, node, node))
            clocks.append(node)
        # the data pins are held, because the pulse gates never see the data
        for copy, size in SERIALISERS:
            data = " ".join("serial 0" if lane % 2 else "0 serial" for lane in range(4))
            lines.append("x%s%d %s %s vbs %sp%d %sn%d serial 0 ser4to1 size=%d"
                         % (copy, index, data, " ".join(clocks), copy, index, copy, index, size))
        # ser16to4 clock pins as the capacitance measured on a real one at this corner
        for node in clocks:
            lines.append("cpins_%s %s 0 %.6g" % (node, node, clock_load))
        # idle duty sensor, phase 0 selected as while data flow, ds_out into a kit cell
        lines.append("xsense%d out%d 0 0 0 0 0 0 0 sense%d serial 0 duty_sensor" % (index, index, index))
        lines.append("xsync%d 0 bench sense%d sync%d %s" % (index, index, index, DRIVER))

    # uic skips the operating point, which these devices reach only through gmin stepping with
    # singular-matrix warnings; the first cycles are left out of every figure
    stop = START + CYCLES * PERIOD + TAIL
    lines.append(".tran %.6gp %.6gp 0 %.6gp uic" % (STEP * 1e12, stop * 1e12, STEP * 1e12))
    vectors = " ".join("v(ck%d) v(out%d)" % (index, index) for index in range(len(CODES)))
    lines.append(".control\nrun\nwrdata %s %s i(vsupply%d)\n.endc\n.end\n" % (waves, vectors, CODES.index(0)))
    return "\n".join(lines)


def measure(path, vdd):
    time, values = read_waves(path, 2 * len(CODES) + 1)
    starts = [START + index * PERIOD - PERIOD / 4 for index in (CYCLES - 2, CYCLES - 1)]
    high, delay, edges, input_high = {}, {}, [], None
    for index, code in enumerate(CODES):
        pulses = settled_cycle(time, values[2 * index], values[2 * index + 1], vdd, starts)
        high[code] = pulses[-1]["high"]
        # taken from the source rather than from ckin, so that the load a code puts on ckin counts too
        delay[code] = pulses[-1]["rise"] - (START + (CYCLES - 1) * PERIOD)
        edges += [pulse[key] for pulse in pulses for key in ("rise_edge", "fall_edge")]
        if code == 0:
            input_high = pulses[-1]["input_high"]
    power = spice.mean_power(time, values[-1], vdd, START + (CYCLES - 2) * PERIOD, START + CYCLES * PERIOD)
    return figures(high, delay, edges, input_high, power)


def main():
    corner = spice.Corner()
    folder = Path(corner.dir)

    # ser16to4 clock pins, as charge over swing of the worst edge of the worst phase.
    # a capacitor stands in for them because five real instances, in a run of eight cycles at
    # tt, took 18 CPU minutes against 6.5 and moved no figure by more than 0.06 ps.
    spice.run(pin_deck(corner, "pins.txt"), folder / "pins", "pins")
    loads = pin_load(folder / "pins" / "pins.txt", corner.vdd)
    print("# ser16to4 clock pins: %s" % ", ".join("%s %.2f fF" % (phase, 1e15 * loads[phase]) for phase in PHASES))
    load = max(loads.values())

    bias = spice.bias_point(corner, folder / "bias", IREF)
    waves = "clk_buf_waves.txt"
    spice.run(deck(corner, waves, load, bias), folder, "clk_buf")
    result = measure(folder / waves, corner.vdd)
    result["clock_load_ff"] = 1e15 * load
    for name in ("step_ps", "range_ps", "rise_shift_ps", "edge_ps", "power_uw", "step_min_ps", "step_max_ps",
                 "error_at_zero_ps", "clock_load_ff"):
        print("%s = %.4g" % (name, result[name]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError) as error:
        print("clk_buf: %s" % error, file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_cpu()
