import unittest

import numpy as np

from model.taps import fit_taps

UI = 40e-12
DT = 0.5e-12


def keys_kernel(x):
    x = np.abs(x)
    near = 1.5 * x ** 3 - 2.5 * x ** 2 + 1
    far = -0.5 * x ** 3 + 2.5 * x ** 2 - 4 * x + 2
    return np.where(x <= 1, near, np.where(x < 2, far, 0.0))


def three_tap_pulse(pre, main, post, amplitude, cursor_time, length=80, reach=(-25, 45)):
    """Pulse whose UI-spaced samples give exactly amplitude * (1 + z^-1) under these taps.

    The UI-spaced samples g solve pre g[m+1] + main g[m] + post g[m-1] = amplitude
    at m = 0 and 1 and 0 elsewhere inside reach, and an interpolating cubic joins them.
    """
    m = np.arange(reach[0], reach[1] + 1)
    system = main * np.eye(len(m)) + pre * np.eye(len(m), k=1) + post * np.eye(len(m), k=-1)
    g = np.linalg.solve(system, amplitude * ((m == 0) | (m == 1)))
    t = np.arange(int(round(length * UI / DT))) * DT
    return np.sum(g[:, None] * keys_kernel((t - cursor_time - m[:, None] * UI) / UI), axis=0)


def two_pole_pulse(fast=12e-12, slow=120e-12, share=0.45, delay=200e-12, height=4e-3, length=60):
    """One-UI pulse through a fast pole in parallel with a slow one, which leaves a long tail."""
    t = np.arange(int(round(length * UI / DT))) * DT
    pulse = np.zeros_like(t)
    for tau, weight in ((fast, 1 - share), (slow, share)):
        step = lambda x: np.where(x > 0, 1 - np.exp(-np.maximum(x, 0) / tau), 0.0)
        pulse += weight * (step(t - delay) - step(t - delay - UI))
    return height * pulse / pulse.max()


class KnownTaps(unittest.TestCase):

    def check(self, pre, main, post):
        cursor_time = 30 * UI + 7e-12
        pulse = three_tap_pulse(pre, main, post, 0.030, cursor_time)
        fit = fit_taps(pulse, DT, UI)
        self.assertEqual((fit.pre, fit.main, fit.post), (pre, main, post))
        self.assertEqual(fit.cursor, 30)
        self.assertAlmostEqual(fit.phase, 7e-12, delta=1e-15)
        self.assertAlmostEqual(fit.amplitude, 0.030, delta=1e-9)
        self.assertLess(fit.residual, 1e-12)

    def test_negative_pre_and_post(self):
        self.check(-3, 20, -9)

    def test_positive_pre_and_post(self):
        self.check(2, 24, 6)

    def test_unequal_pre_and_post_not_swapped(self):
        self.check(-7, 21, -4)


class TailedPulse(unittest.TestCase):

    def test_tail_asks_for_negative_post(self):
        pulse = two_pole_pulse()
        fit = fit_taps(pulse, DT, UI)
        self.assertLess(fit.post, -5)
        self.assertGreater(fit.main, 16)
        self.assertEqual(abs(fit.pre) + fit.main + abs(fit.post), 32)
        self.assertGreater(fit.amplitude, 0)

        held = fit_taps(pulse, DT, UI, max_post=0)
        self.assertEqual(held.post, 0)
        self.assertGreater(held.residual, 2 * fit.residual)

    def test_limits_and_budget(self):
        pulse = two_pole_pulse()
        fit = fit_taps(pulse, DT, UI, budget=20, max_pre=2, max_main=18, max_post=3)
        self.assertLessEqual(abs(fit.pre), 2)
        self.assertLessEqual(fit.main, 18)
        self.assertLessEqual(abs(fit.post), 3)
        self.assertEqual(abs(fit.pre) + fit.main + abs(fit.post), 20)

    def test_amplitude_scales_with_pulse(self):
        pulse = two_pole_pulse()
        fit = fit_taps(pulse, DT, UI)
        double = fit_taps(2 * pulse, DT, UI)
        self.assertEqual((double.pre, double.main, double.post), (fit.pre, fit.main, fit.post))
        self.assertAlmostEqual(double.amplitude, 2 * fit.amplitude, delta=1e-12)
        self.assertAlmostEqual(double.residual, fit.residual, delta=1e-9)


class BadInputs(unittest.TestCase):

    def test_refused(self):
        pulse = two_pole_pulse()
        bad = pulse.copy()
        bad[300] = np.nan
        cases = [
            ((bad, DT, UI), {}),
            (([], DT, UI), {}),
            ((None, DT, UI), {}),
            ((pulse[:900], DT, UI), {}),
            ((-pulse, DT, UI), {}),
            ((np.zeros(4000), DT, UI), {}),
            ((pulse.reshape(2, -1), DT, UI), {}),
            ((pulse, 0.0, UI), {}),
            ((pulse, DT, np.nan), {}),
            ((pulse, 30e-12, UI), {}),
            ((pulse, DT, UI), {"span": (-2, 0)}),
            ((pulse, DT, UI), {"span": (1, 12)}),
            ((pulse, DT, UI), {"budget": 60}),
            ((pulse, DT, UI), {"budget": 0}),
            ((pulse, DT, UI), {"max_pre": -1}),
        ]
        for i, (args, options) in enumerate(cases):
            with self.subTest(case=i), self.assertRaises(ValueError):
                fit_taps(*args, **options)
        with self.assertRaises(TypeError):
            fit_taps(pulse, DT, UI, budget=32.5)


if __name__ == "__main__":
    unittest.main()
