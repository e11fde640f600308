"""Judgement of the upper and lower duobinary eyes from sampled levels."""

from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr, logsumexp, ndtr, ndtri

# heights within a microvolt of the best count as the best, so a flat eye is taken at its centre
PLATEAU = 1e-6
BISECTIONS = 40

# random-data grid, steps a sigma
STEPS_PER_SIGMA = 16

# grid margin past the small cursors
SPREAD_REACH = 16
SPREAD_STEPS = 32

NEGLIGIBLE = 1e-30
GROUP = 16

# grid points further than 10 sigma from a crossing add below 1e-23 to its rate and are left out
WINDOW_SIGMAS = 10

# cursors left out, relative to the largest
CUT = 1e-6


@dataclass
class Eye:
    """Noiseless eyes. Heights in mV, phase in s, thresholds in V, height arrays in V over phases.

    width_ui is the span of phase over which the smaller eye's height stays positive, its
    threshold free at each phase, which is wider than the opening at fixed thresholds.
    """

    upper_mv: float
    lower_mv: float
    smaller: str
    height_mv: float
    width_ui: float
    phase: float
    level_ratio: float
    upper_threshold: float
    lower_threshold: float
    bits: int
    phases: np.ndarray
    upper_heights: np.ndarray
    lower_heights: np.ndarray


@dataclass
class StatisticalEye:
    """Vertical openings at an estimated error rate: margin in mV, phases in s, openings in mV over phases.

    data is "random" for random precoded data, where bits is the span of cursors
    convolved, or "pattern" for the precoded PRBS7, where bits is the pattern's length.
    """

    margin_mv: float
    smaller: str
    phase: float
    phases: np.ndarray
    upper_mv: np.ndarray
    lower_mv: np.ndarray
    ber: float
    noise_mv: float
    rj_ps: float
    bits: int
    data: str = "pattern"


def check_levels(levels, count):
    levels = np.asarray(levels)
    if levels.shape != (count,) or not np.all(np.isin(levels, (-1, 0, 1))):
        raise ValueError("levels must be %d values of -1, 0 or +1" % count)
    missing = [name for name, value in (("top", 1), ("middle", 0), ("bottom", -1)) if not np.any(levels == value)]
    if missing:
        raise ValueError("levels have no %s bits" % " or ".join(missing))
    return levels == 1, levels == 0, levels == -1


def heights(samples, levels):
    """Upper eye min(top) - max(middle) and lower eye min(middle) - max(bottom) at each phase (V).

    samples holds one row a bit and one column a phase. Bit k's level is +1 when
    p[k] and p[k-1] are 1, -1 when both are 0 and 0 otherwise.
    """
    samples = np.asarray(samples, float)
    if samples.ndim != 2 or not np.all(np.isfinite(samples)):
        raise ValueError("samples must be a finite array of bits by phases")
    top, middle, bottom = check_levels(levels, samples.shape[0])
    upper = samples[top].min(axis=0) - samples[middle].max(axis=0)
    lower = samples[middle].min(axis=0) - samples[bottom].max(axis=0)
    return upper, lower


def best(values, tolerance=PLATEAU):
    """Index of the centre of the longest run of values within tolerance of their maximum."""
    values = np.asarray(values, float)
    near = np.concatenate(([False], values >= values.max() - tolerance, [False]))
    edges = np.flatnonzero(np.diff(near.astype(int)))
    starts, stops = edges[::2], edges[1::2]
    longest = np.argmax(stops - starts)
    return int(starts[longest] + (stops[longest] - starts[longest] - 1) // 2)


def pick_smaller(upper, lower):
    """The eye whose best value is the smaller, and the index of that best. A tie goes to the upper eye."""
    upper_best, lower_best = best(upper), best(lower)
    if upper[upper_best] <= lower[lower_best]:
        return "upper", upper_best
    return "lower", lower_best


def width(values, index, step):
    """Span of positive values around index (s), with the crossings interpolated. A scan edge ends it."""
    values = np.asarray(values, float)
    if values[index] <= 0:
        return 0.0
    span = 0.0
    for direction in (1, -1):
        i = index
        while 0 <= i + direction < len(values) and values[i + direction] > 0:
            i += direction
        span += abs(i - index) * step
        if 0 <= i + direction < len(values):
            inside, outside = values[i], values[i + direction]
            span += inside / (inside - outside) * step
    return span


def judge(phases, samples, levels, ui):
    """Eyes over a phase scan, the smaller one judged at its own best phase.

    The level ratio and the thresholds come from the mean levels there:
    ratio (top - middle) / (middle - bottom), thresholds midway between neighbours.
    A setting that inverts the levels gives negative heights and crossed
    thresholds, which decode every bit as 1.
    """
    phases = np.asarray(phases, float)
    samples = np.asarray(samples, float)
    if phases.ndim != 1 or len(phases) < 2 or samples.shape[1:] != phases.shape:
        raise ValueError("judge: %d phases against samples of shape %s" % (len(phases), samples.shape))
    step = phases[1] - phases[0]
    if not np.allclose(np.diff(phases), step, rtol=1e-6, atol=0) or step <= 0:
        raise ValueError("judge: phases must rise in equal steps")
    upper, lower = heights(samples, levels)
    upper_best, lower_best = best(upper), best(lower)
    smaller, index = pick_smaller(upper, lower)
    values = upper if smaller == "upper" else lower

    chosen = samples[:, index]
    top, middle, bottom = check_levels(levels, samples.shape[0])
    top_mean, middle_mean, bottom_mean = chosen[top].mean(), chosen[middle].mean(), chosen[bottom].mean()
    spacing = middle_mean - bottom_mean
    return Eye(upper_mv=float(upper[upper_best] * 1e3),
               lower_mv=float(lower[lower_best] * 1e3),
               smaller=smaller,
               height_mv=float(values[index] * 1e3),
               width_ui=float(width(values, index, step) / ui),
               phase=float(phases[index]),
               level_ratio=float((top_mean - middle_mean) / spacing) if spacing else float("nan"),
               upper_threshold=float((top_mean + middle_mean) / 2),
               lower_threshold=float((middle_mean + bottom_mean) / 2),
               bits=samples.shape[0],
               phases=phases,
               upper_heights=upper,
               lower_heights=lower)


def tail_bound(mean, sigma, ber, below):
    """Threshold y at which a class of Gaussian samples crosses it with mean probability ber.

    below: (1/n) sum_i Phi((y - mean_i) / sigma_i) = ber, the highest threshold that
    the class's samples fall under at that rate. Otherwise the mirror,
    (1/n) sum_i Phi((mean_i - y) / sigma_i) = ber, the lowest threshold they rise
    over. Rows are samples, columns phases. With z = -Phi^-1(ber), y lies between
    the least and the largest of mean_i - z sigma_i (mean_i + z sigma_i above).
    """
    mean = np.asarray(mean, float)
    sigma = np.asarray(sigma, float)
    if not 0 < ber < 0.5:
        raise ValueError("ber must lie between 0 and 0.5, got %r" % (ber,))
    if mean.shape != sigma.shape or mean.ndim != 2 or mean.shape[0] == 0:
        raise ValueError("mean and sigma must be arrays of the same shape, samples by phases")
    if not (np.all(np.isfinite(mean)) and np.all(np.isfinite(sigma)) and np.all(sigma > 0)):
        raise ValueError("mean must be finite and sigma finite and positive")
    sign = 1.0 if below else -1.0
    z = -ndtri(ber)
    edges = mean - sign * z * sigma
    low, high = edges.min(axis=0), edges.max(axis=0)
    target = np.log(ber) + np.log(mean.shape[0])
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        rate = logsumexp(log_ndtr(sign * (middle - mean) / sigma), axis=0)
        rising = rate > target if below else rate < target
        high = np.where(rising, middle, high)
        low = np.where(rising, low, middle)
    return (low + high) / 2


def margins(mean, sigma, levels, ber):
    """Vertical openings of the upper and lower eyes at an estimated ber, at each phase (V).

    The upper eye spans the thresholds that top bits fall under and middle bits
    rise over with a mean probability of at most ber each, the lower eye likewise.
    A negative opening is an eye closed at that rate.
    """
    mean = np.asarray(mean, float)
    top, middle, bottom = check_levels(levels, mean.shape[0])
    sigma = np.broadcast_to(sigma, mean.shape)
    upper = tail_bound(mean[top], sigma[top], ber, True) - tail_bound(mean[middle], sigma[middle], ber, False)
    lower = tail_bound(mean[middle], sigma[middle], ber, True) - tail_bound(mean[bottom], sigma[bottom], ber, False)
    return upper, lower


def cursor_distribution(cursors, step):
    """Distribution of sum_j b_j h_j over independent b_j = +1 or -1 at 1/2 each, on the grid i step.

    cursors holds one row a case and one column a cursor h_j (V). Returns the grid
    offsets i and the probabilities, one row a case and one column an offset.
    """
    cursors = np.asarray(cursors, float)
    if cursors.ndim != 2 or cursors.shape[0] == 0 or not np.all(np.isfinite(cursors)):
        raise ValueError("cursors must be a finite array of cases by cursors")
    if not (np.isfinite(step) and step > 0):
        raise ValueError("the grid step must be positive, got %r" % (step,))

    # A cursor between grid points is split over the two points on either side with
    # weights that keep its variance h^2. A plain linear split adds up to h times the
    # step to the variance of every cursor, which over some hundred small cursors is
    # a fair part of the 1 mV noise.
    scaled = np.abs(cursors) / step
    whole = np.floor(scaled).astype(int)
    part = (scaled ** 2 - whole ** 2) / (2 * whole + 1)

    # Cursors below one step spread over every grid point out to their count, with
    # vanishing probability, so the grid stops well past the deviation of their sum.
    support = np.sum(whole + (part > 0), axis=1)
    small = np.sqrt(np.sum(np.where(whole == 0, part, 0.0), axis=1))
    large = np.sum(whole + ((whole > 0) & (part > 0)), axis=1)
    reaches = np.minimum(support, large + np.ceil(SPREAD_REACH * small) + SPREAD_STEPS).astype(int)

    # own grid for each group
    reach = int(reaches.max())
    probability = np.zeros((cursors.shape[0], 2 * reach + 1))
    order = np.argsort(reaches, kind="stable")
    for first in range(0, len(order), GROUP):
        cases = order[first:first + GROUP]
        own = int(reaches[cases].max())
        grid = convolve_cursors(whole[cases], part[cases], own)
        cut = support[cases] > own
        if np.any(grid[cut][:, [0, -1]] > NEGLIGIBLE):
            raise ValueError("cursor_distribution: a grid of %d points is too narrow for the cursors"
                             % (2 * own + 1))
        probability[cases, reach - own:reach + own + 1] = grid
    return np.arange(-reach, reach + 1), probability


def convolve_cursors(whole, part, reach):
    """Convolves each case's cursors one at a time, cases grouped by the grid points a cursor falls between."""
    edge = int(whole.max(initial=0)) + 1
    width = 2 * reach + 1
    padded = np.zeros((whole.shape[0], width + 2 * edge))
    padded[:, edge + reach] = 1.0
    for j in range(whole.shape[1]):
        shifts = np.unique(whole[:, j])
        moved = np.empty((whole.shape[0], width))
        for shift in shifts:
            cases = slice(None) if len(shifts) == 1 else whole[:, j] == shift
            block = padded[cases]
            weight = part[cases, j][:, None]
            down, up = edge - shift, edge + shift
            near = block[:, down:down + width] + block[:, up:up + width]
            far = block[:, down - 1:down - 1 + width] + block[:, up + 1:up + 1 + width]
            moved[cases] = (1 - weight) / 2 * near + weight / 2 * far
        padded[:, edge:edge + width] = moved
    return padded[:, edge:edge + width]


def mixture_bound(values, probability, centres, sigma, ber, below):
    """Threshold y at which a class crosses it with mean probability ber under random data.

    Member m of the class is the sample centre_m + x + Gaussian(sigma), with the
    other cursors' sum x on the grid values at the member's probabilities.
    centres is a list of lanes-by-phases arrays, all members equally likely, and
    probability is lanes by grid points by phases. below as in tail_bound.
    """
    sign = 1.0 if below else -1.0
    members = len(centres) * probability.shape[0]
    centres = np.stack(centres)
    bound = np.empty(probability.shape[2])
    for first in range(0, len(bound), GROUP):
        phases = slice(first, first + GROUP)
        bound[phases] = crossing(values, probability[:, :, phases], centres[:, :, phases], sigma[:, phases],
                                 ber, sign, members)
    return bound


def crossing(values, probability, centres, sigma, ber, sign, members):
    # a member's own rate is at most members ber, so only the near tail of its sum counts
    ordered = probability if sign > 0 else probability[:, ::-1]
    reached = np.cumsum(ordered, axis=1) >= min(1.0, 2 * members * ber)
    quantile = np.where(np.any(reached, axis=1), np.argmax(reached, axis=1), ordered.shape[1] - 1)
    near = (values if sign > 0 else values[::-1])[quantile]
    limit = np.max(sign * near + WINDOW_SIGMAS * sigma)
    kept = (sign * values <= limit) & (probability.max(axis=(0, 2)) > NEGLIGIBLE)
    probability = probability[:, kept, :]
    points = centres[:, :, None, :] + values[kept][None, None, :, None]
    deviation = sigma[None, :, None, :]

    # every member crosses at ber or less on the outer side and at members ber or more on the inner
    outer = np.where(probability[None] > 0, points + sign * ndtri(ber) * deviation, np.nan)
    inner = centres + near[None]
    if sign > 0:
        low, high = np.nanmin(outer, axis=(0, 1, 2)), inner.max(axis=(0, 1))
    else:
        low, high = inner.min(axis=(0, 1)), np.nanmax(outer, axis=(0, 1, 2))
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        rate = np.sum(probability[None] * ndtr(sign * (middle - points) / deviation), axis=(0, 1, 2)) / members
        rising = rate > ber if sign > 0 else rate < ber
        high = np.where(rising, middle, high)
        low = np.where(rising, low, middle)
    return (low + high) / 2


def random_margins(cursors, sigma, ber):
    """Vertical openings of the upper and lower eyes at an estimated ber under random precoded data (V).

    cursors[r, j, phase] is the weight (V) of symbol s[k-j] = 2 p[k-j] - 1 in
    sample k of lane r, so that cursors 0 and 1 set the class of the bit (top for
    h0 + h1, bottom for -h0 - h1, middle for +-(h0 - h1)) and every other cursor adds
    +h or -h with probability 1/2. sigma[r, phase] is the Gaussian of the far-pad
    noise and the jitter. Lanes are equally likely, and each class's error rate is
    its mean over the lanes, as in margins.
    """
    cursors = np.asarray(cursors, float)
    sigma = np.asarray(sigma, float)
    if not 0 < ber < 0.5:
        raise ValueError("ber must lie between 0 and 0.5, got %r" % (ber,))
    if cursors.ndim != 3 or cursors.shape[0] == 0 or cursors.shape[1] < 2 or cursors.shape[2] == 0:
        raise ValueError("cursors must be lanes by cursors (the two main ones first) by phases")
    if sigma.shape != (cursors.shape[0], cursors.shape[2]):
        raise ValueError("sigma must be lanes by phases, %s, got %s"
                         % ((cursors.shape[0], cursors.shape[2]), sigma.shape))
    if not (np.all(np.isfinite(cursors)) and np.all(np.isfinite(sigma)) and np.all(sigma > 0)):
        raise ValueError("cursors must be finite and sigma finite and positive")
    lanes, _, phases = cursors.shape

    # sums of the other cursors
    largest = np.abs(cursors).max(axis=1)
    others = cursors[:, 2:, :]
    others = others[:, np.any(np.abs(others) > CUT * largest[:, None, :], axis=(0, 2)), :]
    others = others.transpose(0, 2, 1).reshape(lanes * phases, -1)
    step = sigma.min() / STEPS_PER_SIGMA
    offsets, probability = cursor_distribution(others, step)
    values = offsets * step
    probability = probability.reshape(lanes, phases, -1).transpose(0, 2, 1)

    first, second = cursors[:, 0, :], cursors[:, 1, :]
    top, bottom = first + second, -first - second
    middles = [first - second, second - first]
    upper = (mixture_bound(values, probability, [top], sigma, ber, True)
             - mixture_bound(values, probability, middles, sigma, ber, False))
    lower = (mixture_bound(values, probability, middles, sigma, ber, True)
             - mixture_bound(values, probability, [bottom], sigma, ber, False))
    return upper, lower
