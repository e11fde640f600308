import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from bench import duty
from bench.duty import HIGH, PERIOD, UI, MeasureError
from bench.duty_loop import read_trace, start_code, write_trace

VDD = 0.7
PS = 1e-12
STEP = 0.5 * PS
EDGE = 10 * PS


def square(time, rises, highs, vdd=VDD, edge=EDGE):
    """Trapezoidal pulses rising at each time in rises, high (at vdd/2) for the matching time in highs."""
    value = np.zeros_like(time)
    for rise, high in zip(rises, highs):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - high) / edge + 0.5, 0, 1)
        value += vdd * (up - down)
    return value


def clocks(time, errors, skews=(0.0, 0.0, 0.0, 0.0), first=20 * PS, periods=None):
    """The four phases with high time 80 ps + error and rising edges 40 ps apart + skew."""
    periods = periods or int(time[-1] / PERIOD) + 2
    return [square(time, first + index * UI + skews[index] + PERIOD * np.arange(-1, periods),
                   [HIGH + errors[index]] * (periods + 1)) for index in range(4)]


class Pulses(unittest.TestCase):

    def setUp(self):
        self.time = np.arange(0, 1200 * PS, STEP)

    def test_high_time_error_of_each_phase(self):
        errors = (4 * PS, -4 * PS, 1.5 * PS, -0.7 * PS)
        waves = clocks(self.time, errors)
        for index, error in enumerate(errors):
            with self.subTest(phase=index):
                self.assertAlmostEqual(duty.duty_error(self.time, waves[index], VDD, 200 * PS, 700 * PS) / PS,
                                       error / PS, places=3)

    def test_inverted_clock_reads_the_other_sign(self):
        wave = clocks(self.time, (3 * PS, 0, 0, 0))[0]
        self.assertAlmostEqual(duty.duty_error(self.time, VDD - wave, VDD, 200 * PS, 700 * PS) / PS, -3, places=3)

    def test_last_whole_pulse_in_a_span(self):
        waves = clocks(self.time, (2 * PS, -3 * PS, 0, 0))
        # ck90 rises at 60 ps and every 160 ps after, so its pulse rising at 380 ps falls at 457 ps
        self.assertAlmostEqual(duty.last_error(self.time, waves[1], VDD, 200 * PS, 460 * PS) / PS, -3, places=3)
        wave = square(self.time, [100 * PS, 260 * PS, 420 * PS], [HIGH, HIGH + 2 * PS, HIGH - 1 * PS])
        self.assertAlmostEqual(duty.last_error(self.time, wave, VDD, 0, 500 * PS) / PS, -1, places=3)
        # the pulse that is still high at the end is left out
        self.assertAlmostEqual(duty.last_error(self.time, wave, VDD, 0, 490 * PS) / PS, 2, places=3)
        with self.assertRaises(MeasureError):
            duty.last_error(self.time, np.zeros_like(self.time), VDD, 0, 1000 * PS)
        with self.assertRaises(MeasureError):
            duty.last_error(self.time, wave, VDD, 430 * PS, 490 * PS)

    def test_no_pulse_fails(self):
        with self.assertRaises(MeasureError):
            duty.duty_error(self.time, np.zeros_like(self.time), VDD, 0, 1000 * PS)

    def test_pulse_that_never_falls_fails(self):
        wave = square(self.time, [1150 * PS], [HIGH])
        with self.assertRaises(MeasureError):
            duty.pulses(self.time, wave, VDD, 1100 * PS, 1190 * PS)


class Mean(unittest.TestCase):

    def test_mean_of_a_square_wave(self):
        time = np.arange(0, 800 * PS, STEP)
        wave = square(time, 20 * PS + PERIOD * np.arange(-1, 6), [84 * PS] * 7)
        self.assertAlmostEqual(duty.mean_over(time, wave, 100 * PS, 100 * PS + PERIOD), VDD * 84 / 160, places=5)

    def test_window_outside_fails(self):
        time = np.arange(0, 100 * PS, STEP)
        with self.assertRaises(MeasureError):
            duty.mean_over(time, np.ones_like(time), 50 * PS, 150 * PS)

    def test_sensed_error_changes_sign_with_chop(self):
        mean = VDD * 2 * PS / HIGH
        self.assertAlmostEqual(duty.sensed_error(mean, 0, VDD) / PS, 2.0)
        self.assertAlmostEqual(duty.sensed_error(mean, 1, VDD) / PS, -2.0)


class Trip(unittest.TestCase):

    def test_selector_error_and_trip_in_both_chop_states(self):
        threshold = VDD * 1.0 * PS / HIGH
        # chop low: true 1 ps, sensed 1.5 ps, selector 0.5 ps; flips where e + 0.5 = 1
        mean = VDD * 1.5 * PS / HIGH
        trip, selector = duty.trip_point(1 * PS, mean, threshold, 0, VDD)
        self.assertAlmostEqual(selector / PS, 0.5)
        self.assertAlmostEqual(trip / PS, 0.5)
        # chop high: the drive is inverted, sensed 1.5 ps again; the comparator flips at -(e + 0.5) = 1
        trip, selector = duty.trip_point(1 * PS, -mean, threshold, 1, VDD)
        self.assertAlmostEqual(selector / PS, 0.5)
        self.assertAlmostEqual(trip / PS, -1.5)

    def test_offset_cancels_in_the_mean_of_the_trips(self):
        for offset in (-2.0, 0.0, 1.3):
            threshold = VDD * offset * PS / HIGH
            low, _ = duty.trip_point(0, VDD * 0.4 * PS / HIGH, threshold, 0, VDD)
            high, _ = duty.trip_point(0, -VDD * 0.4 * PS / HIGH, threshold, 1, VDD)
            self.assertAlmostEqual((low + high) / 2 / PS, -0.4)


class Steps(unittest.TestCase):

    def test_steps_in_either_order(self):
        low, high = (-13, 5, -13, 5), (-5, 13, -5, 13)
        steps = (0.4 * PS, 0.45 * PS, 0.5 * PS, 0.6 * PS)
        zero = (4 * PS, -4 * PS, 3 * PS, -1 * PS)
        errors = {codes: [zero[k] + codes[k] * steps[k] for k in range(4)] for codes in (low, high)}
        for order in (errors, dict(reversed(list(errors.items())))):
            result = duty.code_steps(order)
            for k in range(4):
                self.assertAlmostEqual(result[k][0] / PS, steps[k] / PS)
                self.assertAlmostEqual(result[k][1] / PS, zero[k] / PS)

    def test_falling_step_fails(self):
        with self.assertRaises(MeasureError):
            duty.code_steps({(0, 0, 0, 0): [1 * PS] * 4, (8, 8, 8, 8): [0] * 4})

    def test_one_code_fails(self):
        with self.assertRaises(MeasureError):
            duty.code_steps({(3, 3, 3, 3): [1 * PS] * 4, (3, 4, 4, 4): [2 * PS] * 4})
        with self.assertRaises(MeasureError):
            duty.code_steps({(3, 3, 3, 3): [1 * PS] * 4})


class Edges(unittest.TestCase):

    def setUp(self):
        self.time = np.arange(0, 800 * PS, STEP)

    def found(self, errors, skews):
        waves = clocks(self.time, errors, skews)
        return [duty.pulses(self.time, wave, VDD, 180 * PS, 500 * PS) for wave in waves]

    def test_late_rising_edge_skews_both_neighbours(self):
        skews = duty.rise_skews(self.found((0, 0, 0, 0), (0, 1 * PS, 0, 0)))
        self.assertAlmostEqual(max(skews) / PS, 1.0, places=3)
        self.assertAlmostEqual(min(skews) / PS, -1.0, places=3)

    def test_window_closed_by_a_late_fall(self):
        windows = duty.window_errors(self.found((2 * PS, 0, 0, 0), (0, 0, 0, 0)))
        by_lane = {}
        for lane, value in windows:
            by_lane.setdefault(lane, []).append(value)
        # ck0 falls 2 ps late, which closes lane 1 late; ck0 rising 0.5 ps late narrows lane 0
        self.assertAlmostEqual(np.mean(by_lane[1]) / PS, 2.0, places=3)
        for lane in (0, 2, 3):
            self.assertAlmostEqual(np.mean(by_lane[lane]) / PS, 0.0, places=3)
        windows = duty.window_errors(self.found((0, 0, 0, 0), (0.5 * PS, 0, 0, 0)))
        lane0 = [value for lane, value in windows if lane == 0]
        self.assertAlmostEqual(np.mean(lane0) / PS, -0.5, places=3)

    def test_missing_phase_fails(self):
        found = self.found((0, 0, 0, 0), (0, 0, 0, 0))
        found[2] = []
        with self.assertRaises(MeasureError):
            duty.window_errors(found)
        with self.assertRaises(MeasureError):
            duty.rise_skews([[], [], [], []])


class Worst(unittest.TestCase):

    def test_largest_magnitude_in_either_order(self):
        self.assertEqual(duty.worst({"a": 0.5, "b": -1.5}), (-1.5, "b"))
        self.assertEqual(duty.worst({"b": -1.5, "a": 0.5}), (-1.5, "b"))
        self.assertEqual(duty.worst({"a": 2.0, "b": -1.5}), (2.0, "a"))

    def test_empty_or_not_finite_fails(self):
        for values in ({}, {"a": math.nan}, {"a": 1.0, "b": None}):
            with self.subTest(values=values), self.assertRaises(MeasureError):
                duty.worst(values)


class Bisection(unittest.TestCase):

    def test_bracket_holds_the_flip(self):
        for level in (-0.031, 0.0, 0.0125):
            low, high = duty.bisect(lambda value: int(value > level), -0.07, 0.07, 8)
            self.assertLessEqual(low, level)
            self.assertGreaterEqual(high, level)
            self.assertAlmostEqual(high - low, 0.14 / 256)

    def test_only_the_middles_are_run(self):
        levels = []
        duty.bisect(lambda value: levels.append(value) or int(value > 0.01), -0.07, 0.07, 5)
        np.testing.assert_allclose(levels, [0.0, 0.035, 0.0175, 0.00875, 0.013125], atol=1e-12)

    def test_comparator_that_does_not_flip_fails(self):
        for decide in (lambda value: 0, lambda value: 1, lambda value: int(value < 0)):
            with self.assertRaises(MeasureError):
                duty.bisect(decide, -1, 1, 4)

    def test_flip_within_one_bracket_of_an_end_fails(self):
        for level in (-0.99, 0.99):
            with self.subTest(level=level), self.assertRaises(MeasureError):
                duty.bisect(lambda value: int(value > level), -1, 1, 4)

    def test_undecided_output_fails(self):
        self.assertEqual(duty.logic_level(0.69, VDD, "out"), 1)
        self.assertEqual(duty.logic_level(0.01, VDD, "out"), 0)
        with self.assertRaises(MeasureError):
            duty.logic_level(0.35, VDD, "out")


class Drive(unittest.TestCase):
    """Synthetic drive run: each state's drive carries the sensed phase with a known selector error."""

    SELECTOR = {(phase, chop): (0.25 * phase - 0.5 + chop) * PS for phase in range(4) for chop in (0, 1)}

    def waves(self, settle=True):
        changes, opens, _, stop = duty.drive_schedule()
        time = np.arange(0, stop, STEP)
        errors = (1 * PS, -2 * PS, 0.5 * PS, 3 * PS)
        # a pulse still high at a change falls 2.4 ps late
        phases = []
        for index, error in enumerate(errors):
            rises = 20 * PS + index * UI + PERIOD * np.arange(-1, int(stop / PERIOD) + 2)
            highs = [HIGH + error + (2.4 * PS if any(rise < change < rise + HIGH for change in changes) else 0)
                     for rise in rises]
            phases.append(square(time, rises, highs))
        drive_p, drive_n = np.zeros_like(time), np.zeros_like(time)
        for index, ((phase, chop), change, start) in enumerate(zip(duty.STATES, changes, opens)):
            end = changes[index + 1] if index + 1 < len(changes) else stop
            # the drive follows the controls 20 ps late
            inside = (time >= change + 20 * PS) & (time < end + 20 * PS)
            rises = 20 * PS + phase * UI + PERIOD * np.arange(-1, int(stop / PERIOD) + 2)
            high = HIGH + errors[phase] + self.SELECTOR[(phase, chop)]
            true = square(time, rises, [high] * len(rises))
            if not settle:
                # the drive level still moving inside the window
                true = true * np.where(time > start + 40 * PS, 1.2, 1.0)
            drive_p[inside] = (true if chop == 0 else VDD - true)[inside]
            drive_n[inside] = (VDD - true if chop == 0 else true)[inside]
        values = phases + [drive_p, drive_n] + [np.zeros_like(time)] * 4
        return time, values, opens, changes[1:] + [stop], errors

    def test_selector_errors_come_back(self):
        time, values, opens, ends, errors = self.waves()
        sensed, state_errors = duty.measure_drive(time, values, VDD, opens, ends)
        for (phase, chop), (error, mean) in zip(duty.STATES, sensed):
            with self.subTest(phase=phase, chop=chop):
                self.assertAlmostEqual(error / PS, errors[phase] / PS, places=3)
                selector = duty.sensed_error(mean, chop, VDD) - error
                self.assertAlmostEqual(selector / PS, self.SELECTOR[(phase, chop)] / PS, places=2)
        self.assertEqual(len(state_errors), len(duty.STATES))

    def test_unsettled_drive_fails(self):
        time, values, opens, ends, _ = self.waves(settle=False)
        with self.assertRaises(MeasureError):
            duty.measure_drive(time, values, VDD, opens, ends)

    def test_schedule(self):
        changes, opens, codes, stop = duty.drive_schedule()
        self.assertEqual(sorted(duty.STATES), [(phase, chop) for phase in range(4) for chop in (0, 1)])
        chops = [chop for _, chop in duty.STATES]
        self.assertEqual(sum(1 for before, after in zip(chops, chops[1:]) if before != after), 1)
        for index, (change, start) in enumerate(zip(changes, opens)):
            with self.subTest(state=index):
                if index == 0:
                    guard = duty.START_GUARD
                elif chops[index] != chops[index - 1]:
                    guard = duty.CHOP_GUARD
                else:
                    guard = duty.SELECT_GUARD
                self.assertAlmostEqual(start - change, guard)
                # the next change starts its edge after the check window closes
                end = changes[index + 1] if index + 1 < len(changes) else stop
                self.assertGreaterEqual(end - EDGE / 2, start + duty.SHIFT + PERIOD)
                # the last whole clock pulse of the state rises at least 100 ps after the change
                self.assertGreaterEqual(end - EDGE - PERIOD - HIGH - 5 * PS, change + 100 * PS)
        # ck0 and ck90 sensed at the low codes, ck180 and ck270 at the high codes, which change only with a state
        self.assertEqual([high - low for low, high in zip(duty.LOW_CODES, duty.HIGH_CODES)],
                         [2 * duty.CODE_SPREAD] * 4)
        self.assertEqual(codes[0][0], 0)
        for (phase, chop), change in zip(duty.STATES, changes):
            held = [pair for time, pair in codes if time <= change][-1]
            self.assertEqual(held, duty.LOW_CODES if phase < 2 else duty.HIGH_CODES)
        self.assertTrue(set(time for time, _ in codes[1:]) <= set(changes))


class Trace(unittest.TestCase):

    ROWS = [{"decision": 1, "code": -8, "chop": 0, "ds_out": 0, "interval_ns": 110.08, "filter_mv": 5.5,
             "error_ps": 0.5, "cpu_s": 2100.0},
            {"decision": 2, "code": -7, "chop": 0, "ds_out": 1, "interval_ns": 110.08, "filter_mv": 9.9,
             "error_ps": 0.95, "cpu_s": 2100.0}]

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trace.csv"
            write_trace(path, self.ROWS)
            rows = read_trace(path)
        self.assertEqual([row["code"] for row in rows], [-8, -7])
        self.assertEqual([row["ds_out"] for row in rows], [0, 1])

    def test_missing_garbled_or_out_of_order_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trace.csv"
            with self.assertRaises(MeasureError):
                read_trace(path)
            write_trace(path, [])
            with self.assertRaises(MeasureError):
                read_trace(path)
            write_trace(path, list(reversed(self.ROWS)))
            with self.assertRaises(MeasureError):
                read_trace(path)
            path.write_text(path.read_text().replace("-7", "seven"))
            with self.assertRaises(MeasureError):
                read_trace(path)
            path.write_text("decision,code\n1,2\n")
            with self.assertRaises(MeasureError):
                read_trace(path)

    def test_start_code_is_the_trip_code(self):
        # error = 4 + 0.5 code, above 1.2 ps first at code -5
        self.assertEqual(start_code(0.5 * PS, 4 * PS, 1.2 * PS), -5)
        self.assertEqual(start_code(0.5 * PS, -4 * PS, -1.2 * PS), 6)


class LoopOnTheModel(unittest.TestCase):

    def test_rtl_settles_at_the_mean_of_the_trip_codes(self):
        from verif.duty_settle import settle
        # error = zero + 0.5 code; chop low reverses between codes -10 and -9 (ck0) and 6 and 7 (ck90),
        # chop high between -6 and -5 and 10 and 11, and the RTL rounds the mean up
        cases = [{"steps_ps": 0.5, "injected_ps": [4.0, -4.0, 4.0, -4.0], "trip_ps": [[-1.0, 1.0]] * 4},
                 {"steps_ps": 0.5, "injected_ps": [4.0, -4.0, 4.0, -4.0], "trip_ps": [[-8.0, 8.0]] * 4}]
        with tempfile.TemporaryDirectory() as folder:
            results = settle(cases, folder)
        self.assertEqual(results[0]["codes"], [-7, 9, -7, 9])
        self.assertEqual(results[0]["fail"], 0)
        # trips 32 codes apart break the 24-code limit, so every phase fails and keeps its start code
        self.assertEqual(results[1]["fail"], 0xF)
        self.assertEqual(results[1]["codes"], [0, 0, 0, 0])


class Retry(unittest.TestCase):

    def deck(self):
        deck = duty.Deck.__new__(duty.Deck)
        deck.text = lambda name, codes, logic, stop, **options: "step %g" % options.get("step", duty.STEP)
        return deck

    def fake_run(self, logs, calls):
        def run(text, folder, name, *args):
            calls.append(text)
            log = logs.pop(0)
            (Path(folder) / (name + ".log")).write_text(log)
            if log:
                raise duty.spice.SimulationError("%s: ngspice exit 1" % name)
            time = np.arange(0, 10) * 1e-12
            np.savetxt(Path(folder) / (name + ".txt"), np.column_stack([time, time] * len(duty.VECTORS)))
        return run

    def test_too_small_a_step_is_run_once_more_at_half_the_limit(self):
        from unittest import mock
        calls = []
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(duty.spice, "run", self.fake_run(["Timestep too small; time = 1e-11", ""], calls)):
            duty.Deck.run(self.deck(), folder, "x", None, None, 1e-10)
        self.assertEqual(calls, ["step %g" % duty.STEP, "step %g" % (duty.STEP / 2)])

    def test_other_failures_and_a_second_failure_raise(self):
        from unittest import mock
        for logs in (["singular matrix"], ["timestep too small", "timestep too small"]):
            with self.subTest(logs=logs), tempfile.TemporaryDirectory() as folder, \
                    mock.patch.object(duty.spice, "run", self.fake_run(list(logs), [])):
                with self.assertRaises(duty.spice.SimulationError):
                    duty.Deck.run(self.deck(), folder, "x", None, None, 1e-10)


class SettlingPlot(unittest.TestCase):

    def test_needs_the_loop_run(self):
        from bench import plot_duty_settling
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(FileNotFoundError, "make duty-loop"):
                plot_duty_settling.trace_file(folder)
            path = Path(folder) / "spec" / "duty_loop" / "tt" / "seed1" / "trace.csv"
            path.parent.mkdir(parents=True)
            write_trace(path, Trace.ROWS)
            self.assertEqual(plot_duty_settling.trace_file(folder), path)
            out = Path(folder) / "settling.png"
            plot_duty_settling.draw(read_trace(path), "schematic", out)
            self.assertGreater(out.stat().st_size, 1000)


if __name__ == "__main__":
    unittest.main()
