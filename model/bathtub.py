"""Bathtub file of the statistical eye: header lines, then phase and the two eyes' openings."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = "phase_ps upper_mv lower_mv"
KEYS = ("corner", "run", "taps", "data", "ber", "noise_mv", "rj_ps", "bits", "smaller", "margin_mv",
        "best_phase_s", "columns")
DATA = {"random": "random precoded data", "pattern": "precoded PRBS7"}
KEY_LINE = re.compile(r"#\s*([a-z_]+)\s*=\s*(.*?)\s*$")
ROUNDING_MV = 0.002


@dataclass
class Bathtub:
    """Openings (mV) of both eyes against the phase (ps) from the smaller eye's best phase."""

    corner: str
    run: str
    taps: tuple
    data: str
    ber: float
    noise_mv: float
    rj_ps: float
    bits: int
    smaller: str
    margin_mv: float
    best_phase: float
    phase_ps: np.ndarray
    upper_mv: np.ndarray
    lower_mv: np.ndarray


def write_bathtub(path, statistical, taps, corner, run):
    """Writes a statistical eye of the model, naming its taps, corner and run."""
    run = " ".join(str(run).split())
    if not run or not re.fullmatch(r"[A-Za-z0-9_]+", str(corner)):
        raise ValueError("write_bathtub: name the run and the corner")
    if statistical.data not in DATA:
        raise ValueError("write_bathtub: data must be one of %s, got %r" % (", ".join(DATA), statistical.data))
    lines = ["# bathtub of the smaller duobinary eye at an estimated %g, model, %s"
             % (statistical.ber, DATA[statistical.data]),
             "# corner = %s" % corner,
             "# run = %s" % run,
             "# taps = %d %d %d" % (taps.pre, taps.main, taps.post),
             "# data = %s" % statistical.data,
             "# ber = %g" % statistical.ber,
             "# noise_mv = %g" % statistical.noise_mv,
             "# rj_ps = %g" % statistical.rj_ps,
             "# bits = %d" % statistical.bits,
             "# smaller = %s" % statistical.smaller,
             "# margin_mv = %.3f" % statistical.margin_mv,
             "# best_phase_s = %.6e" % statistical.phase,
             "# columns = %s" % COLUMNS]
    relative = (np.asarray(statistical.phases) - statistical.phase) * 1e12
    lines += ["%.3f %.3f %.3f" % row for row in zip(relative, statistical.upper_mv, statistical.lower_mv)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_bathtub(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError("bathtub file %s is missing" % path)
    values, rows = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = "%s line %d" % (path, number)
        if not line.strip():
            continue
        if line.startswith("#"):
            match = KEY_LINE.fullmatch(line.strip())
            if match:
                values[match.group(1)] = match.group(2)
            elif number != 1:
                raise ValueError("%s: header line is not 'key = value': %r" % (where, line))
            continue
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != 3 or not np.all(np.isfinite(row)):
            raise ValueError("%s: expected three numbers, got %r" % (where, line))
        rows.append(row)

    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ValueError("%s: header has no %s" % (path, ", ".join(missing)))
    if values["columns"] != COLUMNS:
        raise ValueError("%s: columns are %r, expected %r" % (path, values["columns"], COLUMNS))
    if values["data"] not in DATA:
        raise ValueError("%s: data %r is neither random nor pattern" % (path, values["data"]))
    if values["smaller"] not in ("upper", "lower"):
        raise ValueError("%s: smaller eye %r is neither upper nor lower" % (path, values["smaller"]))
    try:
        taps = tuple(int(field) for field in values["taps"].split())
        numbers = {key: float(values[key]) for key in ("ber", "noise_mv", "rj_ps", "margin_mv", "best_phase_s")}
        bits = int(values["bits"])
    except ValueError as error:
        raise ValueError("%s: header value is not a number (%s)" % (path, error)) from None
    if len(taps) != 3:
        raise ValueError("%s: taps must be pre, main and post" % path)
    if len(rows) < 3:
        raise ValueError("%s: %d rows, a bathtub needs 3 at least" % (path, len(rows)))
    phase, upper, lower = np.array(rows).T
    if np.any(np.diff(phase) <= 0):
        raise ValueError("%s: phases do not rise" % path)

    # the stated margin must be the smaller eye's best opening in the rows
    stated = numbers["margin_mv"]
    found = min(upper.max(), lower.max())
    if abs(stated - found) > ROUNDING_MV:
        raise ValueError("%s: margin_mv %.3f does not match the rows, which give %.3f" % (path, stated, found))
    return Bathtub(corner=values["corner"], run=values["run"], taps=taps, data=values["data"], ber=numbers["ber"],
                   noise_mv=numbers["noise_mv"], rj_ps=numbers["rj_ps"], bits=bits, smaller=values["smaller"],
                   margin_mv=stated, best_phase=numbers["best_phase_s"], phase_ps=phase, upper_mv=upper,
                   lower_mv=lower)