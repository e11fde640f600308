"""Drive current of one main-tap unit at the lane's operating point, and the unit pulse file."""

import argparse
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import spice
from model.transmitter import UnitPulse, write_unit_pulse

UI = 40e-12
FRAME = 4 * UI
IREF = 50e-6
CLOCK_BUFFER = "BUFx12f_ASAP7_75t_R"
DATA_BUFFER = "BUFx4f_ASAP7_75t_R"
PHASES = ("ck0", "ck90", "ck180", "ck270")

# the least-squares taps at typical, which the tap search starts from
RESET_TAPS = (0, 22, -10)

# network around the drive current, as the model has it
LOAD_OHMS = 50.0
PAD = 150e-15
TERMINATION = 100.0
CAPACITANCE_HZ = 12.5e9

DT = 0.25e-12
LEAD = FRAME / 2

# the drive current takes the derivative of the pad voltage, and 2 ps steps move both
# edges of the pulse about 1 ps later at tt, where the lane itself runs at 2 ps
MAX_STEP = 1e-12

# frame of the unit pulse in lane 0 and frames it is kept for. Past 4 UI after its peak
# the drive current stays below 5e-4 of the peak, and a record of 3 frames moves the
# model's eye and margin by 0.04% or less from one of 6 frames at tt and ss_hot.
PULSE_FRAME = 2
PULSE_FRAMES = 3
RECORD_FRAME = PULSE_FRAME + PULSE_FRAMES
LANES = 4

# the lane timing runs on its own deck, one front end sending a lone bit in each lane,
# lane 0 in frame 2 and each further lane a frame later. A 2 ps step moves the lane
# offsets by 0.01 ps or less from a 1 ps run with the quiet copy subtracted at tt.
TIMING_FRAME = 2
TIMING_STEP = 2e-12

# the kit buffers and clk_buf put about 100 ps between a bench clock edge and the
# serialiser, and the serialiser's data change 60 ps after the centre of the window
CLOCK_DELAY = 100e-12
RETIME = 60e-12

# a tap at code 0 leaves its tail nodes held only by leakage, which stops the
# operating point without a shunt. gmin stepping fails on this deck at every corner
# after 10 to 30 s, and source stepping alone reaches the same point in 1 to 3 s.
# With 1e9 ohm source stepping failed at ff_hot as well; 1e8 is the lane deck's shunt.
OPTIONS = ".option rshunt=1e8 pivrel=1e-2 klu gminsteps=0\n"

# source stepping failed at ff_hot with the bias's tail copy at twice its fins, where dynamic
# gmin stepping converged, so such a deck is run once more with gmin stepping ahead of it
FALLBACK_OPTIONS = ".option rshunt=1e8 pivrel=1e-2 klu\n"

LIMITS = spice.ROOT / "signoff" / "pintrel.limits.toml"
CONFIG = spice.ROOT / "signoff" / "pintrel.toml"
MODEL_CARDS = spice.PDK_ROOT / "asap7" / "models" / "ngspice"


class PulseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rate:
    """Bit timing of the pulse decks, the lane's 25 Gb/s unless given."""

    ui: float = UI
    dt: float = DT
    capacitance_hz: float = CAPACITANCE_HZ

    @property
    def frame(self):
        return 4 * self.ui

    @property
    def lead(self):
        return self.frame / 2

    @property
    def gbps(self):
        return 1e-9 / self.ui


RATE = Rate()


def bit_rate(gbps):
    """Timing at a bit rate in Gb/s, with the pulse grid as near 0.25 ps as fits a whole number of times in a UI.

    The port capacitance is taken at the rate's Nyquist frequency.
    """
    if isinstance(gbps, bool) or not isinstance(gbps, (int, float)) or not 0 < gbps < 1e3:
        raise PulseError("bit rate %r Gb/s is not a positive number" % (gbps,))
    if gbps == 25:
        return RATE
    ui = 1e-9 / gbps
    return Rate(ui=ui, dt=ui / round(ui / DT), capacitance_hz=gbps * 1e9 / 2)


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def tap_codes(pre, main, post):
    """Static levels of the tap code pins, {pin: 0 or 1}."""
    if main < 1 or abs(pre) > 7 or main > 31 or abs(post) > 15 or abs(pre) + main + abs(post) > 32:
        raise PulseError("taps pre %d, main %d, post %d are outside the driver's codes" % (pre, main, post))
    levels = {}
    for name, value, width in (("main", main, 5), ("pre", abs(pre), 3), ("post", abs(post), 4)):
        for bit, level in enumerate(code_bits(value, width)):
            levels["%s%d" % (name, bit)] = level
    return levels


def ties(levels):
    return "".join("R%s %s %s 1\n" % (name, name, "vddb" if level else "0") for name, level in levels.items())


def window_centre(frame, lane, rate=RATE):
    """Centre of a lane's window at the serialiser, on the bench clock's time axis."""
    return frame * rate.frame + lane * rate.ui + CLOCK_DELAY + rate.ui / 2


def timing_frame(lane):
    """Frame of the one bit that a lane carries in the timing deck.

    The bits follow each other 5 UI apart. A pulse rises from 1e-3 of its peak 1 UI
    ahead of the peak and has a bump of 3e-3 of it 3 UI after, so at 4 UI two
    neighbours would overlap at that level.
    """
    return TIMING_FRAME + lane


def timing_window(lane, rate=RATE):
    """Span searched for the half-peak crossings of a lane's bit."""
    expected = window_centre(timing_frame(lane), lane, rate)
    return expected - rate.frame / 2 + rate.ui / 2, expected + rate.frame / 2 + rate.ui


def data_source(name, frames, lane, vdd, invert, rate=RATE):
    """A main lane's data through a kit buffer, changing where the retimer would change it."""
    times, values = [], []
    for frame in frames:
        times += [window_centre(frame - 1, lane, rate) + RETIME, window_centre(frame, lane, rate) + RETIME]
        values += [1, 0]
    if invert:
        values = [1 - value for value in values]
    return (spice.pwl(name + "_src", name + "_src", int(invert), times, values, vdd)
            + "Xbuf_%s 0 vddb %s_src %s %s\n" % (name, name, name, DATA_BUFFER))


def pulse_stop(rate=RATE):
    """End of the unit pulse deck, a few steps past the record so that its last sample has neighbours."""
    return RECORD_FRAME * rate.frame + 4 * MAX_STEP


def timing_stop(rate=RATE):
    return timing_window(LANES - 1, rate)[1]


def front_end(copy, codes, quiet, bits, vdd, rate=RATE):
    """One lane front end into its pads and a floating 100 ohm; bits maps a main lane to the frames of its lone 1s."""
    lines = []
    clocks = []
    for phase in PHASES:
        lines.append("Xbuf_%s_%s 0 vddb %s_src %s_%s %s\n" % (phase, copy, phase, phase, copy, CLOCK_BUFFER))
        lines.append("Xclock_%s_%s %s_%s %s_%s_buf 0 0 0 0 0 0 vdd 0 clk_buf\n"
                     % (phase, copy, phase, copy, phase, copy))
        clocks.append("%s_%s_buf" % (phase, copy))
    clocks = " ".join(clocks)

    # main lanes from kit buffers, pre and post held at their quiet levels
    data = []
    for lane in range(LANES):
        for suffix, invert in (("", False), ("_b", True)):
            name = "%s_main%d%s" % (copy, lane, suffix)
            lines.append(data_source(name, bits.get(lane, []), lane, vdd, invert, rate))
            data.append(name)
    lines.append("Xmain_%s %s %s vbs_%s mainp_%s mainn_%s vdd 0 ser4to1 size=2\n"
                 % (copy, " ".join(data), clocks, copy, copy, copy))
    for tap, level in quiet.items():
        held = "quiet_high quiet_low" if level else "quiet_low quiet_high"
        lines.append("X%s_%s %s %s vbs_%s %sp_%s %sn_%s vdd 0 ser4to1 size=1\n"
                     % (tap, copy, " ".join([held] * LANES), clocks, copy, tap, copy, tap, copy))

    lines += ["Iref_%s vddb iref_%s %g\n" % (copy, copy, IREF),
              "Xbias_%s iref_%s vbn_%s vbs_%s vdd 0 bias\n" % ((copy,) * 4),
              "Xdriver_%s mainp_%s mainn_%s prep_%s pren_%s postp_%s postn_%s %s vbn_%s txp_%s txn_%s"
              " vdd 0 tx_driver\n" % ((copy,) * 7 + (" ".join(codes),) + (copy,) * 3),
              "Xpadp_%s txp_%s vdd 0 tx_pad\nXpadn_%s txn_%s vdd 0 tx_pad\n" % ((copy,) * 4),
              "Rterm_%s txp_%s txn_%s %g\n" % (copy, copy, copy, TERMINATION)]
    return lines


def deck_start(corner, taps, title, rate=RATE):
    """Supplies, bench clocks and tap codes, and the quiet level of pre and post."""
    pre, main, post = taps
    vdd = corner.vdd
    lines = ["* pintrel %s at the lane's operating point\n" % title,
             corner.includes(),
             spice.kit_schematics([CLOCK_BUFFER, DATA_BUFFER]),
             "Vdd vdd 0 {vdd}\n",
             "Vbench vddb 0 {vdd}\n"]
    for index, phase in enumerate(PHASES):
        lines.append(spice.smooth_clock(phase + "_src", phase + "_src", index * rate.ui, rate.frame, vdd))

    # tap codes, and the quiet level of each copy: a 0 in main, inverted where a tap is negative
    codes = tap_codes(pre, main, post)
    lines.append(ties(dict(codes, quiet_high=1, quiet_low=0)))
    quiet = {"pre": int(pre < 0), "post": int(post < 0)}
    return lines, codes, quiet


def pulse_deck(corner, taps, stop, rate=RATE):
    """Two lane front ends, one sending a lone 1 in lane 0, one only 0s.

    The difference of the two removes the bias's slow settling and the clock feedthrough,
    which the lone copy would carry.
    """
    deck, codes, quiet = deck_start(corner, taps, "unit pulse", rate)

    # ser16to4's clock pins (2.0 to 2.2 fF a phase at tt) are left off, because a real
    # instance costs more than this whole deck. Capacitors of that size moved the pulse
    # 1 ps later, each lane offset by at most 0.02 ps and the model's eye by 0.05% at tt.
    deck += front_end("a", codes, quiet, {0: [PULSE_FRAME]}, corner.vdd, rate)
    deck += front_end("b", codes, quiet, {}, corner.vdd, rate)
    deck += [OPTIONS,
             ".save v(txp_a) v(txn_a) v(txp_b) v(txn_b)\n",
             ".control\n",
             "tran %gp %.6e 0 %gp\n" % (MAX_STEP * 0.5e12, stop, MAX_STEP * 1e12),
             "wrdata pulse.txt v(txp_a) v(txn_a) v(txp_b) v(txn_b)\n",
             ".endc\n.end\n"]
    return "".join(deck)


def timing_deck(corner, taps, stop, rate=RATE):
    """One lane front end sending a lone 1 in each lane, and the port impedance at the pads."""
    deck, codes, quiet = deck_start(corner, taps, "lane timing", rate)
    deck += front_end("a", codes, quiet, {lane: [timing_frame(lane)] for lane in range(LANES)}, corner.vdd, rate)

    # pushes current into txp_a at ac only
    deck += ["Iport txn_a txp_a dc 0 ac 1\n",
             OPTIONS,
             ".save v(txp_a) v(txn_a)\n",
             ".control\n",
             "ac lin 1 %g %g\n" % (rate.capacitance_hz, rate.capacitance_hz),
             "wrdata port.txt v(txp_a)-v(txn_a)\n",
             "tran %gp %.6e 0 %gp\n" % (TIMING_STEP * 0.5e12, stop, TIMING_STEP * 1e12),
             "wrdata timing.txt v(txp_a) v(txn_a)\n",
             ".endc\n.end\n"]
    return "".join(deck)


def side_capacitance(frequency, impedance):
    """Capacitance per side of a balanced pair from its differential impedance."""
    return float(np.imag(2.0 / impedance) / (2 * np.pi * frequency))


def drive_current(time, differential, capacitance, rscale):
    """Differential Norton current that drives a differential voltage into the loads, pads and 100 ohm."""
    time, differential = spice.check_waveform(time, differential)
    return differential / (LOAD_OHMS * rscale) + 2 * differential / TERMINATION + capacitance * np.gradient(
        differential, time)


def half_level_centre(time, current, begin, end, base=0.0):
    """Midpoint of the half-peak crossings of the one positive pulse above base between begin and end."""
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 8:
        raise PulseError("no samples between %.1f and %.1f ps" % (begin * 1e12, end * 1e12))
    times, values = time[inside], current[inside] - base
    peak = int(np.argmax(values))
    if values[peak] <= 0 or peak in (0, len(values) - 1):
        raise PulseError("no pulse between %.1f and %.1f ps" % (begin * 1e12, end * 1e12))
    half = values[peak] / 2
    above = values >= half
    first = peak
    while first > 0 and above[first - 1]:
        first -= 1
    last = peak
    while last < len(values) - 1 and above[last + 1]:
        last += 1
    if first == 0 or last == len(values) - 1:
        raise PulseError("pulse between %.1f and %.1f ps is not whole" % (begin * 1e12, end * 1e12))

    def crossing(inside_index, outside_index):
        v0, v1 = values[outside_index], values[inside_index]
        t0, t1 = times[outside_index], times[inside_index]
        return t0 + (half - v0) / (v1 - v0) * (t1 - t0)

    return (crossing(first, first - 1) + crossing(last, last + 1)) / 2, float(values[peak])


def lane_offsets(time, current, rate=RATE):
    """Timing error of each lane's window centre from its lone bit, less that of lane 0, in ps."""
    centres, peaks = [], []
    for lane in range(LANES):
        # the lone copy carries the standing current of the negative post tap, which the
        # window's median gives, because the bit covers less than half of the window
        begin, end = timing_window(lane, rate)
        inside = (time >= begin) & (time <= end)
        base = float(np.median(current[inside])) if np.any(inside) else 0.0
        centre, peak = half_level_centre(time, current, begin, end, base)
        centres.append(centre - window_centre(timing_frame(lane), lane, rate))
        peaks.append(peak)
    if min(peaks) < 0.8 * max(peaks):
        raise PulseError("lone bits of the four lanes peak unequally: %s uA"
                         % ", ".join("%.1f" % (1e6 * peak) for peak in peaks))
    return tuple(float(1e12 * (centre - centres[0])) for centre in centres)


def measure(corner, folder, taps=RESET_TAPS, rate=RATE):
    """Unit pulse, c_driver and lane offsets at a corner, from the two decks run in folder."""
    folder = Path(folder)
    for name in ("port.txt", "pulse.txt", "timing.txt"):
        (folder / name).unlink(missing_ok=True)
    for deck, names, what in ((pulse_deck(corner, taps, pulse_stop(rate), rate), ("unit_pulse", "unit_pulse_gmin"),
                               "unit pulse"),
                              (timing_deck(corner, taps, timing_stop(rate), rate), ("lane_timing", "lane_timing_gmin"),
                               "lane timing")):
        note = "%s: source stepping failed, run again with gmin stepping" % what
        _, name = spice.run_with_fallback(deck, folder, names, OPTIONS, FALLBACK_OPTIONS, r"source stepping failed",
                                          note)
        spice.check_operating_point((folder / (name + ".log")).read_text())
    return read_run(corner, folder, taps, rate)


def read_current(path, columns, stop, capacitance, rscale, dt=DT):
    """Drive current on a grid of dt up to stop from a run's pad voltages, less those of a quiet copy if given."""
    time, values = spice.read_wrdata(path, columns)
    if time[-1] < stop * 0.999:
        raise PulseError("%s: transient ended at %.4g s of %.4g s" % (Path(path).name, time[-1], stop))
    differential = values[0] - values[1]
    if columns == 4:
        differential = differential - (values[2] - values[3])
    grid = np.arange(0, stop, dt)
    return grid, drive_current(grid, np.interp(grid, time, differential), capacitance, rscale)


def read_run(corner, folder, taps=RESET_TAPS, rate=RATE):
    folder = Path(folder)
    frequency, impedance = read_port(folder / "port.txt")
    c_driver = side_capacitance(frequency, impedance) - PAD * corner.cscale
    if not 0 < c_driver < 1e-12:
        raise PulseError("driver capacitance %.4g F per side is not plausible" % c_driver)
    capacitance = c_driver + PAD * corner.cscale

    # the unit pulse, from the sending copy less the quiet one
    _, current = read_current(folder / "pulse.txt", 4, pulse_stop(rate), capacitance, corner.rscale, rate.dt)
    first = int(round((PULSE_FRAME * rate.frame - rate.lead) / rate.dt))
    last = int(round(RECORD_FRAME * rate.frame / rate.dt))
    per_unit = current[first:last] / (2 * taps[1])
    peak = per_unit.max()
    if peak <= 0 or abs(per_unit.min()) > 0.2 * peak:
        raise PulseError("unit pulse has the wrong sign or no clear peak (%.3g A, least %.3g A)"
                         % (peak, per_unit.min()))

    grid, timing = read_current(folder / "timing.txt", 2, timing_stop(rate), capacitance, corner.rscale, rate.dt)

    # a pulse at another rate gives its UI in samples for the tap search, because the UI and dt written
    # to nine digits leave the model's pattern period off its sample grid
    notes = {} if rate == RATE else {"ui_samples": "%d" % round(rate.ui / rate.dt)}
    return UnitPulse(current=per_unit, dt=rate.dt, lead=rate.lead, c_driver=c_driver, rscale=corner.rscale,
                     cscale=corner.cscale, lane_offsets_ps=lane_offsets(grid, timing, rate), corner=corner.name,
                     notes=notes)


def read_port(path):
    path = Path(path)
    if not path.is_file() or not path.read_text().strip():
        raise spice.SimulationError("missing ac data %s" % path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (1, 3) or not np.all(np.isfinite(data)):
        raise spice.SimulationError("%s: expected one line of frequency, real and imaginary parts" % path)
    return data[0, 0], data[0, 1] + 1j * data[0, 2]


def corner_from_limits(name, folder, limits=LIMITS, config=CONFIG):
    """A corner built as signoff builds it for a command bench, for runs outside signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
        library = tomllib.loads(Path(config).read_text())["library"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise PulseError("cannot read the corners and cells: %s" % error)
    found = [corner for corner in corners if corner.get("name") == name]
    if len(found) != 1:
        raise PulseError("%s holds %d corners named %s" % (limits, len(found), name))
    corner = found[0]
    card = MODEL_CARDS / ("7nm_%s.pm" % corner["process"].upper())
    if not card.is_file():
        raise PulseError("missing model card %s" % card)
    params = corner.get("params", {})

    # the same lines, in the same order, as signoff's header
    header = ["* %s" % name, ".include %s" % card, ".option seed=1 ", ".temp %s" % corner["temp"],
              ".param vdd=%r" % corner["vdd"]]
    header += [".param %s=%r" % item for item in params.items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")

    cells = []
    for cell in library["cells"]:
        path = spice.ROOT / library["schematic"].format(cell=cell)
        if not path.is_file():
            raise PulseError("missing cell netlist %s" % path)
        cells.append(".include %s\n" % path)
    (folder / "cells.spice").write_text("".join(cells))

    env = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
           "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": corner["process"],
           "SIGNOFF_VDD": repr(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"]), "SIGNOFF_SEED": "1"}
    env.update({"SIGNOFF_%s" % key.upper(): repr(value) for key, value in params.items()})
    if spice.WIRE_LOAD in os.environ:
        env[spice.WIRE_LOAD] = os.environ[spice.WIRE_LOAD]
    return spice.Corner(env)


def main():
    parser = argparse.ArgumentParser(description="unit pulse of one main-tap unit at a corner of the locked limits")
    parser.add_argument("--write", type=Path, required=True, help="unit pulse file to write")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rate", type=float, default=25.0, help="bit rate in Gb/s (default 25)")
    parser.add_argument("--work", type=Path, default=spice.ROOT / "build" / "unit_pulse",
                        help="run folder (default build/unit_pulse)")
    args = parser.parse_args()

    corner = corner_from_limits(args.corner, args.work / args.corner)
    rate = bit_rate(args.rate)
    pulse = measure(corner, corner.dir, rate=rate)
    command = "python3 -m bench.unit_pulse --write %s" % args.write
    if args.corner != "tt":
        command += " --corner %s" % args.corner
    if rate != RATE:
        command += " --rate %g" % args.rate
    write_unit_pulse(args.write, pulse, command)
    print("c_driver_ff = %.2f" % (pulse.c_driver * 1e15))
    print("lane_offsets_ps = %s" % " ".join("%.3f" % offset for offset in pulse.lane_offsets_ps))
    print("peak_ua = %.2f" % (pulse.current.max() * 1e6))
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, PulseError, ValueError, OSError) as error:
        print("unit_pulse: %s" % error, file=sys.stderr)
        sys.exit(1)
