"""Far-pad eye, decode, level ratio and energy of the duobinary lane."""

import operator
from dataclasses import dataclass

import numpy as np

PRBS7_PERIOD = 127
PRECODED_PERIOD = 2 * PRBS7_PERIOD

LOCK_STEP = 1e-12
LOCK_MIN_BITS = 32
LOCK_MIN_CORRELATION = 0.5
LOCK_AMBIGUITY = 0.9

# each eye peaks in a cusp over the sampling phase, and a 0.5 ps grid read the lane's
# eye at tt up to 0.4 mV low, by an amount that moved with where the grid fell
EYE_STEP = 0.01e-12

FLAT_TOLERANCE = 1e-9


@dataclass
class Eye:
    """Heights in mV, phase in s from t_first, thresholds and samples in V.

    phases, upper_heights and lower_heights hold the whole scan (s and V),
    including the UI on either side reached with the labels moved by one bit.
    """

    upper_mv: float
    lower_mv: float
    smaller: str
    height_mv: float
    width_ui: float
    phase: float
    upper_threshold: float
    lower_threshold: float
    level_ratio: float
    samples: np.ndarray
    decoded: np.ndarray
    phases: np.ndarray
    upper_heights: np.ndarray
    lower_heights: np.ndarray


def prbs7(n, state=0x7F):
    """PRBS7 of x^7 + x^6 + 1 from a Fibonacci register.

    Bit 6 of the state is the oldest bit. Each step outputs state[6] XOR state[5]
    and shifts it in at bit 0, so the first bit out is the feedback of the seed
    (0 from 0x7F, followed by 0 0 0 0 0 1).
    """
    n = operator.index(n)
    state = operator.index(state)
    if n <= 0:
        raise ValueError("prbs7: bit count must be positive, got %d" % n)
    if not 0 < state < 128:
        raise ValueError("prbs7: state must be a nonzero 7-bit value, got %#x" % state)

    period = np.empty(PRBS7_PERIOD, dtype=int)
    for i in range(PRBS7_PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        period[i] = bit
    return np.resize(period, n)


def precode(d, p_init=0):
    """p[n] = p[n-1] XNOR d[n], starting from p[-1] = p_init."""
    d = _bits("precode", d)
    p_init = _bit("precode", p_init)
    return p_init ^ (np.cumsum(1 - d) & 1)


def levels(p, p_init):
    """Sent level of each bit: +1 when p[n] and p[n-1] are 1, -1 when both are 0, else 0."""
    p = _bits("levels", p)
    p_init = _bit("levels", p_init)
    previous = np.concatenate(([p_init], p[:-1]))
    return p + previous - 1


def lock(t, v, sent_levels, ui, t_min, t_max):
    """Time of the first bit's sampling reference, searched on a 1 ps grid in [t_min, t_max]."""
    t, v = _waveform("lock", t, v)
    sent = _sent_levels("lock", sent_levels)
    ui = _positive("lock", "ui", ui)
    t_min = _finite("lock", "t_min", t_min)
    t_max = _finite("lock", "t_max", t_max)
    if len(sent) < LOCK_MIN_BITS:
        raise ValueError("lock: %d bits are too few for a clear match, %d at least"
                         % (len(sent), LOCK_MIN_BITS))
    if t_max < t_min:
        raise ValueError("lock: t_max %.4g s is before t_min %.4g s" % (t_max, t_min))
    last = t_max + (len(sent) - 1) * ui
    if t_min < t[0] or last > t[-1]:
        raise ValueError("lock: waveform covers %.1f to %.1f ps, the search needs %.1f to %.1f ps"
                         % (t[0] * 1e12, t[-1] * 1e12, t_min * 1e12, last * 1e12))

    count = int(np.floor((t_max - t_min) / LOCK_STEP + 1e-6)) + 1
    candidates = t_min + np.arange(count) * LOCK_STEP
    offsets = np.arange(len(sent)) * ui
    ideal = sent - sent.mean()
    correlation = np.empty(count)

    # chunks keep the sample matrix small on long windows
    for first in range(0, count, 256):
        times = candidates[first:first + 256, None] + offsets
        samples = np.interp(times, t, v)
        samples -= samples.mean(axis=1, keepdims=True)
        norm = np.linalg.norm(samples, axis=1) * np.linalg.norm(ideal)
        dot = samples @ ideal
        correlation[first:first + 256] = np.divide(dot, norm, out=np.zeros_like(dot), where=norm > 0)

    best = _centre_of_best(correlation, FLAT_TOLERANCE)
    peak = correlation[best]
    if peak < LOCK_MIN_CORRELATION:
        note = ", the waveform looks inverted" if correlation.min() < -LOCK_MIN_CORRELATION else ""
        raise ValueError("lock: no match between %.1f and %.1f ps, best correlation %.2f at %.1f ps%s"
                         % (t_min * 1e12, t_max * 1e12, peak, candidates[best] * 1e12, note))

    near = correlation >= peak - FLAT_TOLERANCE
    if count > 1 and (near[0] or near[-1]):
        raise ValueError("lock: best correlation %.2f sits at the edge of %.1f to %.1f ps, widen the window"
                         % (peak, t_min * 1e12, t_max * 1e12))

    inner = np.arange(1, count - 1)
    maxima = inner[(correlation[inner] >= correlation[inner - 1])
                   & (correlation[inner] >= correlation[inner + 1])]
    others = maxima[np.abs(candidates[maxima] - candidates[best]) > ui / 2]
    if len(others):
        second = others[np.argmax(correlation[others])]
        if correlation[second] > LOCK_AMBIGUITY * peak:
            raise ValueError("lock: two matches, correlation %.2f at %.1f ps and %.2f at %.1f ps"
                             % (peak, candidates[best] * 1e12, correlation[second],
                                candidates[second] * 1e12))
    return float(candidates[best])


def measure_eye(t, v, sent_levels, t_first, ui, step=EYE_STEP):
    """Upper and lower eyes of the far-pad voltage, bit k sampled at t_first + k*ui + phase."""
    t, v = _waveform("measure_eye", t, v)
    sent = _sent_levels("measure_eye", sent_levels)
    t_first = _finite("measure_eye", "t_first", t_first)
    ui = _positive("measure_eye", "ui", ui)
    step = _positive("measure_eye", "step", step)

    # 127 bits show only one half of the precoded pattern, and the eye then reads too large
    if len(sent) < PRECODED_PERIOD:
        raise ValueError("measure_eye: %d settled bits, %d at least (both halves of precoded PRBS7)"
                         % (len(sent), PRECODED_PERIOD))
    count = int(round(ui / step))
    if count < 4:
        raise ValueError("measure_eye: step %.3g s is too coarse for a UI of %.3g s" % (step, ui))
    step = ui / count

    first = t_first - ui / 2
    last = t_first + (len(sent) - 1) * ui + ui / 2
    if first < t[0] or last > t[-1]:
        raise ValueError("measure_eye: waveform covers %.1f to %.1f ps, the bits need %.1f to %.1f ps"
                         % (t[0] * 1e12, t[-1] * 1e12, first * 1e12, last * 1e12))

    # phase scan over one UI
    phases = -ui / 2 + np.arange(count) * step
    slots = np.interp(t_first + np.arange(len(sent)) * ui + phases[:, None], t, v)

    # past either end of the UI the scan goes on with the labels moved by one bit,
    # so an eye cut by the edge of the scan is still measured whole
    axis = np.concatenate((phases - ui, phases, phases + ui))
    upper, lower = (np.concatenate(parts) for parts in zip(
        _heights(slots[:, :-1], sent[1:]), _heights(slots, sent), _heights(slots[:, 1:], sent[:-1])))

    # smaller eye at its best phase
    upper_best = _centre_of_best(upper, FLAT_TOLERANCE)
    lower_best = _centre_of_best(lower, FLAT_TOLERANCE)
    if upper[upper_best] <= lower[lower_best]:
        smaller, heights, best = "upper", upper, upper_best
    else:
        smaller, heights, best = "lower", lower, lower_best
    # the span of phase over which the smaller eye's height stays positive, its threshold free at each phase,
    # which is wider than the opening at the fixed thresholds set below
    width = _width(heights, best, step) / ui
    phase = axis[best]

    # thresholds, bits and level ratio there
    times = t_first + np.arange(len(sent)) * ui + phase
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("measure_eye: best phase is %.1f ps from t_first and the waveform does not reach it"
                         % (phase * 1e12))
    chosen = np.interp(times, t, v)
    top, middle, bottom = sent == 1, sent == 0, sent == -1
    top_mean, middle_mean, bottom_mean = chosen[top].mean(), chosen[middle].mean(), chosen[bottom].mean()
    if not top_mean > middle_mean > bottom_mean:
        raise ValueError("measure_eye: mean levels out of order (top %.1f, middle %.1f, bottom %.1f mV), "
                         "no eye to decode" % (top_mean * 1e3, middle_mean * 1e3, bottom_mean * 1e3))

    # thresholds midway between the mean levels, as a receiver holds them, because
    # thresholds between the extremes of these very samples decode any open eye without error
    upper_threshold = (top_mean + middle_mean) / 2
    lower_threshold = (middle_mean + bottom_mean) / 2
    decoded = decode(chosen, upper_threshold, lower_threshold)

    return Eye(
        upper_mv=float(upper[upper_best] * 1e3),
        lower_mv=float(lower[lower_best] * 1e3),
        smaller=smaller,
        height_mv=float(heights[best] * 1e3),
        width_ui=float(width),
        phase=float(phase),
        upper_threshold=float(upper_threshold),
        lower_threshold=float(lower_threshold),
        level_ratio=float((top_mean - middle_mean) / (middle_mean - bottom_mean)),
        samples=chosen,
        decoded=decoded,
        phases=axis,
        upper_heights=upper,
        lower_heights=lower,
    )


def decode(samples, upper_threshold, lower_threshold):
    """1 above the upper threshold or below the lower one, 0 between them."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise ValueError("decode: samples must be a non-empty 1-D array, got shape %s" % (samples.shape,))
    if not np.all(np.isfinite(samples)):
        raise ValueError("decode: samples hold NaN or infinite values")
    upper_threshold = _finite("decode", "upper_threshold", upper_threshold)
    lower_threshold = _finite("decode", "lower_threshold", lower_threshold)
    if upper_threshold <= lower_threshold:
        raise ValueError("decode: upper threshold %.4g V is not above lower threshold %.4g V"
                         % (upper_threshold, lower_threshold))
    return ((samples > upper_threshold) | (samples < lower_threshold)).astype(int)


def count_errors(decoded, sent_bits):
    return compare(decoded, sent_bits)[0]


def compare(decoded, sent_bits):
    """Errors and bits compared, from decoded bits against the bits sent before precoding."""
    decoded = _bits("compare", decoded)
    sent_bits = _bits("compare", sent_bits)
    if len(decoded) != len(sent_bits):
        raise ValueError("compare: %d decoded bits against %d sent" % (len(decoded), len(sent_bits)))
    mismatched = decoded != sent_bits
    return int(np.count_nonzero(mismatched)), int(mismatched.size)


def energy_pj_per_bit(t, current, vdd, t_start, t_stop, bit_rate=25e9):
    """Mean of vdd*current over [t_start, t_stop] divided by the bit rate, in pJ/bit."""
    t, current = _waveform("energy_pj_per_bit", t, current)
    supply = np.asarray(vdd, dtype=float)
    if supply.ndim == 0:
        supply = np.full_like(t, float(supply))
    elif supply.shape != t.shape:
        raise ValueError("energy_pj_per_bit: vdd has shape %s, time %s" % (supply.shape, t.shape))
    if not np.all(np.isfinite(supply)):
        raise ValueError("energy_pj_per_bit: vdd holds NaN or infinite values")
    t_start = _finite("energy_pj_per_bit", "t_start", t_start)
    t_stop = _finite("energy_pj_per_bit", "t_stop", t_stop)
    bit_rate = _positive("energy_pj_per_bit", "bit_rate", bit_rate)
    if t_stop <= t_start:
        raise ValueError("energy_pj_per_bit: window %.4g to %.4g s is empty" % (t_start, t_stop))
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError("energy_pj_per_bit: window %.1f to %.1f ps lies outside the data, %.1f to %.1f ps"
                         % (t_start * 1e12, t_stop * 1e12, t[0] * 1e12, t[-1] * 1e12))

    power = supply * current
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, power)], power[inside], [np.interp(t_stop, t, power)]))
    mean = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (t_stop - t_start)

    # ngspice gives a supply source's current as negative, so a sign slip lands here
    if mean <= 0:
        raise ValueError("energy_pj_per_bit: mean supply power %.4g W is not positive, "
                         "pass the current drawn from the supply" % mean)
    return float(mean / bit_rate * 1e12)


def _centre_of_best(values, tolerance):
    """Index of the centre of the longest run within tolerance of the maximum."""
    near = np.append(values >= values.max() - tolerance, False)
    best_start, best_length, start = 0, 0, None
    for i, flag in enumerate(near):
        if flag and start is None:
            start = i
        elif not flag and start is not None:
            if i - start > best_length:
                best_start, best_length = start, i - start
            start = None
    return best_start + (best_length - 1) // 2


def _heights(samples, labels):
    top, middle, bottom = labels == 1, labels == 0, labels == -1
    upper = samples[:, top].min(axis=1) - samples[:, middle].max(axis=1)
    lower = samples[:, middle].min(axis=1) - samples[:, bottom].max(axis=1)
    return upper, lower


def _width(heights, best, step):
    """Span of positive height around best, in seconds."""
    if heights[best] <= 0:
        return 0.0

    def edge(direction):
        i = best
        while 0 <= i + direction < len(heights) and heights[i + direction] > 0:
            i += direction
        if not 0 <= i + direction < len(heights):
            return abs(i - best) * step
        inside, outside = heights[i], heights[i + direction]
        return (abs(i - best) + inside / (inside - outside)) * step

    return edge(1) + edge(-1)


def _waveform(name, t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("%s: time and values must be 1-D arrays" % name)
    if len(t) != len(v):
        raise ValueError("%s: %d time points against %d values" % (name, len(t), len(v)))
    if len(t) < 2:
        raise ValueError("%s: waveform has %d points" % (name, len(t)))
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("%s: waveform holds NaN or infinite values" % name)
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("%s: time does not increase" % name)
    return t, v


def _sent_levels(name, sent_levels):
    sent = np.asarray(sent_levels, dtype=float)
    if sent.ndim != 1 or sent.size == 0:
        raise ValueError("%s: sent levels must be a non-empty 1-D array" % name)
    if not np.all(np.isin(sent, (-1, 0, 1))):
        raise ValueError("%s: sent levels must be -1, 0 or +1" % name)
    sent = sent.astype(int)
    jumps = np.flatnonzero(np.abs(np.diff(sent)) == 2)
    if len(jumps):
        raise ValueError("%s: level jumps between top and bottom after bit %d, not a duobinary sequence"
                         % (name, jumps[0]))
    missing = [label for label, value in (("top", 1), ("middle", 0), ("bottom", -1)) if not np.any(sent == value)]
    if missing:
        raise ValueError("%s: sent levels have no %s bits" % (name, " or ".join(missing)))
    return sent


def _bits(name, bits):
    values = np.asarray(bits, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("%s: bits must be a non-empty 1-D array" % name)
    if not np.all(np.isin(values, (0, 1))):
        raise ValueError("%s: bits must be 0 or 1" % name)
    return values.astype(int)


def _bit(name, bit):
    if bit not in (0, 1):
        raise ValueError("%s: initial bit must be 0 or 1, got %r" % (name, bit))
    return int(bit)


def _finite(name, label, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError("%s: %s must be a number, got %r" % (name, label, value))
    if not np.isfinite(value):
        raise ValueError("%s: %s is %r" % (name, label, value))
    return value


def _positive(name, label, value):
    value = _finite(name, label, value)
    if value <= 0:
        raise ValueError("%s: %s must be positive, got %.4g" % (name, label, value))
    return value
