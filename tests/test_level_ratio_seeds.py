import contextlib
import io
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

from bench import lane, level_ratio_seeds as seeds
from bench import measure
from bench.level_ratio_seeds import Run, SeedsError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
RUN_LOG = (CASES / "lane_seed_run.txt").read_text()
LIMITS = (0.9, 1.1)
DATASHEET = CASES / "level_ratio_seeds_datasheet.rst"


def run_log(seed, level_ratio, eye_height_mv, errors=0):
    text = RUN_LOG.replace("mismatch_seed = 3", "mismatch_seed = %d" % seed)
    text = text.replace("level_ratio = 0.962", "level_ratio = %.3f" % level_ratio)
    text = text.replace("eye_height_mv = 37.12", "eye_height_mv = %.2f" % eye_height_mv)
    return text.replace("errors = 0\n", "errors = %d\n" % errors)


def place(folder, seed, corner, text):
    path = seeds.log_path(folder, seed, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def finished(seed, corner, level_ratio, eye_height_mv):
    return Run(seed, corner, level_ratio=level_ratio, eye_height_mv=eye_height_mv, errors=0, bits_compared=256,
               cpu_s=900.0)


class ReadRun(unittest.TestCase):
    def read(self, case, seed=3):
        return seeds.read_run(CASES / case, seed, "ss_hot")

    def test_known_figures(self):
        run = self.read("lane_seed_run.txt")
        self.assertEqual((run.seed, run.corner, run.failure), (3, "ss_hot", ""))
        self.assertAlmostEqual(run.level_ratio, 0.962)
        self.assertAlmostEqual(run.eye_height_mv, 37.12)
        self.assertEqual((run.errors, run.bits_compared), (0, 256))
        self.assertAlmostEqual(run.cpu_s, 900.0)
        self.assertAlmostEqual(run.ratio_margin(LIMITS), 0.062)

    def test_failed_run_kept_with_its_reason(self):
        run = self.read("lane_seed_failed.txt")
        self.assertIsNone(run.level_ratio)
        self.assertEqual(run.failure, "ngspice: timestep too small; time = 4.1e-09")
        self.assertAlmostEqual(run.cpu_s, 301.5)

    def test_failure_names_files_from_the_project_root(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        log = Path(folder.name) / "command.log"
        log.write_text("mismatch_seed = 3\nlane: lane: ngspice exit 1, see %s/build/level_ratio_seeds/seed3/lane.log\n"
                       "cpu_s = 100.0\n" % Path.cwd())
        run = seeds.read_run(log, 3, "ss_cold")
        self.assertEqual(run.failure, "lane: ngspice exit 1, see build/level_ratio_seeds/seed3/lane.log")

    def test_cut_off_run_is_a_failure(self):
        run = self.read("lane_seed_cut_off.txt")
        self.assertIn("stopped without level_ratio", run.failure)
        self.assertIsNone(run.cpu_s)

    def test_garbled_figure_refused(self):
        with self.assertRaisesRegex(SeedsError, "level_ratio"):
            self.read("lane_seed_garbled.txt")

    def test_unparsed_line_refused(self):
        with self.assertRaisesRegex(SeedsError, "unparsed"):
            self.read("lane_seed_unparsed.txt")

    def test_missing_log_refused(self):
        with self.assertRaisesRegex(SeedsError, "missing"):
            self.read("lane_seed_absent.txt")

    def test_figures_of_another_seed_refused(self):
        with self.assertRaisesRegex(SeedsError, "seed 3, not 4"):
            self.read("lane_seed_run.txt", seed=4)

    def test_repeated_figure_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "command.log"
            path.write_text(RUN_LOG + "level_ratio = 1.010\n")
            with self.assertRaisesRegex(SeedsError, "twice"):
                seeds.read_run(path, 3, "ss_hot")

    def test_more_errors_than_bits_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "command.log"
            path.write_text(run_log(3, 1.0, 40.0, errors=300))
            with self.assertRaisesRegex(SeedsError, "300 errors"):
                seeds.read_run(path, 3, "ss_hot")


class Worst(unittest.TestCase):
    def test_limits_of_the_specification(self):
        self.assertEqual(seeds.ratio_limits(), LIMITS)

    def test_limits_without_the_row_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "limits.toml"
            path.write_text('[[spec]]\nname = "eye_height"\nmin = 30\n')
            with self.assertRaises(SeedsError):
                seeds.ratio_limits(path)
            path.write_text('[[spec]]\nname = "level_ratio"\nmin = 0.9\n')
            with self.assertRaises(SeedsError):
                seeds.ratio_limits(path)
            with self.assertRaises(SeedsError):
                seeds.ratio_limits(Path(folder) / "absent.toml")

    def test_ratio_nearest_a_limit_in_either_order(self):
        runs = [finished(1, "ss_hot", 0.95, 40.0), finished(2, "ss_cold", 1.08, 41.0)]
        for order in (runs, runs[::-1]):
            self.assertEqual(seeds.worst_ratio(order, LIMITS).seed, 2)
        runs = [finished(1, "ss_hot", 0.93, 40.0), finished(2, "ss_cold", 1.05, 41.0)]
        for order in (runs, runs[::-1]):
            self.assertEqual(seeds.worst_ratio(order, LIMITS).seed, 1)

    def test_ratio_outside_beats_one_inside(self):
        runs = [finished(1, "ss_hot", 0.91, 40.0), finished(2, "ss_hot", 1.12, 41.0)]
        for order in (runs, runs[::-1]):
            self.assertEqual(seeds.worst_ratio(order, LIMITS).seed, 2)
            self.assertAlmostEqual(seeds.worst_ratio(order, LIMITS).ratio_margin(LIMITS), -0.02)

    def test_smallest_eye_in_either_order(self):
        runs = [finished(1, "ss_hot", 1.0, 36.5), finished(2, "ss_cold", 1.0, 44.0)]
        for order in (runs, runs[::-1]):
            self.assertEqual(seeds.smallest_eye(order).eye_height_mv, 36.5)

    def test_failed_runs_are_no_worst(self):
        runs = [Run(1, "ss_hot", failure="no operating point"), finished(2, "ss_hot", 1.02, 40.0)]
        for order in (runs, runs[::-1]):
            self.assertEqual(seeds.worst_ratio(order, LIMITS).seed, 2)
        self.assertIsNone(seeds.worst_ratio(runs[:1], LIMITS))


class Datasheet(unittest.TestCase):
    def generate(self, logs, corners="ss_hot,ss_cold"):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        runs = Path(folder.name) / "runs"
        for (seed, corner), text in logs.items():
            place(runs, seed, corner, text)
        datasheet = Path(folder.name) / "datasheet.rst"
        datasheet.write_text(DATASHEET.read_text())
        seed_list = sorted({seed for seed, _ in logs})
        argv = [str(runs), "--seeds", *map(str, seed_list), "--corners", corners, "--datasheet", str(datasheet)]
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            code = seeds.main(argv)
        return code, datasheet.read_text()

    def test_table_and_worst(self):
        code, text = self.generate({(1, "ss_hot"): run_log(1, 0.985, 39.20), (2, "ss_hot"): run_log(2, 1.031, 36.75),
                                    (1, "ss_cold"): run_log(1, 0.990, 44.10), (2, "ss_cold"): run_log(2, 1.004, 43.00)})
        self.assertEqual(code, 0)
        self.assertTrue(text.startswith("Level ratio over mismatch\n"))
        self.assertTrue(text.endswith("\nText below the table.\n"))
        self.assertNotIn("has not been run", text)
        self.assertIn("schematic", text)
        rows = re.findall(r"(?m)^   \* - (\d)\n     - (\w+)\n     - ([\d.]+)\n     - ([\d.]+) mV\n     - (\d+)\n"
                          r"     - (\d+)$", text)
        self.assertEqual(rows, [("1", "ss_hot", "0.985", "39.20", "0", "256"), ("2", "ss_hot", "1.031", "36.75", "0", "256"),
                                ("1", "ss_cold", "0.990", "44.10", "0", "256"), ("2", "ss_cold", "1.004", "43.00", "0", "256")])
        self.assertIn("The worst level ratio is 1.031 (seed 2, ss_hot), within", text)
        self.assertIn("The smallest eye is 36.75 mV (seed 2, ss_hot)", text)
        self.assertIn("made 0 errors in 1024 compared bits", text)
        self.assertIn("took 60.0 CPU minutes", text)

    def test_second_generation_replaces_the_first(self):
        first = {(1, "ss_hot"): run_log(1, 0.985, 39.20)}
        _, text = self.generate(first, corners="ss_hot")
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder) / "runs"
            place(runs, 1, "ss_hot", run_log(1, 1.020, 38.00))
            datasheet = Path(folder) / "datasheet.rst"
            datasheet.write_text(text)
            with contextlib.redirect_stdout(io.StringIO()):
                seeds.main([str(runs), "--seeds", "1", "--corners", "ss_hot", "--datasheet", str(datasheet)])
            again = datasheet.read_text()
        self.assertIn("1.020", again)
        self.assertNotIn("0.985", again)
        self.assertEqual(again.count(seeds.BEGIN), 1)

    def test_failed_run_recorded_and_target_fails(self):
        code, text = self.generate({(1, "ss_hot"): run_log(1, 0.985, 39.20),
                                    (2, "ss_hot"): (CASES / "lane_seed_failed.txt").read_text().replace(
                                        "mismatch_seed = 3", "mismatch_seed = 2")}, corners="ss_hot")
        self.assertEqual(code, 1)
        self.assertIn("failed: ngspice: timestep too small", text)
        self.assertIn("1 of the 2 runs failed", text)
        self.assertIn("The worst level ratio is 0.985 (seed 1, ss_hot)", text)

    def test_ratio_outside_the_limits_fails_the_target(self):
        code, text = self.generate({(1, "ss_hot"): run_log(1, 1.120, 39.20)}, corners="ss_hot")
        self.assertEqual(code, 1)
        self.assertIn("1.120 (seed 1, ss_hot), outside", text)

    def test_missing_run_writes_nothing(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        runs = Path(folder.name) / "runs"
        place(runs, 1, "ss_hot", run_log(1, 0.985, 39.20))
        datasheet = Path(folder.name) / "datasheet.rst"
        datasheet.write_text(DATASHEET.read_text())
        with self.assertRaisesRegex(SeedsError, "seed 2 at ss_hot"):
            seeds.main([str(runs), "--seeds", "1", "2", "--corners", "ss_hot", "--datasheet", str(datasheet)])
        self.assertEqual(datasheet.read_text(), DATASHEET.read_text())

    def test_markers_missing_or_repeated_refused(self):
        text = DATASHEET.read_text()
        for broken in (text.replace(seeds.END + "\n", ""), text.replace(seeds.BEGIN + "\n", ""), text + text):
            with self.assertRaises(SeedsError):
                seeds.replace_section(broken, ["table"])
        reversed_markers = "%s\n%s\n" % (seeds.END, seeds.BEGIN)
        with self.assertRaises(SeedsError):
            seeds.replace_section(reversed_markers, ["table"])


class SeedOption(unittest.TestCase):
    def test_seeds_one_to_eight(self):
        self.assertEqual([lane.mismatch_seed(str(seed)) for seed in (1, 8)], [1, 8])

    def test_garbled_or_out_of_range_seed_fails(self):
        for text in ("0", "9", "-1", "x", "2.5", ""):
            done = subprocess.run([sys.executable, "-m", "bench.lane", "--seed", text], cwd=ROOT,
                                  capture_output=True, text=True, timeout=120)
            self.assertEqual(done.returncode, 2, text)
            self.assertIn("a mismatch seed is a whole number from 1 to 8", done.stderr)

    def test_seed_with_model_fails(self):
        done = subprocess.run([sys.executable, "-m", "bench.lane", "--model", "--seed", "2"], cwd=ROOT,
                              capture_output=True, text=True, timeout=120)
        self.assertEqual(done.returncode, 2)
        self.assertIn("--model does not run", done.stderr)

    def test_mismatch_netlist_takes_the_place_of_the_corner_netlist(self):
        corner = SimpleNamespace(name="ss_hot", vdd=0.665, includes=lambda: ".include header\n.include cells\n")
        words = measure.precode(measure.prbs7(lane.WORDS * 16), 0).reshape(lane.WORDS, 16)
        mismatch = ".option seed=3\n.include header\n.include cells_seed3.sp\n"
        deck = lane.lane_deck(corner, words, lane.tap_settings(0, 22, -10), 16e-9, includes=mismatch)
        self.assertIn(mismatch, deck)
        self.assertNotIn(".include cells\n", deck)
        self.assertIn(".include cells\n", lane.lane_deck(corner, words, lane.tap_settings(0, 22, -10), 16e-9))


if __name__ == "__main__":
    unittest.main()
