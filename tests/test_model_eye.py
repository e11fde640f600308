import itertools
import unittest

import numpy as np
from scipy.optimize import brentq
from scipy.special import erfc, ndtr, ndtri

from model.eye import (best, cursor_distribution, heights, judge, margins, pick_smaller, random_margins,
                       tail_bound, width)

UI = 40e-12
STEP = 1e-12
LEVELS = np.array([1, 1, 0, 0, 0, -1, -1, 0])
Q_1E12 = 7.034484


def tent(peak, centre, half_width, phases):
    return peak * (1 - np.abs(phases - centre) / half_width)


def eyes(upper_peak, lower_peak, upper_centre=0.0, lower_centre=0.0):
    """Samples whose upper eye is a tent of upper_peak and lower eye one of lower_peak (V)."""
    phases = np.arange(-20, 21) * STEP
    upper = tent(upper_peak, upper_centre, 20e-12, phases)
    lower = tent(lower_peak, lower_centre, 20e-12, phases)
    samples = np.zeros((len(LEVELS), len(phases)))
    samples[LEVELS == 1] = 0.2 + upper / 2
    samples[LEVELS == 0] = [0.2 - upper / 2, 0.2 - upper / 2, -0.2 + lower / 2, -0.2 + lower / 2]
    samples[LEVELS == -1] = -0.2 - lower / 2
    return phases, samples


class Heights(unittest.TestCase):

    def test_known_heights(self):
        phases, samples = eyes(0.03, 0.05)
        upper, lower = heights(samples, LEVELS)
        self.assertAlmostEqual(upper[20], 0.03, places=12)
        self.assertAlmostEqual(lower[20], 0.05, places=12)
        self.assertAlmostEqual(upper[30], 0.015, places=12)

    def test_smaller_eye_in_both_orders(self):
        for upper_peak, lower_peak, smaller, height in ((0.03, 0.05, "upper", 30), (0.05, 0.03, "lower", 30)):
            with self.subTest(smaller=smaller):
                phases, samples = eyes(upper_peak, lower_peak, upper_centre=-4e-12, lower_centre=6e-12)
                eye = judge(phases, samples, LEVELS, UI)
                self.assertEqual(eye.smaller, smaller)
                self.assertAlmostEqual(eye.height_mv, height, places=9)
                self.assertAlmostEqual(eye.upper_mv, upper_peak * 1e3, places=9)
                self.assertAlmostEqual(eye.lower_mv, lower_peak * 1e3, places=9)
                self.assertAlmostEqual(eye.phase, -4e-12 if smaller == "upper" else 6e-12, delta=1e-18)

    def test_width_and_thresholds(self):
        phases, samples = eyes(0.03, 0.05)
        eye = judge(phases, samples, LEVELS, UI)
        self.assertAlmostEqual(eye.width_ui, 1.0, places=9)
        # means at the best phase: top 0.215, middle 0.005, bottom -0.225
        self.assertAlmostEqual(eye.upper_threshold, 0.11, places=12)
        self.assertAlmostEqual(eye.lower_threshold, -0.11, places=12)
        self.assertAlmostEqual(eye.level_ratio, 0.21 / 0.23, places=12)

    def test_level_ratio_is_not_inverted(self):
        phases, samples = eyes(0.03, 0.03)
        samples[LEVELS == 1] += 0.1
        eye = judge(phases, samples, LEVELS, UI)
        self.assertAlmostEqual(eye.level_ratio, 0.315 / 0.215, places=9)

    def test_inverted_levels_give_negative_heights(self):
        phases, samples = eyes(0.03, 0.03)
        eye = judge(phases, -samples, LEVELS, UI)
        self.assertLess(eye.height_mv, 0)
        self.assertLess(eye.upper_threshold, eye.lower_threshold)

    def test_refused(self):
        phases, samples = eyes(0.03, 0.05)
        bad = samples.copy()
        bad[0, 3] = np.nan
        cases = [(phases, bad, LEVELS), (phases[:-1], samples, LEVELS), (phases, samples, LEVELS[:-1]),
                 (phases, samples, np.where(LEVELS == -1, 0, LEVELS)), (phases, samples, 2 * LEVELS),
                 (phases[::-1], samples, LEVELS)]
        for i, args in enumerate(cases):
            with self.subTest(case=i), self.assertRaises(ValueError):
                judge(*args, UI)


class Search(unittest.TestCase):

    def test_best_is_the_centre_of_the_longest_plateau(self):
        self.assertEqual(best(np.array([0, 2, 2, 1, 2, 2, 2, 2, 0])), 5)
        self.assertEqual(best(np.array([5.0, 1, 1])), 0)

    def test_pick_smaller_in_both_orders(self):
        low, high = np.array([0.0, 0.01, 0.0]), np.array([0.02, 0.0, 0.0])
        self.assertEqual(pick_smaller(low, high), ("upper", 1))
        self.assertEqual(pick_smaller(high, low), ("lower", 1))

    def test_width_interpolates_the_crossings(self):
        values = np.array([-1.0, 1.0, 3.0, 1.0, -3.0])
        self.assertAlmostEqual(width(values, 2, 1.0), 1.5 + 1.25)
        self.assertEqual(width(values, 0, 1.0), 0.0)
        self.assertAlmostEqual(width(np.array([1.0, 2.0, 1.0]), 1, 1.0), 2.0)


class Tails(unittest.TestCase):

    def test_one_gaussian(self):
        mean = np.full((5, 2), 0.1)
        sigma = np.full((5, 2), 0.001)
        below = tail_bound(mean, sigma, 1e-12, True)
        above = tail_bound(mean, sigma, 1e-12, False)
        np.testing.assert_allclose(below, 0.1 - Q_1E12 * 0.001, atol=1e-9)
        np.testing.assert_allclose(above, 0.1 + Q_1E12 * 0.001, atol=1e-9)
        self.assertAlmostEqual(0.5 * erfc((0.1 - below[0]) / 0.001 / np.sqrt(2)), 1e-12, delta=1e-17)

    def test_mixture_weights_the_rate(self):
        # half the class sits 50 sigma further out, so the near half alone must stay within 2e-12
        mean = np.array([[0.1], [0.15]])
        sigma = np.full((2, 1), 0.001)
        below = tail_bound(mean, sigma, 1e-12, True)[0]
        self.assertAlmostEqual(0.5 * erfc((0.1 - below) / 0.001 / np.sqrt(2)), 2e-12, delta=1e-17)
        above = tail_bound(-mean, sigma, 1e-12, False)[0]
        self.assertAlmostEqual(above, -below, delta=1e-12)

    def test_margins_in_both_orders(self):
        levels = np.array([1, 1, 0, 0, -1, -1, 0, 0])
        for noisy_top in (True, False):
            mean = np.array([[0.2], [0.2], [0.0], [0.0], [-0.2], [-0.2], [0.0], [0.0]])
            sigma = np.full(mean.shape, 0.001)
            sigma[levels == (1 if noisy_top else -1)] = 0.002
            upper, lower = margins(mean, sigma, levels, 1e-12)
            narrow, wide = (upper, lower) if noisy_top else (lower, upper)
            self.assertAlmostEqual(narrow[0], 0.2 - Q_1E12 * 0.003, delta=1e-9)
            self.assertAlmostEqual(wide[0], 0.2 - Q_1E12 * 0.002, delta=1e-9)
            self.assertEqual(pick_smaller(upper, lower)[0], "upper" if noisy_top else "lower")

    def test_refused(self):
        mean = np.zeros((3, 2))
        sigma = np.full((3, 2), 0.001)
        cases = [(mean, sigma, 0.0), (mean, sigma, 0.5), (mean, np.zeros((3, 2)), 1e-12),
                 (mean, sigma[:2], 1e-12), (np.full((3, 2), np.inf), sigma, 1e-12)]
        for i, (m, s, ber) in enumerate(cases):
            with self.subTest(case=i), self.assertRaises(ValueError):
                tail_bound(m, s, ber, True)


def threshold(values, sigma, ber, below):
    """The crossing of an equally weighted Gaussian mixture, solved directly."""
    values = np.asarray(values, float)
    sign = 1.0 if below else -1.0

    def excess(y):
        return np.log(np.mean(ndtr(sign * (y - values) / sigma))) - np.log(ber)

    return brentq(excess, values.min() - 20 * sigma, values.max() + 20 * sigma, xtol=1e-13)


def hand_opening(first, second, others, sigma, ber=1e-12):
    """Upper opening under random data, from every sequence of the other cursors written out."""
    others = np.asarray(others, float)
    spread = np.array(list(itertools.product((-1, 1), repeat=len(others)))) @ others
    top = threshold(first + second + spread, sigma, ber, True)
    middle = threshold(np.concatenate((first - second + spread, second - first + spread)), sigma, ber, False)
    return top - middle


def lanes_of(mains, others, phases=1):
    """Cursors of four identical lanes: the two main cursors, then the others (V)."""
    row = np.concatenate((mains, others))
    return np.broadcast_to(row[None, :, None], (4, len(row), phases)).copy()


class Distribution(unittest.TestCase):

    def test_two_cursors(self):
        offsets, probability = cursor_distribution([[1e-3, 0.5e-3]], 1e-3 / 32)
        values = offsets[probability[0] > 0] * 1e-3 / 32
        np.testing.assert_allclose(values, [-1.5e-3, -0.5e-3, 0.5e-3, 1.5e-3], atol=1e-15)
        np.testing.assert_allclose(probability[0][probability[0] > 0], 0.25, atol=1e-15)

    def test_three_cursors(self):
        offsets, probability = cursor_distribution([[1.0, 0.5, 0.25]], 0.25)
        chosen = probability[0] > 0
        np.testing.assert_allclose(offsets[chosen] * 0.25, [-1.75, -1.25, -0.75, -0.25, 0.25, 0.75, 1.25, 1.75])
        np.testing.assert_allclose(probability[0][chosen], 0.125, atol=1e-15)

    def test_order_and_sign_do_not_matter(self):
        cursors = np.array([[1.0, 0.5, 0.25, 0.1], [-0.1, 0.25, -1.0, 0.5]])
        offsets, probability = cursor_distribution(cursors, 0.05)
        np.testing.assert_allclose(probability[0], probability[1], atol=1e-15)
        np.testing.assert_allclose(probability[0], probability[0][::-1], atol=1e-15)

    def test_off_grid_cursors_keep_their_variance(self):
        cursors = np.array([[0.3, 0.07, 1.45]])
        offsets, probability = cursor_distribution(cursors, 0.1)
        values = offsets * 0.1
        self.assertAlmostEqual(probability.sum(), 1.0, places=12)
        self.assertAlmostEqual(np.sum(probability[0] * values), 0.0, places=12)
        self.assertAlmostEqual(np.sum(probability[0] * values ** 2), np.sum(cursors ** 2), places=12)

    def test_refused(self):
        cases = [([[np.nan, 1.0]], 0.1), ([[1.0, np.inf]], 0.1), (np.zeros((0, 3)), 0.1), ([1.0, 0.5], 0.1),
                 ([[1.0, 0.5]], 0.0), ([[1.0, 0.5]], np.nan)]
        for i, (cursors, step) in enumerate(cases):
            with self.subTest(case=i), self.assertRaises(ValueError):
                cursor_distribution(cursors, step)


class RandomData(unittest.TestCase):

    def test_gaussian_alone(self):
        # no other cursor: each eye is 2 h less the textbook 7.03 sigma on each side
        upper, lower = random_margins(lanes_of([0.1, 0.1], []), np.full((4, 1), 1e-3), 1e-12)
        self.assertAlmostEqual(upper[0], 0.2 - 2 * Q_1E12 * 1e-3, delta=1e-9)
        self.assertAlmostEqual(lower[0], upper[0], delta=1e-12)

    def test_two_cursors_by_hand(self):
        others = [1e-3, 0.5e-3]
        upper, lower = random_margins(lanes_of([0.1, 0.1], others), np.full((4, 1), 1e-3), 1e-12)
        expected = hand_opening(0.1, 0.1, others, 1e-3)
        self.assertAlmostEqual(upper[0], expected, delta=2e-7)
        self.assertAlmostEqual(lower[0], expected, delta=2e-7)
        # the worst sequence alone would close each side by 1.5 mV, the mixture by less
        self.assertLess(upper[0], 0.2 - 2 * Q_1E12 * 1e-3 - 1.5e-3)
        self.assertGreater(upper[0], 0.2 - 2 * Q_1E12 * 1e-3 - 3e-3)

    def test_sequences_far_apart(self):
        # only the worst sequence counts at 1e-12, at a quarter of the rate and an eighth for the middles
        others = [-31.25e-3, 12.5e-3]
        upper, _ = random_margins(lanes_of([0.1375, 0.09375], others), np.full((4, 1), 1e-3), 1e-12)
        self.assertAlmostEqual(upper[0], hand_opening(0.1375, 0.09375, others, 1e-3), delta=2e-7)
        self.assertAlmostEqual(upper[0], 0.1 + (ndtri(4e-12) + ndtri(8e-12)) * 1e-3, delta=2e-7)

    def test_unequal_main_cursors(self):
        others = [2e-3, -0.75e-3, 0.25e-3]
        upper, lower = random_margins(lanes_of([0.12, 0.08], others), np.full((4, 1), 1e-3), 1e-12)
        self.assertAlmostEqual(upper[0], hand_opening(0.12, 0.08, others, 1e-3), delta=2e-7)
        self.assertAlmostEqual(upper[0], 0.16 - 2 * Q_1E12 * 1e-3 - 2 * 3e-3, delta=1.5e-3)

    def test_order_and_sign_of_cursors(self):
        sigma = np.full((4, 1), 1e-3)
        reference = random_margins(lanes_of([0.1, 0.1], [3e-3, 1e-3, 0.5e-3]), sigma, 1e-12)
        for others in ([0.5e-3, 3e-3, 1e-3], [-1e-3, 0.5e-3, -3e-3]):
            with self.subTest(others=others):
                swapped = random_margins(lanes_of([0.1, 0.1], others), sigma, 1e-12)
                np.testing.assert_allclose(swapped, reference, atol=1e-9)

    def test_worse_lane_in_both_orders(self):
        # one lane with 4 mV more of a cursor sets the class rate, wherever it sits
        sigma = np.full((4, 1), 1e-3)
        plain = lanes_of([0.1, 0.1], [1e-3, 0.5e-3])
        alone = random_margins(plain, sigma, 1e-12)[0][0]
        openings = []
        for lane in (0, 3):
            cursors = plain.copy()
            cursors[lane, 2, 0] = 5e-3
            openings.append(random_margins(cursors, sigma, 1e-12)[0][0])
        self.assertAlmostEqual(openings[0], openings[1], delta=1e-9)
        self.assertLess(openings[0], alone - 3e-3)

    def test_random_data_worse_than_a_short_pattern(self):
        # in the pattern 1 1 0 0 the bits two and three back cancel behind every top bit
        others = np.array([3e-3, -3e-3])
        symbols = np.array([1, 1, -1, -1] * 8)
        samples = np.array([[0.1 * symbols[k] + 0.1 * symbols[k - 1] + others @ symbols[[k - 2, k - 3]]]
                            for k in range(len(symbols))])
        levels = np.array([int(symbols[k] + symbols[k - 1]) // 2 for k in range(len(symbols))])
        pattern, _ = margins(samples, np.full(samples.shape, 1e-3), levels, 1e-12)
        random, _ = random_margins(lanes_of([0.1, 0.1], others), np.full((4, 1), 1e-3), 1e-12)
        # its top bits all sit at 200 mV and its middle bits at +-6 mV
        self.assertAlmostEqual(pattern[0], threshold([0.2], 1e-3, 1e-12, True)
                               - threshold([6e-3, -6e-3], 1e-3, 1e-12, False), delta=1e-8)
        self.assertAlmostEqual(random[0], hand_opening(0.1, 0.1, others, 1e-3), delta=2e-7)
        self.assertLess(random[0], pattern[0] - 4e-3)

    def test_refused(self):
        good = lanes_of([0.1, 0.1], [1e-3])
        sigma = np.full((4, 1), 1e-3)
        nan = good.copy()
        nan[1, 2, 0] = np.nan
        cases = [(nan, sigma, 1e-12), (good, np.full((4, 1), np.nan), 1e-12), (good, np.zeros((4, 1)), 1e-12),
                 (good, np.full((3, 1), 1e-3), 1e-12), (good, np.full((4, 2), 1e-3), 1e-12),
                 (good[:, :1], sigma, 1e-12), (np.zeros((0, 3, 1)), np.zeros((0, 1)), 1e-12),
                 (np.zeros((4, 3, 0)), np.zeros((4, 0)), 1e-12), (good[0], sigma, 1e-12),
                 (good, sigma, 0.0), (good, sigma, 0.5)]
        for i, (cursors, spread, ber) in enumerate(cases):
            with self.subTest(case=i), self.assertRaises(ValueError):
                random_margins(cursors, spread, ber)


if __name__ == "__main__":
    unittest.main()