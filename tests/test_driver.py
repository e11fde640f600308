import math
import re
import tempfile
import unittest
from pathlib import Path
from unittest import mock
from types import SimpleNamespace

import numpy as np

from bench import driver, spice
from bench.driver import (FAR_END_OHMS, SERIALISER_LOAD_OHMS, SERIALISER_SIZES, SWITCHES, check_levels,
                          code_error_pct, current_probe, device_count, fixture, input_capacitance, read_ac,
                          set_state, side_capacitance, source_ohms, switch_currents, tap_current, value_at,
                          wrong_side_pct)
from bench.spice import ROOT, SimulationError

CASES = Path(__file__).resolve().parent / "cases"
CORNER = SimpleNamespace(vdd=0.7)


def currents(on, off, taps=("main", "pre", "post"), state_high=True):
    """every switch at zero except the least significant unit of each named tap"""
    values = {switch: 0.0 for switch in SWITCHES}
    on_side, off_side = ("p", "n") if state_high else ("n", "p")
    for tap in taps:
        values[(tap, 0, on_side)] = on
        values[(tap, 0, off_side)] = off
    return values


class Currents(unittest.TestCase):
    def test_tap_current_sums_both_switches_of_the_named_taps(self):
        values = currents(2.4e-3, 0.1e-3)
        self.assertAlmostEqual(tap_current(values), 7.5e-3)
        self.assertAlmostEqual(tap_current(values, ("main",)), 2.5e-3)
        values[("main", 4, "p")] = 4e-3
        self.assertAlmostEqual(tap_current(values, ("main",)), 6.5e-3)
        self.assertAlmostEqual(tap_current(values, ("pre", "post")), 5e-3)

    def test_wrong_side_follows_the_data_state(self):
        # mainp high turns on the p switches, so the n switches carry the wrong-side current
        high = currents(7.6e-3 / 3, 0.4e-3 / 3, state_high=True)
        low = currents(7.6e-3 / 3, 0.4e-3 / 3, state_high=False)
        self.assertAlmostEqual(wrong_side_pct(high, True), 5.0)
        self.assertAlmostEqual(wrong_side_pct(low, False), 5.0)
        self.assertAlmostEqual(wrong_side_pct(high, False), 95.0)
        self.assertAlmostEqual(wrong_side_pct(low, True), 95.0)

    def test_wrong_side_counts_every_unit(self):
        values = currents(0.0, 0.0)
        values[("main", 4, "p")] = 3.8e-3
        values[("post", 2, "p")] = 3.8e-3
        values[("post", 3, "n")] = 0.4e-3
        self.assertAlmostEqual(wrong_side_pct(values, True), 5.0)
        self.assertAlmostEqual(wrong_side_pct(values, False), 95.0)

    def test_wrong_side_without_current_fails(self):
        with self.assertRaises(SimulationError):
            wrong_side_pct(currents(0.0, 0.0), True)

    def test_bad_currents_fail(self):
        missing = currents(1e-3, 0.0)
        del missing[("pre", 2, "n")]
        reverse = currents(1e-3, 0.0)
        reverse[("post", 1, "p")] = -1e-4
        garbled = currents(1e-3, 0.0)
        garbled[("main", 3, "n")] = float("nan")
        for values in (missing, reverse, garbled):
            with self.assertRaises(SimulationError):
                tap_current(values)
            with self.assertRaises(SimulationError):
                wrong_side_pct(values, True)

    def test_leakage_is_not_reverse_conduction(self):
        values = currents(1e-3, 0.0)
        values[("pre", 2, "n")] = -2e-9
        self.assertAlmostEqual(tap_current(values), 3e-3, places=8)

    def test_code_error_worst_in_both_orders(self):
        unit = 250e-6
        ahead = [(5, 5 * unit * 1.03), (9, 9 * unit * 0.93), (2, 2 * unit)]
        self.assertAlmostEqual(code_error_pct(unit, ahead), 7.0)
        self.assertAlmostEqual(code_error_pct(unit, reversed(ahead)), 7.0)
        self.assertAlmostEqual(code_error_pct(2 * unit, [(4, 4 * unit)]), 50.0)

    def test_code_error_at_full_code(self):
        unit = 250e-6
        full = [(32, 32 * unit * 0.96), (32, 32 * unit * 0.94)]
        self.assertAlmostEqual(code_error_pct(unit, full), 6.0)
        self.assertAlmostEqual(code_error_pct(unit, full[::-1]), 6.0)
        self.assertAlmostEqual(code_error_pct(unit, {1: unit, 31: 31 * unit * 0.98}.items()), 2.0)

    def test_code_error_without_unit_fails(self):
        with self.assertRaises(SimulationError):
            code_error_pct(0.0, [(1, 250e-6)])
        with self.assertRaises(SimulationError):
            code_error_pct(250e-6, [])


class Probes(unittest.TestCase):
    def test_every_unit_has_a_switch_pair(self):
        self.assertEqual(len(SWITCHES), 2 * (5 + 3 + 4))
        self.assertEqual(current_probe(("main", 4, "p")), "@n.xdriver.xmain4.nswitch_p[ids]")
        self.assertEqual(current_probe(("post", 0, "n")), "@n.xdriver.xpost0.nswitch_n[ids]")
        with self.assertRaises(ValueError):
            current_probe(("pre", 3, "p"))

    def test_probes_name_devices_of_the_netlist(self):
        text = (ROOT / "analog" / "tx_driver.sp").read_text()
        unit = text[text.index(".subckt tx_driver_unit"):text.index(".ends tx_driver_unit")]
        for side, gate in (("p", "inp"), ("n", "inn")):
            self.assertRegex(unit, r"(?m)^Nswitch_%s tx[pn] %s tail " % (side, gate))
        for tap, bits in (("main", 5), ("pre", 3), ("post", 4)):
            for bit in range(bits):
                self.assertRegex(text, r"(?m)^X%s%d %sp %sn %s%d txp txn vbn vdd vss tx_driver_unit weight=%d$"
                                 % (tap, bit, tap, tap, tap, bit, 2 ** bit))

    def test_currents_from_the_printed_measures(self):
        values = {"full0h_%s%d%s_ids" % switch: 1e-4 * (index + 1) for index, switch in enumerate(SWITCHES)}
        found = switch_currents(values, "full0h")
        self.assertAlmostEqual(found[("main", 0, "p")], 1e-4)
        self.assertAlmostEqual(found[("post", 3, "n")], 1e-4 * len(SWITCHES))
        del values["full0h_pre1n_ids"]
        with self.assertRaises(SimulationError):
            switch_currents(values, "full0h")
        with self.assertRaises(SimulationError):
            switch_currents({}, "full0h")

    def test_far_end_across_the_pads_only(self):
        corner = SimpleNamespace(vdd=0.7, includes=lambda: "* corner\n")
        for pads in (True, False):
            lines = [line.split() for line in fixture(corner, pads).splitlines()]
            far = [words for words in lines if words and words[0].lower().startswith("r")
                   and {"txp", "txn"} & set(words[1:3])]
            self.assertEqual(far, [["Rfar", "txp", "txn", "%g" % FAR_END_OHMS]])
        self.assertEqual(FAR_END_OHMS, 100.0)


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
        with self.assertRaises(OSError):
            device_count(CASES / "driver_missing.sp")

    def test_device_count_through_units(self):
        self.assertEqual(device_count(CASES / "driver_units.sp"), 2 * 3 + 1)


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


class LevelDeckFallback(unittest.TestCase):
    """A level deck without an operating point runs once more with the fallback shunts, and nothing else does."""

    def run_with(self, logs):
        calls = []

        def run(deck, folder, name, expect=(), timeout=3600):
            calls.append((name, deck))
            log = logs[len(calls) - 1]
            (Path(folder) / (name + ".log")).write_text(log)
            if "failed" in log or "too small" in log:
                raise spice.SimulationError("%s: ngspice exit 1" % name)
            return {"value": len(calls)}

        with tempfile.TemporaryDirectory() as folder, mock.patch.object(driver.spice, "run", run):
            values = driver.run_levels("deck\n" + driver.OPTIONS + "\n", folder, ())
        return values, calls

    def test_lost_operating_point_runs_the_fallback(self):
        values, calls = self.run_with(["DC solution failed -\n", "Note: Dynamic gmin stepping completed\n"])
        self.assertEqual(values, {"value": 2})
        self.assertEqual([name for name, _ in calls], ["levels", "levels_fallback"])
        self.assertIn("rshunt=1e9", calls[0][1])
        self.assertIn("rshunt=1e8", calls[1][1])
        self.assertNotIn("rshunt=1e9", calls[1][1])

    def test_converging_deck_runs_once(self):
        values, calls = self.run_with(["Note: Dynamic gmin stepping completed\n"])
        self.assertEqual([name for name, _ in calls], ["levels"])

    def test_other_failure_is_not_retried(self):
        with self.assertRaises(spice.SimulationError):
            self.run_with(["Error: could not find a valid modelname failed\n", "never read\n"])

    def test_fallback_failing_too_fails(self):
        with self.assertRaises(spice.SimulationError):
            self.run_with(["Error: Transient op failed, timestep too small\n", "DC solution failed -\n"])


if __name__ == "__main__":
    unittest.main()
