import re
import sys
from pathlib import Path

import numpy as np

from bench import spice

TAPS = (("main", 5), ("pre", 3), ("post", 4))
SWING = 0.3
CAP_HZ = 12.5e9
FULL_UNITS = 32

# far pad termination as the lane sees it at dc, floating in common mode and fixed over corners
FAR_END_OHMS = 100.0

# the switch gates see ser4to1's load resistors (rloadp, rloadn) of rscale*288/size ohm
# to vdd, with the main serialiser at size 2 and pre and post at size 1
SERIALISER_LOAD_OHMS = 288.0
SERIALISER_SIZES = {"main": 2, "pre": 1, "post": 1}
CODE_OHMS = 1000.0

# 32 units with every tap steering the same way
FULL_CODES = ((20, 4, 8), (31, 1, 0), (17, 0, 15), (18, 7, 7))
TYPICAL_CODES = (20, 4, 8)
INPUTS = ("mainp", "mainn", "prep", "pren", "postp", "postn")

# every unit of tx_driver has its own switch pair, whose p switch takes the tap's p input
SWITCHES = tuple((tap, bit, side) for tap, bits in TAPS for bit in range(bits) for side in "pn")

# a switch in reverse conduction would mean a wrong operating point, not leakage
REVERSE_LIMIT = 1e-6


def source_ohms(tap):
    return SERIALISER_LOAD_OHMS / SERIALISER_SIZES[tap]


def fixture(corner, pads):
    # A unit that is switched off leaves its tail and mid nodes held by leakage alone.
    # Without the shunt the solver warned of a singular matrix, or at ff_cold returned a
    # garbage operating point with no error at all. The default solver also lost iref (nan)
    # in single code settings at tt and ff_cold with the serialiser loads as gate sources,
    # which KLU does not.
    lines = [
        corner.includes().rstrip(),
        OPTIONS,
        "",
        "vsupply vdd 0 {vdd}",
        "vbench bench 0 {vdd}",
        "iref bench iref 50u",
        "Xbias iref vbn vbs vdd 0 bias",
    ]
    for tap, bits in TAPS:
        for side in "pn":
            pin = tap + side
            lines.append("v%s_level %s_level 0 {vdd}" % (pin, pin))
            lines.append("R%s %s_level %s {rscale*%g}" % (pin, pin, pin, source_ohms(tap)))
        for bit in range(bits):
            name = "%s%d" % (tap, bit)
            lines.append("v%s_level %s_level 0 0" % (name, name))
            lines.append("R%s %s_level %s %g" % (name, name, name, CODE_OHMS))
    codes = " ".join("%s%d" % (tap, bit) for tap, bits in TAPS for bit in range(bits))
    lines.append("Xdriver mainp mainn prep pren postp postn %s vbn txp txn vdd 0 tx_driver" % codes)
    if pads:
        lines.append("Xpadp txp vdd 0 tx_pad")
        lines.append("Xpadn txn vdd 0 tx_pad")
    lines.append("Rfar txp txn %g" % FAR_END_OHMS)
    return "\n".join(lines) + "\n"


def current_probe(switch):
    """ngspice name of the drain current of one switch, given as (tap, bit, side)"""
    if switch not in SWITCHES:
        raise ValueError("no switch %s" % (switch,))
    tap, bit, side = switch
    return "@n.xdriver.x%s%d.nswitch_%s[ids]" % (tap, bit, side)


def switch_label(switch):
    return "%s%d%s" % switch


def save_line():
    return ".save all " + " ".join(current_probe(switch) for switch in SWITCHES)


def set_state(corner, codes, high):
    """alter lines for tap codes (main, pre, post) and the data state (mainp high or low)"""
    lines = []
    for (tap, bits), code in zip(TAPS, codes):
        if not 0 <= code < 2 ** bits:
            raise ValueError("%s code %d out of range" % (tap, code))
        for bit in range(bits):
            level = corner.vdd if (code >> bit) & 1 else 0.0
            lines.append("alter v%s%d_level dc=%.6g" % (tap, bit, level))
        on, off = (tap + "p", tap + "n") if high else (tap + "n", tap + "p")
        lines.append("alter v%s_level dc=%.6g" % (on, corner.vdd))
        lines.append("alter v%s_level dc=%.6g" % (off, corner.vdd - SWING))
    return lines


def read_ac(path):
    """frequency and complex value of one vector from an ngspice wrdata file"""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError("missing ac data %s" % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError("%s: unreadable ac data (%s)" % (path, error))
    if data.shape[1] != 3 or data.shape[0] < 1:
        raise spice.SimulationError("%s: expected frequency, real and imaginary columns" % path)
    if not np.all(np.isfinite(data)):
        raise spice.SimulationError("%s: non-finite ac data" % path)
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise spice.SimulationError("%s: frequencies must be positive and rising" % path)
    return frequency, data[:, 1] + 1j * data[:, 2]


def check_levels(vdd, levels, vbn):
    """rejects an operating point that no working driver can have"""
    for name, value in levels.items():
        if not np.isfinite(value) or not -0.01 <= value <= vdd + 0.005:
            raise spice.SimulationError("implausible %s = %g V" % (name, value))
    if not 0.2 <= vbn <= 0.6:
        raise spice.SimulationError("implausible vbn = %g V" % vbn)


def check_currents(currents):
    lost = [switch_label(switch) for switch in SWITCHES if switch not in currents]
    if lost:
        raise spice.SimulationError("no drain current of %s" % ", ".join(lost))
    for switch in SWITCHES:
        value = currents[switch]
        if not np.isfinite(value) or value < -REVERSE_LIMIT:
            raise spice.SimulationError("implausible drain current of %s = %g A"
                                        % (switch_label(switch), value))


def tap_current(currents, taps=("main", "pre", "post")):
    """current of the given taps, the sum of the drains of both switches of every unit"""
    check_currents(currents)
    return sum(currents[switch] for switch in SWITCHES if switch[0] in taps)


def wrong_side_pct(currents, high):
    # mainp high turns on the switches that draw from txn, so the n switches are off
    total = tap_current(currents)
    if total <= 0:
        raise spice.SimulationError("no tap current at the switches")
    off = "n" if high else "p"
    return 100.0 * sum(currents[switch] for switch in SWITCHES if switch[2] == off) / total


def code_error_pct(unit, points):
    """largest |I / (units * unit) - 1| in percent over (units, current) pairs"""
    points = list(points)
    if unit <= 0 or not points:
        raise spice.SimulationError("no unit current or no codes")
    return max(abs(current / (units * unit) - 1.0) for units, current in points) * 100.0


def side_capacitance(frequency, differential_impedance):
    """capacitance per side from the differential impedance of a balanced pair"""
    return np.imag(2.0 / differential_impedance) / (2 * np.pi * frequency)


def input_capacitance(frequency, voltage_per_amp):
    return np.imag(1.0 / voltage_per_amp) / (2 * np.pi * frequency)


def value_at(frequency, values, target):
    index = int(np.argmin(abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise spice.SimulationError("no ac point at %g Hz" % target)
    return values[index]


OPTIONS = ".option rshunt=1e9 pivrel=1e-2 klu"

# the level deck lost its operating point at the crossed corners ss_cold_high_vdd and ff_cold_high_rc
# with 1e9 ohm shunts and at tt and ss_cold with 1e8 ohm, so a deck that fails runs once more with 1e8
FALLBACK_OPTIONS = ".option rshunt=1e8 pivrel=1e-2 klu"
NO_OPERATING_POINT = r"solution failed|op failed|timestep too small"


def run_levels(deck, folder, expect):
    """Values of the level deck, run once more with the fallback shunts where its operating point failed."""
    note = "level deck: no operating point with 1e9 ohm shunts, run again with 1e8 ohm"
    values, _ = spice.run_with_fallback(deck, folder, ("levels", "levels_fallback"), OPTIONS, FALLBACK_OPTIONS,
                                        NO_OPERATING_POINT, note, expect)
    return values


def dc_deck(corner):
    control = []
    expect = []
    settings = [("full%d%s" % (index, "h" if high else "l"), codes, high)
                for index, codes in enumerate(FULL_CODES) for high in (True, False)]
    settings += [("main%d" % code, (code, 0, 0), True) for code in range(1, 32)]
    for name, codes, high in settings:
        control += set_state(corner, codes, high)
        control.append("op")
        names = []
        for label, vector in (("txp", "v(txp)"), ("txn", "v(txn)"), ("vbn", "v(vbn)"),
                              ("supply", "-i(vsupply)")):
            names.append("%s_%s" % (name, label))
            control.append("let %s = %s" % (names[-1], vector))
        for switch in SWITCHES:
            names.append("%s_%s_ids" % (name, switch_label(switch)))
            control.append("let %s = %s" % (names[-1], current_probe(switch)))
        control.append("print " + " ".join(names))
        expect += names
    deck = "* tx_driver static levels\n" + fixture(corner, pads=True) + save_line() + "\n"
    deck += ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    return deck, settings, expect


def switch_currents(values, name):
    """drain currents of every switch in one setting, from the printed measures"""
    currents = {}
    for switch in SWITCHES:
        key = "%s_%s_ids" % (name, switch_label(switch))
        if key not in values:
            raise spice.SimulationError("no drain current %s" % key)
        currents[switch] = values[key]
    check_currents(currents)
    return currents


def ac_deck(corner):
    control = set_state(corner, TYPICAL_CODES, True)
    control.append("ac lin 1 %g %g" % (CAP_HZ, CAP_HZ))
    control.append("let impedance = v(txp) - v(txn)")
    control.append("wrdata output_high.txt impedance")
    control += set_state(corner, TYPICAL_CODES, False)
    control.append("ac lin 1 %g %g" % (CAP_HZ, CAP_HZ))
    control.append("let impedance = v(txp) - v(txn)")
    control.append("wrdata output_low.txt impedance")
    control.append("alter @iport[acmag]=0")
    for pin in INPUTS:
        control.append("alter @i%s[acmag]=1" % pin)
        control.append("ac lin 1 %g %g" % (CAP_HZ, CAP_HZ))
        control.append("wrdata input_%s.txt v(%s)" % (pin, pin))
        control.append("alter @i%s[acmag]=0" % pin)
    lines = ["* tx_driver capacitance", fixture(corner, pads=False).rstrip()]
    lines.append("iport txn txp dc 0 ac 1")
    for pin in INPUTS:
        lines.append("i%s 0 %s dc 0 ac 0" % (pin, pin))
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def device_count(netlist, cells=("tx_driver", "bias")):
    """transistors of the named cells, each subcircuit instance counted with its own"""
    bodies = {}
    body = None
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            body = bodies.setdefault(words[1], [])
        elif words[0].lower().startswith(".ends"):
            body = None
        elif body is not None:
            body.append(words)

    def count(name, depth=0):
        if name not in bodies:
            raise spice.SimulationError("no subcircuit %s in %s" % (name, netlist))
        if depth > 8:
            raise spice.SimulationError("subcircuit %s nests too deep" % name)
        total = 0
        for words in bodies[name]:
            if words[0][0] in "Nn":
                total += 1
            elif words[0][0] in "Xx":
                total += count([word for word in words if "=" not in word][-1], depth + 1)
        return total

    found = [cell for cell in cells if cell in bodies]
    devices = sum(count(cell) for cell in found)
    if devices == 0:
        raise spice.SimulationError("no devices of %s in %s" % (" or ".join(cells), netlist))
    return devices


def main():
    corner = spice.Corner()
    folder = corner.dir / "driver"
    vdd = corner.vdd

    deck, settings, expect = dc_deck(corner)
    values = run_levels(deck, folder, expect)
    main_codes = {}
    full_codes = []
    wrong = []
    drop = []
    for name, codes, high in settings:
        txp, txn = values[name + "_txp"], values[name + "_txn"]
        check_levels(vdd, {name + "_txp": txp, name + "_txn": txn}, values[name + "_vbn"])
        currents = switch_currents(values, name)
        if name.startswith("full"):
            wrong.append(wrong_side_pct(currents, high))
            full_codes.append((FULL_UNITS, tap_current(currents)))
            drop.append(vdd - min(txp, txn))
        else:
            main_codes[codes[0]] = tap_current(currents, ("main",))
    unit = main_codes[1]
    full = "full%dh" % FULL_CODES.index(TYPICAL_CODES)
    power = vdd * values[full + "_supply"]

    for pin in ("output_high", "output_low") + tuple("input_" + pin for pin in INPUTS):
        (folder / (pin + ".txt")).unlink(missing_ok=True)
    spice.run(ac_deck(corner), folder, "capacitance")
    sides = []
    for state in ("high", "low"):
        frequency, impedance = read_ac(folder / ("output_%s.txt" % state))
        sides.append(side_capacitance(CAP_HZ, value_at(frequency, impedance, CAP_HZ)))
    inputs = {}
    for pin in INPUTS:
        frequency, voltage = read_ac(folder / ("input_%s.txt" % pin))
        inputs[pin] = input_capacitance(CAP_HZ, value_at(frequency, voltage, CAP_HZ))

    print("wrong_side_pct = %.3f" % max(wrong))
    print("unit_ua = %.2f" % (unit * 1e6))
    print("code_error_pct = %.2f" % code_error_pct(unit, list(main_codes.items()) + full_codes))
    print("full_code_error_pct = %.2f" % code_error_pct(unit, full_codes))
    print("on_side_drop_mv = %.1f" % (max(drop) * 1e3))
    print("output_cap_ff = %.2f" % (max(sides) * 1e15))
    print("power_uw = %.1f" % (power * 1e6))
    for tap, _ in TAPS:
        print("%s_input_cap_ff = %.2f" % (tap, max(inputs[tap + "p"], inputs[tap + "n"]) * 1e15))
    print("devices = %d" % device_count(corner.netlist))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, KeyError, ValueError) as error:
        print("driver bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_cpu()
