import json
import unittest
from pathlib import Path

import numpy as np

from bench.ser4to1 import (FRAMES, MeasureError, combine, crossings, mean_over, measure, pattern,
                           prbs7, read_waves)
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
        self.assertEqual(list(crossings(time, value, 0.25, True)), [0.25])
        self.assertEqual(list(crossings(time, value, 0.25, False)), [2.75])

    def test_mean_over_part_of_a_ramp(self):
        time = np.array([0.0, 4.0])
        value = np.array([0.0, 4.0])
        self.assertAlmostEqual(mean_over(time, value, 1.0, 3.0), 2.0)

    def test_pattern_reaches_every_sequence_in_every_lane(self):
        bits = pattern(FRAMES)
        self.assertEqual(len(bits), 4 * FRAMES)
        sequence = prbs7(254, 1)
        self.assertEqual(sequence[:127], sequence[127:])
        self.assertEqual(sum(sequence[:127]), 64)

    def test_short_pattern_fails(self):
        with self.assertRaises(MeasureError):
            pattern(4)


class Worst(unittest.TestCase):
    def test_worst_of_the_sizes_in_both_orders(self):
        main = dict(swing=0.31, edge=14e-12, power=2.1e-3, errors=0)
        pre = dict(swing=0.33, edge=12e-12, power=1.1e-3, errors=1)
        for results in ({2: main, 1: pre}, {1: pre, 2: main}):
            figures = combine(results)
            self.assertAlmostEqual(figures["swing_mv"], 310)
            self.assertAlmostEqual(figures["edge_ps"], 14)
            self.assertAlmostEqual(figures["power_main_uw"], 2100)
            self.assertAlmostEqual(figures["power_pre_uw"], 1100)
            self.assertEqual(figures["errors"], 1)
        swapped = combine({2: dict(pre), 1: dict(main)})
        self.assertAlmostEqual(swapped["swing_mv"], 310)
        self.assertAlmostEqual(swapped["edge_ps"], 14)
        self.assertAlmostEqual(swapped["power_main_uw"], 1100)

    def test_missing_size_fails(self):
        with self.assertRaises(MeasureError):
            combine({2: dict(swing=0.31, edge=14e-12, power=2.1e-3, errors=0)})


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
