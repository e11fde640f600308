"""Backplane channel: writes the ladder channel/backplane.sp and, on request, its Touchstone file."""

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import nnls

from bench import spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "backplane.sp"
TOUCHSTONE = ROOT / "build" / "channel" / "backplane.s4p"

Z0 = 50.0
INCH = 0.0254
LIGHT = 299792458.0


class Board(NamedTuple):
    name: str
    eps_eff: float
    tan_delta: float
    skin_ohm: float
    dc_ohm: float


# per inch of one trace; skin_ohm is the series resistance at 1 GHz
LINE_CARD = Board("card", 4.2, 0.018, 1.0, 0.2)
BACKPLANE = Board("board", 3.9, 0.012, 0.65, 0.12)

CONNECTOR_PAD = 45e-15
CONNECTOR_PIN = 90e-12

# None is a connector
ROUTE = ((LINE_CARD, 3), None, (BACKPLANE, 8), None, (LINE_CARD, 3))

# the top poles keep every time constant above 1.5 ps
SKIN_POLES = (3e7, 1e8, 3e8, 1e9, 3e9, 1e10, 3e10, 1e11)
DIELECTRIC_POLES = (1e8, 3e8, 1e9, 3e9, 1e10, 3e10, 1e11)

AC_POINTS = 5001
AC_STOP = 50e9
TITLE = "backplane channel, python3 -m channel.gen_backplane --touchstone (channel model, ngspice ac)"


def inch_delay(board):
    return np.sqrt(board.eps_eff) / LIGHT * INCH


def inch_capacitance(board):
    return inch_delay(board) / Z0


def skin_pairs(board):
    """Parallel R-L pairs, in series, whose impedance follows skin_ohm (1 + j) sqrt(f / 1 GHz)."""
    freq = np.logspace(8, np.log10(AC_STOP), 200)
    omega = 2 * np.pi * freq
    target = board.skin_ohm * (1 + 1j) * np.sqrt(freq / 1e9)
    taus = 1 / (2 * np.pi * np.array(SKIN_POLES))
    basis = np.array([1j * omega * tau / (1 + 1j * omega * tau) for tau in taus]).T
    weight = np.tile(1 / np.abs(target), 2)
    matrix = np.vstack([basis.real, basis.imag]) * weight[:, None]
    goal = np.concatenate([target.real, target.imag]) * weight
    resistances, _ = nnls(matrix, goal)
    return [(r, r * tau) for r, tau in zip(resistances, taus) if r > 0]


def dielectric_branches(board):
    """Series R-C branches, in parallel, whose conductance follows 2 pi f C tan_delta."""
    freq = np.logspace(np.log10(3e8), np.log10(AC_STOP), 200)
    omega = 2 * np.pi * freq
    target = omega * inch_capacitance(board) * board.tan_delta
    taus = 1 / (2 * np.pi * np.array(DIELECTRIC_POLES))
    basis = np.array([(omega * tau) ** 2 / (1 + (omega * tau) ** 2) for tau in taus]).T
    conductances, _ = nnls(basis / target[:, None], np.ones_like(target))
    return [(1 / g, g * tau) for g, tau in zip(conductances, taus) if g > 0]


def value(number):
    return "%.6g" % number


def inch_subckt(board):
    """One inch of one trace: series arm, shunt arm and a lossless line."""
    skin = skin_pairs(board)
    dielectric = dielectric_branches(board)
    lines = [".subckt bp_%s_inch a b" % board.name, "rdc a s0 %s" % value(board.dc_ohm)]

    # series arm
    node = 0
    lines.append("* skin")
    for index, (resistance, inductance) in enumerate(skin, 1):
        lines.append("rs%d s%d s%d %s" % (index, node, node + 1, value(resistance / 2)))
        lines.append("ls%d s%d s%d %s" % (index, node, node + 1, value(inductance / 2)))
        node += 1
    lines.append("* dielectric, dual")
    for index, (resistance, capacitance) in enumerate(dielectric, 1):
        tau = resistance * capacitance
        dual = Z0 ** 2 / (2 * resistance)
        lines.append("rg%d s%d s%d %s" % (index, node, node + 1, value(dual)))
        lines.append("lg%d s%d s%d %s" % (index, node, node + 1, value(dual * tau)))
        node += 1
    middle = "s%d" % node

    # shunt arm
    lines.append("* dielectric")
    for index, (resistance, capacitance) in enumerate(dielectric, 1):
        lines.append("rd%d %s d%d %s" % (index, middle, index, value(2 * resistance)))
        lines.append("cd%d d%d 0 %s" % (index, index, value(capacitance / 2)))
    lines.append("* skin, dual")
    for index, (resistance, inductance) in enumerate(skin, 1):
        tau = inductance / resistance
        dual = 2 * Z0 ** 2 / resistance
        lines.append("rk%d %s k%d %s" % (index, middle, index, value(dual)))
        lines.append("ck%d k%d 0 %s" % (index, index, value(tau / dual)))

    lines.append("t1 %s 0 b 0 z0=%s td=%s rel=10" % (middle, value(Z0), value(inch_delay(board))))
    lines.append(".ends bp_%s_inch" % board.name)
    return "\n".join(lines) + "\n"


def connector_subckt():
    return "\n".join([
        ".subckt bp_connector a b",
        "cpad1 a 0 %s" % value(CONNECTOR_PAD),
        "lpin a b %s" % value(CONNECTOR_PIN),
        "cpad2 b 0 %s" % value(CONNECTOR_PAD),
        ".ends bp_connector",
    ]) + "\n"


def route(side, start, end):
    cells = []
    for segment in ROUTE:
        if segment is None:
            cells.append("bp_connector")
        else:
            board, inches = segment
            cells += ["bp_%s_inch" % board.name] * inches
    nodes = [start] + ["%s%d" % (side, k) for k in range(1, len(cells))] + [end]
    return ["x%s%d %s %s %s" % (side, k + 1, nodes[k], nodes[k + 1], cell) for k, cell in enumerate(cells)]


def netlist():
    boards = []
    for segment in ROUTE:
        if segment is not None and segment[0] not in boards:
            boards.append(segment[0])
    inches = sum(segment[1] for segment in ROUTE if segment is not None)
    text = [
        "* backplane channel, written by python3 -m channel.gen_backplane; edit the generator, not this file",
        "* %g in of loosely coupled 100 ohm stripline, a 50 ohm line a side: line card, connector, backplane,"
        % inches,
        "* connector, line card",
        "* Each inch splits its loss between a series arm and a shunt arm that are duals about 50 ohm,",
        "* so a section matches 50 ohm at every frequency and the sections do not build reflection ripple.",
        "* rel=10 keeps the lines from setting a breakpoint at every bend of their inputs.",
        "",
    ]
    for board in boards:
        text.append(inch_subckt(board))
    text.append(connector_subckt())
    text.append(".subckt backplane inp inn outp outn")
    text += route("p", "inp", "outp")
    text += route("n", "inn", "outn")
    text.append(".ends backplane")
    return "\n".join(text) + "\n"


def touchstone_deck(netlist_path):
    lines = ["backplane s-parameters", ".include %s" % netlist_path]
    vectors = []
    for drive in range(1, 5):
        ports = ["p%d_%d" % (drive, port) for port in range(1, 5)]
        lines.append("x%d %s backplane" % (drive, " ".join(ports)))
        for port, node in enumerate(ports, 1):
            if port == drive:
                lines.append("v%d s%d 0 dc 0 ac 2" % (drive, drive))
                lines.append("r%d_%d s%d %s 50" % (drive, port, drive, node))
            else:
                lines.append("r%d_%d %s 0 50" % (drive, port, node))
        vectors += ["real(v(%s)) imag(v(%s))" % (node, node) for node in ports]
    lines += [
        ".control",
        "ac lin %d 0 %g" % (AC_POINTS, AC_STOP),
        "wrdata backplane_ac.txt %s" % " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate_s(folder, netlist_path=NETLIST):
    """4-port S-parameters from one ngspice ac run, ports inp, inn, outp, outn at 50 ohm."""
    folder = Path(folder)
    spice.run(touchstone_deck(Path(netlist_path).resolve()), folder, "backplane_ac")
    freq, columns = spice.read_wrdata(folder / "backplane_ac.txt", 32)
    if len(freq) != AC_POINTS:
        raise spice.SimulationError("ac gave %d points, expected %d" % (len(freq), AC_POINTS))

    # a source of 2 V behind 50 ohm sends an incident wave of 1
    s = np.zeros((len(freq), 4, 4), complex)
    for drive in range(4):
        for port in range(4):
            k = 2 * (4 * drive + port)
            s[:, port, drive] = columns[k] + 1j * columns[k + 1]
        s[:, drive, drive] -= 1
    return freq, s


def write_touchstone(path, freq, s, title=TITLE):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as out:
        out.write("! %s\n" % title)
        out.write("! ports: 1 inp, 2 inn, 3 outp, 4 outn\n")
        out.write("# Hz S RI R 50\n")
        for k, f in enumerate(freq):
            for row in range(4):
                pairs = " ".join("%.10g %.10g" % (x.real, x.imag) for x in s[k, row])
                out.write(("%.10g " % f if row == 0 else "  ") + pairs + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m channel.gen_backplane")
    parser.add_argument("--touchstone", action="store_true", help="write %s from ngspice ac" % TOUCHSTONE)
    args = parser.parse_args(argv)

    if args.touchstone:
        freq, s = simulate_s(TOUCHSTONE.parent / "touchstone")
        write_touchstone(TOUCHSTONE, freq, s)
        print("wrote %s" % TOUCHSTONE)
    else:
        NETLIST.write_text(netlist())
        print("wrote %s" % NETLIST)
    return 0


if __name__ == "__main__":
    sys.exit(main())
