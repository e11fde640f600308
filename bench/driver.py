import sys
from pathlib import Path

import numpy as np

from bench import spice

TAPS = (("main", 5), ("pre", 3), ("post", 4))
LOAD_OHMS = 50.0
SWING = 0.3
CAP_HZ = 12.5e9

# the switch gates see ser4to1's load resistors (rloadp, rloadn) of rscale*288/size ohm
# to vdd, with the main serialiser at size 2 and pre and post at size 1
SERIALISER_LOAD_OHMS = 288.0
SERIALISER_SIZES = {"main": 2, "pre": 1, "post": 1}
CODE_OHMS = 1000.0

# 32 units with every tap steering the same way
FULL_CODES = ((20, 4, 8), (31, 1, 0), (17, 0, 15), (18, 7, 7))
TYPICAL_CODES = (20, 4, 8)
INPUTS = ("mainp", "mainn", "prep", "pren", "postp", "postn")


def source_ohms(tap):
    return SERIALISER_LOAD_OHMS / SERIALISER_SIZES[tap]


def fixture(corner, pads):
    # A tap at code 0 leaves its tail and the mid nodes of its units held by leakage alone.
    # Without the shunt the solver warned of a singular matrix, or at ff_cold returned a
    # garbage operating point with no error at all. The default solver also lost iref (nan)
    # in single code settings at tt and ff_cold with the serialiser loads as gate sources,
    # which KLU does not.
    lines = [
        corner.includes().rstrip(),
        ".option rshunt=1e9 pivrel=1e-2 klu",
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
    return "\n".join(lines) + "\n"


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


def tap_current(vdd, load_ohms, txp, txn):
    return ((vdd - txp) + (vdd - txn)) / load_ohms


def wrong_side_pct(vdd, txp, txn, high):
    # mainp high steers the tap current into txn, so txp is the off side
    off, on = (txp, txn) if high else (txn, txp)
    total = (vdd - off) + (vdd - on)
    if total <= 0:
        raise spice.SimulationError("no tap current at the loads")
    return 100.0 * (vdd - off) / total


def code_error_pct(unit, currents):
    """largest |I(code) / (code * unit) - 1| in percent over {code: current}"""
    if unit <= 0 or not currents:
        raise spice.SimulationError("no unit current or no codes")
    return max(abs(current / (code * unit) - 1.0) for code, current in currents.items()) * 100.0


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


def dc_deck(corner):
    control = []
    expect = []
    settings = [("full%d%s" % (index, "h" if high else "l"), codes, high)
                for index, codes in enumerate(FULL_CODES) for high in (True, False)]
    settings += [("main%d" % code, (code, 0, 0), True) for code in range(1, 32)]
    for name, codes, high in settings:
        control += set_state(corner, codes, high)
        control.append("op")
        control.append("let %s_txp = v(txp)" % name)
        control.append("let %s_txn = v(txn)" % name)
        control.append("let %s_vbn = v(vbn)" % name)
        control.append("let %s_supply = -i(vsupply)" % name)
        control.append("print %s_txp %s_txn %s_vbn %s_supply" % (name, name, name, name))
        expect += [name + "_txp", name + "_txn", name + "_vbn", name + "_supply"]
    deck = "* tx_driver static levels\n" + fixture(corner, pads=True)
    deck += ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    return deck, settings, expect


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


def device_count(netlist):
    count = 0
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] in ("tx_driver", "bias")
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "Nn":
            count += 1
    if count == 0:
        raise spice.SimulationError("no devices of tx_driver or bias in %s" % netlist)
    return count


def main():
    corner = spice.Corner()
    folder = corner.dir / "driver"
    load = LOAD_OHMS * corner.rscale
    vdd = corner.vdd

    deck, settings, expect = dc_deck(corner)
    values = spice.run(deck, folder, "levels", expect=expect)
    currents = {}
    wrong = []
    for name, codes, high in settings:
        txp, txn = values[name + "_txp"], values[name + "_txn"]
        check_levels(vdd, {name + "_txp": txp, name + "_txn": txn}, values[name + "_vbn"])
        if name.startswith("full"):
            wrong.append(wrong_side_pct(vdd, txp, txn, high))
        else:
            currents[codes[0]] = tap_current(vdd, load, txp, txn)
    unit = currents[1]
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
    print("code_error_pct = %.2f" % code_error_pct(unit, currents))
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
