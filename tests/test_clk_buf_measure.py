import json
import tempfile
import unittest
from pathlib import Path

import numpy as np

from bench import clk_buf, spice
from bench.clk_buf import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PS = 1e-12


def load(name):
    time, (clock, output) = clk_buf.read_waves(CASES / name, 2)
    return time, clock, output


class CycleTest(unittest.TestCase):

    def test_known_pulse(self):
        time, clock, output = load("clk_buf_pulse.txt")
        pulse = clk_buf.cycle(time, output, VDD, 0)
        self.assertAlmostEqual(pulse["rise"] / PS, 48.0, delta=0.01)
        self.assertAlmostEqual(pulse["fall"] / PS, 140.0, delta=0.01)
        self.assertAlmostEqual(pulse["high"] / PS, 92.0, delta=0.01)
        self.assertAlmostEqual(pulse["rise_edge"] / PS, 12.8, delta=0.01)
        self.assertAlmostEqual(pulse["fall_edge"] / PS, 16.0, delta=0.01)

    def test_clock_and_delay(self):
        time, clock, output = load("clk_buf_pulse.txt")
        pulses = clk_buf.settled_cycle(time, clock, output, VDD, [0, 160 * PS])
        self.assertEqual(len(pulses), 2)
        for pulse in pulses:
            self.assertAlmostEqual(pulse["input_high"] / PS, 80.0, delta=0.01)
            self.assertAlmostEqual(pulse["delay"] / PS, 33.0, delta=0.01)
            self.assertAlmostEqual(pulse["high"] / PS, 92.0, delta=0.01)

    def test_second_cycle(self):
        time, clock, output = load("clk_buf_pulse.txt")
        pulse = clk_buf.cycle(time, output, VDD, 100 * PS)
        self.assertAlmostEqual(pulse["rise"] / PS, 208.0, delta=0.01)

    def test_unsettled_cycles_fail(self):
        time, clock, output = load("clk_buf_drift.txt")
        with self.assertRaises(MeasureError):
            clk_buf.settled_cycle(time, clock, output, VDD, [0, 160 * PS])

    def test_missing_edge_fails(self):
        time, clock, output = load("clk_buf_stuck.txt")
        with self.assertRaises(MeasureError):
            clk_buf.cycle(time, output, VDD, 0)

    def test_run_cut_before_the_last_edge_ends_fails(self):
        time, clock, output = load("clk_buf_pulse.txt")
        kept = time <= 145 * PS
        with self.assertRaises(MeasureError):
            clk_buf.cycle(time[kept], output[kept], VDD, 0)
        pulse = clk_buf.cycle(time[time <= 160 * PS], output[time <= 160 * PS], VDD, 0)
        self.assertAlmostEqual(pulse["fall_edge"] / PS, 16.0, delta=0.01)

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasureError):
            load("clk_buf_garbled.txt")

    def test_missing_file_fails(self):
        with self.assertRaises((MeasureError, spice.SimulationError)):
            load("clk_buf_absent.txt")

    def test_bad_waveform_fails(self):
        time, clock, output = load("clk_buf_pulse.txt")
        broken = output.copy()
        broken[4] = np.nan
        with self.assertRaises(spice.SimulationError):
            clk_buf.cycle(time, broken, VDD, 0)
        with self.assertRaises(spice.SimulationError):
            clk_buf.cycle(time[::-1], output, VDD, 0)
        with self.assertRaises(spice.SimulationError):
            clk_buf.cycle(time[:3], output, VDD, 0)


class FiguresTest(unittest.TestCase):

    def cases(self):
        return json.loads((CASES / "clk_buf_figures.json").read_text())

    def convert(self, case):
        high = {int(code): value * PS for code, value in case["high_ps"].items()}
        delay = {int(code): value * PS for code, value in case["delay_ps"].items()}
        edges = [value * PS for value in case["edge_ps"]]
        return high, delay, edges

    def test_both_orders(self):
        for name, case in self.cases().items():
            with self.subTest(case=name):
                result = clk_buf.figures(*self.convert(case))
                for figure, value in case["expect"].items():
                    self.assertAlmostEqual(result[figure], value, delta=1e-4, msg=figure)

    def test_error_at_zero_and_power(self):
        case = self.cases()["upper side shorter"]
        result = clk_buf.figures(*self.convert(case), input_high=80.5 * PS, power=250e-6)
        self.assertAlmostEqual(result["error_at_zero_ps"], 1.5, delta=1e-6)
        self.assertAlmostEqual(result["power_uw"], 250.0, delta=1e-6)

    def test_error_at_zero_keeps_its_sign(self):
        case = self.cases()["upper side shorter"]
        result = clk_buf.figures(*self.convert(case), input_high=83.5 * PS)
        self.assertAlmostEqual(result["error_at_zero_ps"], -1.5, delta=1e-6)
        self.assertNotIn("error_at_zero_ps", clk_buf.figures(*self.convert(case)))

    def test_missing_code_fails(self):
        high, delay, edges = self.convert(self.cases()["upper side shorter"])
        del high[16]
        with self.assertRaises(MeasureError):
            clk_buf.figures(high, delay, edges)
        with self.assertRaises(MeasureError):
            clk_buf.figures(*self.convert(self.cases()["upper side shorter"])[:2], [])


def clock(capacitance_rise, capacitance_fall, cycles=4, edge=8 * PS):
    """A 160 ps clock with linear edges and the current that a capacitance draws on each edge."""
    corners, levels = [0.0], [0.0]
    for cycle in range(cycles):
        start = 20 * PS + cycle * clk_buf.PERIOD
        corners += [start, start + edge, start + 80 * PS, start + 80 * PS + edge]
        levels += [0.0, VDD, VDD, 0.0]
    time = np.arange(0, cycles * clk_buf.PERIOD + 40 * PS, 0.25 * PS)
    voltage = np.interp(time, corners, levels)
    slope = np.gradient(voltage, time)
    current = np.where(slope > 0, capacitance_rise, capacitance_fall) * slope
    return time, voltage, current


class PinLoadTest(unittest.TestCase):

    def test_known_capacitance(self):
        for value in (10e-15, 20e-15):
            time, voltage, current = clock(value, value)
            result = clk_buf.edge_capacitance(time, voltage, current, VDD, 0)
            self.assertAlmostEqual(result / value, 1.0, delta=0.01)

    def test_worst_edge_in_both_orders(self):
        for rise, fall in ((10e-15, 12e-15), (12e-15, 10e-15)):
            time, voltage, current = clock(rise, fall)
            result = clk_buf.edge_capacitance(time, voltage, current, VDD, 0)
            self.assertAlmostEqual(result * 1e15, 12.0, delta=0.1)

    def test_start_leaves_out_early_edges(self):
        time, voltage, current = clock(10e-15, 10e-15)
        current[time < 100 * PS] *= 3
        result = clk_buf.edge_capacitance(time, voltage, current, VDD, 150 * PS)
        self.assertAlmostEqual(result * 1e15, 10.0, delta=0.1)

    def test_worst_phase_from_a_file(self):
        columns = []
        for rise in (9e-15, 14e-15, 11e-15, 10e-15):
            time, voltage, current = clock(rise, 10e-15)
            columns += [time, voltage, time, current]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pins.txt"
            np.savetxt(path, np.column_stack(columns))
            loads = clk_buf.pin_load(path, VDD, 0)
        self.assertEqual(list(loads), list(clk_buf.PHASES))
        self.assertAlmostEqual(loads["ck90"] * 1e15, 14.0, delta=0.1)
        self.assertAlmostEqual(max(loads.values()) * 1e15, 14.0, delta=0.1)

    def test_reversed_current_fails(self):
        time, voltage, current = clock(10e-15, 10e-15)
        with self.assertRaises(MeasureError):
            clk_buf.edge_capacitance(time, voltage, -current, VDD, 0)

    def test_missing_edges_fail(self):
        time, voltage, current = clock(10e-15, 10e-15)
        with self.assertRaises(MeasureError):
            clk_buf.edge_capacitance(time, voltage, current, VDD, time[-1] - 100 * PS)
        with self.assertRaises(MeasureError):
            clk_buf.edge_capacitance(time, 0.2 * voltage, current, VDD, 0)

    def test_garbled_waveform_fails(self):
        time, voltage, current = clock(10e-15, 10e-15)
        current[100] = np.nan
        with self.assertRaises(spice.SimulationError):
            clk_buf.edge_capacitance(time, voltage, current, VDD, 0)
        with self.assertRaises(spice.SimulationError):
            clk_buf.edge_capacitance(time, voltage, current[:-1], VDD, 0)


class SourceTest(unittest.TestCase):
    """The bench's four phases, run in ngspice, each loaded by 1 kohm."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        nodes = ["ck%d" % phase for phase in range(4)]
        deck = ["clocks\n"] + [clk_buf.source(VDD, phase, node) for phase, node in enumerate(nodes)]
        deck += ["R%s %s 0 1k\n" % (node, node) for node in nodes]
        stop = clk_buf.START + (clk_buf.CYCLES + 1) * clk_buf.PERIOD
        deck.append(".control\ntran 0.1p %gp 0 0.1p\nwrdata clocks.txt %s\n.endc\n.end\n"
                    % (stop / PS, " ".join("v(%s)" % node for node in nodes)))
        spice.run("".join(deck), folder.name, "clocks")
        self.time, self.clocks = spice.read_wrdata(Path(folder.name) / "clocks.txt", 4)

    def test_measured_cycles_are_80_ps_high(self):
        for index in range(clk_buf.CYCLES - 2, clk_buf.CYCLES):
            start = clk_buf.START + index * clk_buf.PERIOD - clk_buf.PERIOD / 4
            edge = clk_buf.cycle(self.time, self.clocks[0], VDD, start)
            self.assertAlmostEqual(edge["rise"] / PS, (clk_buf.START + clk_buf.EDGE / 2) / PS + 160.0 * index,
                                   delta=0.02)
            self.assertAlmostEqual(edge["high"] / PS, 80.0, delta=0.02)
            self.assertAlmostEqual(edge["rise_edge"] / PS, 8.0, delta=0.1)

    def test_phases_one_unit_interval_apart(self):
        rises = [spice.crossings(self.time, clock, VDD / 2, True) for clock in self.clocks]
        for phase in range(1, 4):
            later = rises[phase][rises[phase] > rises[0][0]]
            self.assertAlmostEqual((later[0] - rises[0][0]) / PS, 40.0 * phase, delta=0.02)


class CodeAndPowerTest(unittest.TestCase):

    def test_code_bits(self):
        self.assertEqual(clk_buf.code_bits(0), [0, 0, 0, 0, 0, 0])
        self.assertEqual(clk_buf.code_bits(-32), [0, 0, 0, 0, 0, 1])
        self.assertEqual(clk_buf.code_bits(31), [1, 1, 1, 1, 1, 0])
        self.assertEqual(clk_buf.code_bits(-1), [1, 1, 1, 1, 1, 1])
        self.assertEqual(clk_buf.code_bits(16), [0, 0, 0, 0, 1, 0])
        for code in (32, -33, 1.5):
            with self.assertRaises(MeasureError):
                clk_buf.code_bits(code)

    def test_power(self):
        time = np.linspace(0, 320 * PS, 33)
        current = np.full_like(time, -1e-3)
        current[::2] = -3e-3
        power = spice.mean_power(time, current, VDD, 0, 320 * PS)
        self.assertAlmostEqual(power * 1e3, 1.4, delta=0.01)
        with self.assertRaises(spice.SimulationError):
            spice.mean_power(time, -current, VDD, 0, 320 * PS)
        with self.assertRaises(spice.SimulationError):
            spice.mean_power(time, current, VDD, 400 * PS, 500 * PS)


if __name__ == "__main__":
    unittest.main()
