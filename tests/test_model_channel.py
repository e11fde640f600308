import tempfile
import unittest
from pathlib import Path

import numpy as np

from channel import gen_backplane
from model import channel

CASES = Path(__file__).resolve().parent / "cases"
BARE = dict(c_driver=0, c_pad=0, c_far_pad=0, path=CASES / "model_ideal_line.s4p")
DT = 1e-12


class Periodic(unittest.TestCase):

    def test_ideal_line_delays_and_wraps(self):
        current = np.zeros(100)
        current[10:30] = 1e-3
        period = 400e-12
        volts = channel.periodic_response(current, DT, period, start=-50e-12, **BARE)

        # 25 ohm, 200 ps late, the record's first sample 50 ps early
        expected = np.zeros(400)
        expected[160:180] = 25e-3
        np.testing.assert_allclose(volts, expected, atol=1e-12)

        wrapped = channel.periodic_response(current, DT, period, start=300e-12, **BARE)
        np.testing.assert_allclose(wrapped, np.roll(expected, 350), atol=1e-12)

    def test_steady_current(self):
        volts = channel.periodic_response(np.full(200, 2e-3), DT, 200e-12, **BARE)
        np.testing.assert_allclose(volts, 50e-3, atol=1e-12)

        loaded = channel.periodic_response(np.full(200, 2e-3), DT, 200e-12, rscale=1.1, **BARE)
        np.testing.assert_allclose(loaded, 2e-3 * 55 * 50 / 105, atol=1e-12)

    def test_matches_a_single_pulse_with_pads(self):
        # a pulse with nothing left at the file's last frequency, 50 GHz
        dt = 0.25e-12
        time = np.arange(800) * dt
        current = 1e-3 * np.exp(-((time - 100e-12) / 25e-12) ** 2)
        network = dict(path=CASES / "channel_ideal_line.s4p", c_driver=40e-15)
        single = channel.far_end_response(np.concatenate((current, np.zeros(39200))), dt, **network)
        folded = channel.periodic_response(current, dt, 8000 * dt, **network)
        np.testing.assert_allclose(folded, single.reshape(5, 8000).sum(axis=0), atol=1e-6 * np.max(single))
        self.assertGreater(np.max(np.abs(folded - single[:8000])), 2e-5 * np.max(single))

    def test_refused(self):
        cases = [(np.zeros(0), DT, 100e-12), (np.array([0, np.nan]), DT, 100e-12), (np.ones(10), 0.0, 100e-12),
                 (np.ones(10), DT, 100.5e-12), (np.ones(200), DT, 100e-12)]
        for i, (current, dt, period) in enumerate(cases):
            with self.subTest(case=i), self.assertRaises(ValueError):
                channel.periodic_response(current, dt, period, **BARE)
        with self.assertRaises(FileNotFoundError):
            channel.periodic_response(np.ones(10), DT, 100e-12, path=CASES / "nothing.s4p")


def coupled_pair(freq, even, odd, delay):
    """S-matrix of a lossless pair (inp, inn, outp, outn; 50 ohm) whose two modes share one delay."""
    theta = 2 * np.pi * freq * delay
    modes = np.zeros((len(freq), 4, 4), complex)
    for first, impedance in ((0, odd), (2, even)):
        z = impedance / 50
        through = 1 / (np.cos(theta) + 0.5j * (z + 1 / z) * np.sin(theta))
        modes[:, first, first] = modes[:, first + 1, first + 1] = 0.5j * (z - 1 / z) * np.sin(theta) * through
        modes[:, first, first + 1] = modes[:, first + 1, first] = through
    mixing = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)
    return mixing.T @ modes @ mixing


class Modes(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.freq = np.arange(0, 50e9 + 1, 50e6)

    def tearDown(self):
        self.folder.cleanup()

    def pair(self, name, s):
        path = Path(self.folder.name) / name
        gen_backplane.write_touchstone(path, self.freq, s, title="ideal coupled pair")
        return path

    def test_coupled_pair_in_both_orders(self):
        # a quarter wave at 12.5 GHz: the mode at 50 ohm passes, the one at 100 or 25 ohm keeps 0.8
        quarter = -20 * np.log10(0.8)
        for even, odd, differential, common in ((100, 50, 0, quarter), (50, 25, quarter, 0)):
            path = self.pair("pair_%d_%d.s4p" % (even, odd), coupled_pair(self.freq, even, odd, 20e-12))
            self.assertAlmostEqual(channel.insertion_loss_db(12.5e9, path)[0], differential, places=6)
            self.assertAlmostEqual(channel.common_loss_db(12.5e9, path)[0], common, places=6)
            self.assertLess(np.max(np.abs(channel.conversion_s21(self.freq, path))), 1e-9)

    def test_skewed_pair_converts(self):
        s = np.zeros((len(self.freq), 4, 4), complex)
        s[:, 2, 0] = s[:, 0, 2] = np.exp(-2j * np.pi * self.freq * 110e-12)
        s[:, 3, 1] = s[:, 1, 3] = np.exp(-2j * np.pi * self.freq * 100e-12)
        path = self.pair("skew.s4p", s)
        self.assertAlmostEqual(abs(channel.conversion_s21([12.5e9], path)[0]), np.sin(np.pi / 8), places=6)
        self.assertAlmostEqual(channel.common_loss_db(12.5e9, path)[0], -20 * np.log10(np.cos(np.pi / 8)), places=6)

    def test_garbled_pair_fails(self):
        for name in ("channel_garbled.s4p", "channel_truncated.s4p"):
            with self.assertRaises(ValueError):
                channel.common_loss_db(12.5e9, CASES / name)
        with self.assertRaises(FileNotFoundError):
            channel.common_loss_db(12.5e9, CASES / "nothing.s4p")
        with self.assertRaises(ValueError):
            channel.common_loss_db(600e9, CASES / "model_ideal_line.s4p")


if __name__ == "__main__":
    unittest.main()