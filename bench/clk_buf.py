import sys
from pathlib import Path

import numpy as np

from bench import spice

CODES = (-32, -16, 0, 16, 31)
PERIOD = 160e-12
EDGE = 10e-12
START = 20e-12
CYCLES = 5
STEP = 0.5e-12
SETTLED = 0.1e-12

# stands in for the serialiser pulse gates and the ser16to4 clock pins until they exist
LOAD = 25e-15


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
        result["zero_error_ps"] = (high[0] - input_high) * 1e12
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


def source(vdd):
    stop = START + (CYCLES + 0.5) * PERIOD
    return spice.clock_pwl("source", "source", START + EDGE / 2, PERIOD, stop, vdd, EDGE)


def deck(corner, waves):
    lines = ["clk_buf duty code sweep", corner.includes(), spice.kit_cells(["BUFx4_ASAP7_75t_R"])]
    lines.append("vbench bench 0 %.6g" % corner.vdd)
    lines.append(source(corner.vdd).rstrip())

    # each code has its own clock buffer and supply, so no instance loads another
    for index, code in enumerate(CODES):
        pins = " ".join("supply%d" % index if bit else "0" for bit in code_bits(code))
        lines.append("vsupply%d supply%d 0 %.6g" % (index, index, corner.vdd))
        lines.append("xdriver%d 0 bench source ck%d BUFx4_ASAP7_75t_R" % (index, index))
        lines.append("xbuf%d ck%d out%d %s supply%d 0 clk_buf" % (index, index, index, pins, index))
        lines.append("cload%d out%d 0 %.6g" % (index, index, LOAD))

    # uic skips the operating point, which these devices reach only through gmin stepping with
    # singular-matrix warnings; the first cycles are left out of every figure
    stop = START + (CYCLES + 1) * PERIOD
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
    waves = "clk_buf_waves.txt"
    spice.run(deck(corner, waves), corner.dir, "clk_buf")
    result = measure(Path(corner.dir) / waves, corner.vdd)
    for name in ("step_ps", "range_ps", "rise_shift_ps", "edge_ps", "power_uw", "step_min_ps", "step_max_ps",
                 "zero_error_ps"):
        print("%s = %.4g" % (name, result[name]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError) as error:
        print("clk_buf: %s" % error, file=sys.stderr)
        sys.exit(1)
