"""ngspice runs for the benches: corner, run folder, kit cells and log checks."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
KIT_SCHEMATICS = PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_R.cdl"
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
EDGE = 10e-12

# multiplies the corner's cwire, to see how the margins move with the wire loads of a layout
WIRE_LOAD = "PINTREL_WIRE_LOAD"

# an aborted transient can still exit 0, so the log is read for these
FATAL = (
    re.compile(r"^\s*error(\s+on\b|\s*:)", re.I | re.M),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"no simulations run", re.I),
    re.compile(r"doanalyses", re.I),
)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands to a command bench through the environment."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not env.get(k)]
        if missing:
            raise SimulationError("not run by signoff: %s unset (use 'signoff sim')" % ", ".join(missing))
        self.name = env["SIGNOFF_CORNER"]
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.dir = Path(env["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError("missing %s" % path)
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.rscale = float(env.get("SIGNOFF_RSCALE", "1"))
        self.cscale = float(env.get("SIGNOFF_CSCALE", "1"))
        self.wire_load = wire_load(env)
        if self.wire_load != 1 and not env.get("SIGNOFF_CWIRE"):
            raise SimulationError("%s is %g, but the corner gives no cwire to scale" % (WIRE_LOAD, self.wire_load))
        self.cwire = float(env.get("SIGNOFF_CWIRE", "0.15e-15")) * self.wire_load
        self.seed = env.get("SIGNOFF_SEED") or ""

    def includes(self, netlist=None):
        text = ".include %s\n.include %s\n" % (self.header, self.netlist if netlist is None else netlist)
        if self.wire_load != 1:
            # ngspice takes the last .param of a name, in every subcircuit whichever file defines it
            text += ".param cwire=%.6g\n" % self.cwire
        return text


def wire_load(env):
    """Factor on every wire load from PINTREL_WIRE_LOAD, 1 when it is unset."""
    if WIRE_LOAD not in env:
        return 1.0
    text = env[WIRE_LOAD]
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise SimulationError("%s must be a positive number, not %r" % (WIRE_LOAD, text))
    return value


def cpu_seconds():
    """User and system time of this process and of every child process it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu(elsewhere=0.0):
    """The bench's last line, which the CPU ledger of the results reads; elsewhere is the time of work that the
    bench read and that another process did for it (the layout that make test starts ahead of bench flow)."""
    if not elsewhere >= 0:
        raise ValueError("processor time elsewhere must be a number of seconds, not %r" % (elsewhere,))
    print("cpu_s = %.1f" % (cpu_seconds() + elsewhere), flush=True)


def spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        raise SimulationError("missing device model %s" % OSDI)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi %s\n" % OSDI)


def kit_cells(names, source=KIT_CELLS):
    """Subcircuits of kit cells from the extracted netlist, rewritten for the OSDI models.

    Devices get the N prefix and lose W, which BSIM-CMG does not take. Resistors
    below 10 mohm are raised to 10 mohm, because the 10 uohm shorts of the
    extraction stop the operating point.
    """
    text = Path(source).read_text().splitlines()
    wanted = set(names)
    found = set()
    out = []
    keep = False
    for line in text:
        low = line.lower()
        if low.startswith(".subckt"):
            name = line.split()[1]
            base = name.split("%")[0][3:] if name.startswith("PM_") else name
            keep = base in wanted
            if keep and name in wanted:
                found.add(name)
        if keep:
            line = line.replace("%", "_")
            if line[:1] in ("M", "m"):
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            line = re.sub(r"\s\$.*$", "", line)
            match = re.match(r"^(r\S+\s+\S+\s+\S+\s+)(\S+)(.*)$", line)
            if match and float(match.group(2)) < 1e-2:
                line = match.group(1) + "0.01" + match.group(3)
            if line.strip() not in ("+", ""):
                out.append(line)
        if low.startswith(".ends"):
            keep = False
    lost = wanted - found
    if lost:
        raise SimulationError("kit cells not found in %s: %s" % (source, ", ".join(sorted(lost))))
    return "\n".join(out) + "\n"


def kit_schematics(names, source=KIT_SCHEMATICS):
    """Kit cells from the schematic netlist, with the port order of the extracted one.

    The long lane bench takes these for its input buffers, because the extracted
    views add about a hundred nodes a cell and a third to its run time.
    """
    text = Path(source).read_text()
    out = []
    for name in names:
        match = re.search(r"^\.SUBCKT %s (.*?)^\.ENDS" % re.escape(name), text, re.M | re.S | re.I)
        if not match:
            raise SimulationError("kit cell %s not found in %s" % (name, source))
        lines = match.group(0).splitlines()
        ports = lines[0].split()[2:]
        if sorted(ports) != ["A", "VDD", "VSS", "Y"]:
            raise SimulationError("kit cell %s has ports %s, expected A VDD VSS Y" % (name, " ".join(ports)))
        out.append(".subckt %s VSS VDD A Y" % name)
        for line in lines[1:-1]:
            if line[:1] in ("M", "m"):
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            out.append(line)
        out.append(".ends")
    return "\n".join(out) + "\n"


def check_log(log, expect=()):
    for pattern in FATAL:
        hit = pattern.search(log)
        if hit:
            line = log[max(0, log.rfind("\n", 0, hit.start())):].splitlines()
            raise SimulationError("ngspice: %s" % (line[1] if len(line) > 1 else hit.group(0)).strip())
    values = measures(log)
    lost = [name for name in expect if name.lower() not in values]
    if lost:
        raise SimulationError("measures that did not run: %s" % ", ".join(lost))
    return values


def measures(log):
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        name = match.group(1).lower()
        try:
            values[name] = float(match.group(2))
        except ValueError:
            continue
    return values


def run(deck, folder, name, expect=(), timeout=3600):
    """Runs one deck in its own folder and returns its measures; any failure raises."""
    folder = Path(folder)
    spiceinit(folder)
    path = folder / (name + ".sp")
    path.write_text(deck)
    log_path = folder / (name + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError("%s: ngspice ran past %d s" % (name, timeout))
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exit %d, see %s" % (name, result.returncode, log_path))
    return check_log(log, expect)


def run_with_fallback(deck, folder, names, options, fallback, failure, note, expect=()):
    """Runs a deck as names[0], and once more as names[1] with fallback in place of options where it
    failed and its log matches failure (a regular expression). Returns (measures, name of the run that counted)."""
    folder = Path(folder)
    name, second = names
    try:
        return run(deck, folder, name, expect), name
    except SimulationError:
        log = folder / (name + ".log")
        if not log.is_file() or not re.search(failure, log.read_text(), re.I):
            raise
    print("# %s" % note, flush=True)
    return run(deck.replace(options, fallback), folder, second, expect), second


def read_wrdata(path, columns):
    """Reads a wrdata file of `columns` vectors into (time, [values...])."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError("missing waveform %s" % path)
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise SimulationError("%s: expected %d columns, found %s" % (path, 2 * columns, data.shape))
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


def pwl(name, node, initial, times, levels, vdd, edge=EDGE):
    """PWL source of logic levels (0 or 1) whose edges are centred on `times`.

    Changes closer to time zero than one edge are dropped, because their ramps
    would start before the source does.
    """
    points = ["0 %.6g" % (initial * vdd)]
    level = initial
    for time, value in zip(times, levels):
        if value == level or time < edge:
            continue
        points.append("%.6e %.6g" % (time - edge / 2, level * vdd))
        points.append("%.6e %.6g" % (time + edge / 2, value * vdd))
        level = value
    return "V%s %s 0 PWL(%s)\n" % (name, node, " ".join(points))


def clock_pwl(name, node, first_rise, period, stop, vdd, edge=EDGE):
    """PWL source of a 50% clock with rising edges centred on first_rise + n*period, up to stop."""
    rise = first_rise - period * np.ceil(first_rise / period)
    initial = int(rise + period / 2 > 0)
    times, levels = [], []
    while rise < stop:
        times += [rise, rise + period / 2]
        levels += [1, 0]
        rise += period
    return pwl(name, node, initial, times, levels, vdd, edge)


def smooth_clock(name, node, first_rise, period, vdd, edge=EDGE, low_until=0.0):
    """Behavioural source of a 50% clock with tanh edges, rising edges centred on first_rise + n*period.

    Its 10 to 90% time equals that of a PWL ramp of `edge`. Unlike a PWL source it sets no
    breakpoints, each of which cuts ngspice's time step, and a lane run has one every 20 ps.
    Its levels are fixed numbers, which ngspice scales with the supplies while it steps the
    sources for a transient's operating point, as it does a PWL source. It holds its first
    level up to the first top or bottom after time zero, so that the operating point never
    sees a clock halfway.
    """
    if not period > 2 * edge > 0:
        raise SimulationError("clock period %.3g s is too short for %.3g s edges" % (period, edge))
    sharpness = 2 * np.arctanh(0.8) * period / (2 * np.pi * 0.8 * edge)
    wave = "%.6g*0.5*(1+tanh(%.6g*sin(%.12g*(time-%.6e))))" % (vdd, sharpness, 2 * np.pi / period, first_rise)
    turn = int(np.ceil(-(first_rise + period / 4) / (period / 2) - 1e-9))
    flat = first_rise + period / 4 + turn * period / 2
    if flat > 1e-15:
        wave = "time < %.6e ? %.6g : %s" % (flat, vdd if turn % 2 == 0 else 0.0, wave)
    if low_until > 0:
        # the clock joins the wave at one of its bottoms, so the step is nowhere
        bottoms = (low_until - first_rise + period / 4) / period
        if abs(bottoms - round(bottoms)) > 1e-6:
            raise SimulationError("a clock can be held low only up to one of its low points")
        wave = "time < %.6e ? 0 : %s" % (low_until, wave)
    return "B%s %s 0 V = %s\n" % (name, node, wave)


def smooth_levels(name, node, initial, times, levels, vdd, edge=EDGE):
    """Behavioural source of logic levels (0 or 1) with tanh edges centred on `times`.

    Its 10 to 90% time equals that of a PWL ramp of `edge`, and like smooth_clock it sets
    no breakpoints. Each breakpoint of a PWL source costs the lane three or four extra time
    points, because ngspice starts again from a tenth of the step after it.
    """
    sharpness = 2 * np.arctanh(0.8) / (0.8 * edge)
    terms = []
    level = initial
    for time, value in zip(times, levels):
        if value not in (0, 1):
            raise SimulationError("source %s: level %r is not 0 or 1" % (name, value))
        if value == level:
            continue
        if time < 20 * edge:
            raise SimulationError("source %s: a change at %.3g s is too close to time zero" % (name, time))
        terms.append("%s0.5*(1+tanh(%.6g*(time-%.6e)))" % ("+" if value else "-", sharpness, time))
        level = value
    return "B%s %s 0 V = %.6g*(%d%s)\n" % (name, node, vdd, initial, "".join(terms))


def check_operating_point(log):
    """Fails a run whose operating point came from ngspice's transient fallback.

    When gmin and source stepping both fail, ngspice finds a starting point by a
    pseudo-transient and reports success. That point can be another state of the
    circuit, and a lane run at tt started from one drew 17.2 mA against 12.4 mA and
    carried the excess for 5 ns.
    """
    if re.search(r"source stepping failed", log, re.I):
        raise SimulationError("operating point not found by gmin or source stepping "
                              "(ngspice fell back to a pseudo-transient start)")


def check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise SimulationError("waveform needs two equal vectors of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SimulationError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise SimulationError("waveform time runs backwards")
    return time, value


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated between samples.

    A sample exactly at the level counts as above it.
    """
    time, value = check_waveform(time, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def mean_power(time, current, vdd, begin, end):
    """Mean power delivered by a supply from its source current (negative when it delivers)."""
    time, current = check_waveform(time, current)
    if not time[0] <= begin < end <= time[-1]:
        raise SimulationError("power window %.1f to %.1f ps lies outside the waveform (%.1f to %.1f ps)"
                              % (begin * 1e12, end * 1e12, time[0] * 1e12, time[-1] * 1e12))
    inside = (time > begin) & (time < end)
    times = np.concatenate(([begin], time[inside], [end]))
    currents = np.concatenate(([np.interp(begin, time, current)], current[inside],
                               [np.interp(end, time, current)]))
    power = -vdd * np.trapezoid(currents, times) / (end - begin)
    if not np.isfinite(power) or power <= 0:
        raise SimulationError("supply power %r is not positive" % power)
    return power


def initial_conditions(values):
    """An .ic line setting each named net to its value in volts."""
    if not values:
        raise SimulationError("no initial conditions given")
    return ".ic %s\n" % " ".join("v(%s)=%.6g" % (node, value) for node, value in sorted(values.items()))


def sensor_start(instance, vdd):
    """Start of a duty_sensor's output latch, {net: volts} for initial_conditions, with its out low.

    The latch holds either state while the strobe is low, so a deck that leaves it free
    starts in whichever state the solver happens to find.
    """
    return {instance + ".high": 0.0, instance + ".high_b": vdd}


def bias_point(corner, folder, iref, name="bias_point"):
    """Operating point of the bias block alone on the bench reference, as {net: volts}.

    Benches that start their transient from zero (uic) preset the block's nets
    with these, because its decoupling would otherwise take about 20 ns to charge.
    """
    nodes = ("iref", "vbn", "vbs")
    deck = ("bias operating point at %s\n%svsupply vdd 0 %g\niref vdd iref %g\n"
            "Xbias iref vbn vbs vdd 0 bias\n.control\nop\n%sprint %s\n.endc\n.end\n"
            % (corner.name, corner.includes(), corner.vdd, iref,
               "".join("let bias_%s = v(%s)\n" % (node, node) for node in nodes),
               " ".join("bias_" + node for node in nodes)))
    values = run(deck, folder, name, expect=["bias_" + node for node in nodes])
    point = {node: values["bias_" + node] for node in nodes}
    for node, value in point.items():
        if not 0 < value < corner.vdd:
            raise SimulationError("bias %s sits at %.4g V, outside the supply" % (node, value))
    return point
