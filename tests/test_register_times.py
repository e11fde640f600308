import unittest
from pathlib import Path

import numpy as np

from bench import register_times as registers, spice

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
VDD = 0.7


def read_case(name):
    rows = {}
    for line in (CASES / name).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            rows[words[0]] = [None if word == "none" else float(word) for word in words[1:]]
    return rows


def ramp(time, at, rising, edge=8 * PS):
    """A rail-to-rail ramp centred on at."""
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    return np.interp(time, [at - edge / 2, at + edge / 2], [start, end])


def steps(time, changes, initial, edge=8 * PS):
    """Levels (0 or 1) switching at the given (time, level) changes, with linear edges."""
    points, values, level = [0.0], [initial * VDD], initial
    for at, value in changes:
        points += [at - edge / 2, at + edge / 2]
        values += [level * VDD, value * VDD]
        level = value
    return np.interp(time, points + [time[-1] + 1], values + [level * VDD])


def ideal_register(setup, hold, delay, edges, changes):
    """Output changes of a flop that takes D when it is steady from setup before to hold after an
    edge, and otherwise keeps its value."""
    times = np.array([at for at, _ in changes])
    level, out = 0, []
    for edge in edges:
        before = [value for at, value in changes if at <= edge]
        value = before[-1] if before else 0
        if not np.any((times > edge - setup) & (times < edge + hold)) and value != level:
            out.append((edge + delay, value))
            level = value
    return out


class Bracket(unittest.TestCase):

    def setUp(self):
        self.case = read_case("register_times_bracket.txt")
        self.offsets = np.array(self.case["offset"]) * PS
        self.delays = [None if value is None else value * PS for value in self.case["delay"]]

    def test_known_case(self):
        low, high = registers.bracket(self.offsets, self.delays, "case")
        self.assertAlmostEqual(low / PS, self.case["threshold"][0])
        self.assertAlmostEqual(high / PS, self.case["failure"][0])

    def test_order_of_the_copies_does_not_matter(self):
        low, high = registers.bracket(self.offsets[::-1], self.delays[::-1], "case")
        self.assertAlmostEqual(low / PS, self.case["threshold"][0])
        self.assertAlmostEqual(high / PS, self.case["failure"][0])

    def test_without_push_out_the_slow_copy_passes(self):
        low, high = registers.bracket(self.offsets, self.delays, "case", push_out=False)
        self.assertAlmostEqual(low / PS, 20)
        self.assertAlmostEqual(high / PS, 10)

    def test_every_copy_passing_gives_no_failure(self):
        low, high = registers.bracket([10 * PS, 20 * PS], [20 * PS, 20 * PS], "case")
        self.assertAlmostEqual(low / PS, 10)
        self.assertIsNone(high)

    def test_widest_copy_failing_fails(self):
        with self.assertRaises(registers.RegisterError):
            registers.bracket([10 * PS, 20 * PS], [20 * PS, None], "case")

    def test_garbled_input_fails(self):
        with self.assertRaises(registers.RegisterError):
            registers.bracket([10 * PS, np.nan], [20 * PS, 20 * PS], "case")
        with self.assertRaises(registers.RegisterError):
            registers.bracket([10 * PS, 20 * PS], [20 * PS], "case")


class Judge(unittest.TestCase):

    def setUp(self):
        self.time = np.arange(0, 301) * PS

    def test_one_crossing_gives_its_delay(self):
        output = ramp(self.time, 130 * PS, True)
        self.assertAlmostEqual(registers.judge(self.time, output, (20 * PS, 280 * PS), 1, 100 * PS, VDD) / PS, 30)

    def test_wrong_rail_or_glitch_fails(self):
        output = ramp(self.time, 130 * PS, True)
        self.assertIsNone(registers.judge(self.time, output, (20 * PS, 280 * PS), 0, 100 * PS, VDD))
        glitch = output - ramp(self.time, 200 * PS, True) + ramp(self.time, 230 * PS, True)
        self.assertIsNone(registers.judge(self.time, glitch, (20 * PS, 280 * PS), 1, 100 * PS, VDD))

    def test_unsettled_output_fails(self):
        output = 0.5 * ramp(self.time, 130 * PS, True) + 0.3 * VDD
        self.assertIsNone(registers.judge(self.time, output, (20 * PS, 280 * PS), 1, 100 * PS, VDD))

    def test_empty_window_fails(self):
        with self.assertRaises(registers.RegisterError):
            registers.judge(self.time, ramp(self.time, 130 * PS, True), (400 * PS, 500 * PS), 1, 0, VDD)


class SweepTimes(unittest.TestCase):

    def test_known_times(self):
        edges = np.array([100, 260, 420, 580, 740]) * PS
        offsets = np.array([20, -5, 10, 15]) * PS
        times = registers.sweep_times(edges, offsets, 160 * PS, (8 * PS, 6 * PS))
        np.testing.assert_allclose(np.array(times) / PS, [232, 419, 492, 584, 747])

    def test_changes_out_of_order_fail(self):
        edges = np.array([100, 260, 420, 580, 740]) * PS
        with self.assertRaises(registers.RegisterError):
            registers.sweep_times(edges, np.array([-150, 200, 0, 0]) * PS, 160 * PS, (0, 0))


class DataDelays(unittest.TestCase):

    def test_median_of_each_direction(self):
        time = np.arange(0, 1001) * PS
        switches = [[200 * PS, 500 * PS], [200 * PS, 500 * PS], [200 * PS, 500 * PS]]
        waves = {"d%d" % n: ramp(time, (200 + 9 + n) * PS, True) - ramp(time, (500 + 12 + n) * PS, True) + 0
                 for n in range(3)}
        waves = {name: np.clip(wave, 0, VDD) for name, wave in waves.items()}
        rise, fall = registers.data_delays(time, waves, switches, VDD)
        self.assertAlmostEqual(rise / PS, 10, places=6)
        self.assertAlmostEqual(fall / PS, 13, places=6)

    def test_missing_switch_fails(self):
        time = np.arange(0, 1001) * PS
        waves = {"d0": ramp(time, 209 * PS, True)}
        with self.assertRaises(registers.RegisterError):
            registers.data_delays(time, waves, [[200 * PS, 500 * PS]], VDD)


class CapturingEdges(unittest.TestCase):
    """E1 is the first clock edge for the phase and enable kinds, and the first capture rise for the
    capture register, with a start-up glitch left out."""

    def setUp(self):
        self.time = np.arange(0, 2000) * 0.5 * PS

    def clock(self, rises, falls, glitch=True):
        changes = sorted([(at * PS, 1) for at in rises] + [(at * PS, 0) for at in falls])
        wave = steps(self.time, changes, 0)
        if glitch:
            wave = np.maximum(wave, np.interp(self.time, [4 * PS, 8 * PS, 12 * PS], [0, VDD, 0]))
        return wave

    def test_phase_kind_starts_at_the_first_edge(self):
        wave = self.clock([96, 256, 416, 576, 736, 896], [176, 336, 496, 656, 816])
        found = registers.capturing_edges(registers.KINDS["state"], self.time, wave, VDD)
        np.testing.assert_allclose(found / PS, [96, 256, 416, 576, 736, 896], atol=0.01)

    def test_enable_kind_takes_falling_edges(self):
        wave = self.clock([30, 189, 349, 509, 669, 829], [109, 269, 429, 589, 749, 909])
        found = registers.capturing_edges(registers.KINDS["latch"], self.time, wave, VDD)
        np.testing.assert_allclose(found / PS, [109, 269, 429, 589, 749, 909], atol=0.01)

    def test_capture_kind_starts_behind_the_divider(self):
        wave = self.clock([190, 290, 610], [240, 450, 770], glitch=False)
        found = registers.capturing_edges(registers.KINDS["capture"], self.time, wave, VDD)
        np.testing.assert_allclose(found / PS, [290, 610], atol=0.01)

    def test_garbled_clock_fails(self):
        wave = self.clock([96, 256], [176])
        wave[50] = np.nan
        with self.assertRaises(spice.SimulationError):
            registers.capturing_edges(registers.KINDS["state"], self.time, wave, VDD)


class IdealRegister(unittest.TestCase):
    """A behavioural flop with known setup and hold times, swept as a round of copies would be."""

    def round(self, setup, hold, offsets):
        kind = registers.KINDS["state"]
        period = registers.test_period(kind)
        time = np.arange(0, 4000) * 0.25 * PS
        edges = registers.FIRST_RISE + period + period * np.arange(5)
        clock = [(at, level) for edge in edges for at, level in ((edge, 1), (edge + period / 2, 0))]
        waves = {"ck": steps(time, clock, 0)}
        for index, offset in enumerate(offsets):
            times = registers.sweep_times(edges, [offset] * 4, period, (0.0, 0.0))
            changes = list(zip(times, [1, 0, 1, 0, 1]))
            waves["d%d" % index] = steps(time, changes, 0)
            waves["q%d" % index] = steps(time, ideal_register(setup, hold, 20 * PS, edges, changes), 0)
        return registers.measure_round("state", time, waves, len(offsets), VDD)

    def test_glitch_taken_for_e1_fails(self):
        kind = registers.KINDS["state"]
        period = registers.test_period(kind)
        time = np.arange(0, 4000) * 0.25 * PS
        edges = registers.FIRST_RISE + period + period * np.arange(5)
        clock = [(at, level) for edge in edges for at, level in ((edge, 1), (edge + period / 2, 0))]
        clock = [(100 * PS, 1), (110 * PS, 0)] + clock
        waves = {"ck": steps(time, clock, 0)}
        for index, offset in enumerate(np.array([10, 30]) * PS):
            times = registers.sweep_times(edges, [offset] * 4, period, (0.0, 0.0))
            changes = list(zip(times, [1, 0, 1, 0, 1]))
            waves["d%d" % index] = steps(time, changes, 0)
            waves["q%d" % index] = steps(time, ideal_register(5 * PS, 5 * PS, 20 * PS, edges, changes), 0)
        with self.assertRaisesRegex(registers.RegisterError, "not a test period apart"):
            registers.measure_round("state", time, waves, 2, VDD)
        waves["ck"] = steps(time, clock[2:], 0)
        results, found = registers.measure_round("state", time, waves, 2, VDD)
        np.testing.assert_allclose(found / PS, edges / PS, atol=0.01)

    def test_known_setup_and_hold(self):
        offsets = np.arange(-6, 40, 2) * PS
        for setup, hold in ((15 * PS, 5 * PS), (5 * PS, 15 * PS)):
            results, edges = self.round(setup, hold, offsets)
            found = [registers.threshold(*pair, "case") for pair in results]
            for (side, _), value in zip(registers.CHECKS, found):
                want = setup if side == "setup" else hold
                self.assertLessEqual(value, want + 2.01 * PS, side)
                self.assertGreaterEqual(value, want - 0.01 * PS, side)


if __name__ == "__main__":
    unittest.main()
