"""Seeded threshold mismatch: every transistor of a netlist gets its own delvtrand."""

import re
from pathlib import Path

from bench.spice import SimulationError

# 34 mV at one fin, from 1.3 mV um over a fin's 70.5 nm effective width and 21 nm length
SIGMA_ONE_FIN = 0.034


def with_mismatch(text, sigma=SIGMA_ONE_FIN):
    """The netlist with delvtrand={agauss(0, sigma/sqrt(nfin), 1)} on every device line.

    agauss is drawn again for every instance when ngspice expands the subcircuits,
    so each copy of a block gets its own offsets, and .option seed fixes the draw.
    """
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out = []
    devices = 0
    for line in lines:
        if line[:1] in ("N", "n"):
            if re.search(r"\sdelvtrand=", line, re.I):
                raise SimulationError("device %s already carries delvtrand" % line.split()[0])
            fins = re.search(r"\snfin=(\{[^}]+\}|[^\s{}]+)(\s|$)", line, re.I)
            if not fins:
                raise SimulationError("device %s has no fin count" % line.split()[0])
            count = fins.group(1).strip("{}")
            line += " delvtrand={agauss(0, %g/sqrt(%s), 1)}" % (sigma, count)
            devices += 1
        out.append(line)
    if not devices:
        raise SimulationError("no devices to mismatch")
    return "\n".join(out) + "\n"


def mismatch_includes(corner, folder, seed, sigma=SIGMA_ONE_FIN):
    """Writes the corner's netlist with mismatch into folder and returns the deck lines that
    take it, in place of corner.includes().

    ngspice keeps the first .option seed it reads, and the corner's header sets one, so
    the mismatch seed is placed ahead of the header.
    """
    source = Path(corner.netlist)
    if not source.is_file():
        raise SimulationError("missing netlist %s" % source)
    seed = int(seed)
    if seed < 1:
        raise SimulationError("mismatch seed must be a positive integer, got %d" % seed)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ("%s_seed%d.sp" % (source.stem, seed))
    path.write_text(with_mismatch(source.read_text(), sigma))
    return ".option seed=%d\n%s" % (seed, corner.includes(netlist=path))
