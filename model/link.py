"""The lane from tap codes to the far pad: eyes, statistical eye, bit runs and the tap search."""

import argparse
import resource
import sys
from dataclasses import dataclass

import numpy as np
from scipy.signal import fftconvolve

from bench import measure
from model import channel
from model.bathtub import write_bathtub
from model.eye import Eye, StatisticalEye, best, judge, margins, pick_smaller, random_margins
from model.taps import fit_taps
from model.transmitter import BUDGET, LANES, MAX_MAIN, MAX_POST, MAX_PRE, Taps, drive, read_unit_pulse

__all__ = ["BitRun", "Eye", "Link", "StatisticalEye", "Taps"]

UI = 40e-12
PATTERN = 2 * measure.PRECODED_PERIOD
SPAN = 12e-9
COARSE_STEP = 2e-12
RANDOM_STEP = 1e-12
FINALISTS = 16
CHUNK = 16


@dataclass
class BitRun:
    """Bits decoded one by one at a fixed phase (s) and fixed thresholds (V), against the PRBS7 sent."""

    bits: int
    errors: int
    phase: float
    upper_threshold: float
    lower_threshold: float
    seed: int
    noise_mv: float
    rj_ps: float


class Link:
    """The lane at the corner of its unit pulse, sending the precoded PRBS7 through the channel.

    Slot m sends d[m] = pre s[m+1] + main s[m] + post s[m-1] units, s = 2p - 1 from
    the precoded bits p, in serialiser lane m mod 4 with that lane's timing error
    offset[m mod 4]. The far pad then carries
        v(t) = sum_m d[m] f(t - m T - offset[m mod 4])
    where f is the far-pad response to one unit's pulse through the driver loads,
    both pads, the channel and the termination. The pattern repeats every P = 508
    bits (the precoded period of 254 over the four lanes), so f enters folded,
        f_P(t) = sum_n f(t + n P T),
    which periodic_response gives exactly. Bit k is sampled at k T + phase, with t
    counted from the opening of slot 0 at the driver, and its level is
    p[k] + p[k-1] - 1.
    """

    def __init__(self, pulse, touchstone=None, near_pad=channel.PAD, far_pad=channel.FAR_PAD, ui=UI):
        self.pulse = pulse
        self.ui = ui
        self.network = dict(rscale=pulse.rscale, cscale=pulse.cscale, c_driver=pulse.c_driver,
                            c_pad=near_pad, c_far_pad=far_pad, path=touchstone)
        per_ui = ui / pulse.dt
        if abs(per_ui - round(per_ui)) > 1e-6 or round(per_ui) < 4:
            raise ValueError("Link: a UI of %.4g s is not a whole number (4 or more) of %.4g s samples"
                             % (ui, pulse.dt))
        self.per_ui = int(round(per_ui))
        self.period = PATTERN * ui
        self.offsets = np.array(pulse.lane_offsets_ps) * 1e-12

        # precoded prbs7 over the four lanes
        self.bits = measure.prbs7(PATTERN)
        self.precoded = measure.precode(self.bits, 0)
        self.symbols = 2.0 * self.precoded - 1
        self.levels = measure.levels(self.precoded, self.precoded[-1])
        self.lanes = np.arange(PATTERN) % LANES

        # folded far-pad pulse of one unit
        self.folded = channel.periodic_response(pulse.current, pulse.dt, self.period, start=-pulse.lead,
                                                **self.network)
        self.slope, self.curvature = derivatives(self.folded, pulse.dt)
        self.grid = np.arange(len(self.folded)) * pulse.dt

        # phase scan over two UIs around the balance of the two cursors
        balance = np.minimum(self.folded, np.roll(self.folded, -self.per_ui))
        self.centre = self.grid[np.argmax(balance)]
        self.phases = self.centre + np.arange(-self.per_ui, self.per_ui + 1) * pulse.dt
        self._mean = np.fft.fft(self._cursors(self.phases, self.folded), axis=1)
        self._spread = None
        self._single = None

    def _cursors(self, phases, source):
        """c[r, j, phase] = source(j T + phase - offset[r]) for lanes r and one pattern period of cursors j."""
        times = (np.arange(PATTERN)[None, :, None] * self.ui + np.asarray(phases)[None, None, :]
                 - self.offsets[:, None, None])
        return np.interp(times, self.grid, source, period=self.period)

    def _samples(self, weights, spectra):
        """y[k] = sum_m w[m] c[m mod 4, (k - m) mod P], from the cursors' spectra over j, lane by lane."""
        by_lane = np.where(self.lanes == np.arange(LANES)[:, None], weights, 0.0)
        return np.fft.ifft(np.einsum("rk,rkp->kp", np.fft.fft(by_lane, axis=1), spectra), axis=0).real

    def _single_pulse(self):
        """f(t) of one unit's pulse alone, on t = i dt - lead, for the record and SPAN after it."""
        if self._single is None:
            padded = np.concatenate((self.pulse.current, np.zeros(int(round(SPAN / self.pulse.dt)))))
            self._single = channel.far_end_response(padded, self.pulse.dt, **self.network)
        return self._single

    def far_pulse(self, taps):
        """(t, v) for one UI of +1 at these taps: v(t) = pre f(t + T) + main f(t) + post f(t - T).

        t (s) counts from the opening of that UI at the driver, and v is the far-pad
        voltage (V). The lanes' timing errors are left out.
        """
        shift = self.per_ui
        single = np.concatenate((np.zeros(shift), self._single_pulse(), np.zeros(shift)))
        ahead = np.concatenate((single[shift:], np.zeros(shift)))
        behind = np.concatenate((np.zeros(shift), single[:-shift]))
        time = (np.arange(len(single)) - shift) * self.pulse.dt - self.pulse.lead
        return time, taps.pre * ahead + taps.main * single + taps.post * behind

    def least_squares(self, budget=BUDGET):
        """Integer taps within the budget whose UI-spaced far pulse best fits A (1 + z^-1)."""
        fit = fit_taps(self._single_pulse(), self.pulse.dt, self.ui, budget=budget)
        return Taps(fit.pre, fit.main, fit.post)

    def eye(self, taps):
        """Noiseless upper and lower eyes over the whole pattern, on a scan of two UIs in dt steps.

        At each phase the upper eye is the lowest top sample less the highest middle
        sample, and the lower eye likewise. The smaller eye is taken at its best phase.
        """
        samples = self._samples(drive(self.symbols, taps), self._mean)
        return judge(self.phases, samples, self.levels, self.ui)

    def statistical_eye(self, taps, noise_mv=1.0, rj_ps=0.4, ber=1e-12, data="random"):
        """Openings of both eyes at an estimated ber against phase, and the smaller eye's at its best phase.

        With data "random" the precoded symbols are independent and equally likely
        +1 or -1, as scrambled traffic gives them. Sample k of lane r at phase t sees
        symbol s[k-j] through the cursor
            h_r[j](t) = pre g_r[j+1](t) + main g_r[j](t) + post g_r[j-1](t),
            g_r[i](t) = f_P(i T + t - offset[(r - i) mod 4]),
        over one pattern period of j, so the cursors past 20.3 ns fold onto that span.
        Cursors 0 and 1 set the class of the bit, and the two values of every other
        cursor are convolved (random_margins). The Gaussian has the variance
            sigma_n^2 + sigma_j^2 (pre^2 + main^2 + post^2) sum_i g_r'[i](t)^2,
        the far-pad noise and, to first order, the random jitter of every slot with
        its drive squared at its mean over random data.

        With data "pattern" the samples are those of the precoded PRBS7 (see
        _pattern_eye), whose 508 bits never show the worst sequences.
        """
        if not noise_mv > 0 or not rj_ps >= 0:
            raise ValueError("statistical_eye: noise must be positive and jitter not negative")
        if data == "pattern":
            return self._pattern_eye(taps, noise_mv, rj_ps, ber)
        if data != "random":
            raise ValueError("statistical_eye: data must be random or pattern, got %r" % (data,))

        # The random-data eye is scanned in steps of about 1 ps and then in dt around
        # each eye's best, because its cost grows with the phases. The eye peaks in a
        # cusp where the two main cursors balance, so the fine steps are needed there.
        stride = max(1, int(round(RANDOM_STEP / self.pulse.dt)))
        coarse = np.arange(0, len(self.phases), stride)
        upper, lower = self._random_openings(taps, self.phases[coarse], noise_mv, rj_ps, ber)
        fine = set()
        for values in (upper, lower):
            peak = coarse[best(values)]
            fine.update(range(max(0, peak - stride + 1), min(len(self.phases), peak + stride)))
        fine = np.array(sorted(fine.difference(coarse)), int)
        if len(fine):
            fine_upper, fine_lower = self._random_openings(taps, self.phases[fine], noise_mv, rj_ps, ber)
            order = np.argsort(np.concatenate((coarse, fine)))
            coarse = np.concatenate((coarse, fine))[order]
            upper = np.concatenate((upper, fine_upper))[order]
            lower = np.concatenate((lower, fine_lower))[order]
        return self._judged(self.phases[coarse], upper, lower, ber, noise_mv, rj_ps, PATTERN, "random")

    def _random_openings(self, taps, phases, noise_mv, rj_ps, ber):
        slots = np.arange(PATTERN)
        lane_of_slot = (np.arange(LANES)[:, None] - slots[None, :]) % LANES
        pulse = self._cursors(phases, self.folded)[lane_of_slot, slots[None, :]]
        cursors = taps.pre * np.roll(pulse, -1, axis=1) + taps.main * pulse + taps.post * np.roll(pulse, 1, axis=1)
        variance = np.full((LANES, len(phases)), (noise_mv * 1e-3) ** 2)
        if rj_ps > 0:
            slope = self._cursors(phases, self.slope)[lane_of_slot, slots[None, :]]
            drive_squared = taps.pre ** 2 + taps.main ** 2 + taps.post ** 2
            variance += (rj_ps * 1e-12) ** 2 * drive_squared * np.sum(slope ** 2, axis=1)
        return random_margins(cursors, np.sqrt(variance), ber)

    def _pattern_eye(self, taps, noise_mv, rj_ps, ber):
        """Statistical eye of the precoded PRBS7 over its 508 bits.

        Sample k at phase t is Gaussian with the noiseless mean v_k(t) and variance
            sigma_n^2 + sigma_j^2 sum_m d[m]^2 f_P'(k T + t - m T - offset[m mod 4])^2,
        the far-pad noise and, to first order, the random jitter of every slot,
        independent from slot to slot. The lanes' timing errors are in v and f_P'.
        Each eye's opening is the span of thresholds that its outer bits fall
        inside, and its inner bits outside, with a mean probability of at most ber.
        """
        weights = drive(self.symbols, taps)
        mean = self._samples(weights, self._mean)
        variance = np.full(mean.shape, (noise_mv * 1e-3) ** 2)
        if rj_ps > 0:
            if self._spread is None:
                self._spread = np.fft.fft(self._cursors(self.phases, self.slope) ** 2, axis=1)
            slope_sum = np.maximum(self._samples(weights ** 2, self._spread), 0.0)
            variance += (rj_ps * 1e-12) ** 2 * slope_sum
        upper, lower = margins(mean, np.sqrt(variance), self.levels, ber)
        return self._judged(self.phases, upper, lower, ber, noise_mv, rj_ps, PATTERN, "pattern")

    @staticmethod
    def _judged(phases, upper, lower, ber, noise_mv, rj_ps, bits, data):
        smaller, index = pick_smaller(upper, lower)
        margin = (upper if smaller == "upper" else lower)[index]
        return StatisticalEye(margin_mv=float(margin * 1e3), smaller=smaller, phase=float(phases[index]),
                              phases=phases.copy(), upper_mv=upper * 1e3, lower_mv=lower * 1e3,
                              ber=ber, noise_mv=noise_mv, rj_ps=rj_ps, bits=bits, data=data)

    def _sampled(self, taps, phase, bits, seed, noise_mv, rj_ps):
        """Samples of bits k = 0 to bits - 1 with each slot's random jitter e[m] and the far-pad noise n[k].

            v_k = v_P(k T + phase) + n_k
                  + sum_j d[k-j] (-f_P'(x) e[k-j] + f_P''(x) e[k-j]^2 / 2),  x = j T + phase - offset[(k-j) mod 4]

        with j over one pattern period of slots before bit k. Each slot's pulse is
        moved by its jitter to second order, which leaves f_P''' e^3 / 6 out. e and
        n are Gaussian and drawn from one seed in that order, so every call with a
        seed draws the same.
        """
        bits = int(bits)
        if bits < 1 or not noise_mv >= 0 or not rj_ps >= 0:
            raise ValueError("bit runs need at least one bit and no negative noise or jitter")
        generator = np.random.default_rng(seed)
        jitter = generator.normal(0.0, rj_ps * 1e-12, bits + PATTERN - 1)
        noise = generator.normal(0.0, noise_mv * 1e-3, bits)
        weights = drive(self.symbols, taps)
        noiseless = self._samples(weights, np.fft.fft(self._cursors([phase], self.folded), axis=1))[:, 0]

        # jitter terms of the slots from 1 - P on, lane by lane
        slot = np.arange(1 - PATTERN, bits)
        moved = weights[slot % PATTERN] * jitter
        first = self._cursors([phase], self.slope)[:, :, 0]
        second = self._cursors([phase], self.curvature)[:, :, 0]
        shift = np.zeros(bits)
        for lane in range(LANES):
            mine = slot % LANES == lane
            terms = (fftconvolve(np.where(mine, moved, 0.0), -first[lane])
                     + fftconvolve(np.where(mine, moved * jitter, 0.0), second[lane] / 2))
            shift += terms[PATTERN - 1:PATTERN - 1 + bits]
        return noiseless[np.arange(bits) % PATTERN] + shift + noise

    def bit_run(self, taps, bits=100_000, seed=1, noise_mv=1.0, rj_ps=0.4):
        """Decodes bits one by one as a receiver would, with the same noise and jitter as the statistical eye.

        The receiver samples at the noiseless smaller eye's best phase and holds its
        thresholds midway between the mean levels there. A sample above the upper
        threshold or below the lower one decodes as 1, and the decoded bits are
        compared with the PRBS7 before precoding.
        """
        judged = self.eye(taps)
        samples = self._sampled(taps, judged.phase, bits, seed, noise_mv, rj_ps)
        decoded = ((samples > judged.upper_threshold) | (samples < judged.lower_threshold)).astype(int)
        sent = self.bits[np.arange(len(samples)) % PATTERN]
        return BitRun(bits=len(samples), errors=measure.count_errors(decoded, sent), phase=judged.phase,
                      upper_threshold=judged.upper_threshold, lower_threshold=judged.lower_threshold,
                      seed=seed, noise_mv=noise_mv, rj_ps=rj_ps)

    def error_count(self, taps, fe_offset_mv, bits=4 * PATTERN, seed=1, noise_mv=1.0, rj_ps=0.4):
        """Far-end error count of one tap trial, with the thresholds moved into each eye by fe_offset.

        The bits are sampled as in bit_run, at this setting's own phase and
        thresholds. A bit counts when its sample fails to clear each threshold
        beside its level by fe_offset: a top bit below the upper threshold plus
        fe_offset, a bottom bit above the lower threshold less fe_offset, a middle
        bit above the upper threshold less fe_offset or below the lower threshold
        plus fe_offset. At zero offset it counts every sample outside its own
        level's band. A setting whose eyes are open by well over 2 fe_offset counts
        none, and the count grows as the eyes close toward it, so counts rank
        settings near the optimum. Every call with the same seed draws the same
        noise and jitter, so two settings' counts differ only by the setting.
        """
        if not fe_offset_mv >= 0:
            raise ValueError("error_count: fe_offset must not be negative, got %r" % (fe_offset_mv,))
        judged = self.eye(taps)
        samples = self._sampled(taps, judged.phase, bits, seed, noise_mv, rj_ps)
        level = self.levels[np.arange(len(samples)) % PATTERN]
        offset = fe_offset_mv * 1e-3
        upper = judged.upper_threshold
        lower = judged.lower_threshold
        counted = np.where(level == 1, samples < upper + offset,
                           np.where(level == -1, samples > lower - offset,
                                    (samples > upper - offset) | (samples < lower + offset)))
        return int(np.count_nonzero(counted))

    def exhaustive(self, budget=BUDGET):
        """Best taps by noiseless eye height over every setting within the budget, and that height (mV).

        Every setting with |pre| <= 7, main <= 31, |post| <= 15 and
        |pre| + main + |post| <= budget is judged. The samples are linear in the taps,
        v = pre A + main B + post C, with A, B and C the samples of each tap alone at
        one unit. Heights are scanned over the phases of eye() in 2 ps steps, and
        the leading settings are judged again by eye() on its own grid.
        """
        settings = np.array([(pre, main, post)
                             for pre in range(-MAX_PRE, MAX_PRE + 1)
                             for post in range(-MAX_POST, MAX_POST + 1)
                             for main in range(0, MAX_MAIN + 1)
                             if abs(pre) + main + abs(post) <= budget], float)
        if len(settings) == 0:
            raise ValueError("exhaustive: no setting fits a budget of %r" % (budget,))

        # samples of each tap alone
        coarse = self.phases[::max(1, int(round(COARSE_STEP / self.pulse.dt)))]
        spectra = np.fft.fft(self._cursors(coarse, self.folded), axis=1)
        basis = np.stack([self._samples(drive(self.symbols, Taps(*unit)), spectra).T
                          for unit in ((1, 0, 0), (0, 1, 0), (0, 0, 1))])
        top, middle, bottom = (np.ascontiguousarray(basis[:, :, self.levels == level], np.float32)
                               for level in (1, 0, -1))

        # heights of every setting, phases by bits so that each reduction runs along memory
        heights = np.empty(len(settings))
        for first in range(0, len(settings), CHUNK):
            chunk = settings[first:first + CHUNK, :, None, None].astype(np.float32)
            pre, main, post = chunk[:, 0], chunk[:, 1], chunk[:, 2]
            top_values, middle_values, bottom_values = (pre * group[0] + main * group[1] + post * group[2]
                                                        for group in (top, middle, bottom))
            upper = top_values.min(axis=2) - middle_values.max(axis=2)
            lower = middle_values.min(axis=2) - bottom_values.max(axis=2)
            heights[first:first + CHUNK] = np.minimum(upper.max(axis=1), lower.max(axis=1))

        # leading settings on the full grid
        leading = np.argsort(-heights, kind="stable")[:FINALISTS]
        judged = [(self.eye(Taps(*map(int, settings[index]))).height_mv, -rank, index)
                  for rank, index in enumerate(leading)]
        height, _, index = max(judged)
        return Taps(*map(int, settings[index])), height


def derivatives(values, dt):
    """First and second derivatives of a periodic record by fourth-order central differences."""
    ahead, behind = np.roll(values, -1), np.roll(values, 1)
    far_ahead, far_behind = np.roll(values, -2), np.roll(values, 2)
    first = (8 * (ahead - behind) - (far_ahead - far_behind)) / (12 * dt)
    second = (16 * (ahead + behind) - (far_ahead + far_behind) - 30 * values) / (12 * dt ** 2)
    return first, second


def main():
    parser = argparse.ArgumentParser(description="figures of the model on a unit pulse file")
    parser.add_argument("pulse", help="unit pulse file")
    parser.add_argument("--taps", type=int, nargs=3, metavar=("PRE", "MAIN", "POST"),
                        help="taps to judge (default: least squares within 32 units)")
    parser.add_argument("--bits", type=int, default=100_000)
    parser.add_argument("--touchstone", help="channel S-parameters (default: build/channel/backplane.s4p)")
    parser.add_argument("--bathtub", help="also write the statistical eye to this bathtub file")
    args = parser.parse_args()

    pulse = read_unit_pulse(args.pulse)
    link = Link(pulse, touchstone=args.touchstone)
    taps = Taps(*args.taps) if args.taps else link.least_squares()
    judged = link.eye(taps)
    statistical = link.statistical_eye(taps)
    pattern = link.statistical_eye(taps, data="pattern")
    run = link.bit_run(taps, bits=args.bits)
    best_taps, best_height = link.exhaustive()
    cpu = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    if args.bathtub:
        write_bathtub(args.bathtub, statistical, taps, pulse.corner, "python3 -m model.link %s" % args.pulse)

    figures = [("corner", pulse.corner),
               ("taps", "%d %d %d" % (taps.pre, taps.main, taps.post)),
               ("eye_height_mv", "%.2f" % judged.height_mv),
               ("eye_upper_mv", "%.2f" % judged.upper_mv),
               ("eye_lower_mv", "%.2f" % judged.lower_mv),
               ("eye_width_ui", "%.3f" % judged.width_ui),
               ("level_ratio", "%.3f" % judged.level_ratio),
               ("margin_mv", "%.2f" % statistical.margin_mv),
               ("margin_pattern_mv", "%.2f" % pattern.margin_mv),
               ("bits", "%d" % run.bits),
               ("errors", "%d" % run.errors),
               ("exhaustive_taps", "%d %d %d" % (best_taps.pre, best_taps.main, best_taps.post)),
               ("exhaustive_height_mv", "%.2f" % best_height),
               ("cpu_s", "%.1f" % cpu)]
    print("\n".join("%s = %s" % pair for pair in figures))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)