"""Backplane channel: writes the ladder channel/backplane.sp and, on request, its Touchstone file."""

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import nnls
from scipy.special import ellipk

from bench import spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "backplane.sp"
TOUCHSTONE = ROOT / "build" / "channel" / "backplane.s4p"

Z0 = 50.0
INCH = 0.0254
LIGHT = 299792458.0
FREE_SPACE = 376.730313


class Board(NamedTuple):
    name: str
    eps_r: float
    tan_delta: float
    skin_ohm: float
    dc_ohm: float
    width: float
    spacing: float
    planes: float


# per inch of one trace; skin_ohm is the series resistance at 1 GHz
# edge-coupled stripline between two planes; width, spacing and plane spacing in metres
LINE_CARD = Board("card", 4.2, 0.018, 1.0, 0.2, 0.125e-3, 0.15e-3, 0.30e-3)
BACKPLANE = Board("board", 3.9, 0.012, 0.65, 0.12, 0.18e-3, 0.20e-3, 0.40e-3)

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


def mode_impedances(board):
    """Even- and odd-mode impedances of the pair, zero-thickness strips centred between the planes.

    Closed form of S. B. Cohn, Shielded Coupled-Strip Transmission Line (IRE Transactions on
    Microwave Theory and Techniques, October 1955), for coupled strips of zero thickness:
    Z = eta0 / (4 sqrt(eps_r)) K(k') / K(k), with k = tanh(pi w / 2b) tanh(pi (w + s) / 2b)
    for the even mode and k = tanh(pi w / 2b) coth(pi (w + s) / 2b) for the odd mode.
    """
    edge = np.tanh(np.pi * board.width / (2 * board.planes))
    reach = np.pi * (board.width + board.spacing) / (2 * board.planes)
    scale = FREE_SPACE / (4 * np.sqrt(board.eps_r))

    def impedance(k):
        return scale * ellipk(1 - k * k) / ellipk(k * k)

    return impedance(edge * np.tanh(reach)), impedance(edge / np.tanh(reach))


def even_impedance(board):
    return mode_impedances(board)[0]


def coupling_impedance(board):
    """Line between the two traces that lifts the odd-mode admittance from 1/Ze to 1/Z0."""
    return 2 / (1 / Z0 - 1 / even_impedance(board))


def inch_delay(board):
    return np.sqrt(board.eps_r) / LIGHT * INCH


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


def section(board, tag, impedance, ports):
    """One inch of one line at `impedance`: series arm, shunt arm and a lossless line.

    The 50 ohm section is scaled by impedance / Z0, so every copy has the same propagation.
    ports are the line's start, the start's reference, its end and the end's reference.
    """
    scale = impedance / Z0
    start, start_reference, end, end_reference = ports
    skin = skin_pairs(board)
    dielectric = dielectric_branches(board)

    # every copy keeps its share of the dc resistance, or the copy between the traces would carry
    # the odd-mode current round the trace resistance at dc
    lines = ["rdc%s %s %ss0 %s" % (tag, start, tag, value(scale * board.dc_ohm))]

    # series arm
    node = 0
    for index, (resistance, inductance) in enumerate(skin, 1):
        lines.append("rs%d%s %ss%d %ss%d %s" % (index, tag, tag, node, tag, node + 1, value(scale * resistance / 2)))
        lines.append("ls%d%s %ss%d %ss%d %s" % (index, tag, tag, node, tag, node + 1, value(scale * inductance / 2)))
        node += 1
    for index, (resistance, capacitance) in enumerate(dielectric, 1):
        tau = resistance * capacitance
        dual = scale * Z0 ** 2 / (2 * resistance)
        lines.append("rg%d%s %ss%d %ss%d %s" % (index, tag, tag, node, tag, node + 1, value(dual)))
        lines.append("lg%d%s %ss%d %ss%d %s" % (index, tag, tag, node, tag, node + 1, value(dual * tau)))
        node += 1
    middle = "%ss%d" % (tag, node)

    # shunt arm
    for index, (resistance, capacitance) in enumerate(dielectric, 1):
        lines.append("rd%d%s %s %sd%d %s" % (index, tag, middle, tag, index, value(scale * 2 * resistance)))
        lines.append("cd%d%s %sd%d %s %s" % (index, tag, tag, index, start_reference,
                                             value(capacitance / (2 * scale))))
    for index, (resistance, inductance) in enumerate(skin, 1):
        tau = inductance / resistance
        dual = scale * 2 * Z0 ** 2 / resistance
        lines.append("rk%d%s %s %sk%d %s" % (index, tag, middle, tag, index, value(dual)))
        lines.append("ck%d%s %sk%d %s %s" % (index, tag, tag, index, start_reference, value(tau / dual)))

    lines.append("t%s %s %s %s %s z0=%s td=%s rel=10" % (tag, middle, start_reference, end, end_reference,
                                                          value(impedance), value(inch_delay(board))))
    return lines


def inch_subckt(board):
    """One inch of the pair: each trace to the planes at Ze, and a line between the traces."""
    lines = [".subckt bp_%s_inch ap an bp bn" % board.name, "* trace p to the planes"]
    lines += section(board, "p", even_impedance(board), ("ap", "0", "bp", "0"))
    lines.append("* trace n to the planes")
    lines += section(board, "n", even_impedance(board), ("an", "0", "bn", "0"))
    lines.append("* between the traces")
    lines += section(board, "c", coupling_impedance(board), ("ap", "an", "bp", "bn"))
    lines.append(".ends bp_%s_inch" % board.name)
    return "\n".join(lines) + "\n"


def connector_parts():
    """Pad capacitance to ground, pad-to-pad capacitance, pin inductance and the pins' coupling.

    The odd mode keeps 45 fF and 90 pH a side. The even mode takes the backplane's ratio
    Ze / Z0 in inductance and its inverse in capacitance, so both modes keep one delay.
    """
    ratio = even_impedance(BACKPLANE) / Z0
    ground = CONNECTOR_PAD / ratio
    mutual = (CONNECTOR_PAD - ground) / 2
    inductance = CONNECTOR_PIN * (1 + ratio) / 2
    coupling = (ratio - 1) / (ratio + 1)
    return ground, mutual, inductance, coupling


def connector_subckt():
    ground, mutual, inductance, coupling = connector_parts()
    return "\n".join([
        ".subckt bp_connector ap an bp bn",
        "cpad1p ap 0 %s" % value(ground),
        "cpad1n an 0 %s" % value(ground),
        "cpad1c ap an %s" % value(mutual),
        "lpinp ap bp %s" % value(inductance),
        "lpinn an bn %s" % value(inductance),
        "kpin lpinp lpinn %s" % value(coupling),
        "cpad2p bp 0 %s" % value(ground),
        "cpad2n bn 0 %s" % value(ground),
        "cpad2c bp bn %s" % value(mutual),
        ".ends bp_connector",
    ]) + "\n"


def route():
    cells = []
    for segment in ROUTE:
        if segment is None:
            cells.append("bp_connector")
        else:
            board, inches = segment
            cells += ["bp_%s_inch" % board.name] * inches
    nodes = [("inp", "inn")] + [("p%d" % k, "n%d" % k) for k in range(1, len(cells))] + [("outp", "outn")]
    return ["x%d %s %s %s %s %s" % (k + 1, nodes[k][0], nodes[k][1], nodes[k + 1][0], nodes[k + 1][1], cell)
            for k, cell in enumerate(cells)]


def netlist():
    boards = []
    for segment in ROUTE:
        if segment is not None and segment[0] not in boards:
            boards.append(segment[0])
    inches = sum(segment[1] for segment in ROUTE if segment is not None)
    text = [
        "* backplane channel, written by python3 -m channel.gen_backplane; edit the generator, not this file",
        "* %g in of edge-coupled 100 ohm stripline: line card, connector, backplane, connector, line card" % inches,
        "* Each inch splits its loss between a series arm and a shunt arm that are duals about the line's",
        "* impedance, so a section is matched at every frequency and the sections build no reflection ripple.",
        "* Each trace runs to the planes at the even-mode impedance, and a line between the traces lifts the",
        "* odd mode to 50 ohm. In a homogeneous dielectric that line is the pair's coupling capacitance and",
        "* mutual inductance at once. All three are scaled copies of one section, so the modes share one loss.",
        "* rel=10 keeps the lines from setting a breakpoint at every bend of their inputs.",
    ]
    for board in boards:
        even, odd = mode_impedances(board)
        text.append("* %s: w %g um, s %g um, planes %g um apart, eps_r %g: Ze %.2f ohm, Zo %.2f ohm (Cohn)"
                    % (board.name, board.width * 1e6, board.spacing * 1e6, board.planes * 1e6, board.eps_r,
                       even, odd))
    text.append("")
    for board in boards:
        text.append(inch_subckt(board))
    text.append(connector_subckt())
    text.append(".subckt backplane inp inn outp outn")
    text += route()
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
