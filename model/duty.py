"""Duty loop of the model: the clock path from code to duty error, and the chopped sensor."""

import math
import operator

PHASES = 4
CODE_MIN = -32
CODE_MAX = 31


class ClockPath:
    """High time less 80 ps at a serialiser clock input, error = injected[phase] + code * step[phase] (ps).

    A positive code delays the falling edge, so it lengthens the high time. The
    code is the phase's 6-bit two's-complement duty code. step_ps is one step for
    every phase or a step for each, as measured on each phase's own clock buffer.
    """

    def __init__(self, step_ps=0.45, injected_ps=(4.0, -4.0, 4.0, -4.0)):
        self.steps_ps = per_phase("ClockPath", "code step", step_ps)
        self.injected_ps = per_phase("ClockPath", "injected error", injected_ps)
        if not all(step > 0 for step in self.steps_ps):
            raise ValueError("ClockPath: the code step must be positive, got %r" % (step_ps,))

    def error_ps(self, phase, code):
        phase = phase_index("ClockPath", phase)
        code = operator.index(code)
        if not CODE_MIN <= code <= CODE_MAX:
            raise ValueError("ClockPath: code %d is outside %d to %d" % (code, CODE_MIN, CODE_MAX))
        return self.injected_ps[phase] + code * self.steps_ps[phase]


class Sensor:
    """Strobed comparator behind the chopper.

    In its first form ds_out = 1 when e + residual + (offset, or -offset chopped) > 0.
    The comparator's offset changes sign with the chop state, so it cancels in the
    mean of the two trip codes. The residual is the part that chopping leaves, such
    as the selector's rise-fall error, and it stays in that mean.

    In its measured form trip_ps[phase][chop] is the duty error in ps above which
    ds_out is 1, and decide() needs the phase.

    stuck holds the comparator's decision at 0 or 1 ahead of the output chopper,
    which still swaps it, so ds_out then follows ds_chop (stuck at 0) or its
    inverse (stuck at 1).
    """

    def __init__(self, offset_ps=1.5, residual_ps=0.0, stuck=None, trip_ps=None):
        self.offset_ps = float(offset_ps)
        self.residual_ps = float(residual_ps)
        self.stuck = None if stuck is None else bit("stuck", stuck)
        self.trip_ps = None if trip_ps is None else trip_table(trip_ps)

    def trip(self, chop, phase=None):
        """Duty error in ps above which ds_out is 1."""
        chop = bit("chop", chop)
        if self.trip_ps is None:
            offset = self.offset_ps if chop == 0 else -self.offset_ps
            return -(self.residual_ps + offset)
        if phase is None:
            raise ValueError("Sensor: a measured sensor needs the phase")
        return self.trip_ps[phase_index("Sensor", phase)][chop]

    def decide(self, error_ps, chop, phase=None):
        chop = bit("chop", chop)
        if self.stuck is not None:
            return self.stuck ^ chop
        return int(float(error_ps) > self.trip(chop, phase))


def per_phase(owner, what, value):
    try:
        values = tuple(float(item) for item in value)
    except TypeError:
        values = (float(value),) * PHASES
    if len(values) != PHASES:
        raise ValueError("%s: %d values of the %s, one for each of the %d phases" % (owner, len(values), what, PHASES))
    if not all(math.isfinite(item) for item in values):
        raise ValueError("%s: the %s must be finite, got %r" % (owner, what, value))
    return values


def trip_table(value):
    rows = tuple(value)
    if len(rows) != PHASES:
        raise ValueError("Sensor: %d rows of trip points, one for each of the %d phases" % (len(rows), PHASES))
    table = []
    for row in rows:
        try:
            pair = tuple(float(item) for item in row)
        except (TypeError, ValueError):
            raise ValueError("Sensor: trip points of a phase must be two numbers, got %r" % (row,)) from None
        if len(pair) != 2 or not all(math.isfinite(item) for item in pair):
            raise ValueError("Sensor: each phase needs two finite trip points (chop low, chop high), got %r" % (row,))
        table.append(pair)
    return tuple(table)


def phase_index(owner, phase):
    phase = operator.index(phase)
    if not 0 <= phase < PHASES:
        raise ValueError("%s: phase %d is not 0 to %d" % (owner, phase, PHASES - 1))
    return phase


def bit(name, value):
    try:
        value = operator.index(value)
    except TypeError:
        raise ValueError("Sensor: %s must be 0 or 1, got %r" % (name, value)) from None
    if value not in (0, 1):
        raise ValueError("Sensor: %s must be 0 or 1, got %r" % (name, value))
    return value
