"""Least-squares FFE taps that bend the far-end pulse into 1 + z^-1."""

import operator
from dataclasses import dataclass

import numpy as np


@dataclass
class TapFit:
    """The first cursor lies at phase + cursor * ui on the pulse's time axis. Amplitude is in V."""

    pre: int
    main: int
    post: int
    phase: float
    cursor: int
    amplitude: float
    residual: float


def fit_taps(pulse, dt, ui, budget=32, max_pre=7, max_main=31, max_post=15, span=(-2, 12)):
    """Integer taps and sampling phase whose UI-spaced response best matches A (1 + z^-1).

    pulse is the far-end differential response (V) to a one-UI pulse of one main
    tap unit, sampled every dt from t = 0. The response is sampled at
    phase + (cursor + k) * ui for k from span[0] to span[1], and the residual is
    sum (y_k - A t_k)^2 / A^2 with A the least-squares amplitude. Pre and post are
    signed, and |pre| + main + |post| equals the budget.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or len(pulse) < 2:
        raise ValueError("fit_taps: pulse must be a 1-D array of at least 2 samples")
    if not np.all(np.isfinite(pulse)):
        raise ValueError("fit_taps: pulse holds NaN or infinite values")
    dt = _positive("dt", dt)
    ui = _positive("ui", ui)
    if ui < 2 * dt:
        raise ValueError("fit_taps: dt %.3g s is too coarse for a UI of %.3g s" % (dt, ui))
    budget, max_pre, max_main, max_post = (operator.index(x) for x in (budget, max_pre, max_main, max_post))
    if budget <= 0 or min(max_pre, max_main, max_post) < 0:
        raise ValueError("fit_taps: budget must be positive and tap limits non-negative")
    first, last = (operator.index(k) for k in span)
    if first > 0 or last < 1:
        raise ValueError("fit_taps: span %r must contain both cursors, k = 0 and 1" % (span,))

    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise ValueError("fit_taps: pulse has no positive peak")

    # every setting at the budget
    settings = [(pre, budget - abs(pre) - abs(post), post)
                for pre in range(-max_pre, max_pre + 1)
                for post in range(-max_post, max_post + 1)
                if 0 <= budget - abs(pre) - abs(post) <= max_main]
    if not settings:
        raise ValueError("fit_taps: no setting within the limits adds up to %d units" % budget)
    taps = np.array(settings, dtype=float)

    # the two duobinary cursors straddle the pulse peak, so the first cursor is
    # searched over the two UIs around the peak rather than one
    start = max(0, peak - int(round(1.5 * ui / dt)))
    stop = peak + int(round(0.5 * ui / dt))
    cursor_times = np.arange(start, stop) * dt
    end = (len(pulse) - 1) * dt
    needed = cursor_times[-1] + (last + 1) * ui
    if needed > end:
        raise ValueError("fit_taps: pulse ends at %.1f ps, the fit needs %.1f ps" % (end * 1e12, needed * 1e12))

    # pulse seen by pre, main and post at each sample, zero before t = 0
    k = np.arange(first, last + 1)
    target = ((k == 0) | (k == 1)).astype(float)
    times = cursor_times[:, None, None] + k[None, :, None] * ui + np.array([ui, 0.0, -ui])
    basis = np.interp(times, np.arange(len(pulse)) * dt, pulse, left=0.0)

    # residual of every setting from the Gram matrix of each phase:
    # sum (y - A t)^2 / A^2 = |y|^2 / A^2 - |t|^2 with A = t.y / |t|^2
    gram = np.einsum("pki,pkj->pij", basis, basis)
    projection = np.einsum("pki,k->pi", basis, target)
    norm = target @ target
    power = np.einsum("si,pij,sj->ps", taps, gram, taps)
    amplitude = projection @ taps.T / norm
    with np.errstate(divide="ignore", invalid="ignore"):
        residual = np.where(amplitude > 0, power / amplitude ** 2 - norm, np.inf)
    if not np.any(np.isfinite(residual)):
        raise ValueError("fit_taps: no setting gives a positive cursor amplitude")
    phase_index, setting_index = np.unravel_index(np.argmin(residual), residual.shape)

    # the winner again, directly
    response = basis[phase_index] @ taps[setting_index]
    best_amplitude = response @ target / norm
    best_residual = np.sum((response - best_amplitude * target) ** 2) / best_amplitude ** 2
    cursor_time = cursor_times[phase_index]
    cursor = int(np.floor(cursor_time / ui + 1e-9))
    pre, main, post = settings[setting_index]
    return TapFit(pre=pre, main=main, post=post, phase=float(max(cursor_time - cursor * ui, 0.0)),
                  cursor=cursor, amplitude=float(best_amplitude), residual=float(best_residual))


def _positive(label, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError("fit_taps: %s must be a number, got %r" % (label, value))
    if not np.isfinite(value) or value <= 0:
        raise ValueError("fit_taps: %s must be positive, got %r" % (label, value))
    return value
