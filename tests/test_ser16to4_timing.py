import unittest
from pathlib import Path

import numpy as np

from bench import ser16to4 as bench
from bench import spice

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
ESTIMATE = dict(clk_div_rise=60 * PS, capture_rise=50 * PS, capture_setup=20 * PS, data_delay=9 * PS)


def read_case(name):
    """Rows of a hand-written case file as name -> list of numbers."""
    rows = {}
    for line in (CASES / name).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        rows[words[0]] = [float(word) for word in words[1:]]
    return rows


class Crossings(unittest.TestCase):

    def test_ramp_times_and_directions(self):
        time = np.arange(0, 401) * PS
        value = np.interp(time, [0, 100 * PS, 110 * PS, 300 * PS, 320 * PS],
                          [0.0, 0.0, 0.7, 0.7, 0.0])
        np.testing.assert_allclose(spice.crossings(time, value, 0.35, True) / PS, [105.0], atol=1e-6)
        np.testing.assert_allclose(spice.crossings(time, value, 0.35, False) / PS, [310.0], atol=1e-6)

    def test_level_off_centre(self):
        time = np.array([0.0, 10.0, 20.0]) * PS
        value = np.array([0.0, 0.7, 0.7])
        self.assertAlmostEqual(spice.crossings(time, value, 0.175, True)[0] / PS, 2.5)

    def test_start_of_a_uic_run_is_not_an_edge(self):
        time = np.array([0, 0.01, 0.5, 2, 10, 460, 470, 480]) * PS
        value = np.array([0.385, 0.38, 0.28, 0.5, 0.7, 0.7, 0.0, 0.0])
        rises, falls = bench.edge_times(time, value, 0.35)
        self.assertEqual(len(rises), 0)
        np.testing.assert_allclose(falls / PS, [465.0], atol=1e-6)

    def test_early_edge_after_the_start_is_kept(self):
        time = np.array([0, 11, 13, 100]) * PS
        value = np.array([0.0, 0.0, 0.7, 0.7])
        rises, falls = bench.edge_times(time, value, 0.35)
        np.testing.assert_allclose(rises / PS, [12.0], atol=1e-6)
        self.assertEqual(len(falls), 0)


class RegisterMargins(unittest.TestCase):

    def setUp(self):
        case = read_case("ser16to4_register.txt")
        self.clock = np.array(case["clock"]) * PS
        self.data = np.array(case["data"]) * PS
        self.setup = case["setup"][0]
        self.hold = case["hold"][0]

    def margins(self, clock, data, start=0.0, stop=1.0):
        setup, hold = bench.register_margins("case", clock, data, start, stop)
        return setup / PS, hold / PS

    def test_known_case(self):
        setup, hold = self.margins(self.clock, self.data)
        self.assertAlmostEqual(setup, self.setup)
        self.assertAlmostEqual(hold, self.hold)

    def test_mirrored_case_swaps_setup_and_hold(self):
        clock = np.sort(1e-9 - self.clock)
        data = np.sort(1e-9 - self.data)
        setup, hold = self.margins(clock, data)
        self.assertAlmostEqual(setup, self.hold)
        self.assertAlmostEqual(hold, self.setup)

    def test_worst_first_or_last(self):
        clock = np.array([100, 260, 420]) * PS
        early = np.array([90, 200, 330, 500]) * PS
        late = np.array([30, 200, 410, 500]) * PS
        self.assertAlmostEqual(self.margins(clock, early)[0], 10)
        self.assertAlmostEqual(self.margins(clock, late)[0], 10)
        self.assertAlmostEqual(self.margins(clock, early)[1], 70)
        self.assertAlmostEqual(self.margins(clock, late)[1], 80)

    def test_window_limits_the_edges(self):
        setup, hold = self.margins(self.clock, self.data, start=200 * PS, stop=500 * PS)
        self.assertAlmostEqual(setup, 115)
        self.assertAlmostEqual(hold, 45)

    def test_skipped_edges_are_left_out(self):
        clock = np.array([100, 260, 420]) * PS
        data = np.array([50, 250, 330, 500]) * PS
        self.assertAlmostEqual(self.margins(clock, data)[0], 10)
        setup, hold = bench.register_margins("case", clock, data, 0, 1, skip=(200 * PS, 300 * PS))
        self.assertAlmostEqual(setup / PS, 50)
        self.assertAlmostEqual(hold / PS, 80)

    def test_skip_over_every_edge_fails(self):
        with self.assertRaises(bench.MeasureError):
            bench.register_margins("case", self.clock, self.data, 0, 1, skip=(0, 1))

    def test_change_at_the_edge_is_zero(self):
        setup, hold = self.margins(np.array([100.0]) * PS, np.array([50.0, 100.0, 180.0]) * PS)
        self.assertAlmostEqual(setup, 0)
        self.assertAlmostEqual(hold, 80)

    def test_no_change_fails(self):
        with self.assertRaises(bench.MeasureError):
            self.margins(self.clock, np.array([]))

    def test_changes_on_one_side_only_fail(self):
        with self.assertRaises(bench.MeasureError):
            self.margins(self.clock, np.array([900.0]) * PS)

    def test_no_edge_in_window_fails(self):
        with self.assertRaises(bench.MeasureError):
            self.margins(self.clock, self.data, start=600 * PS, stop=700 * PS)

    def test_garbled_times_fail(self):
        with self.assertRaises(bench.MeasureError):
            self.margins(self.clock, np.array([40.0, np.nan, 305.0]) * PS)
        with self.assertRaises(bench.MeasureError):
            self.margins(self.clock[::-1], self.data)


class OwnTimes(unittest.TestCase):

    def setUp(self):
        case = read_case("ser16to4_own_margins.txt")
        self.raw = {name: (case[name][0] * PS, case[name][1] * PS) for name in ("word0", "state_a0")}
        self.own = {kind: dict(setup=case[kind][0] * PS, hold=case[kind][1] * PS) for kind in ("capture", "state")}
        self.setup = case["setup"][0]
        self.hold = case["hold"][0]

    def test_margin_after_a_known_setup_time(self):
        setup, hold = bench.margins_after((35 * PS, 45 * PS), dict(setup=12 * PS, hold=-5 * PS))
        self.assertAlmostEqual(setup / PS, 23)
        self.assertAlmostEqual(hold / PS, 50)

    def test_worst_after_own_times_in_both_orders(self):
        for names in (("word0", "state_a0"), ("state_a0", "word0")):
            raw = {name: self.raw[name] for name in names}
            after, setup, hold = bench.worst_margins(raw, self.own)
            self.assertAlmostEqual(setup / PS, self.setup)
            self.assertAlmostEqual(hold / PS, self.hold)
            self.assertAlmostEqual(after["word0"][0] / PS, 50)
            self.assertAlmostEqual(after["state_a0"][1] / PS, 245)

    def test_kinds_of_the_registers(self):
        kinds = {bench.register_kind(name) for name in bench.registers()}
        self.assertEqual(kinds, {"capture", "counter", "state", "retimer_main", "retimer", "latch"})
        self.assertEqual(bench.register_kind("state_b2"), "counter")
        self.assertEqual(bench.register_kind("state_b1"), "state")
        self.assertEqual(bench.register_kind("retime_post3"), "retimer")
        with self.assertRaises(bench.MeasureError):
            bench.register_kind("spare")

    def test_missing_or_garbled_figures_fail(self):
        with self.assertRaises(bench.MeasureError):
            bench.margins_after((35 * PS, np.nan), dict(setup=12 * PS, hold=0.0))
        with self.assertRaises(KeyError):
            bench.worst_margins(self.raw, {"capture": self.own["capture"]})
        with self.assertRaises(bench.MeasureError):
            bench.worst_margins({}, self.own)


class Divider(unittest.TestCase):

    def setUp(self):
        case = read_case("ser16to4_clk_div.txt")
        self.ck0 = np.array(case["ck0"]) * PS
        self.divided = np.array(case["clk_div"]) * PS
        self.error = case["error"][0]
        self.start, self.stop = self.ck0[0], self.ck0[-1]

    def test_one_long_period_fails(self):
        error = bench.divider_error(self.ck0, self.divided, self.start, self.stop)
        self.assertAlmostEqual(error / PS, self.error)
        with self.assertRaisesRegex(bench.MeasureError, "160.0 ps"):
            bench.check_divider(error)

    def test_one_short_period_fails(self):
        divided = self.divided.copy()
        divided[3:] -= 320 * PS
        error = bench.divider_error(self.ck0, divided, self.start, self.stop - 320 * PS)
        self.assertAlmostEqual(error / PS, -160)
        with self.assertRaises(bench.MeasureError):
            bench.check_divider(error)

    def test_four_periods_pass(self):
        divided = np.array([285, 925, 1565, 2205, 2845, 3485]) * PS
        error = bench.divider_error(self.ck0, divided, self.start, self.stop)
        self.assertAlmostEqual(error / PS, 0, places=6)
        bench.check_divider(error)
        bench.check_divider(1.9 * PS)
        with self.assertRaises(bench.MeasureError):
            bench.check_divider(2.1 * PS)

    def test_divider_that_stops_fails(self):
        with self.assertRaisesRegex(bench.MeasureError, "before the end"):
            bench.divider_error(self.ck0, self.divided[:3], self.start, self.stop)

    def test_garbled_edges_fail(self):
        with self.assertRaises(bench.MeasureError):
            bench.divider_error(self.ck0, self.divided[::-1], self.start, self.stop)
        with self.assertRaises(bench.MeasureError):
            bench.divider_error(self.ck0, np.array([285.0, np.nan]) * PS, self.start, self.stop)
        with self.assertRaises(bench.MeasureError):
            bench.divider_error(self.ck0, self.divided[:1], self.start, self.stop)


class Launches(unittest.TestCase):

    def test_even_words_early_and_odd_words_late(self):
        times = np.array(bench.launch_times(ESTIMATE))
        edges = bench.frame_zero() + bench.FRAME + bench.WORD * np.arange(len(bench.WORDS))
        np.testing.assert_allclose((times[0::2] - edges[0::2]) / PS, 51, atol=1e-6)
        # capture clock 320 ps after the rising edge's ck0, less 20 ps of setup and 40 ps of margin
        np.testing.assert_allclose((times[1::2] - edges[1::2]) / PS, 320 + 50 - 20 - 40 - 9, atol=1e-6)

    def test_lags_of_both_ends(self):
        divided = np.array([1000, 1640, 2280, 2920]) * PS
        capture = divided + 310 * PS
        launched = np.array([1002, 1640 + 230, 2279, 2920 + 229]) * PS
        early, late = bench.launch_lags(divided, launched, capture, 20 * PS)
        np.testing.assert_allclose(early / PS, [2, -1], atol=1e-6)
        np.testing.assert_allclose(late / PS, [60, 61], atol=1e-6)
        with self.assertRaisesRegex(bench.MeasureError, "late word"):
            bench.check_launches(early, late)
        bench.check_launches(early, late - 20 * PS)
        with self.assertRaisesRegex(bench.MeasureError, "early word"):
            bench.check_launches(early + 11 * PS, late - 20 * PS)

    def test_one_end_missing_fails(self):
        divided = np.array([1000, 1640]) * PS
        with self.assertRaises(bench.MeasureError):
            bench.launch_lags(divided, np.array([1002]) * PS, divided + 310 * PS, 20 * PS)


class OutputDelays(unittest.TestCase):

    def setUp(self):
        case = read_case("ser16to4_delays.txt")
        self.clock = np.array(case["clock"]) * PS
        self.changes = np.array(case["changes"]) * PS
        self.low = case["min"][0]
        self.high = case["max"][0]

    def test_known_case(self):
        delays = bench.output_delays("case", self.clock, self.changes) / PS
        np.testing.assert_allclose(delays, [21, 33, 18], atol=1e-9)
        self.assertAlmostEqual(delays.min(), self.low)
        self.assertAlmostEqual(delays.max(), self.high)

    def test_reversed_order(self):
        clock = np.sort(1e-9 - self.clock[::-1] - 40 * PS)
        changes = clock + np.array([18, 33, 21]) * PS
        delays = bench.output_delays("case", clock, changes) / PS
        self.assertAlmostEqual(delays.min(), self.low)
        self.assertAlmostEqual(delays.max(), self.high)

    def test_change_before_clock_fails(self):
        with self.assertRaises(bench.MeasureError):
            bench.output_delays("case", self.clock, np.array([50.0, 121.0]) * PS)

    def test_no_change_fails(self):
        with self.assertRaises(bench.MeasureError):
            bench.output_delays("case", self.clock, np.array([]))


class Windows(unittest.TestCase):

    def setUp(self):
        case = read_case("ser16to4_windows.txt")
        self.opens = np.array(case["opens"]) * PS
        self.closes = np.array(case["closes"]) * PS
        self.changes = np.array(case["changes"]) * PS
        self.margin = case["margin"][0]

    def spans(self):
        return bench.windows("case", self.opens, self.closes)

    def test_pairing(self):
        np.testing.assert_allclose(self.spans() / PS, [[80, 120], [240, 280], [400, 440]], atol=1e-9)

    def test_known_case(self):
        self.assertAlmostEqual(bench.window_margin("case", self.spans(), self.changes) / PS, self.margin)

    def test_worst_first_or_last(self):
        first = np.array([143, 200]) * PS
        last = np.array([180, 380]) * PS
        self.assertAlmostEqual(bench.window_margin("case", self.spans(), first) / PS, 23)
        self.assertAlmostEqual(bench.window_margin("case", self.spans(), last) / PS, 20)

    def test_inside_is_negative(self):
        inside = np.array([250.0]) * PS
        self.assertAlmostEqual(bench.window_margin("case", self.spans(), inside) / PS, -10)

    def test_window_too_long_fails(self):
        with self.assertRaises(bench.MeasureError):
            bench.windows("case", self.opens, np.array([200.0, 600.0]) * PS)

    def test_no_window_fails(self):
        with self.assertRaises(bench.MeasureError):
            bench.windows("case", self.opens, np.array([50.0]) * PS)
        with self.assertRaises(bench.MeasureError):
            bench.window_margin("case", np.zeros((0, 2)), self.changes)

    def test_garbled_changes_fail(self):
        with self.assertRaises(bench.MeasureError):
            bench.window_margin("case", self.spans(), np.array([300.0, 200.0]) * PS)


class Supply(unittest.TestCase):

    def test_mean_of_a_square_wave(self):
        time = np.array([0, 10, 10.001, 20, 20.001, 40]) * PS
        current = np.array([-2.0, -2.0, 0.0, 0.0, -2.0, -2.0])
        self.assertAlmostEqual(spice.mean_power(time, current, 0.7, 0.0, 20 * PS), 0.7, places=3)

    def test_window_outside_fails(self):
        time = np.array([0, 10, 20]) * PS
        with self.assertRaises(spice.SimulationError):
            spice.mean_power(time, -np.ones(3), 0.7, 5 * PS, 30 * PS)


class PolaritySwitch(unittest.TestCase):

    def test_before_and_after(self):
        switch = 3000 * PS
        frame = bench.FRAME
        self.assertEqual(bench.inversion("pre", switch - frame - PS, switch), 0)
        self.assertEqual(bench.inversion("post", switch - frame - PS, switch), 1)
        self.assertEqual(bench.inversion("pre", switch + frame + PS, switch), 1)
        self.assertEqual(bench.inversion("post", switch + frame + PS, switch), 0)

    def test_near_the_switch_is_undecided(self):
        switch = 3000 * PS
        for offset in (-bench.FRAME + PS, 0.0, bench.FRAME - PS):
            self.assertIsNone(bench.inversion("pre", switch + offset, switch))
            self.assertIsNone(bench.inversion("post", switch + offset, switch))

    def test_main_never_inverts(self):
        self.assertEqual(bench.inversion("main", 0.0, 3000 * PS), 0)
        self.assertEqual(bench.inversion("main", 3000 * PS, 3000 * PS), 0)

    def test_sources_switch_once(self):
        vdd = 0.7
        text = bench.sources(vdd, bench.launch_times(ESTIMATE))
        for name, before, after in (("pre_neg", 0, 1), ("post_neg", 1, 0)):
            line = [row for row in text.splitlines() if row.startswith("V%s " % name)][0]
            numbers = [float(value) for value in line[line.index("(") + 1:line.rindex(")")].split()]
            time, level = np.array(numbers[0::2]), np.array(numbers[1::2])
            self.assertAlmostEqual(level[0], before * vdd)
            self.assertAlmostEqual(level[-1], after * vdd)
            moves = spice.crossings(time, level, vdd / 2, after == 1)
            self.assertEqual(len(moves), 1)
            self.assertAlmostEqual(moves[0] / PS, bench.switch_time() / PS, places=6)

    def test_switch_ahead_of_its_frame(self):
        # the two frames ahead of the switch hold the only retimings within a frame of it
        retime = [bench.frame_zero() + frame * bench.FRAME + lane * bench.UI - 2 * bench.UI
                  for frame in range(bench.FIRST_FRAME, bench.FIRST_FRAME + 4 * bench.CHECKED_WORDS)
                  for lane in range(4)]
        near = [edge for edge in retime if bench.inversion("pre", edge, bench.switch_time()) is None]
        self.assertEqual(len(near), 8)
        first = bench.frame_zero() + (bench.SWITCH_FRAME - 1) * bench.FRAME - 2 * bench.UI
        self.assertAlmostEqual(min(near) / PS, first / PS)


class RetimedOutside(unittest.TestCase):

    def setUp(self):
        self.clock = np.array([0.0, 160.0, 320.0, 480.0]) * PS
        self.changes = np.array([-5.0, 25.0, 190.0, 345.0, 505.0]) * PS

    def test_changes_after_skipped_edges_are_left_out(self):
        kept = bench.retimed_outside(self.clock, self.changes, (150 * PS, 330 * PS))
        np.testing.assert_allclose(kept / PS, [-5, 25, 505])

    def test_no_skip_keeps_every_change(self):
        kept = bench.retimed_outside(self.clock, self.changes, None)
        np.testing.assert_allclose(kept / PS, self.changes / PS)

    def test_edge_at_the_bounds_is_skipped(self):
        kept = bench.retimed_outside(self.clock, self.changes, (160 * PS, 320 * PS))
        np.testing.assert_allclose(kept / PS, [-5, 25, 505])

    def test_garbled_times_fail(self):
        with self.assertRaises(bench.MeasureError):
            bench.retimed_outside(self.clock[::-1], self.changes, None)
        with self.assertRaises(bench.MeasureError):
            bench.retimed_outside(self.clock, [np.nan], None)


class Serialisers(unittest.TestCase):

    def test_pairs_phases_and_sizes(self):
        lines = bench.serialisers().splitlines()
        self.assertEqual(len(lines), 3)
        for line, copy, size in zip(lines, ("main", "pre", "post"), (2, 1, 1)):
            words = line.split()
            pairs = ["d%s%d%s" % (copy, lane, suffix) for lane in range(4) for suffix in ("", "_b")]
            self.assertEqual(words[1:9], pairs)
            self.assertEqual(words[9:13], ["ck0", "ck90", "ck180", "ck270"])
            self.assertEqual(words[13], "vbs")
            self.assertEqual(words[-2:], ["ser4to1", "size=%d" % size])

    def test_bias_preset(self):
        self.assertEqual(spice.initial_conditions({"vbs": 0.31, "iref": 0.4}), ".ic v(iref)=0.4 v(vbs)=0.31\n")
        with self.assertRaises(spice.SimulationError):
            spice.initial_conditions({})


class Devices(unittest.TestCase):

    def setUp(self):
        self.netlist = (CASES / "ser16to4_netlist.sp").read_text()

    def test_nested_count(self):
        self.assertEqual(bench.count_devices(self.netlist, "leaf"), 2)
        self.assertEqual(bench.count_devices(self.netlist, "pair"), 5)
        self.assertEqual(bench.count_devices(self.netlist, "top"), 12)

    def test_missing_cell_fails(self):
        with self.assertRaises(bench.MeasureError):
            bench.count_devices(self.netlist, "nokit_cell")
        with self.assertRaises(bench.MeasureError):
            bench.count_devices(self.netlist.replace(".subckt leaf", ".subckt other"), "top")


class Mapping(unittest.TestCase):

    def test_copies_one_bit_apart(self):
        words = [0x0001, 0x8000, 0x0000]
        stream = bench.serial_stream(words)
        first = bench.FIRST_FRAME

        # bit 0 of the first word: main lane 0 of the first frame
        self.assertEqual(bench.expected(stream, "main", 0, first, 0, 0), 1)
        self.assertEqual(bench.expected(stream, "post", 1, first, 0, 0), 1)
        self.assertEqual(bench.expected(stream, "pre", 3, first - 1, 0, 0), 1)

        # bit 15 of the second word, a word edge for both copies
        self.assertEqual(bench.expected(stream, "main", 3, first + 7, 0, 0), 1)
        self.assertEqual(bench.expected(stream, "pre", 2, first + 7, 0, 0), 1)
        self.assertEqual(bench.expected(stream, "post", 0, first + 8, 0, 0), 1)
        self.assertEqual(bench.expected(stream, "main", 0, first + 8, 0, 0), 0)

    def test_polarity(self):
        stream = bench.serial_stream([0x0001, 0x0000])
        first = bench.FIRST_FRAME
        self.assertEqual(bench.expected(stream, "pre", 0, first, 1, 0), 1)
        self.assertEqual(bench.expected(stream, "post", 1, first, 0, 1), 0)
        self.assertEqual(bench.expected(stream, "main", 0, first, 1, 1), 1)

    def test_outside_the_stream(self):
        stream = bench.serial_stream([0xFFFF])
        self.assertIsNone(bench.expected(stream, "post", 0, bench.FIRST_FRAME, 0, 0))
        self.assertIsNone(bench.expected(stream, "pre", 3, bench.FIRST_FRAME + 3, 0, 0))

    def test_coverage_of_bench_words(self):
        bench.coverage(bench.WORDS)

    def test_coverage_needs_both_values_after_the_switch(self):
        # words 2 to 4 carry only zeros in main lane 0, which the first half does not make up for
        words = list(bench.WORDS)
        for n in range(2, 5):
            words[n] &= ~0x1111
        with self.assertRaises(bench.MeasureError):
            bench.coverage(words)

    def test_coverage_needs_both_edges_of_every_bit(self):
        # d5 falls only
        words = list(bench.WORDS)
        levels = [1, 1, 1, 0, 0]
        words = [(word & ~0x20) | (level << 5) for word, level in zip(words, levels)]
        with self.assertRaises(bench.MeasureError):
            bench.coverage(words)

    def test_coverage_needs_the_word_after_the_checked_ones(self):
        with self.assertRaises(bench.MeasureError):
            bench.coverage(bench.WORDS[:bench.CHECKED_WORDS])

    def test_coverage_of_poor_words_fails(self):
        with self.assertRaises(bench.MeasureError):
            bench.coverage([0xFFFF] * len(bench.WORDS))
        with self.assertRaises(bench.MeasureError):
            bench.coverage([0x5A5A] * len(bench.WORDS))


if __name__ == "__main__":
    unittest.main()
