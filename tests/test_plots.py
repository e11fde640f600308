import tempfile
import unittest
from pathlib import Path
from unittest import mock

from bench import plot_eye
from model import plot_bathtub
from verif import plot_training

FIGURES = ("errors = 0\nbits_compared = 256\neye_height_mv = 44.62\neye_width_ui = 0.810\ntap_pre = 0\n"
           "tap_main = 22\ntap_post = -10\nt_first = 4.779250e-09\neye_phase = 1.500000e-13\n")


class SignoffRunOnly(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.run = Path(self.folder.name)

    def test_eye_needs_the_lane_run(self):
        with mock.patch.object(plot_eye, "RUN", self.run):
            (self.run / "figures.txt").write_text(FIGURES)
            with self.assertRaisesRegex(FileNotFoundError, "no far.txt in .*make signoff"):
                plot_eye.signoff_run()
            (self.run / "far.txt").write_text("0 0 0 0 0 0\n")
            self.assertEqual(plot_eye.signoff_run(), self.run)

    def test_worst_corner_has_the_smallest_eye(self):
        for low, high in (("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")):
            with self.subTest(low=low):
                runs = self.run / low
                for corner in plot_eye.CORNERS:
                    (runs / corner).mkdir(parents=True)
                    height = {low: 37.5, high: 37.9}.get(corner, 44.0)
                    (runs / corner / "figures.txt").write_text(
                        FIGURES.replace("eye_height_mv = 44.62", "eye_height_mv = %s" % height))
                    (runs / corner / "far.txt").write_text("0 0 0 0 0 0\n")
                self.assertEqual(plot_eye.worst_run(runs), (low, runs / low))
        (runs / "ff_hot" / "far.txt").unlink()
        with self.assertRaisesRegex(FileNotFoundError, "no far.txt"):
            plot_eye.worst_run(runs)

    def test_bathtub_needs_the_model_run(self):
        with mock.patch.object(plot_bathtub, "RUN", self.run):
            with self.assertRaisesRegex(FileNotFoundError, "tt/bathtub.txt; run 'make signoff'"):
                plot_bathtub.signoff_file("tt")
            (self.run / "tt").mkdir()
            (self.run / "tt" / "bathtub.txt").write_text("")
            self.assertEqual(plot_bathtub.signoff_file("tt"), self.run / "tt" / "bathtub.txt")
            with self.assertRaises(FileNotFoundError):
                plot_bathtub.signoff_file("ss_hot")

    def test_training_needs_the_logic_run(self):
        trace = self.run / "training_trace.csv"
        with mock.patch.object(plot_training, "TRACE", trace):
            with self.assertRaisesRegex(FileNotFoundError, "make signoff"):
                plot_training.signoff_trace()
            trace.write_text("trial,tag,pre,main,post,count\n")
            self.assertEqual(plot_training.signoff_trace(), trace)


class EyeFigures(unittest.TestCase):

    def test_taps_read_and_required(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "figures.txt"
            path.write_text(FIGURES)
            figures = plot_eye.read_figures(path)
            self.assertEqual((figures["tap_pre"], figures["tap_main"], figures["tap_post"]), (0, 22, -10))
            path.write_text(FIGURES.replace("tap_post = -10\n", ""))
            with self.assertRaisesRegex(ValueError, "no figure tap_post"):
                plot_eye.read_figures(path)
            path.write_text(FIGURES + "eye_phase\n")
            with self.assertRaisesRegex(ValueError, "unparsed"):
                plot_eye.read_figures(path)


if __name__ == "__main__":
    unittest.main()
