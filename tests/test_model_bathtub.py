import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from model.bathtub import read_bathtub, write_bathtub
from model.eye import StatisticalEye
from model.transmitter import Taps

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def statistical(upper_peak, lower_peak, data="random"):
    phases = 2.5e-9 + np.arange(-40, 41) * 0.25e-12
    upper = upper_peak - 1e-3 * ((phases - 2.5e-9) * 1e12) ** 2
    lower = lower_peak - 1e-3 * ((phases - 2.5e-9) * 1e12) ** 2
    smaller = "upper" if upper_peak <= lower_peak else "lower"
    return StatisticalEye(margin_mv=min(upper_peak, lower_peak), smaller=smaller, phase=2.5e-9, phases=phases,
                          upper_mv=upper, lower_mv=lower, ber=1e-12, noise_mv=1.0, rj_ps=0.4, bits=508, data=data)


class RoundTrip(unittest.TestCase):

    def test_both_orders(self):
        for upper_peak, lower_peak, data in ((30.0, 33.0, "random"), (33.0, 30.0, "pattern")):
            eye = statistical(upper_peak, lower_peak, data)
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "bathtub.txt"
                write_bathtub(path, eye, Taps(0, 22, -10), "tt", "signoff sim signoff/pintrel.toml model --corner tt")
                back = read_bathtub(path)
            with self.subTest(smaller=eye.smaller):
                self.assertEqual(back.smaller, eye.smaller)
                self.assertEqual(back.data, data)
                self.assertAlmostEqual(back.margin_mv, 30.0, places=3)
                self.assertEqual(back.taps, (0, 22, -10))
                self.assertEqual((back.corner, back.ber, back.noise_mv, back.rj_ps, back.bits),
                                 ("tt", 1e-12, 1.0, 0.4, 508))
                self.assertAlmostEqual(back.best_phase, 2.5e-9, delta=1e-15)
                self.assertAlmostEqual(back.phase_ps[0], -10.0, places=3)
                self.assertAlmostEqual(back.upper_mv[40], upper_peak, places=3)
                self.assertAlmostEqual(back.lower_mv[40], lower_peak, places=3)

    def test_writer_needs_run_and_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            for corner, run in (("tt", " "), ("t t", "model")):
                with self.subTest(corner=corner), self.assertRaises(ValueError):
                    write_bathtub(Path(folder) / "bathtub.txt", statistical(30, 33), Taps(0, 22, -10), corner, run)
            with self.assertRaises(ValueError):
                write_bathtub(Path(folder) / "bathtub.txt", statistical(30, 33, "prbs"), Taps(0, 22, -10), "tt",
                              "model")


class Reader(unittest.TestCase):

    def test_case(self):
        bathtub = read_bathtub(CASES / "model_bathtub.txt")
        self.assertEqual(bathtub.margin_mv, 30.0)
        self.assertEqual(bathtub.data, "random")
        self.assertEqual(len(bathtub.phase_ps), 17)

    def test_garbled(self):
        for name, message in (("model_bathtub_garbled.txt", "three numbers"),
                              ("model_bathtub_margin.txt", "does not match")):
            with self.subTest(name=name), self.assertRaisesRegex(ValueError, message):
                read_bathtub(CASES / name)
        with self.assertRaises(FileNotFoundError):
            read_bathtub(CASES / "model_bathtub_nothing.txt")

    def test_missing_key(self):
        text = (CASES / "model_bathtub.txt").read_text()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "bathtub.txt"
            path.write_text(text.replace("# rj_ps = 0.4\n", ""))
            with self.assertRaisesRegex(ValueError, "rj_ps"):
                read_bathtub(path)
            path.write_text(text.replace("# data = random\n", ""))
            with self.assertRaisesRegex(ValueError, "data"):
                read_bathtub(path)
            path.write_text(text.replace("# data = random\n", "# data = prbs7\n"))
            with self.assertRaisesRegex(ValueError, "neither random nor pattern"):
                read_bathtub(path)
            path.write_text(text.replace("phase_ps upper_mv lower_mv", "phase_ps lower_mv upper_mv"))
            with self.assertRaisesRegex(ValueError, "columns"):
                read_bathtub(path)


class Plot(unittest.TestCase):

    def test_draws_and_refuses(self):
        from model import plot_bathtub

        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "bathtub_tt.png"
            with mock.patch.object(sys, "argv", ["plot_bathtub", "--file", str(CASES / "model_bathtub.txt"),
                                                 "--out", str(out)]):
                plot_bathtub.main()
            self.assertGreater(out.stat().st_size, 10_000)

            for arguments in (["--file", str(CASES / "model_bathtub_garbled.txt"), "--out", str(out)],
                              ["--file", str(CASES / "model_bathtub.txt"), "--corner", "ss_hot"]):
                with self.subTest(arguments=arguments), self.assertRaises(ValueError), \
                        mock.patch.object(sys, "argv", ["plot_bathtub"] + arguments):
                    plot_bathtub.main()


if __name__ == "__main__":
    unittest.main()