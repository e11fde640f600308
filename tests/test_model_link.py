import dataclasses
import unittest
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.special import erfc, erfcinv, ndtr

from model.link import PATTERN, Link, Taps
from model.transmitter import UnitPulse, read_unit_pulse

CASES = Path(__file__).resolve().parent / "cases"
LINE = CASES / "model_ideal_line.s4p"
UI = 40e-12
DT = 1e-12
DELAY = 200e-12
UNIT_VOLTS = 25 * 250e-6

# the trapezoid of model_pulse_ideal.txt rises over 0 to 20 ps, stays flat to 90 ps and is gone at 110 ps,
# so its two cursors are clean for a first cursor 30 to 40 ps after the opening of its UI
CENTRE = DELAY + 35e-12
RAMP_PHASE = DELAY + 45e-12
Q_1E12 = 7.034484

# an independent calculation on an ideal linear lane of the committed channel, with the same taps and
# noise, gave 32.3 mV for random precoded data and about 36.6 mV for the precoded PRBS7 alone
RANDOM_DATA_MV = 32.3


def ideal_link(offsets=(0.0, 0.0, 0.0, 0.0)):
    pulse = dataclasses.replace(read_unit_pulse(CASES / "model_pulse_ideal.txt"), lane_offsets_ps=offsets)
    return Link(pulse, touchstone=LINE, near_pad=0, far_pad=0)


def keys_kernel(x):
    x = np.abs(x)
    near = 1.5 * x ** 3 - 2.5 * x ** 2 + 1
    far = -0.5 * x ** 3 + 2.5 * x ** 2 - 4 * x + 2
    return np.where(x <= 1, near, np.where(x < 2, far, 0.0))


def planted_link(pre, main, post, amplitude=0.03, reach=(-30, 60)):
    """A pulse whose far cursors under these taps are exactly amplitude (1 + z^-1), through the ideal line."""
    m = np.arange(reach[0], reach[1] + 1)
    system = main * np.eye(len(m)) + pre * np.eye(len(m), k=1) + post * np.eye(len(m), k=-1)
    cursors = np.linalg.solve(system, amplitude * ((m == 0) | (m == 1))) / 25
    lead = (2 - reach[0]) * UI
    time = np.arange(int(round((lead + (reach[1] + 3) * UI) / DT))) * DT - lead
    current = np.sum(cursors[:, None] * keys_kernel((time - m[:, None] * UI) / UI), axis=0)
    pulse = UnitPulse("tt", DT, lead, 0.0, 1.0, 1.0, (0, 0, 0, 0), current)
    return Link(pulse, touchstone=LINE, near_pad=0, far_pad=0)


def two_pole_link():
    """A pulse with a long tail, which wants a negative post tap."""
    time = np.arange(3000) * DT - 40e-12
    current = np.zeros_like(time)
    for tau, weight in ((12e-12, 0.55), (120e-12, 0.45)):
        def step(t):
            return np.where(t > 0, 1 - np.exp(-np.maximum(t, 0) / tau), 0.0)
        current += weight * (step(time) - step(time - UI))
    pulse = UnitPulse("tt", DT, 40e-12, 0.0, 1.0, 1.0, (0, 0, 0, 0), 250e-6 * current / current.max())
    return Link(pulse, touchstone=LINE, near_pad=0, far_pad=0)


def backplane_link():
    """250 uA a unit for exactly one UI, no driver capacitance, through the pads and the committed channel."""
    time = np.arange(200) * DT - 40e-12
    current = np.where((time >= 0) & (time < UI), 250e-6, 0.0)
    pulse = UnitPulse("tt", DT, 40e-12, 0.0, 1.0, 1.0, (0, 0, 0, 0), current)
    return Link(pulse)


def crossing(values, sigma, below, ber=1e-12):
    """Threshold that an equally weighted Gaussian mixture (mV) crosses at ber, solved directly."""
    values = np.asarray(values, float)
    sign = 1.0 if below else -1.0
    return brentq(lambda y: np.log(np.mean(ndtr(sign * (y - values) / sigma))) - np.log(ber),
                  values.min() - 20 * sigma, values.max() + 20 * sigma, xtol=1e-10)


def smooth_current(time, width=120e-12):
    """sin^4 over 120 ps, smooth to its third derivative at both ends."""
    inside = (time > 0) & (time < width)
    return np.where(inside, 250e-6 * np.sin(np.pi * np.clip(time, 0, width) / width) ** 4, 0.0)


def smooth_link():
    time = np.arange(240) * DT - 40e-12
    pulse = UnitPulse("tt", DT, 40e-12, 0.0, 1.0, 1.0, (0, 0, 0, 0), smooth_current(time))
    return Link(pulse, touchstone=LINE, near_pad=0, far_pad=0)


class Pattern(unittest.TestCase):

    def test_levels_carry_the_bits(self):
        link = ideal_link()
        self.assertEqual(PATTERN, 508)
        np.testing.assert_array_equal(link.levels != 0, link.bits == 1)
        np.testing.assert_array_equal(link.symbols[:254], -link.symbols[127:381])


class FarPulse(unittest.TestCase):

    def test_taps_shift_the_copies(self):
        link = ideal_link()
        time, volts = link.far_pulse(Taps(2, 20, -5))

        # pre leads by one UI and post lags by one
        self.assertAlmostEqual(np.interp(DELAY + 50e-12, time, volts), UNIT_VOLTS * (2 + 20 - 5 * 0.5), delta=1e-9)
        self.assertAlmostEqual(np.interp(DELAY - 30e-12, time, volts), UNIT_VOLTS * 2 * 0.5, delta=1e-9)
        self.assertAlmostEqual(np.interp(DELAY + 140e-12, time, volts), UNIT_VOLTS * -5 * 0.5, delta=1e-9)
        self.assertAlmostEqual(np.interp(DELAY - 50e-12, time, volts), 0, delta=1e-9)

    def test_least_squares_of_a_duobinary_pulse(self):
        self.assertEqual(ideal_link().least_squares(budget=20), Taps(0, 20, 0))


class NoiselessEye(unittest.TestCase):

    def test_ideal_pulse(self):
        eye = ideal_link().eye(Taps(0, 20, 0))
        height = 2 * 20 * UNIT_VOLTS * 1e3
        self.assertAlmostEqual(eye.upper_mv, height, delta=1e-6)
        self.assertAlmostEqual(eye.lower_mv, height, delta=1e-6)
        self.assertAlmostEqual(eye.height_mv, height, delta=1e-6)
        self.assertAlmostEqual(eye.width_ui, 1.0, delta=1e-6)
        self.assertAlmostEqual(eye.phase, CENTRE, delta=1e-15)
        self.assertAlmostEqual(eye.level_ratio, 1.0, places=9)
        self.assertAlmostEqual(eye.upper_threshold, 20 * UNIT_VOLTS, delta=1e-9)
        self.assertAlmostEqual(eye.lower_threshold, -20 * UNIT_VOLTS, delta=1e-9)
        self.assertEqual(eye.bits, PATTERN)

    def test_equal_lane_offsets_move_the_phase(self):
        for offset in (3.0, -5.0):
            eye = ideal_link((offset,) * 4).eye(Taps(0, 20, 0))
            self.assertAlmostEqual(eye.phase, CENTRE + offset * 1e-12, delta=1e-15)
            self.assertAlmostEqual(eye.height_mv, 250, delta=1e-6)

    def test_alternate_lane_offsets(self):
        # lanes 0 and 2 late by 4 ps leave the cursors clean from 34 to 40 ps, centred 2 ps late
        for offset, shift in ((4.0, 2e-12), (-4.0, -2e-12)):
            eye = ideal_link((offset, 0.0, offset, 0.0)).eye(Taps(0, 20, 0))
            self.assertAlmostEqual(eye.phase, CENTRE + shift, delta=1e-15)
            self.assertAlmostEqual(eye.width_ui, 0.9, delta=1e-6)


class Statistical(unittest.TestCase):

    def test_noise_only_at_the_centre(self):
        for data in ("random", "pattern"):
            with self.subTest(data=data):
                eye = ideal_link().statistical_eye(Taps(0, 20, 0), noise_mv=1.0, rj_ps=0.4, data=data)
                self.assertEqual(eye.data, data)
                self.assertAlmostEqual(eye.margin_mv, 250 - 2 * Q_1E12, delta=1e-4)
                self.assertAlmostEqual(eye.phase, CENTRE, delta=1e-15)
                self.assertAlmostEqual(0.5 * erfc((250 - eye.margin_mv) / 2 / np.sqrt(2)), 1e-12, delta=1e-16)

                wider = ideal_link().statistical_eye(Taps(0, 20, 0), noise_mv=2.0, rj_ps=0.4, ber=1e-6, data=data)
                self.assertAlmostEqual(wider.margin_mv, 250 - 2 * 2 * np.sqrt(2) * erfcinv(2e-6), delta=1e-4)

    def test_random_data_by_hand(self):
        # on the flat top the symbol cursors are pre, pre + main, main + post and post units
        link = ideal_link()
        eye = link.statistical_eye(Taps(2, 20, -5), noise_mv=1.0, rj_ps=0.0)
        index = int(np.argmin(np.abs(eye.phases - CENTRE)))
        unit = UNIT_VOLTS * 1e3
        first, second, others = 22 * unit, 15 * unit, np.array([2 * unit, -5 * unit])
        spread = np.array([-1, 1])[:, None] * others[0] + np.array([-1, 1])[None, :] * others[1]
        spread = spread.ravel()
        expected = (crossing(first + second + spread, 1.0, True)
                    - crossing(np.concatenate((first - second + spread, second - first + spread)), 1.0, False))
        self.assertAlmostEqual(eye.upper_mv[index], expected, delta=2e-3)
        self.assertAlmostEqual(eye.lower_mv[index], expected, delta=2e-3)

    def test_random_jitter_on_a_ramp(self):
        # the next symbol's cursor is a quarter of the main one, and 0.4 ps on its ramp adds 2.5 mV rms
        link = ideal_link()
        eye = link.statistical_eye(Taps(0, 20, 0), noise_mv=1.0, rj_ps=0.4)
        index = int(np.argmin(np.abs(eye.phases - RAMP_PHASE)))
        self.assertAlmostEqual(eye.phases[index], RAMP_PHASE, delta=1e-15)
        a = 20 * UNIT_VOLTS * 1e3
        sigma = np.hypot(1.0, 2.5)
        expected = crossing([2 * a - a / 4, 2 * a + a / 4], sigma, True) - crossing([-a / 4, a / 4], sigma, False)
        self.assertAlmostEqual(eye.upper_mv[index], expected, delta=2e-3)
        self.assertAlmostEqual(eye.lower_mv[index], expected, delta=2e-3)

    def test_random_data_on_the_committed_channel(self):
        link = backplane_link()
        taps = Taps(0, 22, -10)
        random = link.statistical_eye(taps, noise_mv=1.0, rj_ps=0.0)
        pattern = link.statistical_eye(taps, noise_mv=1.0, rj_ps=0.0, data="pattern")
        self.assertAlmostEqual(random.margin_mv, RANDOM_DATA_MV, delta=0.5)
        self.assertGreater(pattern.margin_mv - random.margin_mv, 4.0)

    def test_jitter_on_a_ramp(self):
        link = ideal_link()
        taps = Taps(0, 20, 0)
        eye = link.statistical_eye(taps, noise_mv=1.0, rj_ps=0.4, ber=1e-12, data="pattern")
        index = int(np.argmin(np.abs(eye.phases - RAMP_PHASE)))
        self.assertAlmostEqual(eye.phases[index], RAMP_PHASE, delta=1e-15)

        # the next slot sits 5 ps up its 20 ps ramp: a quarter of its swing, and a slope that turns
        # 0.4 ps of jitter into 2.5 mV
        a = 20 * UNIT_VOLTS * 1e3
        sigma = np.hypot(1.0, 0.4 * 20 * UNIT_VOLTS * 1e3 / 20)
        following = np.roll(link.symbols, -1)
        top, middle = link.levels == 1, link.levels == 0
        low_tops = np.count_nonzero(top & (following < 0)) / np.count_nonzero(top)
        high_middles = np.count_nonzero(middle & (following > 0)) / np.count_nonzero(middle)

        def z(rate):
            return np.sqrt(2) * erfcinv(2 * rate)

        expected = (2 * a - a / 4 - sigma * z(1e-12 / low_tops)) - (a / 4 + sigma * z(1e-12 / high_middles))
        self.assertAlmostEqual(eye.upper_mv[index], expected, delta=1e-3)
        self.assertAlmostEqual(eye.lower_mv[index], expected, delta=1e-3)

        without = link.statistical_eye(taps, noise_mv=1.0, rj_ps=0.0, data="pattern")
        expected = (2 * a - a / 4 - z(1e-12 / low_tops)) - (a / 4 + z(1e-12 / high_middles))
        self.assertAlmostEqual(without.upper_mv[index], expected, delta=1e-3)

    def test_lane_offsets_move_the_best_phase(self):
        for offsets, shift in (((3.0,) * 4, 3e-12), ((4.0, 0.0, 4.0, 0.0), 2e-12), ((-4.0, 0.0, -4.0, 0.0), -2e-12)):
            for data in ("random", "pattern"):
                with self.subTest(offsets=offsets, data=data):
                    eye = ideal_link(offsets).statistical_eye(Taps(0, 20, 0), data=data)
                    self.assertAlmostEqual(eye.phase, CENTRE + shift, delta=1e-15)

    def test_refused(self):
        link = ideal_link()
        for options in ({"noise_mv": 0.0}, {"rj_ps": -0.1}, {"ber": 0.0}, {"ber": 0.7}, {"data": "prbs"},
                        {"ber": 0.0, "data": "pattern"}):
            with self.subTest(options=options), self.assertRaises(ValueError):
                link.statistical_eye(Taps(0, 20, 0), **options)


class BitRun(unittest.TestCase):

    def test_clean_run(self):
        run = ideal_link().bit_run(Taps(0, 20, 0), bits=100_000)
        self.assertEqual((run.bits, run.errors), (100_000, 0))
        self.assertAlmostEqual(run.phase, CENTRE, delta=1e-15)

    def test_error_rate_from_noise(self):
        # thresholds at +-a with noise a / 2.326 miss a top or bottom bit at 1% and a middle one at 2%
        a = 20 * UNIT_VOLTS
        run = ideal_link().bit_run(Taps(0, 20, 0), bits=100_000, seed=3, noise_mv=a / 2.3263479 * 1e3)
        expected = 100_000 * (128 + 2 * 252 + 128) / 508 * 0.01
        self.assertLess(abs(run.errors - expected), 5 * np.sqrt(expected))

    def test_seed_repeats(self):
        link = ideal_link()
        taps = Taps(0, 20, 0)
        first = link._sampled(taps, RAMP_PHASE, 3000, 7, 1.0, 0.4)
        np.testing.assert_array_equal(first, link._sampled(taps, RAMP_PHASE, 3000, 7, 1.0, 0.4))
        self.assertGreater(np.max(np.abs(first - link._sampled(taps, RAMP_PHASE, 3000, 8, 1.0, 0.4))), 1e-4)

    def test_jitter_moves_each_slot(self):
        link = ideal_link()
        samples = link._sampled(Taps(0, 20, 0), RAMP_PHASE, 40_000, 1, 0.0, 0.4) * 1e3
        index = np.arange(len(samples)) % PATTERN
        chosen = (link.levels[index] == 1) & (np.roll(link.symbols, -1)[index] < 0)
        a = 20 * UNIT_VOLTS * 1e3
        self.assertAlmostEqual(samples[chosen].mean(), 2 * a - a / 4, delta=0.2)
        self.assertAlmostEqual(samples[chosen].std(), 2.5, delta=0.1)

        # without jitter the run is the noiseless eye's samples
        still = link._sampled(Taps(0, 20, 0), RAMP_PHASE, PATTERN, 1, 0.0, 0.0)
        self.assertAlmostEqual(np.max(still[link.levels == 1]), 1e-3 * (2 * a + a / 4), delta=1e-9)
        self.assertAlmostEqual(np.min(still[link.levels == 1]), 1e-3 * (2 * a - a / 4), delta=1e-9)

    def test_second_order_matches_an_exact_move(self):
        link = smooth_link()
        taps = Taps(1, 24, -7)
        phase = link.eye(taps).phase
        bits = 600
        samples = link._sampled(taps, phase, bits, 5, 0.0, 0.4)

        # the same draws, each slot's pulse moved exactly
        generator = np.random.default_rng(5)
        jitter = generator.normal(0.0, 0.4e-12, bits + PATTERN - 1)
        weights = taps.pre * np.roll(link.symbols, -1) + taps.main * link.symbols + taps.post * np.roll(link.symbols, 1)
        exact = np.zeros(bits)
        for k in range(bits):
            slot = k - np.arange(PATTERN)
            times = np.arange(PATTERN) * UI + phase - jitter[slot + PATTERN - 1] - DELAY
            exact[k] = np.sum(weights[slot % PATTERN] * 25 * smooth_current(times))
        # the jitter moves samples by up to 10 mV here, the second-order term by up to 70 uV and the
        # third-order term that is left out by up to 13 uV
        still = link._sampled(taps, phase, bits, 5, 0.0, 0.0)
        self.assertGreater(np.max(np.abs(exact - still)), 5e-3)
        self.assertLess(np.max(np.abs(samples - exact)), 3e-5)

    def test_refused(self):
        link = ideal_link()
        for options in ({"bits": 0}, {"noise_mv": -1.0}, {"rj_ps": -0.4}):
            with self.subTest(options=options), self.assertRaises(ValueError):
                link.bit_run(Taps(0, 20, 0), **options)


class ErrorCount(unittest.TestCase):

    def test_offset_moves_thresholds_into_the_eyes(self):
        link = ideal_link()
        taps = Taps(0, 20, 0)
        a = 20 * UNIT_VOLTS * 1e3
        self.assertEqual(link.error_count(taps, 0.0, bits=20_320, rj_ps=0.0), 0)
        self.assertEqual(link.error_count(taps, a - 8.0, bits=20_320, rj_ps=0.0), 0)

        # 2.326 sigma from each moved threshold: 1% of outer bits and 2% of middle ones
        count = link.error_count(taps, a - 2.3263479, bits=20_320, rj_ps=0.0)
        expected = 20_320 * (128 + 2 * 252 + 128) / 508 * 0.01
        self.assertLess(abs(count - expected), 5 * np.sqrt(expected))

        everything = link.error_count(taps, a + 8.0, bits=2032, rj_ps=0.0)
        self.assertEqual(everything, 2032)

    def test_counts_rank_settings(self):
        link = two_pole_link()
        best, _ = link.exhaustive(budget=32)
        worse = Taps(best.pre, best.main + 3, best.post + 3)
        offset = 0.4 * link.eye(best).height_mv
        self.assertLess(link.error_count(best, offset), link.error_count(worse, offset))

    def test_default_is_four_patterns(self):
        link = ideal_link()
        taps = Taps(0, 20, 0)
        a = 20 * UNIT_VOLTS * 1e3
        self.assertEqual(link.error_count(taps, a + 8.0), 2032)

    def test_refused(self):
        with self.assertRaises(ValueError):
            ideal_link().error_count(Taps(0, 20, 0), -1.0)


class Exhaustive(unittest.TestCase):

    def test_planted_optimum(self):
        for planted in ((-3, 20, -9), (2, 23, -7)):
            with self.subTest(planted=planted):
                taps, height = planted_link(*planted).exhaustive()
                self.assertEqual(taps, Taps(*planted))
                self.assertAlmostEqual(height, 60.0, delta=1e-3)

    def test_same_as_judging_each_setting(self):
        link = two_pole_link()
        budget = 5
        heights = {}
        for pre in range(-budget, budget + 1):
            for post in range(-budget, budget + 1):
                for main in range(0, budget + 1 - abs(pre) - abs(post)):
                    heights[Taps(pre, main, post)] = link.eye(Taps(pre, main, post)).height_mv
        taps, height = link.exhaustive(budget=budget)
        self.assertAlmostEqual(height, max(heights.values()), delta=1e-9)
        self.assertAlmostEqual(heights[taps], height, delta=1e-9)
        self.assertLess(taps.post, 0)

    def test_no_setting(self):
        with self.assertRaises(ValueError):
            ideal_link().exhaustive(budget=-1)


class Refused(unittest.TestCase):

    def test_sample_spacing_must_divide_the_ui(self):
        pulse = read_unit_pulse(CASES / "model_pulse_ideal.txt")
        with self.assertRaises(ValueError):
            Link(dataclasses.replace(pulse, dt=0.3e-12), touchstone=LINE)

    def test_record_longer_than_the_pattern(self):
        current = np.concatenate((read_unit_pulse(CASES / "model_pulse_ideal.txt").current, np.zeros(21000)))
        pulse = UnitPulse("tt", DT, 40e-12, 0.0, 1.0, 1.0, (0, 0, 0, 0), current)
        with self.assertRaises(ValueError):
            Link(pulse, touchstone=LINE)

    def test_missing_channel(self):
        pulse = read_unit_pulse(CASES / "model_pulse_ideal.txt")
        with self.assertRaises(FileNotFoundError):
            Link(pulse, touchstone=CASES / "nothing.s4p")


if __name__ == "__main__":
    unittest.main()