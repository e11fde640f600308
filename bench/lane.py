"""Transistor lane at one corner: unit pulse, least-squares taps, PRBS7 through pads and channel."""

import resource
import sys
from pathlib import Path

import numpy as np

from bench import measure, spice
from model import channel, taps

UI = 40e-12
FRAME = 4 * UI
WORD = 16 * UI
BIT_RATE = 1 / UI
IREF = 50e-6

CLOCK_BUFFER = "BUFx12f_ASAP7_75t_R"
DATA_BUFFER = "BUFx4f_ASAP7_75t_R"
PHASES = ("ck0", "ck90", "ck180", "ck270")

# start-up of ser16to4 (stated in its subcircuit): frame 0 begins on the first
# rising edge of ck0 at its input at least 80 ps after rst falls, clk_div first
# rises at the start of frame 1, and bit n of the first word captured leaves in
# lane n mod 4 of frame 5 + n div 4. Times below are those of the bench's own
# clock edges. clk_buf and the input buffers add 85 to 115 ps to each, so rst
# falls 105 to 140 ps ahead of the delayed edge that starts frame 0.
FRAME0 = 2 * FRAME
RST_FALL = FRAME0 - 40e-12
FIRST_FRAME = 5
LAUNCH = 200e-12
CLOCK_DELAY = 100e-12

WORDS = 20
FIRST_COMPARED = 24
COMPARED = 256
SETTLE = 2 * FRAME
PULSE_SPAN = 12e-9
MAX_STEP = 1e-12

# a tap at code 0 leaves its tail nodes held only by leakage, which stops the
# operating point without a shunt
OPTIONS = ".option rshunt=1e9 pivrel=1e-2 klu\n"


class LaneError(RuntimeError):
    pass


def clock_sources(stop, vdd):
    lines = []
    for index, phase in enumerate(PHASES):
        lines.append(spice.clock_pwl(phase + "_src", phase + "_src", index * UI, FRAME, stop, vdd))
        lines.append("Xbuf_%s 0 vddb %s_src %s %s\n" % (phase, phase, phase, CLOCK_BUFFER))
    return "".join(lines)


def clk_div_rise(edge):
    """The bench clock edge behind the edge-th rising edge of clk_div."""
    return FRAME0 + FRAME + edge * WORD


def first_frame_time():
    return FRAME0 + FIRST_FRAME * FRAME


def data_sources(words, vdd):
    lines = []
    launches = [clk_div_rise(index) + LAUNCH for index in range(len(words))]
    for bit in range(16):
        values = [int(word[bit]) for word in words]
        lines.append(spice.pwl("d%d_src" % bit, "d%d_src" % bit, 0, launches, values, vdd))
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
    return settings


def lane_ports():
    ports = ["vdd", "0", "ck0", "ck90", "ck180", "ck270", "iref", "rst"]
    ports += ["d%d" % bit for bit in range(16)] + ["clk_div"]
    ports += ["main%d" % bit for bit in range(5)] + ["pre%d" % bit for bit in range(3)]
    ports += ["post%d" % bit for bit in range(4)] + ["pre_neg", "post_neg"]
    ports += ["dcc%d_%d" % (phase, bit) for phase in range(4) for bit in range(6)]
    return ports + ["txp", "txn"]


def lane_deck(corner, words, settings, stop):
    vdd = corner.vdd
    deck = ["* pintrel lane, precoded prbs7 through pads and channel\n",
            corner.includes(),
            ".include %s\n" % (spice.ROOT / "analog" / "tx_lane.sp"),
            ".include %s\n" % (spice.ROOT / "channel" / "backplane.sp"),
            spice.kit_schematics([CLOCK_BUFFER, DATA_BUFFER]),
            "Vdd vdd 0 {vdd}\n",
            "Vbench vddb 0 {vdd}\n",
            "Iref vddb iref %g\n" % IREF,
            clock_sources(stop, vdd),
            spice.pwl("rst_src", "rst_src", 1, [RST_FALL], [0], vdd),
            "Xbuf_rst 0 vddb rst_src rst %s\n" % DATA_BUFFER,
            data_sources(words, vdd),
            static_nodes(settings),
            "Xlane %s tx_lane\n" % " ".join(lane_ports()),
            "Xchannel txp txn farp farn backplane\n",
            "* far pad and termination, fixed\n",
            "Cfarp farp 0 150f\nCfarn farn 0 150f\nRterm farp farn 100\n",
            OPTIONS,
            ".tran 0.5p %.6e 0 %.3e\n" % (stop, MAX_STEP),
            ".control\nrun\n",
            "wrdata far.txt v(farp)-v(farn) i(Vdd) v(clk_div)\n",
            ".endc\n.end\n"]
    return "".join(deck)


def unit_pulse_deck(corner, stop, pulse_frame, code):
    """Two main serialisers and drivers, one sending a single 1 among 0s and one only 0s.

    Their outputs are held near the mean output level. The difference of the two
    removes the slow settling of the bias, which the pulse alone would carry.
    """
    vdd = corner.vdd
    deck = ["* pintrel driver unit pulse\n",
            corner.includes(),
            spice.kit_schematics([CLOCK_BUFFER, DATA_BUFFER]),
            "Vdd vdd 0 {vdd}\n",
            "Vbench vddb 0 {vdd}\n",
            clock_sources(stop, vdd)]
    for index, phase in enumerate(PHASES):
        deck.append("Xclock%d %s %s_buf 0 0 0 0 0 0 vdd 0 clk_buf\n" % (index, phase, phase))
    start = pulse_frame * FRAME + CLOCK_DELAY - 60e-12
    settings = tap_settings(0, code, 0)
    codes = [name for name in lane_ports()[25:37]]
    deck.append(static_nodes({name: settings[name] for name in codes}))
    for copy, pulse in (("a", True), ("b", False)):
        for lane in range(4):
            times, values = [], []
            if pulse and lane == 0:
                times, values = [start, start + FRAME], [1, 0]
            for suffix, initial, levels in (("", 0, values), ("_b", 1, [1 - v for v in values])):
                source = "%s_l%d%s" % (copy, lane, suffix)
                deck.append(spice.pwl(source + "_src", source + "_src", initial, times, levels, vdd))
                deck.append("Xbuf_%s 0 vddb %s_src %s %s\n" % (source, source, source, DATA_BUFFER))
        lanes = " ".join("%s_l%d %s_l%d_b" % (copy, lane, copy, lane) for lane in range(4))
        quiet = " ".join("%s_l0_b %s_l0" % (copy, copy) for _ in range(4))
        clocks = " ".join(phase + "_buf" for phase in PHASES)
        deck += ["Iref_%s vddb iref_%s %g\n" % (copy, copy, IREF),
                 "Xbias_%s iref_%s vbn_%s vbs_%s vdd 0 bias\n" % ((copy,) * 4),
                 "Xser_%s %s %s vbs_%s mainp_%s mainn_%s vdd 0 ser4to1 size=2\n"
                 % (copy, lanes, clocks, copy, copy, copy),
                 "Xpre_%s %s %s vbs_%s prep_%s pren_%s vdd 0 ser4to1 size=1\n"
                 % (copy, quiet, clocks, copy, copy, copy),
                 "Xpost_%s %s %s vbs_%s postp_%s postn_%s vdd 0 ser4to1 size=1\n"
                 % (copy, quiet, clocks, copy, copy, copy),
                 "Xdriver_%s mainp_%s mainn_%s prep_%s pren_%s postp_%s postn_%s %s vbn_%s txp_%s txn_%s"
                 " vdd 0 tx_driver\n" % ((copy,) * 7 + (" ".join(codes),) + (copy,) * 3),
                 "Vholdp_%s txp_%s 0 {vdd-0.1}\nVholdn_%s txn_%s 0 {vdd-0.1}\n" % ((copy,) * 4)]
    deck += [OPTIONS,
             ".tran 0.25p %.6e 0 0.5p\n" % stop,
             ".control\nrun\nwrdata pulse.txt i(Vholdp_a) i(Vholdn_a) i(Vholdp_b) i(Vholdn_b)\n"
             ".endc\n.end\n"]
    return "".join(deck)


def unit_pulse(corner, folder, code=31):
    """Drive current of one unit for one UI, and its lead: index 0 is that long before the window opens."""
    pulse_frame = 10
    stop = (pulse_frame + 7) * FRAME
    spice.run(unit_pulse_deck(corner, stop, pulse_frame, code), folder, "unit_pulse")
    time, (held_p, held_n, quiet_p, quiet_n) = spice.read_wrdata(folder / "pulse.txt", 4)
    dt = 0.25e-12
    grid = np.arange(0, stop, dt)

    # current the driver sinks from txn less that from txp, above the quiet copy
    differential = np.interp(grid, time, (held_p - held_n) - (quiet_p - quiet_n))
    per_unit = differential / (2 * code)
    lead = FRAME / 2
    window = grid >= pulse_frame * FRAME - lead
    peak = per_unit[window].max()
    if peak <= 0 or abs(per_unit[window].min()) > peak:
        raise LaneError("unit pulse has the wrong sign or no peak (peak %.3g A)" % peak)
    return per_unit[window], dt, lead


def model_eye(current, dt, fit, precoded, bits, corner):
    """The model's far-pad eye for the same pattern and taps: unit pulse superposed, then the network."""
    symbols = 2 * precoded.astype(float) - 1
    following = np.append(symbols[1:], symbols[-1])
    previous = np.insert(symbols[:-1], 0, symbols[0])
    drive = fit.main * symbols + fit.pre * following + fit.post * previous
    per_ui = int(round(UI / dt))
    impulses = np.zeros(len(symbols) * per_ui + int(PULSE_SPAN / dt))
    impulses[np.arange(len(symbols)) * per_ui] = drive
    waveform = np.convolve(impulses, current)[:len(impulses)]
    far = channel.far_end_response(waveform, dt, rscale=corner.rscale, cscale=corner.cscale)
    time = np.arange(len(far)) * dt

    sent = measure.levels(precoded[FIRST_COMPARED:FIRST_COMPARED + COMPARED], precoded[FIRST_COMPARED - 1])
    expected = FIRST_COMPARED * UI + fit.phase + fit.cursor * UI
    t_first = measure.lock(time, far, sent, UI, expected - 4 * UI, expected + 4 * UI)
    return measure.measure_eye(time, far, sent, t_first, UI)


def main():
    corner = spice.Corner()
    folder = corner.dir
    touchstone = spice.ROOT / "build" / "channel" / "backplane.s4p"
    if not touchstone.is_file():
        raise LaneError("missing %s; run 'make channel'" % touchstone)

    # unit pulse and least-squares taps at this corner
    current, dt, lead = unit_pulse(corner, folder)
    padded = np.concatenate([current, np.zeros(int(PULSE_SPAN / dt) - len(current))])
    far = channel.far_end_response(padded, dt, rscale=corner.rscale, cscale=corner.cscale)
    fit = taps.fit_taps(far, dt, UI)
    print("tap_pre = %d\ntap_main = %d\ntap_post = %d" % (fit.pre, fit.main, fit.post), flush=True)

    # precoded prbs7 words
    bits = measure.prbs7(WORDS * 16)
    precoded = measure.precode(bits, 0)
    words = precoded.reshape(WORDS, 16)
    # sampling time of bit i at the far pad, from the fit's first cursor
    cursor = fit.phase + fit.cursor * UI - lead
    stop = first_frame_time() + WORDS * WORD + cursor + SETTLE

    deck = lane_deck(corner, words, tap_settings(fit.pre, fit.main, fit.post), stop)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(deck, folder, "lane", timeout=7200)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    time, (far_v, supply, clk_div) = spice.read_wrdata(folder / "far.txt", 3)
    if time[-1] < stop * 0.999:
        raise LaneError("transient ended at %.3g s of %.3g s" % (time[-1], stop))

    # far-pad eye over the compared bits
    sent = measure.levels(precoded[FIRST_COMPARED:FIRST_COMPARED + COMPARED],
                          precoded[FIRST_COMPARED - 1])
    expected = first_frame_time() + FIRST_COMPARED * UI + cursor
    t_first = measure.lock(time, far_v, sent, UI, expected - 4 * UI, expected + 4 * UI)
    eye = measure.measure_eye(time, far_v, sent, t_first, UI)
    decoded = measure.decode(eye.samples, eye.upper_threshold, eye.lower_threshold)
    errors = measure.count_errors(decoded, bits[FIRST_COMPARED:FIRST_COMPARED + COMPARED])

    # energy over the same bits as they leave the transmitter
    t_start = first_frame_time() + FIRST_COMPARED * UI
    energy = measure.energy_pj_per_bit(time, -supply, corner.vdd, t_start, t_start + COMPARED * UI)

    model = model_eye(current, dt, fit, precoded, bits, corner)
    agreement = 100 * abs(model.height_mv - eye.height_mv) / abs(eye.height_mv)

    figures = [("errors", "%d", errors),
               ("bits_compared", "%d", COMPARED),
               ("eye_height_mv", "%.2f", eye.height_mv),
               ("eye_upper_mv", "%.2f", eye.upper_mv),
               ("eye_lower_mv", "%.2f", eye.lower_mv),
               ("eye_width_ui", "%.3f", eye.width_ui),
               ("level_ratio", "%.3f", eye.level_ratio),
               ("energy_pj_per_bit", "%.3f", energy),
               ("model_eye_height_mv", "%.2f", model.height_mv),
               ("agreement_pct", "%.1f", agreement),
               ("cpu_s_per_bit", "%.2f", cpu / (stop / UI)),
               ("simulated_bits", "%d", round(stop / UI))]
    lines = ["%s = %s" % (name, form % value) for name, form, value in figures]
    print("\n".join(lines))

    # for the eye plot
    (folder / "figures.txt").write_text("\n".join(lines + ["t_first = %.6e" % t_first, "eye_phase = %.6e" % eye.phase]) + "\n")

if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, LaneError, ValueError) as error:
        print("lane: %s" % error, file=sys.stderr)
        sys.exit(1)
