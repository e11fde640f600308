"""The main, pre and post serialisers at one corner, loaded by tx_driver, its pads and the channel."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import spice

UI = 40e-12
FRAME = 4 * UI
IREF = 50e-6
PHASES = ("ck0", "ck90", "ck180", "ck270")

# the kit buffers are their schematic views. for the data buffers this cut the run time by
# 40% and moved no figure by more than 0.01 ps or 0.1 mV at tt, because the data settle long
# before each window opens. the extracted clock buffers gave the main serialiser's clock pins
# 15.7 ps rising edges at tt against 11.9 ps, where clk_buf gives them 6.8 ps in the lane
CLOCK_BUFFER = "BUFx6f_ASAP7_75t_R"
DATA_BUFFER = "BUFx2_ASAP7_75t_R"

# size and bit offset of each copy, as ser16to4 forms them
COPIES = ("main", "pre", "post")
SIZES = {"main": 2, "pre": 1, "post": 1}
OFFSETS = {"main": 0, "pre": 1, "post": -1}
CODE_WIDTHS = {"main": 5, "pre": 3, "post": 4}

# signed taps (pre, main, post) at 32 units: the least-squares taps of the lane at tt,
# and a setting that also runs current in the pre pair
TAP_ORDER = ("pre", "main", "post")
TAPS = ((0, 22, -10), (-4, 20, -8))

# differential resistor standing for the channel and its far-end termination
CHANNEL_OHMS = 100

START = 100e-12
SETTLE_FRAMES = 1
FRAMES = 10

# copy c sends PATTERN[n + 1 + OFFSETS[c]] as bit n. after the settling frame every lane of
# the three copies ends each of the eight 3-bit sequences, which needs 32 bits, so ten frames
# is the least. a PRBS7 needs 18 from its best start
PATTERN = "110111010010111110000100101101100001110110"

# a 1.25 ps step ceiling moved the edges by up to 0.12 ps and the swing by 0.05 mV from a 1 ps one
# at tt, with 20% fewer time points. 1.5 and 2 ps moved the edges by up to 0.18 and 0.39 ps
MAX_STEP = 1.25e-12

# measure() reads up to 1.5 UI after the last window opens at the block, which is up to 16 ps
# behind its source, and fails on a run that ends sooner
TAIL = 2 * UI

# a driver unit that is switched off leaves its tail held only by leakage, which
# stops the operating point without a shunt. with klu, dynamic gmin stepping took 363 Newton
# iterations at tt against 1,539 with the default solver. source stepping alone failed on a
# singular matrix in the bias with klu
OPTIONS = ".option rshunt=1e9 pivrel=1e-2 klu"


class MeasureError(RuntimeError):
    pass


def streams(taps, frames=FRAMES, pattern=PATTERN):
    """Bits of each copy per window, inverted for a negative tap, with every 3-bit sequence in every lane."""
    if len(pattern) < 4 * frames + 2 or set(pattern) - {"0", "1"}:
        raise MeasureError("pattern of %d bits does not serve %d frames" % (len(pattern), frames))
    first = 4 * SETTLE_FRAMES
    result = {}
    for copy, tap in zip(TAP_ORDER, taps):
        bits = [int(pattern[n + 1 + OFFSETS[copy]]) ^ int(tap < 0) for n in range(4 * frames)]
        for lane in range(4):
            found = {tuple(bits[n - 2:n + 1]) for n in range(first + 2, len(bits)) if n % 4 == lane}
            if len(found) != 8:
                raise MeasureError("%s lane %d ends %d of the 8 3-bit sequences" % (copy, lane, len(found)))
        result[copy] = bits
    return result


def window_open(bit):
    return START + bit * UI


def data_source(name, node, initial, times, levels, vdd, edge=spice.EDGE):
    """Behavioural source of logic levels (0 or 1) with tanh edges centred on `times`.

    Its 10 to 90% time is that of a PWL ramp of `edge`, and like spice.pwl it drops changes
    closer to time zero than one edge. It sets no breakpoints, which in this bench would
    fall on every clock edge and cut the time step there.
    """
    sharpness = 2 * np.arctanh(0.8) / (0.8 * edge)
    terms = []
    level = initial
    for time, value in zip(times, levels):
        if value == level or time < edge:
            continue
        terms.append("%+d*(1+tanh(%.6g*(time-%.6e)))" % (value - level, sharpness, time))
        level = value
    return "B%s %s 0 V = %.6g*(%d+0.5*(0%s))\n" % (name, node, vdd, initial, "".join(terms))


def sources(bits, vdd):
    lines = []
    stop = window_open(len(bits["main"])) + TAIL

    # quarter-rate phases, one buffer for each serialiser
    for index, phase in enumerate(PHASES):
        lines.append(spice.smooth_clock(phase + "_src", phase + "_src", window_open(index), FRAME, vdd))
        for copy in COPIES:
            lines.append("Xbuf_%s_%s 0 vbench %s_src %s_%s %s\n"
                         % (phase, copy, phase, phase, copy, CLOCK_BUFFER))

    # lane k is retimed on the rising edge of ck(k+2), 80 ps before its window
    for copy in COPIES:
        for lane in range(4):
            lane_bits = bits[copy][lane::4]
            times = [window_open(4 * frame + lane) - 2 * UI for frame in range(len(lane_bits))]
            inverse = [1 - bit for bit in lane_bits]
            for node, levels in (("d%d_%s" % (lane, copy), lane_bits), ("d%d_b_%s" % (lane, copy), inverse)):
                lines.append(data_source(node + "_src", node + "_src", levels[0], times, levels, vdd))
                lines.append("Xbuf_%s 0 vbench %s_src %s %s\n" % (node, node, node, DATA_BUFFER))
    return "".join(lines), stop


def code_pins(taps):
    """Code inputs of tx_driver (main, pre, post, least significant bit first) tied to the rails."""
    pins = {}
    for copy, tap in zip(TAP_ORDER, taps):
        width = CODE_WIDTHS[copy]
        if abs(tap) >= 2 ** width:
            raise MeasureError("%s tap %d is out of range" % (copy, tap))
        pins[copy] = " ".join("vbench" if (abs(tap) >> bit) & 1 else "0" for bit in range(width))
    return " ".join(pins[copy] for copy in COPIES)


def deck(corner, taps, bits, waves):
    stimulus, stop = sources(bits, corner.vdd)
    serialisers = []
    for copy in COPIES:
        data = " ".join("d{0}_{1} d{0}_b_{1}".format(lane, copy) for lane in range(4))
        clocks = " ".join("%s_%s" % (phase, copy) for phase in PHASES)
        serialisers.append("X%s %s %s vbs %sp %sn vdd_%s 0 ser4to1 size=%d"
                           % (copy, data, clocks, copy, copy, copy, SIZES[copy]))
    supplies = "".join("v%s vdd_%s 0 %g\n" % (copy, copy, corner.vdd) for copy in COPIES)
    probes = "".join("wrdata %s v(%sp) v(%sn) i(v%s) v(ck0_%s)\n" % (waves[copy], copy, copy, copy, copy)
                     for copy in COPIES)
    return """ser4to1 main, pre and post into tx_driver at %(corner)s, taps %(taps)s
%(includes)s%(cells)s
%(options)s

vbench vbench 0 %(vdd)g
vdriver vdd_driver 0 %(vdd)g
%(supplies)s
* bias from the bench reference
iref vbench iref %(iref)g
Xbias iref vbn vbs vdd_driver 0 bias

%(stimulus)s
%(serialisers)s

* next stage
Xdriver mainp mainn prep pren postp postn %(codes)s vbn txp txn vdd_driver 0 tx_driver
Xpadp txp vdd_driver 0 tx_pad
Xpadn txn vdd_driver 0 tx_pad
Rchannel txp txn %(channel)g

.control
tran 0.5p %(stop)g 0 %(step)g
%(probes)s.endc
.end
""" % dict(corner=corner.name, taps=" ".join("%d" % tap for tap in taps), includes=corner.includes(),
           cells=spice.kit_schematics([CLOCK_BUFFER, DATA_BUFFER]),
           options=OPTIONS, vdd=corner.vdd, supplies=supplies, iref=IREF, stimulus=stimulus,
           serialisers="\n".join(serialisers), codes=code_pins(taps), channel=CHANNEL_OHMS,
           stop=stop, step=MAX_STEP, probes=probes)


def check_waves(time, waves):
    if len(time) < 2 or any(len(w) != len(time) for w in waves):
        raise MeasureError("waveforms are empty or of unequal length")
    if not all(np.all(np.isfinite(w)) for w in [time] + list(waves)):
        raise MeasureError("waveforms hold non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")


def measure(time, outp, outn, current, clock, vdd, bits, first):
    """Figures of one serialiser run.

    Bit n is sent in the window that opens n unit intervals after the first
    rising edge of ck0, and bits before `first` are left out as settling. The
    block's delay from a window opening to its output crossing must be below
    one unit interval.
    """
    time, outp, outn, current, clock = (np.asarray(x, dtype=float)
                                        for x in (time, outp, outn, current, clock))
    check_waves(time, (outp, outn, current, clock))
    bits = np.asarray(bits, dtype=int)
    if len(bits) <= first + 2 or not set(bits.tolist()) <= {0, 1}:
        raise MeasureError("bit pattern is too short or not binary")
    if not 0 < vdd < 2:
        raise MeasureError("supply of %g V" % vdd)

    # window openings from ck0 at the block
    rises = spice.crossings(time, clock, vdd / 2, True)
    if len(rises) < 2:
        raise MeasureError("ck0 does not toggle")
    frames = (len(bits) + 3) // 4
    if len(rises) < frames:
        raise MeasureError("ck0 has %d rising edges for %d frames" % (len(rises), frames))
    opens = np.array([rises[n // 4] + (n % 4) * UI for n in range(len(bits))])
    if opens[-1] + 1.5 * UI > time[-1]:
        raise MeasureError("waveforms end before the last window")

    # output delay from the zero crossings of outp-outn, as a phase within the unit interval
    diff = outp - outn
    begin = opens[first]
    late = time >= begin
    zeros = np.concatenate((spice.crossings(time[late], diff[late], 0, True),
                            spice.crossings(time[late], diff[late], 0, False)))
    if len(zeros) == 0:
        raise MeasureError("outp-outn never changes sign")
    angle = 2 * np.pi * ((zeros - opens[0]) % UI) / UI
    delay = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * UI / (2 * np.pi)
    centres = opens + delay + UI / 2

    # sampled values at the window centres
    keep = np.arange(first, len(bits))
    keep = keep[centres[keep] < time[-1]]
    sent = bits[keep]
    if sent.min() == sent.max():
        raise MeasureError("measured bits are all %d" % sent[0])
    sample_p = np.interp(centres[keep], time, outp)
    sample_n = np.interp(centres[keep], time, outn)
    sample = sample_p - sample_n
    received = (sample > 0).astype(int)
    errors = int(np.sum(received != sent))
    swing_p = sample_p[sent == 1].min() - sample_p[sent == 0].max()
    swing_n = sample_n[sent == 0].min() - sample_n[sent == 1].max()

    # 10 to 90% edges of the full differential swing, at the transitions received
    if received.min() == received.max():
        raise MeasureError("outp-outn keeps one sign at every window centre")
    high = np.median(sample[received == 1])
    low = np.median(sample[received == 0])
    level10 = low + 0.1 * (high - low)
    level90 = low + 0.9 * (high - low)
    edges = []
    for index in range(1, len(keep)):
        if received[index] == received[index - 1]:
            continue
        n = keep[index]
        span = (time >= centres[n - 1]) & (time <= centres[n] + UI / 2)
        t, v = time[span], diff[span]
        rising = received[index] == 1
        near, far = (level10, level90) if rising else (level90, level10)
        ends = spice.crossings(t, v, far, rising)
        if len(ends) == 0:
            raise MeasureError("edge into bit %d never reaches 90%% of the swing" % n)
        starts = spice.crossings(t, v, near, rising)
        starts = starts[starts < ends[0]]
        if len(starts) == 0:
            raise MeasureError("edge into bit %d starts beyond 10%% of the swing" % n)
        edges.append(ends[0] - starts[-1])

    # mean supply power over whole frames
    stop = begin + FRAME * ((len(bits) - first) // 4)
    if stop > time[-1]:
        raise MeasureError("waveforms end before the last measured frame")
    power = spice.mean_power(time, current, vdd, begin, stop)

    return dict(swing=min(swing_p, swing_n), edge=max(edges), power=power, errors=errors,
                delay=delay, transitions=len(edges))


def combine(results):
    """Worst figures over the tap settings and the three copies, from {(taps, copy): result}."""
    if not results:
        raise MeasureError("no results")
    for taps in {taps for taps, _ in results}:
        copies = {copy for setting, copy in results if setting == taps}
        if copies != set(COPIES):
            raise MeasureError("taps %s give results for %s, expected main, pre and post"
                               % (taps, ", ".join(sorted(copies))))

    def worst(copy):
        return max(result["power"] for (_, name), result in results.items() if name == copy)

    return dict(swing_mv=1e3 * min(r["swing"] for r in results.values()),
                edge_ps=1e12 * max(r["edge"] for r in results.values()),
                power_main_uw=1e6 * worst("main"),
                power_pre_uw=1e6 * worst("pre"),
                power_post_uw=1e6 * worst("post"),
                errors=sum(r["errors"] for r in results.values()))


def read_waves(path):
    """outp, outn, the block's supply current and ck0 as the deck writes them."""
    try:
        time, waves = spice.read_wrdata(path, 4)
    except ValueError as error:
        raise MeasureError("%s: %s" % (path, error))
    return (time, *waves)


def simulate(corner, index, taps):
    folder = corner.dir / ("taps%d" % index)
    bits = streams(taps)
    waves = {copy: "%s.txt" % copy for copy in COPIES}
    for name in waves.values():
        (folder / name).unlink(missing_ok=True)
    spice.run(deck(corner, taps, bits, waves), folder, "ser4to1_taps%d" % index)
    return {copy: measure(*read_waves(folder / waves[copy]), corner.vdd, bits[copy], 4 * SETTLE_FRAMES)
            for copy in COPIES}


def main():
    corner = spice.Corner()
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, corner, index, taps) for index, taps in enumerate(TAPS)]
        runs = [job.result() for job in jobs]
    results = {}
    for taps, run in zip(TAPS, runs):
        for copy in COPIES:
            result = run[copy]
            results[(taps, copy)] = result
            print("# taps %d %d %d, %s: swing %.1f mV, edge %.2f ps, power %.0f uW, %d errors, "
                  "delay %.1f ps, %d edges"
                  % (taps + (copy, 1e3 * result["swing"], 1e12 * result["edge"], 1e6 * result["power"],
                             result["errors"], 1e12 * result["delay"], result["transitions"])))
    for name, value in combine(results).items():
        print("%s = %.4g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print("ser4to1 bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_cpu()
