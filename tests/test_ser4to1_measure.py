import json
import tempfile
import unittest
from pathlib import Path

import numpy as np

from bench import spice
from bench.measure import prbs7
from bench.ser4to1 import (FRAMES, SETTLE_FRAMES, MeasureError, code_pins, combine, data_source, measure, read_waves,
                           streams)
from bench.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = json.loads((CASES / "ser4to1_known.json").read_text())


def run(name, swap=False, **change):
    time, outp, outn, current, clock = read_waves(CASES / name)
    if swap:
        outp, outn = outn, outp
    args = dict(time=time, outp=outp, outn=outn, current=current, clock=clock, vdd=KNOWN["vdd"],
                bits=KNOWN["bits"], first=KNOWN["first"])
    args.update(change)
    return measure(**args)


class KnownAnswer(unittest.TestCase):
    def check(self, result):
        self.assertAlmostEqual(result["swing"], KNOWN["swing"], delta=0.5e-3)
        self.assertAlmostEqual(result["edge"], KNOWN["edge"], delta=0.05e-12)
        self.assertAlmostEqual(result["power"], KNOWN["power"], delta=1e-6)
        self.assertEqual(result["errors"], 0)
        self.assertGreater(result["delay"], KNOWN["delay_low"])
        self.assertLess(result["delay"], KNOWN["delay_high"])

    def test_slow_falling_edge_and_smaller_outn_swing(self):
        self.check(run("ser4to1_slow_fall.txt"))

    def test_slow_rising_edge_and_smaller_outp_swing(self):
        self.check(run("ser4to1_slow_rise.txt"))

    def test_swapped_outputs_fail_every_bit(self):
        result = run("ser4to1_slow_fall.txt", swap=True)
        self.assertEqual(result["errors"], len(KNOWN["bits"]) - KNOWN["first"])
        self.assertLess(result["swing"], 0)
        self.assertAlmostEqual(result["edge"], KNOWN["edge"], delta=0.05e-12)

    def test_power_follows_the_supply(self):
        result = run("ser4to1_slow_fall.txt", vdd=0.735)
        self.assertAlmostEqual(result["power"], KNOWN["power"] * 0.735 / KNOWN["vdd"], delta=1e-6)

    def test_wrong_bits_count_as_errors(self):
        bits = list(KNOWN["bits"])
        for n in (5, 11, 17):
            bits[n] = 1 - bits[n]
        self.assertEqual(run("ser4to1_slow_fall.txt", bits=bits)["errors"], 3)


class Helpers(unittest.TestCase):
    def test_crossings_interpolate_both_directions(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        value = np.array([0.0, 1.0, 1.0, 0.0])
        self.assertEqual(list(spice.crossings(time, value, 0.25, True)), [0.25])
        self.assertEqual(list(spice.crossings(time, value, 0.25, False)), [2.75])

    def test_crossings_reject_a_bad_waveform(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        value = np.array([0.0, 1.0, np.nan, 0.0])
        for args in ((time, value), (time[::-1], np.ones(4)), (time[:1], value[:1]), (time, value[:3])):
            with self.subTest(args=args), self.assertRaises(SimulationError):
                spice.crossings(*args, 0.5, True)

    def test_mean_power_over_part_of_a_ramp(self):
        time = np.array([0.0, 4.0])
        current = np.array([0.0, -4.0])
        self.assertAlmostEqual(spice.mean_power(time, current, 0.5, 1.0, 3.0), 1.0)
        self.assertAlmostEqual(spice.mean_power(time, current, 0.5, 0.0, 2.0), 0.5)

    def test_mean_power_fails_outside_the_waveform_or_when_negative(self):
        time = np.array([0.0, 4.0])
        current = np.array([-1.0, -1.0])
        with self.assertRaises(SimulationError):
            spice.mean_power(time, current, 0.7, 3.0, 5.0)
        with self.assertRaises(SimulationError):
            spice.mean_power(time, -current, 0.7, 1.0, 3.0)

    def test_pwl_centres_its_edges(self):
        line = spice.pwl("d0_src", "d0_src", 0, [5e-12, 20e-12, 60e-12, 90e-12], [1, 1, 0, 0], 0.7)
        self.assertEqual(line, "Vd0_src d0_src 0 PWL(0 0 1.500000e-11 0 2.500000e-11 0.7 "
                               "5.500000e-11 0.7 6.500000e-11 0)\n")

    def test_clock_pwl_phase_at_time_zero(self):
        # rising edges at 100 ps and 260 ps leave the clock high from -60 ps to 20 ps
        line = spice.clock_pwl("ck0", "ck0", 100e-12, 160e-12, 300e-12, 0.7)
        numbers = [float(word) for word in line[line.index("(") + 1:line.rindex(")")].split()]
        time, level = np.array(numbers[0::2]), np.array(numbers[1::2])
        self.assertEqual(level[0], 0.7)
        falls = spice.crossings(time, level, 0.35, False) / 1e-12
        rises = spice.crossings(time, level, 0.35, True) / 1e-12
        self.assertTrue(np.allclose(falls, [20, 180, 340], rtol=0, atol=1e-6), falls)
        self.assertTrue(np.allclose(rises, [100, 260], rtol=0, atol=1e-6), rises)

    def test_prbs7_period(self):
        sequence = list(prbs7(254, 1))
        self.assertEqual(sequence[:127], sequence[127:])
        self.assertEqual(sum(sequence[:127]), 64)


class Stimulus(unittest.TestCase):
    def test_copies_are_shifted_and_signed(self):
        bits = streams((0, 22, -10))
        main, pre, post = bits["main"], bits["pre"], bits["post"]
        self.assertEqual(len(main), 4 * FRAMES)
        self.assertEqual(pre[:-1], main[1:])
        self.assertEqual(post[1:], [1 - bit for bit in main[:-1]])
        inverted = streams((-4, 20, 8))
        self.assertEqual(inverted["pre"], [1 - bit for bit in pre])
        self.assertEqual(inverted["post"], [1 - bit for bit in post])

    def test_every_lane_of_every_copy_ends_each_sequence(self):
        for copy, bits in streams((0, 22, -10)).items():
            for lane in range(4):
                found = {tuple(bits[n - 2:n + 1]) for n in range(4 * SETTLE_FRAMES + 2, len(bits)) if n % 4 == lane}
                self.assertEqual(len(found), 8, (copy, lane))

    def test_short_pattern_fails(self):
        with self.assertRaises(MeasureError):
            streams((0, 22, -10), frames=4)
        with self.assertRaises(MeasureError):
            streams((0, 22, -10), frames=FRAMES + 1)

    def test_pattern_missing_a_sequence_fails(self):
        # constant and alternating bits
        with self.assertRaises(MeasureError):
            streams((0, 22, -10), pattern="0" * 42)
        with self.assertRaises(MeasureError):
            streams((0, 22, -10), pattern="01" * 21)

    def test_garbled_pattern_fails(self):
        with self.assertRaises(MeasureError):
            streams((0, 22, -10), pattern="2" * 42)

    def test_code_pins_in_driver_port_order(self):
        # main 22 = 10110, pre 0, post 10 = 1010, least significant bit first
        main = ["0", "vbench", "vbench", "0", "vbench"]
        post = ["0", "vbench", "0", "vbench"]
        self.assertEqual(code_pins((0, 22, -10)).split(), main + ["0", "0", "0"] + post)
        self.assertEqual(code_pins((-4, 20, -8)).split()[5:8], ["0", "0", "vbench"])

    def test_code_out_of_range_fails(self):
        for taps in ((0, 32, 0), (8, 20, 0), (0, 10, -16)):
            with self.subTest(taps=taps), self.assertRaises(MeasureError):
                code_pins(taps)


class DataSource(unittest.TestCase):
    """Data sources run in ngspice, each loaded by 1 kohm."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        times = [5e-12, 20e-12, 60e-12, 90e-12, 130e-12]
        levels = [1, 1, 0, 0, 1]
        deck = ["data\n", data_source("true", "true", 0, times, levels, 0.7),
                data_source("inverse", "inverse", 1, times, [1 - level for level in levels], 0.7),
                "Rtrue true 0 1k\nRinverse inverse 0 1k\n",
                ".control\ntran 0.1p 200p 0 0.1p\nwrdata data.txt v(true) v(inverse)\n.endc\n.end\n"]
        spice.run("".join(deck), folder.name, "data")
        self.time, (self.true, self.inverse) = spice.read_wrdata(Path(folder.name) / "data.txt", 2)

    def test_edges_centred_and_early_change_dropped(self):
        for wave, rising in ((self.true, True), (self.inverse, False)):
            found = spice.crossings(self.time, wave, 0.35, rising) / 1e-12
            np.testing.assert_allclose(found, [20, 130], atol=0.02)
            found = spice.crossings(self.time, wave, 0.35, not rising) / 1e-12
            np.testing.assert_allclose(found, [60], atol=0.02)

    def test_levels_and_edge_time(self):
        # the tail of the first edge leaves about 12 uV at time zero
        self.assertAlmostEqual(self.true[0], 0.0, delta=1e-4)
        self.assertAlmostEqual(self.inverse[0], 0.7, delta=1e-4)
        self.assertAlmostEqual(self.true[-1], 0.7, delta=1e-4)
        rise_10 = spice.crossings(self.time, self.true, 0.07, True)[0]
        rise_90 = spice.crossings(self.time, self.true, 0.63, True)[0]
        self.assertAlmostEqual((rise_90 - rise_10) / 1e-12, 8.0, delta=0.1)


class Worst(unittest.TestCase):
    FIT = (0, 22, -10)
    OTHER = (-4, 20, -8)

    def results(self):
        return {
            (self.FIT, "main"): dict(swing=0.34, edge=11e-12, power=1.98e-3, errors=0),
            (self.FIT, "pre"): dict(swing=0.35, edge=7e-12, power=0.99e-3, errors=0),
            (self.FIT, "post"): dict(swing=0.31, edge=10e-12, power=0.97e-3, errors=1),
            (self.OTHER, "main"): dict(swing=0.33, edge=14e-12, power=1.97e-3, errors=0),
            (self.OTHER, "pre"): dict(swing=0.36, edge=8e-12, power=1.01e-3, errors=2),
            (self.OTHER, "post"): dict(swing=0.32, edge=9e-12, power=0.96e-3, errors=0),
        }

    def test_worst_over_settings_and_copies_in_both_orders(self):
        forward = self.results()
        for results in (forward, dict(reversed(list(forward.items())))):
            figures = combine(results)
            self.assertAlmostEqual(figures["swing_mv"], 310)
            self.assertAlmostEqual(figures["edge_ps"], 14)
            self.assertAlmostEqual(figures["power_main_uw"], 1980)
            self.assertAlmostEqual(figures["power_pre_uw"], 1010)
            self.assertAlmostEqual(figures["power_post_uw"], 970)
            self.assertEqual(figures["errors"], 3)

    def test_missing_copy_fails(self):
        results = self.results()
        del results[(self.OTHER, "post")]
        with self.assertRaises(MeasureError):
            combine(results)
        with self.assertRaises(MeasureError):
            combine({})


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(SimulationError):
            read_waves(CASES / "ser4to1_absent.txt")

    def test_garbled_file_fails(self):
        with self.assertRaises((MeasureError, SimulationError)):
            read_waves(CASES / "ser4to1_garbled.txt")

    def test_truncated_run_fails(self):
        with self.assertRaises(MeasureError):
            run("ser4to1_truncated.txt")

    def test_non_finite_sample_fails(self):
        outp = read_waves(CASES / "ser4to1_slow_fall.txt")[1].copy()
        outp[40] = np.nan
        with self.assertRaises(MeasureError):
            run("ser4to1_slow_fall.txt", outp=outp)

    def test_unequal_lengths_fail(self):
        outn = read_waves(CASES / "ser4to1_slow_fall.txt")[2]
        with self.assertRaises(MeasureError):
            run("ser4to1_slow_fall.txt", outn=outn[:-3])

    def test_stopped_clock_fails(self):
        clock = read_waves(CASES / "ser4to1_slow_fall.txt")[4]
        with self.assertRaises(MeasureError):
            run("ser4to1_slow_fall.txt", clock=np.zeros_like(clock))

    def test_flat_output_fails(self):
        time = read_waves(CASES / "ser4to1_slow_fall.txt")[0]
        with self.assertRaises(MeasureError):
            run("ser4to1_slow_fall.txt", outp=np.full_like(time, 0.7), outn=np.full_like(time, 0.4))

    def test_constant_bits_fail(self):
        with self.assertRaises(MeasureError):
            run("ser4to1_slow_fall.txt", bits=[1] * len(KNOWN["bits"]))

    def test_non_binary_bits_fail(self):
        bits = list(KNOWN["bits"])
        bits[9] = 2
        with self.assertRaises(MeasureError):
            run("ser4to1_slow_fall.txt", bits=bits)


if __name__ == "__main__":
    unittest.main()
