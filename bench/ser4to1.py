"""CML 4:1 serialiser at one corner, main (size 2) and pre/post (size 1)."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import spice

UI = 40e-12
FRAME = 4 * UI
EDGE = 10e-12
IREF = 50e-6
PHASES = ("ck0", "ck90", "ck180", "ck270")
CLOCK_BUFFER = "BUFx6f_ASAP7_75t_R"
DATA_BUFFER = "BUFx2_ASAP7_75t_R"

# stated estimates of the driver's main and post switch gates, which load the
# outputs in place of tx_driver until it is in this bench. They stand for gate
# capacitance, so cscale does not scale them.
LOAD = {2: 25e-15, 1: 12e-15}

START = 100e-12
SETTLE_FRAMES = 2
FRAMES = 18

# from this seed every lane sees all eight 3-bit sequences within 18 frames, and no
# seed does it in fewer
SEED = 0x2C
MAX_STEP = 1e-12


class MeasureError(RuntimeError):
    pass


def prbs7(count, seed):
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pattern(frames, seed=SEED):
    """PRBS7 bits in which every lane ends each 3-bit sequence after settling."""
    bits = prbs7(4 * frames, seed)
    first = 4 * SETTLE_FRAMES
    for lane in range(4):
        found = {tuple(bits[n - 2:n + 1]) for n in range(first + 2, len(bits)) if n % 4 == lane}
        if len(found) != 8:
            raise MeasureError("lane %d ends %d of the 8 3-bit sequences" % (lane, len(found)))
    return bits


def pwl(name, node, initial, times, levels, vdd):
    points = ["0 %.6g" % (initial * vdd)]
    level = initial
    for time, value in zip(times, levels):
        if value == level or time < EDGE:
            continue
        points.append("%.6e %.6g" % (time - EDGE / 2, level * vdd))
        points.append("%.6e %.6g" % (time + EDGE / 2, value * vdd))
        level = value
    return "V%s %s 0 PWL(%s)\n" % (name, node, " ".join(points))


def window_open(bit):
    return START + bit * UI


def sources(bits, vdd):
    lines = []
    stop = window_open(len(bits)) + FRAME

    # quarter-rate phases
    for index, phase in enumerate(PHASES):
        rise = window_open(index) - FRAME * np.ceil(window_open(index) / FRAME)
        initial = int(rise + FRAME / 2 > 0)
        times, levels = [], []
        while rise < stop:
            times += [rise, rise + FRAME / 2]
            levels += [1, 0]
            rise += FRAME
        lines.append(pwl(phase + "_src", phase + "_src", initial, times, levels, vdd))
        lines.append("Xbuf_%s 0 vbench %s_src %s %s\n" % (phase, phase, phase, CLOCK_BUFFER))

    # lane k is retimed on the rising edge of ck(k+2), 80 ps before its window
    for lane in range(4):
        lane_bits = bits[lane::4]
        times = [window_open(4 * frame + lane) - 2 * UI for frame in range(len(lane_bits))]
        inverse = [1 - bit for bit in lane_bits]
        lines.append(pwl("d%d_src" % lane, "d%d_src" % lane, lane_bits[0], times, lane_bits, vdd))
        lines.append(pwl("d%d_b_src" % lane, "d%d_b_src" % lane, inverse[0], times, inverse, vdd))
        lines.append("Xbuf_d%d 0 vbench d%d_src d%d %s\n" % (lane, lane, lane, DATA_BUFFER))
        lines.append("Xbuf_d%d_b 0 vbench d%d_b_src d%d_b %s\n" % (lane, lane, lane, DATA_BUFFER))
    return "".join(lines), stop


def deck(corner, size, bits, wave):
    stimulus, stop = sources(bits, corner.vdd)
    load = LOAD[size]
    return """ser4to1 size %(size)d at %(corner)s
%(includes)s%(cells)s
vbench vbench 0 %(vdd)g
vdut vdd_dut 0 %(vdd)g

* tail bias as the bias block makes it
ibias vbench vbs %(iref)g
Ndiode vbs vbs 0 0 nmos_lvt l=21n nfin=5 asej=4.32e-15 adej=4.32e-15 psej=3.34e-07 pdej=3.34e-07

* without a starting point the diode is off and vbs is singular in the operating point
.nodeset v(vbs)=0.4

%(stimulus)s
Xdut d0 d0_b d1 d1_b d2 d2_b d3 d3_b ck0 ck90 ck180 ck270 vbs outp outn vdd_dut 0 ser4to1 size=%(size)d
cloadp outp 0 %(load)g
cloadn outn 0 %(load)g

.control
tran 0.5p %(stop)g 0 %(step)g
wrdata %(wave)s v(outp) v(outn) i(vdut) v(ck0)
.endc
.end
""" % dict(size=size, corner=corner.name, includes=corner.includes(),
           cells=spice.kit_cells([CLOCK_BUFFER, DATA_BUFFER]), vdd=corner.vdd, iref=IREF,
           stimulus=stimulus, load=load, stop=stop, step=MAX_STEP, wave=wave)


def crossings(time, value, level, rising):
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def mean_over(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start)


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
    rises = crossings(time, clock, vdd / 2, True)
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
    zeros = np.concatenate((crossings(time[late], diff[late], 0, True),
                            crossings(time[late], diff[late], 0, False)))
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
        ends = crossings(t, v, far, rising)
        if len(ends) == 0:
            raise MeasureError("edge into bit %d never reaches 90%% of the swing" % n)
        starts = crossings(t, v, near, rising)
        starts = starts[starts < ends[0]]
        if len(starts) == 0:
            raise MeasureError("edge into bit %d starts beyond 10%% of the swing" % n)
        edges.append(ends[0] - starts[-1])

    # mean supply power over whole frames
    stop = begin + FRAME * ((len(bits) - first) // 4)
    if stop > time[-1]:
        raise MeasureError("waveforms end before the last measured frame")
    power = -vdd * mean_over(time, current, begin, stop)

    return dict(swing=min(swing_p, swing_n), edge=max(edges), power=power, errors=errors,
                delay=delay, transitions=len(edges))


def combine(results):
    """Worst figures over the serialiser sizes."""
    if set(results) != {1, 2}:
        raise MeasureError("results for sizes %s, expected 1 and 2" % sorted(results))
    return dict(swing_mv=1e3 * min(r["swing"] for r in results.values()),
                edge_ps=1e12 * max(r["edge"] for r in results.values()),
                power_main_uw=1e6 * results[2]["power"],
                power_pre_uw=1e6 * results[1]["power"],
                errors=sum(r["errors"] for r in results.values()))


def read_waves(path):
    """outp, outn, the block's supply current and ck0 as the deck writes them."""
    try:
        time, waves = spice.read_wrdata(path, 4)
    except ValueError as error:
        raise MeasureError("%s: %s" % (path, error))
    return (time, *waves)


def simulate(corner, size, bits):
    folder = corner.dir / ("size%d" % size)
    wave = "ser4to1_size%d.txt" % size
    spice.run(deck(corner, size, bits, wave), folder, "ser4to1_size%d" % size)
    return measure(*read_waves(folder / wave), corner.vdd, bits, 4 * SETTLE_FRAMES)


def main():
    corner = spice.Corner()
    bits = pattern(FRAMES)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {size: pool.submit(simulate, corner, size, bits) for size in (2, 1)}
        results = {size: job.result() for size, job in jobs.items()}
    for size, result in sorted(results.items()):
        print("# size %d: swing %.1f mV, edge %.2f ps, power %.0f uW, %d errors, delay %.1f ps, "
              "%d edges" % (size, 1e3 * result["swing"], 1e12 * result["edge"], 1e6 * result["power"],
                            result["errors"], 1e12 * result["delay"], result["transitions"]))
    for name, value in combine(results).items():
        print("%s = %.4g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print("ser4to1 bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
