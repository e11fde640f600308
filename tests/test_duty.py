import math
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from bench import duty, spice
from bench.duty import HIGH, PERIOD, PHASES, UI, MeasureError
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
            for near in (None, 0.15):
                with self.subTest(near=near), self.assertRaises(MeasureError):
                    duty.bisect(decide, -1, 1, 4, near=near)

    def test_levels_far_from_the_middle_are_run_only_at_the_bracket(self):
        for level, runs in ((0.01, [0.0, 0.00875, 0.013125]), (-0.003, [0.0, -0.00875, -0.004375]),
                            (0.015, [0.0, 0.00875, 0.013125, 0.0175]),
                            (-0.015, [0.0, -0.00875, -0.013125, -0.0175])):
            with self.subTest(level=level):
                levels = []
                found = duty.bisect(lambda value: levels.append(value) or int(value > level), -0.07, 0.07, 5,
                                    near=0.0105)
                np.testing.assert_allclose(levels, runs, atol=1e-12)
                self.assertEqual(found, duty.bisect(lambda value: int(value > level), -0.07, 0.07, 5))

    def test_flip_far_from_the_middle_gives_the_plain_bracket(self):
        for level in (0.05, -0.031, -0.065, 0.021):
            with self.subTest(level=level):
                levels = []
                found = duty.bisect(lambda value: levels.append(value) or int(value > level), -0.07, 0.07, 5,
                                    near=0.0105)
                self.assertEqual(found, duty.bisect(lambda value: int(value > level), -0.07, 0.07, 5))
                self.assertIn(found[0], levels)
                self.assertIn(found[1], levels)
                self.assertEqual(len(levels), len(set(levels)))

    def test_flip_within_one_bracket_of_an_end_fails(self):
        for level in (-0.99, 0.99):
            for near in (None, 0.15):
                with self.subTest(level=level, near=near), self.assertRaises(MeasureError):
                    duty.bisect(lambda value: int(value > level), -1, 1, 4, near=near)

    def test_undecided_output_fails(self):
        self.assertEqual(duty.logic_level(0.69, VDD, "out"), 1)
        self.assertEqual(duty.logic_level(0.01, VDD, "out"), 0)
        with self.assertRaises(MeasureError):
            duty.logic_level(0.35, VDD, "out")


class DecidedStop(unittest.TestCase):
    """The stop commands of a comparator run, evaluated as ngspice does: each one when all its conditions hold."""

    STROBE_HIGH = 200 * PS

    def stops(self, state):
        met = []
        for command in duty.decided_stops(VDD):
            words = command.split()
            self.assertEqual(words[0], "stop")
            clauses = [words[index:index + 4] for index in range(1, len(words), 4)]
            holds = []
            for when, name, relation, level in clauses:
                self.assertEqual(when, "when")
                value = float(level.rstrip("p")) * (PS if level.endswith("p") else 1)
                holds.append(state[name] > value if relation == ">" else state[name] < value)
            met.append(all(holds))
        return met

    def state(self, low_p, low_n, out, time=STROBE_HIGH):
        return {"time": time, "v(xsense.low_p)": low_p, "v(xsense.low_n)": low_n, "v(ds_out)": out}

    def test_each_decision_stops_the_run_once(self):
        self.assertEqual(self.stops(self.state(0.01, 0.69, 0.69)), [True, False])
        self.assertEqual(self.stops(self.state(0.69, 0.01, 0.01)), [False, True])

    def test_output_behind_the_strongarm_goes_on(self):
        for out in (0.01, 0.35):
            self.assertEqual(self.stops(self.state(0.01, 0.69, out)), [False, False])
        for out in (0.69, 0.35):
            self.assertEqual(self.stops(self.state(0.69, 0.01, out)), [False, False])

    def test_strongarm_still_regenerating_goes_on(self):
        for low_p, low_n in ((0.3, 0.3), (0.1, 0.5), (0.5, 0.1), (0.69, 0.69)):
            for out in (0.01, 0.69):
                self.assertEqual(self.stops(self.state(low_p, low_n, out)), [False, False])

    def test_nothing_stops_before_the_strobe(self):
        for low_p, low_n, out in ((0.01, 0.69, 0.69), (0.69, 0.01, 0.01)):
            self.assertEqual(self.stops(self.state(low_p, low_n, out, time=duty.STROBE_AT - PS)), [False, False])

    def test_deck_carries_the_stops_ahead_of_the_run(self):
        deck = duty.Deck(SimpleNamespace(vdd=VDD), "* includes", {phase: 1e-15 for phase in PHASES},
                         {"vbn": 0.3})
        text = deck.text("comparator_00", [(0, (0,) * 4)], duty.held(), duty.READ_AT, clocks=False,
                         stops=duty.decided_stops(VDD))
        control = text[text.index(".control"):].splitlines()
        self.assertEqual(control[1:3], duty.decided_stops(VDD))
        self.assertEqual(control[3], "run")
        plain = deck.text("drive", [(0, (0,) * 4)], duty.held(), duty.READ_AT)
        self.assertNotIn("stop when", plain)


DELAY = 96 * PS


def path_delays(delay):
    """Clock path delays of lane_clocks, whose high times follow the codes and not the source."""
    return [(delay, delay)] * 4


def lane_clocks(time, changes, codes, steps, zeros, delay=DELAY, late=2.4 * PS, moved=0.5 * PS):
    """The four phases of the drive run after a clock path of the given delay, with a high time
    of zero + step * code, a pulse in flight at a change falling `late` later and a pulse rising
    within CLOCK_SETTLE of a change `moved` longer."""
    waves = []
    for phase in range(4):
        rises = duty.START + duty.EDGE / 2 + phase * UI + delay + PERIOD * np.arange(-1, int(time[-1] / PERIOD) + 2)
        highs = []
        for rise in rises:
            code = [pair for when, pair in codes if when <= rise][-1][phase] if rise >= 0 else codes[0][1][phase]
            high = HIGH + zeros[phase] + steps[phase] * code
            moments = changes[1:] + [when for when, _ in codes[1:]]
            if any(rise < change < rise + high for change in moments):
                high += late
            elif any(change <= rise < change + duty.CLOCK_SETTLE for change in moments):
                high += moved
            highs.append(high)
        waves.append(square(time, rises, highs))
    return waves


class Drive(unittest.TestCase):
    """Synthetic drive run: each state's drive follows the sensed phase 25 ps late with a known selector error."""

    SELECTOR = {(phase, chop): (0.25 * phase - 0.5 + chop) * PS for phase in range(4) for chop in (0, 1)}
    STEPS = (0.40 * PS, 0.45 * PS, 0.50 * PS, 0.42 * PS)
    ZEROS = (4 * PS, -4 * PS, 4.5 * PS, -3 * PS)

    def waves(self, delay=DELAY, moved=0.5 * PS, off=None, lag=25 * PS):
        """off is (state, time) to move the first drive edge of that state's window by."""
        changes, opens, codes, stop = duty.drive_schedule(path_delays(delay))
        time = np.arange(0, stop, STEP)
        phases = lane_clocks(time, changes, codes, self.STEPS, self.ZEROS, delay, moved=moved)
        drive_p, drive_n = np.zeros_like(time), np.zeros_like(time)
        ends = changes[1:] + [stop]
        for index, ((phase, chop), change, start, end) in enumerate(zip(duty.STATES, changes, opens, ends)):
            inside = (time >= change + 20 * PS) & (time < end + 20 * PS)
            rises = spice.crossings(time, phases[phase], VDD / 2, True)
            falls = spice.crossings(time, phases[phase], VDD / 2, False)
            highs = [falls[falls > rise][0] - rise if np.any(falls > rise) else HIGH for rise in rises]
            follow_rises = rises + lag
            follow_highs = np.array(highs) + self.SELECTOR[(phase, chop)]
            if off is not None and off[0] == index:
                follow_falls = follow_rises + follow_highs
                rise = np.nonzero(follow_rises >= start)[0][0]
                fall = np.nonzero(follow_falls >= start)[0][0]
                if follow_rises[rise] < follow_falls[fall]:
                    follow_rises[rise] += off[1]
                    follow_highs[rise] -= off[1]
                else:
                    follow_highs[fall] += off[1]
            follow = square(time, follow_rises, follow_highs)
            drive_p[inside] = (follow if chop == 0 else VDD - follow)[inside]
            drive_n[inside] = (VDD - follow if chop == 0 else follow)[inside]
        return time, phases + [drive_p, drive_n] + [np.zeros_like(time)] * 4, changes, opens, codes, stop

    def measure(self, **options):
        time, values, changes, opens, codes, stop = self.waves(**options)
        return duty.measure_drive(time, values, VDD, opens, duty.state_ends(changes, codes, stop))

    def test_selector_errors_come_back(self):
        sensed = self.measure(moved=0)
        self.assertEqual(len(sensed), len(duty.STATES))
        for (phase, chop), (error, mean, shift) in zip(duty.STATES, sensed):
            with self.subTest(phase=phase, chop=chop):
                code = (duty.LOW_CODES if phase < 2 else duty.HIGH_CODES)[phase]
                self.assertAlmostEqual(error / PS, (self.ZEROS[phase] + self.STEPS[phase] * code) / PS, places=3)
                selector = duty.sensed_error(mean, chop, VDD) - error
                self.assertAlmostEqual(selector / PS, self.SELECTOR[(phase, chop)] / PS, places=2)
                self.assertAlmostEqual(shift / PS, 0, places=4)

    def test_settled_from_the_fastest_to_the_slowest_clock_path(self):
        # a drive 45 ps behind the clock is as late as at ss_hot with doubled wire loads
        for delay in (80 * PS, 125 * PS, 150 * PS):
            for lag in (15 * PS, 45 * PS):
                with self.subTest(delay=delay / PS, lag=lag / PS):
                    sensed = self.measure(delay=delay, moved=0, lag=lag)
                    self.assertEqual(len(sensed), len(duty.STATES))
                    for (phase, chop), (error, _, shift) in zip(duty.STATES, sensed):
                        code = (duty.LOW_CODES if phase < 2 else duty.HIGH_CODES)[phase]
                        self.assertAlmostEqual(error / PS, (self.ZEROS[phase] + self.STEPS[phase] * code) / PS,
                                               places=3)
                        self.assertAlmostEqual(shift / PS, 0, places=4)

    def test_schedule_for_another_clock_path_fails(self):
        # windows timed for a clock path 30 ps faster take in the pulses that a change moved
        time, values, changes, opens, _, stop = self.waves(delay=DELAY + 30 * PS)
        early = duty.drive_schedule(path_delays(DELAY))
        with self.assertRaisesRegex(MeasureError, "first drive edge of the window is -0.500 ps off its copy"):
            duty.measure_drive(time, values, VDD, early[1], duty.state_ends(early[0], early[2], early[3]))

    def test_first_edge_off_its_copy_fails_whichever_edge_it_is(self):
        directions = set()
        for index, (phase, chop) in enumerate(duty.STATES):
            time, values, _, opens, _, _ = self.waves(moved=0)
            drive = values[duty.DRIVE_P] - values[duty.DRIVE_N]
            firsts = {rising: spice.crossings(time, drive, 0, rising) for rising in (True, False)}
            directions.add(min((found[found >= opens[index]][0], rising) for rising, found in firsts.items())[1])
            for late in (0.2 * PS, -0.2 * PS):
                with self.subTest(state=index, late=late / PS):
                    with self.assertRaisesRegex(MeasureError, "sensed %s chop %d: the first drive edge of the "
                                                "window is %.3f ps off" % (PHASES[phase], chop, -late / PS)):
                        self.measure(moved=0, off=(index, late))
        self.assertEqual(directions, {True, False})

    def test_edge_within_the_tolerance_passes(self):
        sensed = self.measure(moved=0, off=(3, 0.03 * PS))
        self.assertAlmostEqual(sensed[3][2] / PS, -0.03, places=4)

    def test_code_steps_leave_out_moved_pulses(self):
        for delay in np.arange(80, 151, 5) * PS:
            with self.subTest(delay=delay / PS):
                time, values, changes, _, codes, stop = self.waves(delay=delay)
                steps = duty.code_steps(duty.code_errors(time, values, VDD, changes, codes, stop))
                for phase, (step, zero) in enumerate(steps):
                    self.assertAlmostEqual(step / PS, self.STEPS[phase] / PS, places=4)
                    self.assertAlmostEqual(zero / PS, self.ZEROS[phase] / PS, places=3)

    def test_phase_without_settled_pulse_fails(self):
        time, values, changes, _, codes, stop = self.waves()
        values[2] = np.zeros_like(time)
        with self.assertRaises(MeasureError):
            duty.code_errors(time, values, VDD, changes, codes, stop)


class Schedule(unittest.TestCase):

    DELAYS = [(121 * PS, 124 * PS), (126 * PS, 119 * PS), (118 * PS, 127 * PS), (125 * PS, 122 * PS)]

    def setUp(self):
        self.changes, self.opens, self.codes, self.stop = duty.drive_schedule(self.DELAYS)

    def test_every_state_once_with_one_control_bit_a_change(self):
        self.assertEqual(sorted(duty.STATES), [(phase, chop) for phase in range(4) for chop in (0, 1)])
        for before, after in zip(duty.STATES, duty.STATES[1:]):
            flipped = (before[0] ^ after[0]) | ((before[1] ^ after[1]) << 2)
            self.assertEqual(bin(flipped).count("1"), 1, (before, after))

    def clock_edge(self, index, delays=None, opens=None):
        """(source edge, rising) behind the edge at the serialiser inputs that times a state."""
        delays, opens = delays or self.DELAYS, opens or self.opens
        phase = duty.STATES[index][0]
        edge = opens[index] + duty.WINDOW_LEAD
        rises, falls = duty.source_edges(phase, edge)
        for rising, sources in ((True, rises), (False, falls)):
            found = sources[np.isclose(sources + delays[phase][0 if rising else 1], edge, rtol=0, atol=1e-15)]
            if len(found):
                return found[0], rising
        self.fail("state %d opens on no clock edge of %s" % (index, PHASES[phase]))

    def test_change_leads_a_clock_edge_of_the_sensed_phase(self):
        self.assertEqual(self.changes[0], 0)
        for index, (phase, _) in enumerate(duty.STATES):
            with self.subTest(state=index):
                source, rising = self.clock_edge(index)
                if index == 0:
                    self.assertTrue(rising)
                    self.assertGreaterEqual(source, duty.FIRST_EDGE)
                else:
                    edge = source + self.DELAYS[phase][0 if rising else 1]
                    self.assertAlmostEqual((edge - self.changes[index]) / PS, duty.CHANGE_LEAD / PS)

    def test_pulse_of_the_new_codes_starts_after_their_change(self):
        index = next(index for index in range(len(duty.STATES)) if duty.state_codes(index) != duty.LOW_CODES)
        for shift in (-50 * PS, -30 * PS, -20 * PS, 0, 20 * PS, 30 * PS):
            with self.subTest(shift=shift / PS):
                delays = [(rising + shift, falling + shift) for rising, falling in self.DELAYS]
                changes, opens, codes, _ = duty.drive_schedule(delays)
                self.assertEqual(len(codes), 2)
                self.assertGreater(codes[1][0], opens[index - 1] + duty.CHECK_END - duty.DISTURB - 1e-15)
                source, rising = self.clock_edge(index, delays, opens)
                # the pulse that holds the clock edge ahead of the window's own
                start = source - PERIOD if rising else source - HIGH - duty.INJECTED[duty.STATES[index][0]]
                self.assertAlmostEqual(codes[1][0] / PS, min(changes[index], start - duty.CODE_LEAD) / PS)

    def test_windows_follow_the_clock_path(self):
        # up to the change of codes, which may come sooner on a faster path
        index = next(index for index in range(len(duty.STATES)) if duty.state_codes(index) != duty.LOW_CODES)
        for shift in (-30 * PS, 25 * PS):
            with self.subTest(shift=shift / PS):
                moved = duty.drive_schedule([(rising + shift, falling + shift) for rising, falling in self.DELAYS])
                np.testing.assert_allclose(np.array(moved[1][:index]) / PS, (np.array(self.opens[:index]) + shift) / PS,
                                           atol=1e-6)
                np.testing.assert_allclose(np.array(moved[0][1:index]) / PS,
                                           (np.array(self.changes[1:index]) + shift) / PS, atol=1e-6)

    def test_missing_or_garbled_delays_fail(self):
        for delays in ([(121 * PS, math.nan)] + self.DELAYS[1:], self.DELAYS[:3], [(-5 * PS, 120 * PS)] * 4,
                       [(120 * PS, PERIOD)] * 4):
            with self.subTest(delays=delays):
                with self.assertRaises(MeasureError):
                    duty.drive_schedule(delays)

    def test_window_and_check_end_before_a_change_reaches_the_drive(self):
        ends = duty.state_ends(self.changes, self.codes, self.stop)
        self.assertEqual(len(ends), len(self.opens))
        self.assertGreater(duty.CHECK_END, PERIOD)
        code_state = next(index for index in range(len(duty.STATES)) if duty.state_codes(index) != duty.LOW_CODES)
        for index, start in enumerate(self.opens):
            with self.subTest(state=index):
                end = start + duty.CHECK_END
                if index + 1 == len(self.opens):
                    self.assertAlmostEqual(self.stop / PS, end / PS)
                    self.assertEqual(ends[index], self.stop)
                    continue
                following = self.changes[index + 1]
                if index + 1 == code_state:
                    following = min(following, self.codes[1][0])
                arrives = following + duty.DISTURB
                self.assertAlmostEqual(ends[index] / PS, arrives / PS)
                self.assertLessEqual(end, arrives + 1e-15)
                # edges of a phase are at most 84 ps and 9 ps of delay apart, so no earlier edge would
                # have done, and new codes come within a period of pulses that start after them
                limit = PERIOD if following < self.changes[index + 1] else HIGH + 13 * PS
                self.assertLess(arrives - end, limit)

    def test_codes_change_once_with_a_state(self):
        self.assertEqual(self.codes[0], (0, duty.LOW_CODES))
        self.assertEqual(len(self.codes), 2)
        self.assertEqual(self.codes[1][1], duty.HIGH_CODES)
        self.assertEqual([high - low for low, high in zip(duty.LOW_CODES, duty.HIGH_CODES)], [2 * duty.CODE_SPREAD] * 4)
        for index, ((phase, _), change) in enumerate(zip(duty.STATES, self.changes)):
            held = [pair for time, pair in self.codes if time <= change][-1]
            self.assertEqual(held, duty.LOW_CODES if phase < 2 else duty.HIGH_CODES)
            self.assertEqual(duty.state_codes(index), held)

    def test_settling_times(self):
        settled = duty.settled_from(self.changes, self.codes)
        self.assertEqual(settled[0], duty.START_SETTLE)
        code_time = self.codes[1][0]
        for before, change, begin in zip(self.changes, self.changes[1:], settled[1:]):
            expected = change + duty.CLOCK_SETTLE
            if before < code_time <= change:
                expected = max(expected, code_time + duty.CODE_SETTLE)
            self.assertAlmostEqual(begin / PS, expected / PS)

    def test_pulses_end_at_the_next_change_of_controls_or_codes(self):
        codes = [(0.0, duty.LOW_CODES), (450 * PS, duty.HIGH_CODES)]
        changes = [0.0, 300 * PS, 500 * PS]
        self.assertEqual(duty.next_changes(changes, codes, 900 * PS), [300 * PS, 450 * PS, 900 * PS])
        self.assertEqual(duty.state_ends(changes, codes, 900 * PS),
                         [300 * PS + duty.DISTURB, 450 * PS + duty.DISTURB, 900 * PS])
        settled = duty.settled_from(changes, codes)
        self.assertAlmostEqual(settled[1] / PS, (300 * PS + duty.CLOCK_SETTLE) / PS)
        self.assertAlmostEqual(settled[2] / PS, (450 * PS + duty.CODE_SETTLE) / PS)

    def test_source_edges(self):
        rises, falls = duty.source_edges(1, 400 * PS)
        np.testing.assert_allclose(rises / PS, [65, 225, 385], atol=1e-9)
        np.testing.assert_allclose(falls / PS, [141, 301], atol=1e-9)


class ClockPath(unittest.TestCase):

    RISING = (118 * PS, 126 * PS, 121 * PS, 131 * PS)
    FALLING = (124 * PS, 119 * PS, 133 * PS, 122 * PS)

    def setUp(self):
        self.time = np.arange(0, duty.CLOCK_PATH_STOP, STEP)

    def outputs(self, rising=RISING, falling=FALLING):
        waves = []
        for phase in range(4):
            rises = duty.source_edges(phase, self.time[-1])[0]
            falls = rises + HIGH + duty.INJECTED[phase]
            waves.append(square(self.time, rises + rising[phase], falls + falling[phase] - rises - rising[phase]))
        return waves

    def test_delay_of_each_phase_and_edge(self):
        # rising and falling delays swapped as well, so that neither can stand in for the other
        for rising, falling in ((self.RISING, self.FALLING), (self.FALLING, self.RISING)):
            with self.subTest(rising=rising[0] / PS):
                delays = duty.clock_delays(self.time, self.outputs(rising, falling), VDD, duty.CLOCK_PATH_FROM)
                np.testing.assert_allclose(np.array(delays) / PS, np.array([rising, falling]).T / PS, atol=1e-3)

    def test_missing_edge_fails(self):
        waves = self.outputs()
        waves[2] = np.zeros_like(self.time)
        with self.assertRaisesRegex(MeasureError, "ck180: no rising edge at the serialiser inputs"):
            duty.clock_delays(self.time, waves, VDD, duty.CLOCK_PATH_FROM)

    def test_run_too_short_fails(self):
        short = self.time < duty.CLOCK_PATH_FROM + PERIOD
        with self.assertRaisesRegex(MeasureError, "no rising source edge"):
            duty.clock_delays(self.time[short], [wave[short] for wave in self.outputs()], VDD, duty.CLOCK_PATH_FROM)

    def test_edges_that_disagree_fail(self):
        # ck90's rising source edges at 225 and 385 ps reach the outputs at 351 and 513 ps
        self.time = np.arange(0, 700 * PS, STEP)
        waves = self.outputs()
        late = self.outputs(rising=[delay + 2 * PS for delay in self.RISING])
        waves[1] = np.where(self.time > 450 * PS, late[1], waves[1])
        self.assertEqual(len(duty.clock_delays(self.time, self.outputs(), VDD, duty.CLOCK_PATH_FROM)), 4)
        with self.assertRaisesRegex(MeasureError, "ck90: rising clock path delays 126.00 to 128.00 ps"):
            duty.clock_delays(self.time, waves, VDD, duty.CLOCK_PATH_FROM)


class EdgeShift(unittest.TestCase):

    def setUp(self):
        self.time = np.arange(0, 800 * PS, STEP)
        self.rises = 30 * PS + PERIOD * np.arange(-1, 6)
        self.highs = np.full(len(self.rises), 84 * PS)

    def drive(self):
        return 2 * square(self.time, self.rises, self.highs) - VDD

    def test_settled_drive_with_either_edge_first(self):
        # from 100 ps the pulse rising at 30 ps falls first, from 150 ps the next one rises first
        for begin in (100 * PS, 150 * PS):
            with self.subTest(begin=begin / PS):
                shift = duty.edge_shift(self.time, self.drive(), begin, 500 * PS)
                self.assertAlmostEqual(shift / PS, 0, places=4)

    def test_first_falling_edge_off_its_copy(self):
        for late in (0.2 * PS, -0.2 * PS):
            with self.subTest(late=late / PS):
                self.highs[1] = 84 * PS + late
                shift = duty.edge_shift(self.time, self.drive(), 100 * PS, 500 * PS)
                self.assertAlmostEqual(shift / PS, -late / PS, places=4)

    def test_first_rising_edge_off_its_copy(self):
        for late in (0.2 * PS, -0.2 * PS):
            with self.subTest(late=late / PS):
                self.rises[2] = 190 * PS + late
                self.highs[2] = 84 * PS - late
                shift = duty.edge_shift(self.time, self.drive(), 150 * PS, 500 * PS)
                self.assertAlmostEqual(shift / PS, -late / PS, places=4)

    def test_only_the_first_edge_is_compared(self):
        self.highs[2] = 84.2 * PS
        shift = duty.edge_shift(self.time, self.drive(), 150 * PS, 500 * PS)
        self.assertAlmostEqual(shift / PS, 0, places=4)

    def test_window_without_an_edge_fails(self):
        with self.assertRaisesRegex(MeasureError, "no drive edge between 100.0 and 260.0 ps"):
            duty.edge_shift(self.time, np.full_like(self.time, VDD), 100 * PS, 500 * PS)

    def test_copy_after_the_end_of_the_state_fails(self):
        # the first edge falls at 114 ps and its copy at 274 ps
        with self.assertRaisesRegex(MeasureError, "falling drive edge at 114.0 ps has no copy"):
            duty.edge_shift(self.time, self.drive(), 100 * PS, 270 * PS)
        drive = self.drive()
        drive[self.time > 200 * PS] = VDD
        with self.assertRaisesRegex(MeasureError, "no copy a period later before 500.0 ps"):
            duty.edge_shift(self.time, drive, 100 * PS, 500 * PS)


class WindowError(unittest.TestCase):

    def setUp(self):
        self.time = np.arange(0, 800 * PS, STEP)
        self.clock = square(self.time, 20 * PS + PERIOD * np.arange(-1, 6), [HIGH + 2 * PS] * 7)

    def drive(self, chop, delay=25 * PS, selector=0.5 * PS):
        follow = square(self.time, 20 * PS + delay + PERIOD * np.arange(-1, 6), [HIGH + 2 * PS + selector] * 7)
        return follow if chop == 0 else VDD - follow

    def test_high_time_in_both_chop_states_and_across_the_period(self):
        for chop in (0, 1):
            for begin in (30 * PS, 90 * PS, 150 * PS):
                for delay in (17 * PS, 45 * PS):
                    with self.subTest(chop=chop, begin=begin / PS, delay=delay / PS):
                        drive = self.drive(chop, delay=delay)
                        error = duty.window_error(self.time, self.clock, drive, VDD, chop, begin, begin + PERIOD)
                        self.assertAlmostEqual(error / PS, 2.0, places=3)

    def test_falling_edge_of_the_pulse_before_is_paired(self):
        # the window holds the fall of the pulse rising at 20 ps and the rise at 180 ps
        clock = square(self.time, 20 * PS + PERIOD * np.arange(-1, 6), [HIGH + 2 * PS, HIGH + 2 * PS, HIGH - 1 * PS]
                       + [HIGH + 2 * PS] * 4)
        error = duty.window_error(self.time, clock, self.drive(0), VDD, 0, 150 * PS, 150 * PS + PERIOD)
        self.assertAlmostEqual(error / PS, -1.0, places=3)

    def test_wrong_chop_or_a_missing_edge_fails(self):
        with self.assertRaises(MeasureError):
            duty.window_error(self.time, np.zeros_like(self.time), self.drive(0), VDD, 0, 150 * PS, 310 * PS)
        with self.assertRaises(MeasureError):
            duty.window_error(self.time, self.clock, np.zeros_like(self.time), VDD, 0, 150 * PS, 310 * PS)
        with self.assertRaises(MeasureError):
            duty.window_error(self.time, self.clock, self.drive(0, delay=-10 * PS), VDD, 0, 150 * PS, 310 * PS)
        with self.assertRaises(MeasureError):
            duty.window_error(self.time, self.clock, self.drive(1), VDD, 0, 150 * PS, 310 * PS)
        with self.assertRaises(MeasureError):
            duty.window_error(self.time, self.clock, self.drive(0), VDD, 0, 150 * PS, 400 * PS)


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


class StoppedRun(unittest.TestCase):

    STOPPED = ("2 : condition met: stop  when time > 8e-11 when v(xsense.low_n) < 0.07 when v(ds_out) < 0.07\n"
               "doAnalyses: pause requested\n\nrun simulation interrupted\n")

    def fake_run(self, log, code=0):
        def run(text, folder, name, *args):
            (Path(folder) / (name + ".log")).write_text(log)
            if code:
                raise duty.spice.SimulationError("%s: ngspice exit %d" % (name, code))
            duty.spice.check_log(log)
        return run

    def simulate(self, log, code=0):
        from unittest import mock
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(duty.spice, "run", self.fake_run(log, code)):
            duty.simulate("deck", folder, "comparator_00")

    def test_run_ended_by_its_own_stop_is_taken(self):
        self.simulate(self.STOPPED)
        self.simulate("run simulation complete\n")

    def test_pause_without_its_condition_or_with_another_failure_raises(self):
        for log, code in ((self.STOPPED.replace("condition met", "breakpoint"), 0),
                          (self.STOPPED + "doAnalyses: iteration limit reached\n", 0),
                          ("Error: no such vector v(xsense.low_p)\n" + self.STOPPED, 0),
                          (self.STOPPED, 1)):
            with self.subTest(log=log, code=code), self.assertRaises(duty.spice.SimulationError):
                self.simulate(log, code)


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


class SideBySide(unittest.TestCase):
    def test_results_in_job_order(self):
        import time
        jobs = [lambda: (time.sleep(0.05), 1)[1], lambda: 2, lambda: 3]
        self.assertEqual(duty.in_parallel(jobs), [1, 2, 3])

    def test_first_failure_in_job_order_both_ways(self):
        def fail(text):
            def job():
                raise duty.MeasureError(text)
            return job
        for jobs, text in (([fail("first"), fail("second")], "first"), ([lambda: 1, fail("second")], "second")):
            with self.assertRaises(duty.MeasureError) as caught:
                duty.in_parallel(jobs)
            self.assertEqual(str(caught.exception), text)

    def test_jobs_left_after_a_failure_are_not_started(self):
        started = []

        def fail():
            raise duty.MeasureError("stop")

        jobs = [fail] + [lambda index=index: started.append(index) for index in range(6)]
        with self.assertRaises(duty.MeasureError):
            duty.in_parallel(jobs, workers=1)
        # the one worker may take the next job before the failure is seen, never more
        self.assertLessEqual(len(started), 1)
