import contextlib
import io
import json
import math
import re
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from bench import lane, measure, spice
from model.transmitter import Taps

CASES = Path(__file__).resolve().parent / "cases"


class TrainingResult(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.good = json.loads((CASES / "lane_training.json").read_text())

    def written(self, result):
        path = Path(self.folder.name) / "training.json"
        path.write_text(json.dumps(result))
        return path

    def assertRefused(self, result, words):
        with self.assertRaises(lane.LaneError) as caught:
            lane.read_training(self.written(result))
        self.assertIn(words, str(caught.exception))

    def test_kept_taps_not_the_first_or_the_reset_taps(self):
        training = lane.read_training(CASES / "lane_training.json")
        self.assertEqual(training.taps, Taps(0, 23, -9))
        self.assertEqual((training.trials, training.fe_offset_mv, training.best_count), (6, 21.0, 0))

    def test_least_count_found_in_either_order(self):
        reordered = dict(self.good, trials=list(reversed(self.good["trials"])))
        for number, trial in enumerate(reordered["trials"], 1):
            trial["tag"] = number
        self.assertEqual(lane.read_training(self.written(reordered)).taps, Taps(0, 23, -9))

    def test_taps_of_a_worse_trial_refused(self):
        self.assertRefused(dict(self.good, main=22, post=-10), "no trial of the least count, 0")
        self.assertRefused(dict(self.good, pre=-1, main=22, post=-9), "no trial of the least count")

    def test_sign_of_post_matters(self):
        self.assertRefused(dict(self.good, post=9), "no trial of the least count")

    def test_tie_keeps_either(self):
        tied = json.loads(json.dumps(self.good))
        tied["trials"][5]["count"] = 0
        self.assertEqual(lane.read_training(self.written(tied)).taps, Taps(0, 23, -9))
        self.assertEqual(lane.read_training(self.written(dict(tied, pre=-1, main=22))).taps, Taps(-1, 22, -9))

    def test_tap_fail_keeps_the_reset_taps(self):
        training = lane.read_training(CASES / "lane_training_tap_fail.json", CASES / "lane_reset_taps.svh")
        self.assertEqual(training.taps, Taps(0, 22, -10))
        self.assertTrue(training.tap_fail)
        self.assertEqual((training.trials, training.best_count), (3, 1480))
        self.assertFalse(lane.read_training(CASES / "lane_training.json", CASES / "lane_reset_taps.svh").tap_fail)

    def test_tap_fail_with_other_taps_refused(self):
        failed = json.loads((CASES / "lane_training_tap_fail.json").read_text())
        with self.assertRaises(lane.LaneError) as caught:
            lane.read_training(CASES / "lane_training_tap_fail.json", CASES / "lane_reset_taps_moved.svh")
        self.assertIn("not the reset taps pre 0, main 21, post -11", str(caught.exception))
        moved = self.written(dict(failed, main=21, post=-11))
        self.assertEqual(lane.read_training(moved, CASES / "lane_reset_taps_moved.svh").taps, Taps(0, 21, -11))
        with self.assertRaises(lane.LaneError) as caught:
            lane.read_training(moved, CASES / "lane_reset_taps.svh")
        self.assertIn("not the reset taps pre 0, main 22, post -10", str(caught.exception))
        with self.assertRaises(lane.LaneError):
            lane.read_training(self.written(dict(failed, post=10)), CASES / "lane_reset_taps.svh")

    def test_tap_fail_in_either_order(self):
        failed = json.loads((CASES / "lane_training_tap_fail.json").read_text())
        reordered = dict(failed, trials=list(reversed(failed["trials"])))
        for number, trial in enumerate(reordered["trials"], 1):
            trial["tag"] = number
        training = lane.read_training(self.written(reordered), CASES / "lane_reset_taps.svh")
        self.assertEqual((training.taps, training.best_count), (Taps(0, 22, -10), 1480))

    def test_tap_fail_keeps_the_other_checks(self):
        failed = json.loads((CASES / "lane_training_tap_fail.json").read_text())
        failed["trials"][1]["count"] = "1520"
        with self.assertRaises(lane.LaneError) as caught:
            lane.read_training(self.written(failed), CASES / "lane_reset_taps.svh")
        self.assertIn("count of trial 2", str(caught.exception))

    def test_reset_taps_of_the_logic(self):
        self.assertEqual(lane.read_reset_taps(CASES / "lane_reset_taps.svh"), Taps(0, 22, -10))
        self.assertEqual(lane.read_reset_taps(CASES / "lane_reset_taps_moved.svh"), Taps(0, 21, -11))
        self.assertLessEqual(lane.read_reset_taps().units, 32)

    def test_garbled_and_missing_reset_taps_refused(self):
        for path, words in ((CASES / "lane_reset_taps_garbled.svh", "RESET_MAIN is given 0 times"),
                            (CASES / "no_such_reset_taps.svh", "no readable reset taps"),
                            (CASES / "lane_training.json", "RESET_PRE is given 0 times")):
            with self.assertRaises(lane.LaneError) as caught:
                lane.read_reset_taps(path)
            self.assertIn(words, str(caught.exception))
        with self.assertRaises(lane.LaneError) as caught:
            lane.read_training(CASES / "lane_training_tap_fail.json", CASES / "lane_reset_taps_garbled.svh")
        self.assertIn("RESET_MAIN is given 0 times", str(caught.exception))
        twice = Path(self.folder.name) / "twice.svh"
        twice.write_text((CASES / "lane_reset_taps.svh").read_text() + "localparam int RESET_POST = -9;\n")
        with self.assertRaises(lane.LaneError) as caught:
            lane.read_reset_taps(twice)
        self.assertIn("RESET_POST is given 2 times", str(caught.exception))

    def test_garbled_and_missing_files_refused(self):
        for path in (CASES / "lane_training_garbled.json", CASES / "no_such_training.json"):
            with self.assertRaises(lane.LaneError) as caught:
                lane.read_training(path)
            self.assertIn("no readable training result", str(caught.exception))

    def test_incomplete_results_refused(self):
        without_main = {key: value for key, value in self.good.items() if key != "main"}
        self.assertRefused(without_main, "main of the result is None")
        self.assertRefused(dict(self.good, main="23"), "not an integer")
        self.assertRefused(dict(self.good, tap_fail=None), "tap_fail is None")
        self.assertRefused(dict(self.good, trials=[]), "lists no trials")
        self.assertRefused(dict(self.good, fe_offset_mv=float("nan")), "fe_offset_mv")
        self.assertRefused([self.good], "holds no training result")

    def test_garbled_trials_refused(self):
        broken = json.loads(json.dumps(self.good))
        broken["trials"][3]["count"] = "22"
        self.assertRefused(broken, "count of trial 4")
        repeated = json.loads(json.dumps(self.good))
        repeated["trials"][4]["tag"] = 4
        self.assertRefused(repeated, "tag repeats")
        negative = json.loads(json.dumps(self.good))
        negative["trials"][1]["count"] = -1
        self.assertRefused(negative, "negative count")

    def test_taps_beyond_the_driver_refused(self):
        over = json.loads(json.dumps(self.good))
        over["trials"][2].update(pre=1, main=23, post=-9)
        self.assertRefused(dict(over, pre=1), "outside the driver's 32 units")
        self.assertRefused(dict(self.good, pre=9), "pre")


class Training(unittest.TestCase):

    def test_failed_search_stops_the_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(lane.LaneError) as caught:
                lane.train(Path(folder) / "no_pulse.txt", folder)
            self.assertIn("the tap search failed with exit 1", str(caught.exception))
            self.assertIn("missing unit pulse", str(caught.exception))
            self.assertFalse((Path(folder) / "training.json").exists())


class Figures(unittest.TestCase):

    def test_line_of_a_figure(self):
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(lane.show("eye_height_mv", "%.2f", 44.617), "eye_height_mv = 44.62")
            self.assertEqual(lane.show("tap_post", "%d", -10), "tap_post = -10")
        self.assertEqual(printed.getvalue(), "eye_height_mv = 44.62\ntap_post = -10\n")

    def test_missing_figure_stops_the_bench(self):
        for value in (None, float("nan"), float("inf"), "44.6", True):
            with self.assertRaises(lane.LaneError):
                lane.show("eye_height_mv", "%.2f", value)


class Deck(unittest.TestCase):

    def setUp(self):
        corner = SimpleNamespace(name="tt", vdd=0.7, includes=lambda: ".include header\n.include cells\n")
        bits = measure.prbs7(lane.WORDS * 16)
        words = measure.precode(bits, 0).reshape(lane.WORDS, 16)
        self.deck = lane.lane_deck(corner, words, lane.tap_settings(0, 22, -10), 16e-9)

    def test_every_block_load_and_source(self):
        deck = self.deck
        self.assertIn("tx_lane.sp", deck)
        self.assertIn("backplane.sp", deck)
        self.assertRegex(deck, r"(?m)^Xlane vdd 0 ck0 ck90 ck180 ck270 iref rst d0 .* txp txn tx_lane$")
        self.assertRegex(deck, r"(?m)^Xchannel txp txn farp farn backplane$")
        self.assertRegex(deck, r"(?m)^Cfarp farp 0 150f$")
        self.assertRegex(deck, r"(?m)^Cfarn farn 0 150f$")
        self.assertRegex(deck, r"(?m)^Rterm farp farn 100$")
        for phase in lane.PHASES:
            self.assertRegex(deck, r"(?m)^Xbuf_%s 0 vddb %s_src %s %s$" % (phase, phase, phase, lane.CLOCK_BUFFER))
        for bit in range(16):
            self.assertRegex(deck, r"(?m)^Xbuf_d%d 0 vddb d%d_src d%d %s$" % (bit, bit, bit, lane.DATA_BUFFER))
        self.assertRegex(deck, r"(?m)^Xbuf_rst 0 vddb rst_src rst %s$" % lane.DATA_BUFFER)

    def test_run_length_and_saved_vectors(self):
        tran = re.search(r"(?m)^\.tran (\S+) (\S+) 0 (\S+)$", self.deck)
        self.assertIsNotNone(tran)
        self.assertAlmostEqual(float(tran.group(2)), 16e-9)
        self.assertIn("wrdata far.txt v(farp)-v(farn) i(Vdd) v(clk_div)", self.deck)


class RunStop(unittest.TestCase):
    def test_half_a_step_past_the_needed_time(self):
        for needed in (16e-9, 16.001e-9, 16.956e-9, 17.9999e-9):
            with self.subTest(needed=needed):
                stop = lane.run_stop(needed)
                self.assertGreaterEqual(stop, needed)
                self.assertLess(stop - needed, 1.5 * lane.MAX_STEP)
                steps = stop / lane.MAX_STEP
                self.assertAlmostEqual(steps - math.floor(steps), 0.5, places=6)


class MeasuredSpan(unittest.TestCase):
    """The run ends where the lock and the eye stop reading, with the words that reach it."""

    delay = 2.5375e-9

    def far_pad(self, shift, stop):
        """Far-pad levels of the sent words, 20 mV a step, first cursors shift after the nominal ones."""
        precoded = measure.precode(measure.prbs7(lane.WORDS * 16), 0)
        levels = measure.levels(precoded, 0)
        cursors = lane.first_frame_time() + self.delay + shift + np.arange(len(levels)) * lane.UI
        time = np.arange(0, stop, 0.5e-12)
        return time, np.interp(time, cursors, 0.02 * levels, left=0.0), precoded

    def measured(self, time, far, precoded):
        first, last = lane.FIRST_COMPARED, lane.FIRST_COMPARED + lane.COMPARED
        sent = measure.levels(precoded[first:last], precoded[first - 1])
        expected = lane.first_frame_time() + first * lane.UI + self.delay
        t_first = measure.lock(time, far, sent, lane.UI, expected - lane.LOCK_REACH, expected + lane.LOCK_REACH)
        eye = measure.measure_eye(time, far, sent, t_first, lane.UI)
        return t_first - expected, eye, measure.compare(eye.decoded, measure.prbs7(last)[first:])

    def test_typical_run_of_372_bits(self):
        self.assertEqual(lane.WORDS, 18)
        self.assertAlmostEqual(lane.last_sample(self.delay), 14.8775e-9, delta=1e-16)
        self.assertAlmostEqual(lane.run_stop(lane.last_sample(self.delay)) / lane.UI, 372, delta=0.5)

    def test_words_reach_the_last_sample_and_no_further(self):
        reach = (lane.LOCK_REACH + lane.PHASE_REACH) / lane.UI
        needed = lane.FIRST_COMPARED + lane.COMPARED + reach + lane.PRECURSOR_BITS
        self.assertGreaterEqual(lane.WORDS * 16, needed)
        self.assertLess((lane.WORDS - 1) * 16, needed)

    def test_late_lane_measured_whole(self):
        stop = lane.run_stop(lane.last_sample(self.delay))
        for shift in (-3.5 * lane.UI, 0.0, 3.5 * lane.UI):
            with self.subTest(shift=shift):
                offset, eye, (errors, compared) = self.measured(*self.far_pad(shift, stop))
                self.assertAlmostEqual(offset, shift, delta=0.6e-12)
                self.assertAlmostEqual(eye.height_mv, 20.0, delta=0.1)
                self.assertEqual((errors, compared), (0, 256))

    def test_shorter_run_fails(self):
        stop = lane.last_sample(self.delay) - 2 * lane.UI
        with self.assertRaisesRegex(ValueError, "waveform covers"):
            self.measured(*self.far_pad(3.5 * lane.UI, stop))

    def test_too_few_words_refused(self):
        precoded = measure.precode(measure.prbs7((lane.WORDS - 1) * 16), 0)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(lane.LaneError, "need 18"):
                lane.transistor_lane(SimpleNamespace(name="tt", vdd=0.7), folder, (0, 22, -10), precoded, self.delay)
            self.assertEqual(list(Path(folder).iterdir()), [])


def run_clocks(sources, nodes, stop, folder):
    """Clock sources, each node loaded by 1 kohm, run in ngspice; time and one waveform a node."""
    deck = ["clocks\n"] + list(sources) + ["R%s %s 0 1k\n" % (node, node) for node in nodes]
    deck.append(".control\ntran 0.1p %gp 0 0.1p\nwrdata clocks.txt %s\n.endc\n.end\n"
                % (stop * 1e12, " ".join("v(%s)" % node for node in nodes)))
    spice.run("".join(deck), folder, "clocks")
    return spice.read_wrdata(Path(folder) / "clocks.txt", len(nodes))


class LaneClocks(unittest.TestCase):
    """The lane deck's own phases, run in ngspice without their kit buffers."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        sources = [line for line in lane.clock_sources(0.7).splitlines(True) if line.startswith("B")]
        nodes = ["%s_src" % phase for phase in lane.PHASES]
        self.time, self.clocks = run_clocks(sources, nodes, 500e-12, self.folder.name)

    def test_every_window_closed_at_the_start(self):
        start = [clock[0] > 0.35 for clock in self.clocks]
        for lane_index in range(4):
            self.assertFalse(start[lane_index] and start[lane_index - 1], "lane %d open" % lane_index)

    def test_ck270_first_rises_at_120_ps(self):
        rises = spice.crossings(self.time, self.clocks[3], 0.35, True)
        self.assertAlmostEqual(rises[0] / 1e-12, 120.0, delta=0.05)
        self.assertEqual(len(spice.crossings(self.time, self.clocks[3], 0.35, False)), 2)

    def test_held_only_to_a_low_point(self):
        with self.assertRaises(spice.SimulationError):
            spice.smooth_clock("x", "x", 3 * lane.UI, lane.FRAME, 0.7, low_until=lane.UI)


class SmoothLevels(unittest.TestCase):
    """The data sources of the lane, evaluated from their expressions."""

    times = [840e-12, 1480e-12, 2120e-12, 2760e-12, 3400e-12]

    def evaluate(self, line, time):
        expression = line.split(" V = ", 1)[1]
        return eval(expression.replace("tanh", "np.tanh"), {"np": np, "time": time})

    def test_levels_and_edges(self):
        # a repeated level makes no edge, and each change is half done at its time
        line = spice.smooth_levels("d0_src", "d0_src", 0, self.times, [1, 1, 0, 1, 0], 0.7)
        self.assertTrue(line.startswith("Bd0_src d0_src 0 V = "))
        self.assertNotIn("PWL", line)
        self.assertEqual(line.count("tanh"), 4)
        middles = np.array([0.0] + [time + 320e-12 for time in self.times])
        np.testing.assert_allclose(self.evaluate(line, middles), 0.7 * np.array([0, 1, 1, 0, 1, 0]), atol=1e-12)
        np.testing.assert_allclose(self.evaluate(line, np.array([840e-12, 2120e-12])), [0.35, 0.35], atol=1e-12)

        # 10 to 90% in 8 ps, as a 10 ps ramp, rising and falling where the PWL source puts its ramps
        time = np.arange(800e-12, 2200e-12, 0.01e-12)
        wave = self.evaluate(line, time)
        rise = spice.crossings(time, wave, 0.63, True)[0] - spice.crossings(time, wave, 0.07, True)[0]
        self.assertAlmostEqual(rise, 8e-12, delta=0.02e-12)
        np.testing.assert_allclose(spice.crossings(time, wave, 0.35, False), [2120e-12], atol=0.01e-12)

    def test_inverted_start(self):
        line = spice.smooth_levels("x", "x", 1, self.times[:2], [0, 1], 0.7)
        np.testing.assert_allclose(self.evaluate(line, np.array([0.0, 1100e-12, 1800e-12])), [0.7, 0.0, 0.7],
                                   atol=1e-12)

    def test_garbled_levels(self):
        with self.assertRaises(spice.SimulationError):
            spice.smooth_levels("x", "x", 0, self.times[:2], [1, 2], 0.7)
        with self.assertRaises(spice.SimulationError):
            spice.smooth_levels("x", "x", 0, [100e-12], [1], 0.7)

    def test_lane_data_without_breakpoints(self):
        words = ["1010000011110000", "0101111100001111"]
        text = lane.data_sources(words, 0.7)
        self.assertNotIn("PWL", text)
        first = [line for line in text.splitlines() if line.startswith("Bd0_src ")][0]
        launches = np.array([lane.clk_div_rise(index) + lane.LAUNCH for index in range(2)])
        np.testing.assert_allclose(self.evaluate(first, launches + 100e-12), [0.7, 0.0], atol=1e-12)


class SmoothClock(unittest.TestCase):
    """The four bench phases from behavioural sources, run in ngspice."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        sources = [spice.smooth_clock(phase, phase, index * lane.UI, lane.FRAME, 0.7)
                   for index, phase in enumerate(lane.PHASES)]
        self.time, self.clocks = run_clocks(sources, lane.PHASES, 700e-12, self.folder.name)

    def test_edges_where_the_bench_puts_them(self):
        for index, clock in enumerate(self.clocks):
            edges = index * lane.UI + lane.FRAME * np.arange(-1, 5)
            for rising, expected in ((True, edges), (False, edges + lane.FRAME / 2)):
                expected = expected[(expected > 10e-12) & (expected < 690e-12)]
                found = spice.crossings(self.time, clock, 0.35, rising)
                np.testing.assert_allclose(found, expected, atol=0.02e-12)

    def test_edge_time_and_levels(self):
        # 10 to 90% in 8 ps, as a 10 ps ramp, and the levels of the first frame from time zero
        clock = self.clocks[1]
        rise_10 = spice.crossings(self.time, clock, 0.07, True)[0]
        rise_90 = spice.crossings(self.time, clock, 0.63, True)[0]
        self.assertAlmostEqual(rise_90 - rise_10, 8e-12, delta=0.1e-12)
        start = [clock[0] for clock in self.clocks]
        np.testing.assert_allclose(start, [0.7, 0.0, 0.0, 0.7], atol=1e-6)
        for clock in self.clocks:
            self.assertLess(np.abs(np.diff(clock)).max(), 0.7 * 0.1e-12 / 8e-12 * 1.5)


class OperatingPoint(unittest.TestCase):

    def test_transient_fallback_refused(self):
        good = "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
        spice.check_operating_point(good)
        spice.check_operating_point("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
        bad = ("Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
               "Note: Transient op finished successfully\n")
        with self.assertRaises(spice.SimulationError):
            spice.check_operating_point(bad)


if __name__ == "__main__":
    unittest.main()
