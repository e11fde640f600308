import math
import re
import unittest

import numpy as np

from bench import duty_sensor
from bench.duty_sensor import MeasureError, PERIOD
from bench.spice import ROOT, SimulationError

VDD = 0.7
DT = 0.1e-12


def square(time, high=PERIOD / 2, edge=8e-12):
    """Clock of the given high time at vdd/2 with linear edges, rising at time zero."""
    phase = np.mod(time, PERIOD)
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    wave = np.minimum(rise, fall)
    late = np.clip((phase - PERIOD + edge / 2) / edge, 0, 1)
    return VDD * np.maximum(wave, late)


def filtered(drive, tau, start):
    """Exact response of an RC filter of time constant tau to a drive sampled every DT."""
    decay = math.exp(-DT / tau)
    output = np.empty_like(drive)
    output[0] = start
    for index in range(1, len(drive)):
        average = 0.5 * (drive[index] + drive[index - 1])
        output[index] = average + (output[index - 1] - average) * decay
    return output


class FilterTau(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 12 * PERIOD, DT)
        self.drive = square(self.time)

    def test_time_constant_of_a_known_filter(self):
        for tau in (13e-9, 19e-9, 27e-9):
            with self.subTest(tau=tau):
                for start in (0.175, 0.525):
                    output = filtered(self.drive, tau, start)
                    found = duty_sensor.filter_tau(self.time, self.drive, output, 3 * PERIOD, 11 * PERIOD)
                    self.assertAlmostEqual(found / tau, 1.0, delta=0.005)

    def test_half_the_time_constant_is_not_mistaken(self):
        output = filtered(self.drive, 9.5e-9, 0.175)
        found = duty_sensor.filter_tau(self.time, self.drive, output, 3 * PERIOD, 11 * PERIOD)
        self.assertAlmostEqual(found / 9.5e-9, 1.0, delta=0.005)

    def test_output_moving_against_its_drive_fails(self):
        output = filtered(self.drive, 19e-9, 0.175)
        with self.assertRaises(MeasureError):
            duty_sensor.filter_tau(self.time, self.drive, output[::-1].copy(), 3 * PERIOD, 11 * PERIOD)

    def test_settled_output_fails(self):
        output = np.full_like(self.drive, VDD / 2)
        with self.assertRaises(MeasureError):
            duty_sensor.filter_tau(self.time, self.drive, output, 3 * PERIOD, 11 * PERIOD)

    def test_garbled_or_short_input_fails(self):
        output = filtered(self.drive, 19e-9, 0.175)
        broken = output.copy()
        broken[100] = np.nan
        with self.assertRaises(SimulationError):
            duty_sensor.filter_tau(self.time, self.drive, broken, 3 * PERIOD, 11 * PERIOD)
        with self.assertRaises(MeasureError):
            duty_sensor.filter_tau(self.time, self.drive, output, 3 * PERIOD, 14 * PERIOD)


class Ripple(unittest.TestCase):
    def test_triangle_on_a_drift(self):
        time = np.arange(0, 4 * PERIOD, DT)
        triangle = 2e-3 * (np.abs(np.mod(time, PERIOD) / PERIOD - 0.5) * 2 - 0.5)
        difference = 5e-3 + 0.4e3 * time + triangle
        found = duty_sensor.ripple(time, difference, VDD, PERIOD, 2)
        self.assertAlmostEqual(found / (1e-3 / VDD * 80e-12), 1.0, delta=0.01)

    def test_largest_period_counts(self):
        time = np.arange(0, 4 * PERIOD + DT, DT)
        swing = np.where(time < 2 * PERIOD, 1e-3, 3e-3)
        difference = swing * np.sin(2 * np.pi * time / PERIOD)
        forward = duty_sensor.ripple(time, difference, VDD, 0, 4)
        backward = duty_sensor.ripple(time, difference[::-1].copy(), VDD, 0, 4)
        expected = 3e-3 / VDD * 80e-12
        self.assertAlmostEqual(forward / expected, 1.0, delta=0.01)
        self.assertAlmostEqual(backward / expected, 1.0, delta=0.01)

    def test_window_past_the_run_fails(self):
        time = np.arange(0, 2 * PERIOD, DT)
        with self.assertRaises(MeasureError):
            duty_sensor.ripple(time, np.zeros_like(time), VDD, PERIOD, 2)


def ramp(time, at, rising, edge=10e-12):
    level = np.clip((time - at + edge / 2) / edge, 0, 1)
    return VDD * (level if rising else 1 - level)


class StrobeDelay(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 800e-12, DT)
        self.strobe = ramp(self.time, 500e-12, True)

    def test_rising_and_falling_decisions(self):
        for expect in (1, 0):
            with self.subTest(expect=expect):
                out = ramp(self.time, 583e-12, bool(expect), 20e-12)
                found = duty_sensor.strobe_delay(self.time, self.strobe, out, VDD, expect)
                self.assertAlmostEqual(found * 1e12, 83.0, delta=0.2)

    def test_wrong_direction_fails(self):
        out = ramp(self.time, 583e-12, True)
        with self.assertRaises(MeasureError):
            duty_sensor.strobe_delay(self.time, self.strobe, out, VDD, 0)

    def test_output_that_falls_back_fails(self):
        out = np.minimum(ramp(self.time, 583e-12, True), ramp(self.time, 700e-12, False))
        with self.assertRaises(MeasureError):
            duty_sensor.strobe_delay(self.time, self.strobe, out, VDD, 1)

    def test_output_already_switched_fails(self):
        out = ramp(self.time, 300e-12, True)
        with self.assertRaises(MeasureError):
            duty_sensor.strobe_delay(self.time, self.strobe, out, VDD, 1)

    def test_strobe_missing_or_doubled_fails(self):
        out = ramp(self.time, 583e-12, True)
        with self.assertRaises(MeasureError):
            duty_sensor.strobe_delay(self.time, np.zeros_like(self.time), out, VDD, 1)
        twice = np.maximum(ramp(self.time, 200e-12, True) - ramp(self.time, 300e-12, True), self.strobe)
        with self.assertRaises(MeasureError):
            duty_sensor.strobe_delay(self.time, twice, out, VDD, 1)


class Figures(unittest.TestCase):
    def test_decision_time(self):
        found = duty_sensor.decision_time(19e-9, 83e-12)
        self.assertAlmostEqual(found * 1e9, 19 * math.log(4 / 0.15) + 0.083, places=6)
        with self.assertRaises(MeasureError):
            duty_sensor.decision_time(0.0, 83e-12)

    def test_worst_in_either_order(self):
        for taus, strobes in (((19e-9, 21e-9), (80e-12, 110e-12)), ((21e-9, 19e-9), (110e-12, 80e-12))):
            with self.subTest(taus=taus):
                result = duty_sensor.figures(taus, strobes, (0.1e-12, 0.2e-12), 64e-6)
                self.assertAlmostEqual(result["filter_tau_ns"], 21.0)
                self.assertAlmostEqual(result["filter_tau_min_ns"], 19.0)
                self.assertAlmostEqual(result["strobe_ps"], 110.0)
                self.assertAlmostEqual(result["ripple_ps"], 0.2)
                self.assertAlmostEqual(result["decision_ns"], 21 * math.log(4 / 0.15) + 0.11)
                self.assertAlmostEqual(result["power_uw"], 64.0)

    def test_missing_measurement_fails(self):
        with self.assertRaises(MeasureError):
            duty_sensor.figures((), (80e-12,), (0.1e-12,), 64e-6)
        with self.assertRaises(MeasureError):
            duty_sensor.figures((19e-9,), (), (0.1e-12,), 64e-6)


class Netlist(unittest.TestCase):
    def setUp(self):
        self.text = re.sub(r"\n\+", " ", (ROOT / "analog" / "duty_sensor.sp").read_text())

    def test_ports_and_named_nodes(self):
        self.assertRegex(self.text, r"(?m)^\.subckt duty_sensor ck0 ck90 ck180 ck270 sel0 sel1 chop strobe out "
                                    r"vdd vss$")
        for node in ("drive_p", "drive_n", "filter_p", "filter_n"):
            self.assertRegex(self.text, r"(?m)^\S+ .*\b%s\b" % node)

    def test_chopper_passes_the_phase_to_a_while_chop_is_low(self):
        # nmos gate chopb and pmos gate chop conduct while chop is low
        lines = {line.split()[0]: line.split()[1:4] for line in self.text.splitlines() if line.startswith("N")}
        self.assertEqual(lines["Ntrue_a_n"], ["a", "chopb", "ck"])
        self.assertEqual(lines["Ntrue_a_p"], ["a", "chop", "ck"])
        self.assertEqual(lines["Ncomp_b_n"], ["b", "chopb", "c"])
        self.assertEqual(lines["Ncomp_a_n"], ["a", "chop", "c"])
        self.assertEqual(lines["Ntrue_b_n"], ["b", "chop", "ck"])

    def test_every_phase_has_its_own_front_end_in_order(self):
        phases = re.findall(r"(?m)^Xphase(\d) (\S+) chop chopb a(\d) b(\d) vdd vss duty_sensor_phase$", self.text)
        self.assertEqual([(int(k), clock) for k, clock, _, _ in phases],
                         [(0, "ck0"), (1, "ck90"), (2, "ck180"), (3, "ck270")])


if __name__ == "__main__":
    unittest.main()
