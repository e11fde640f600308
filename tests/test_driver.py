import math
import re
import unittest
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from bench.driver import (SERIALISER_LOAD_OHMS, SERIALISER_SIZES, check_levels, code_error_pct,
                          device_count, input_capacitance, read_ac, set_state, side_capacitance,
                          source_ohms, tap_current, value_at, wrong_side_pct)
from bench.spice import ROOT, SimulationError

CASES = Path(__file__).resolve().parent / "cases"
CORNER = SimpleNamespace(vdd=0.7)


class Currents(unittest.TestCase):
    def test_tap_current_from_both_loads(self):
        self.assertAlmostEqual(tap_current(0.7, 50.0, 0.7, 0.6), 2e-3)
        self.assertAlmostEqual(tap_current(0.7, 55.0, 0.69, 0.48), 0.23 / 55.0)
        self.assertAlmostEqual(tap_current(0.7, 55.0, 0.48, 0.69), 0.23 / 55.0)

    def test_wrong_side_follows_the_data_state(self):
        # mainp high sends the current to txn, so txp is the off side
        self.assertAlmostEqual(wrong_side_pct(0.7, 0.69, 0.5, True), 100 * 0.01 / 0.21)
        self.assertAlmostEqual(wrong_side_pct(0.7, 0.5, 0.69, False), 100 * 0.01 / 0.21)
        self.assertAlmostEqual(wrong_side_pct(0.7, 0.69, 0.5, False), 100 * 0.2 / 0.21)

    def test_wrong_side_without_current_fails(self):
        with self.assertRaises(SimulationError):
            wrong_side_pct(0.7, 0.7, 0.7, True)

    def test_code_error_worst_in_both_orders(self):
        unit = 250e-6
        ahead = {5: 5 * unit * 1.03, 9: 9 * unit * 0.93, 2: 2 * unit}
        behind = dict(reversed(list(ahead.items())))
        self.assertAlmostEqual(code_error_pct(unit, ahead), 7.0)
        self.assertAlmostEqual(code_error_pct(unit, behind), 7.0)
        self.assertAlmostEqual(code_error_pct(2 * unit, {4: 4 * unit}), 50.0)

    def test_code_error_without_unit_fails(self):
        with self.assertRaises(SimulationError):
            code_error_pct(0.0, {1: 250e-6})
        with self.assertRaises(SimulationError):
            code_error_pct(250e-6, {})


class Capacitance(unittest.TestCase):
    def test_side_capacitance_of_a_balanced_pair(self):
        frequency = 12.5e9
        side = 50.0 / (1 + 1j * 2 * math.pi * frequency * 50.0 * 40e-15)
        self.assertAlmostEqual(side_capacitance(frequency, 2 * side) * 1e15, 40.0, places=6)

    def test_input_capacitance_behind_a_source_resistor(self):
        frequency = 12.5e9
        voltage = 1 / (1 / 100.0 + 1j * 2 * math.pi * frequency * 25e-15)
        self.assertAlmostEqual(input_capacitance(frequency, voltage) * 1e15, 25.0, places=6)

    def test_value_at_needs_the_frequency(self):
        frequency = np.array([1e9, 12.5e9])
        self.assertEqual(value_at(frequency, np.array([1, 2]), 12.5e9), 2)
        with self.assertRaises(SimulationError):
            value_at(frequency, np.array([1, 2]), 6.25e9)


class Inputs(unittest.TestCase):
    def test_ac_file(self):
        frequency, value = read_ac(CASES / "return_loss_rc.txt")
        self.assertEqual(len(frequency), 7)
        self.assertAlmostEqual(value[-1], 50 - 50j)

    def test_bad_ac_files_fail(self):
        for name in ("driver_garbled_ac.txt", "driver_falling_ac.txt", "driver_missing_ac.txt"):
            with self.subTest(name=name), self.assertRaises(SimulationError):
                read_ac(CASES / name)

    def test_implausible_operating_point_fails(self):
        check_levels(0.7, {"txp": 0.69, "txn": 0.35}, 0.40)
        with self.assertRaises(SimulationError):
            check_levels(0.7, {"txp": 4.8e45, "txn": 0.35}, 0.40)
        with self.assertRaises(SimulationError):
            check_levels(0.7, {"txp": 0.69, "txn": 0.35}, 0.0)
        with self.assertRaises(SimulationError):
            check_levels(0.7, {"txp": float("nan"), "txn": 0.35}, 0.40)

    def test_device_count(self):
        self.assertEqual(device_count(CASES / "driver_netlist.sp"), 3)
        with self.assertRaises(SimulationError):
            device_count(CASES / "driver_no_cells.sp")


class Source(unittest.TestCase):
    def test_load_matches_the_serialiser(self):
        text = (ROOT / "analog" / "ser4to1.sp").read_text()
        loads = re.findall(r"^rload[pn]\s+vdd\s+out[pn]\s+\{rscale\*([0-9.]+)/size\}\s*$", text, re.M | re.I)
        self.assertEqual(len(loads), 2)
        self.assertEqual({float(value) for value in loads}, {SERIALISER_LOAD_OHMS})

    def test_sizes_match_the_lane(self):
        text = (ROOT / "analog" / "tx_lane.sp").read_text().replace("\n+", " ")
        sizes = dict(re.findall(r"^Xser(main|pre|post)\s.*\sser4to1\s+size=(\d+)\s*$", text, re.M))
        self.assertEqual({tap: int(size) for tap, size in sizes.items()}, SERIALISER_SIZES)

    def test_source_resistance_per_tap(self):
        self.assertEqual(source_ohms("main"), 144.0)
        self.assertEqual(source_ohms("pre"), 288.0)
        self.assertEqual(source_ohms("post"), 288.0)


class States(unittest.TestCase):
    def levels(self, codes, high):
        pairs = [line.split()[1:] for line in set_state(CORNER, codes, high)]
        return {name[1:-6]: float(value.split("=")[1]) for name, value in pairs}

    def test_code_bits(self):
        levels = self.levels((5, 0, 8), True)
        self.assertEqual([levels["main%d" % bit] for bit in range(5)], [0.7, 0, 0.7, 0, 0])
        self.assertEqual([levels["post%d" % bit] for bit in range(4)], [0, 0, 0, 0.7])

    def test_data_state_swaps_every_tap(self):
        high = self.levels((20, 4, 8), True)
        low = self.levels((20, 4, 8), False)
        for tap in ("main", "pre", "post"):
            self.assertAlmostEqual(high[tap + "p"], 0.7)
            self.assertAlmostEqual(high[tap + "n"], 0.4)
            self.assertAlmostEqual(low[tap + "p"], 0.4)
            self.assertAlmostEqual(low[tap + "n"], 0.7)

    def test_code_out_of_range_fails(self):
        with self.assertRaises(ValueError):
            set_state(CORNER, (32, 0, 0), True)


if __name__ == "__main__":
    unittest.main()
