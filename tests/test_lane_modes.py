import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace
from unittest import mock

import numpy as np

from bench import lane, measure, spice, unit_pulse
from bench.unit_pulse import (DT, LANES, PULSE_FRAME, RECORD_FRAME, RETIME, PulseError, bit_rate, lane_offsets,
                              timing_frame, timing_window, window_centre)
from model.link import Link
from model.transmitter import read_unit_pulse, write_unit_pulse
from tests import test_unit_pulse
from tests.test_unit_pulse import respond, triangle

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RATE_28 = bit_rate(28)


def rtl_words(long_pattern):
    """The first eight words of rtl/prbs.sv after reset, from Icarus."""
    compiler, runner = shutil.which("iverilog"), shutil.which("vvp")
    if not compiler or not runner:
        raise AssertionError("iverilog and vvp are needed to run the logic's generator")
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "prbs_words"
        subprocess.run([compiler, "-g2012", "-o", str(image), str(CASES / "prbs_words.sv"), str(ROOT / "rtl" / "prbs.sv")],
                       check=True, capture_output=True, text=True)
        done = subprocess.run([runner, "-n", str(image)] + (["+long"] if long_pattern else []),
                              check=True, capture_output=True, text=True)
    words = re.findall(r"(?m)^([0-9a-f]{8})$", done.stdout)
    if len(words) != 8:
        raise AssertionError("the logic's generator printed %d words, not 8:\n%s" % (len(words), done.stdout))
    return [int(word, 16) for word in words]


def packed(bits):
    """32-bit words, bit 0 first, as the logic sends them."""
    return [sum(int(bit) << index for index, bit in enumerate(bits[start:start + 32]))
            for start in range(0, len(bits), 32)]


class Prbs31(unittest.TestCase):

    def test_first_words_of_the_logic(self):
        self.assertEqual(packed(lane.prbs31(256)), rtl_words(long_pattern=True))

    def test_prbs7_of_the_logic_too(self):
        self.assertEqual(packed(lane.pattern_bits("prbs7", 256)), rtl_words(long_pattern=False))

    def test_known_start_and_recurrence(self):
        bits = lane.prbs31(4000)
        self.assertEqual(list(bits[:28]), [0] * 28)
        self.assertEqual(list(bits[28:31]), [1, 1, 1])
        # x^31 + x^28 + 1: d[n] = d[n-31] xor d[n-28]; the swapped taps of x^31 + x^3 + 1 do not hold
        np.testing.assert_array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
        self.assertTrue(np.any(bits[31:] != bits[:-31] ^ bits[28:-3]))
        self.assertAlmostEqual(bits.mean(), 0.5, delta=0.03)

    def test_other_state(self):
        # a run from the state after 100 steps is the run from the start moved by 100 bits
        state = lane.PRBS31_STATE
        for bit in lane.prbs31(100):
            state = ((state << 1) | int(bit)) & 0x7FFFFFFF
        np.testing.assert_array_equal(lane.prbs31(200, state), lane.prbs31(300)[100:])

    def test_garbled_requests(self):
        for count, state in ((0, 1), (-5, 1), (10.5, 1), (True, 1), (10, 0), (10, 1 << 31), (10, -1)):
            with self.assertRaises(ValueError, msg="%r %r" % (count, state)):
                lane.prbs31(count, state)
        with self.assertRaisesRegex(ValueError, "prbs15"):
            lane.pattern_bits("prbs15", 16)

    def test_lane_words_and_deck(self):
        precoded = measure.precode(lane.pattern_bits("prbs31", lane.WORDS * 16), 0)
        self.assertGreaterEqual(lane.WORDS * 16, lane.FIRST_COMPARED + lane.COMPARED)
        corner = SimpleNamespace(vdd=0.7, includes=lambda: ".include header\n")
        settings = lane.tap_settings(-1, 21, -10)
        with mock.patch.object(lane, "start_conditions", return_value=".ic v(x)=0\n"):
            deck = lane.lane_deck(corner, precoded.reshape(-1, 16), settings, 1e-9, pattern="prbs31")
            default = lane.lane_deck(corner, precoded.reshape(-1, 16), settings, 1e-9)
        self.assertTrue(deck.startswith("* pintrel lane, precoded prbs31 through pads and channel\n"))
        self.assertTrue(default.startswith("* pintrel lane, precoded prbs7 through pads and channel\n"))
        self.assertEqual(deck.split("\n", 1)[1], default.split("\n", 1)[1])


class Rate(unittest.TestCase):

    def test_28_gbps(self):
        self.assertAlmostEqual(RATE_28.ui, 35.714285714e-12, delta=1e-20)
        self.assertAlmostEqual(RATE_28.frame, 142.857142857e-12, delta=1e-19)
        self.assertAlmostEqual(RATE_28.ui / RATE_28.dt, 143, delta=1e-9)
        self.assertAlmostEqual(RATE_28.capacitance_hz, 14e9, delta=1)
        self.assertAlmostEqual(RATE_28.gbps, 28, delta=1e-9)

    def test_25_gbps_is_the_lane(self):
        for value in (25, 25.0):
            rate = bit_rate(value)
            self.assertEqual((rate.ui, rate.dt, rate.capacitance_hz), (40e-12, 0.25e-12, 12.5e9))
            self.assertEqual(rate, unit_pulse.RATE)

    def test_garbled_rates(self):
        for value in (0, -28, float("nan"), float("inf"), "28", True, None):
            with self.assertRaises(PulseError, msg=repr(value)):
                bit_rate(value)

    def test_windows_at_7_ghz(self):
        # frame 3, lane 2: three 142.86 ps frames, two UIs, the clock delay and half a UI
        expected = 3 * 142.857142857e-12 + 2 * 35.714285714e-12 + unit_pulse.CLOCK_DELAY + 17.857142857e-12
        self.assertAlmostEqual(window_centre(3, 2, RATE_28), expected, delta=1e-18)
        self.assertAlmostEqual(window_centre(3, 2), 3 * 160e-12 + 80e-12 + unit_pulse.CLOCK_DELAY + 20e-12,
                               delta=1e-18)
        begin, end = timing_window(1, RATE_28)
        self.assertAlmostEqual(end - begin, RATE_28.frame + RATE_28.ui / 2, delta=1e-18)

    def test_clocks_and_data_of_the_28_gbps_decks(self):
        corner = SimpleNamespace(vdd=0.7, includes=lambda: ".include header\n")
        deck = unit_pulse.timing_deck(corner, unit_pulse.RESET_TAPS, unit_pulse.timing_stop(RATE_28), RATE_28)
        periods = {float(value) for value in re.findall(r"sin\(([0-9.e+-]+)\*\(time", deck)}
        self.assertEqual(len(periods), 1)
        self.assertAlmostEqual(periods.pop() / (2 * np.pi), 7e9, delta=1e3)
        delays = [float(value) for value in re.findall(r"\(time-([0-9.e+-]+)\)\)\)\)", deck)]
        np.testing.assert_allclose(delays, [0, RATE_28.ui, 2 * RATE_28.ui, 3 * RATE_28.ui], atol=1e-16)
        self.assertIn("ac lin 1 1.4e+10 1.4e+10\n", deck)
        for lane_index in range(LANES):
            points = re.search(r"(?m)^Va_main%d_src a_main%d_src 0 PWL\((.*)\)$" % (lane_index, lane_index),
                               deck).group(1).split()
            values = [float(value) for value in points]
            edges = [(values[i] + values[i + 2]) / 2 for i in range(2, len(values), 4)]
            first = window_centre(timing_frame(lane_index) - 1, lane_index, RATE_28) + RETIME
            np.testing.assert_allclose(edges, [first, first + RATE_28.frame], atol=1e-15)

    def test_default_decks_unchanged_by_a_rate_of_25(self):
        corner = SimpleNamespace(vdd=0.7, includes=lambda: ".include header\n")
        taps = unit_pulse.RESET_TAPS
        self.assertEqual(unit_pulse.pulse_deck(corner, taps, unit_pulse.pulse_stop()),
                         unit_pulse.pulse_deck(corner, taps, unit_pulse.pulse_stop(bit_rate(25)), bit_rate(25)))
        self.assertEqual(unit_pulse.timing_deck(corner, taps, unit_pulse.timing_stop()),
                         unit_pulse.timing_deck(corner, taps, unit_pulse.timing_stop(bit_rate(25)), bit_rate(25)))
        self.assertNotEqual(unit_pulse.pulse_deck(corner, taps, unit_pulse.pulse_stop()),
                            unit_pulse.pulse_deck(corner, taps, unit_pulse.pulse_stop(RATE_28), RATE_28))

    def test_lane_offsets_at_7_ghz(self):
        time = np.arange(0, unit_pulse.timing_stop(RATE_28), RATE_28.dt)
        for offsets in ((0.0, 0.6e-12, -0.4e-12, 0.2e-12), (0.3e-12, -0.5e-12, 0.0, 0.9e-12)):
            current = np.zeros_like(time)
            for lane_index, offset in enumerate(offsets):
                centre = window_centre(timing_frame(lane_index), lane_index, RATE_28) + 16e-12 + offset
                current += triangle(time, centre - 25e-12, centre, centre + 25e-12, 1e-2)
            expected = [1e12 * (offset - offsets[0]) for offset in offsets]
            np.testing.assert_allclose(lane_offsets(time, current, RATE_28), expected, atol=0.01)
            # read on the 25 Gb/s windows the bits are 4.3 ps a lane off or not found at all
            try:
                wrong = lane_offsets(time, current)
            except PulseError:
                continue
            self.assertGreater(np.abs(np.array(wrong) - expected).max(), 3)


class Run28(test_unit_pulse.Run):
    """The reduction of one run at 28 Gb/s, on waveforms made from a known drive current."""

    pulse_peak = 110e-12

    def write_run(self, folder, taps=unit_pulse.RESET_TAPS, stop=None, timing_stop=None):
        rate = RATE_28
        stop = unit_pulse.pulse_stop(rate) if stop is None else stop
        timing_stop = unit_pulse.timing_stop(rate) if timing_stop is None else timing_stop
        capacitance = self.c_driver + unit_pulse.PAD
        impedance = 2 / (1 / 50 + 2 / 100 + 2j * np.pi * rate.capacitance_hz * capacitance)
        (folder / "port.txt").write_text("%.10e %.10e %.10e\n" % (rate.capacitance_hz, impedance.real,
                                                                  impedance.imag))
        units = 2 * self.unit * taps[1]
        common = 0.51
        time = np.arange(0, stop, 0.05e-12)
        centre = PULSE_FRAME * rate.frame + 18e-12 + self.pulse_peak
        current = triangle(time, centre - 25e-12, centre, centre + 35e-12, units)
        sending = respond(time, current, capacitance, 1.0)
        rows = np.column_stack([time, common + sending / 2, time, common - sending / 2,
                                time, np.full_like(time, common), time, np.full_like(time, common)])
        np.savetxt(folder / "pulse.txt", rows[::5])
        timing_time = np.arange(0, timing_stop, 0.05e-12)
        timing = np.zeros_like(timing_time)
        for lane_index, offset in enumerate(self.offsets):
            centre = window_centre(timing_frame(lane_index), lane_index, rate) + 18e-12 + offset
            timing += triangle(timing_time, centre - 20e-12, centre, centre + 25e-12, units)
        sending = respond(timing_time, timing, capacitance, 1.0)
        rows = np.column_stack([timing_time, common + sending / 2, timing_time, common - sending / 2])
        np.savetxt(folder / "timing.txt", rows[::5])
        return time, current

    def read(self, folder):
        return unit_pulse.read_run(self.corner, folder, rate=RATE_28)

    def test_known_pulse_recovered(self):
        rate = RATE_28
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.write_run(folder)
            pulse = self.read(folder)
            write_unit_pulse(folder / "pulse_28g.txt", pulse, "python3 -m bench.unit_pulse --rate 28")
            again = read_unit_pulse(folder / "pulse_28g.txt")
            # a 25 Gb/s reading of the same run is refused or finds the pulse elsewhere
            try:
                wrong = unit_pulse.read_run(self.corner, folder)
            except PulseError:
                wrong = None

        self.assertAlmostEqual(pulse.c_driver, self.c_driver, delta=1e-18)
        self.assertEqual((pulse.dt, pulse.lead), (rate.dt, rate.lead))
        np.testing.assert_allclose(pulse.lane_offsets_ps, [1e12 * offset for offset in self.offsets], atol=0.02)
        self.assertAlmostEqual(pulse.current.max(), self.unit, delta=0.01 * self.unit)
        peak = np.argmax(pulse.current) * rate.dt - rate.lead
        self.assertAlmostEqual(peak, 18e-12 + self.pulse_peak, delta=2 * rate.dt)
        self.assertAlmostEqual(len(pulse.current) * rate.dt, (RECORD_FRAME - PULSE_FRAME) * rate.frame + rate.lead,
                               delta=rate.dt)
        self.assertEqual(again.notes, {"ui_samples": "143"})
        self.assertEqual(again.dt, float("%.9g" % rate.dt))

        # the tap search's UI from the file keeps the model's pattern period on its grid, where the UI
        # written to nine digits does not
        touchstone = CASES / "model_ideal_line.s4p"
        link = Link(again, touchstone=touchstone, ui=again.dt * int(again.notes["ui_samples"]))
        self.assertAlmostEqual(link.ui, rate.ui, delta=1e-18)
        with self.assertRaisesRegex(ValueError, "not a whole number"):
            Link(again, touchstone=touchstone, ui=float("%.9g" % rate.ui))
        if wrong is not None:
            self.assertEqual(wrong.notes, {})
            self.assertGreater(np.abs(np.array(wrong.lane_offsets_ps) - pulse.lane_offsets_ps).max(), 3)

    def test_short_or_missing_run(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.write_run(folder, stop=unit_pulse.pulse_stop(RATE_28) * 0.9)
            with self.assertRaisesRegex(PulseError, "pulse.txt: transient ended"):
                self.read(folder)
            self.write_run(folder, timing_stop=unit_pulse.timing_stop(RATE_28) * 0.9)
            with self.assertRaisesRegex(PulseError, "timing.txt: transient ended"):
                self.read(folder)
            (folder / "timing.txt").unlink()
            with self.assertRaises((PulseError, spice.SimulationError, OSError)):
                self.read(folder)

    test_garbled_timing_run = None
    test_lane_missing_from_the_timing_run = None
    test_inverted_pulse_refused = None


class Flow(unittest.TestCase):
    """bench lane's own steps with the simulators stood in for, up to the transistor lane."""

    class Stop(Exception):
        pass

    def run_bench(self, *options):
        seen = {}
        eye = SimpleNamespace(height_mv=40.0, upper_mv=40.0, lower_mv=41.0, width_ui=0.8, level_ratio=1.0,
                              phase=290e-12)
        statistical = SimpleNamespace(margin_mv=20.0)

        def measure_pulse(corner, folder, taps=unit_pulse.RESET_TAPS, rate=unit_pulse.RATE):
            seen["pulse_rate"] = rate
            return SimpleNamespace(c_driver=33e-15, lane_offsets_ps=(0.0, 0.001, 0.0, 0.0))

        def link(pulse, touchstone=None, ui=None):
            seen["link_ui"] = ui
            return SimpleNamespace(eye=lambda taps: eye, statistical_eye=lambda *args, **kwargs: statistical,
                                   bit_run=lambda *args, **kwargs: SimpleNamespace(bits=100_000, errors=0))

        def transistor_lane(corner, folder, codes, precoded, delay, includes=None, pattern="prbs7"):
            seen.update(codes=codes, precoded=precoded, pattern=pattern)
            raise self.Stop()

        training = lane.Training(taps=lane.Taps(0, 23, -9), trials=135, fe_offset_mv=21.0, best_count=6,
                                 tap_fail=False)
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "build" / "channel").mkdir(parents=True)
            (root / "build" / "channel" / "backplane.s4p").write_text("")
            corner = SimpleNamespace(dir=root, name="tt", vdd=0.7)
            with mock.patch("sys.argv", ["lane.py"] + list(options)), mock.patch("sys.stdout"), \
                    mock.patch.object(lane.spice, "ROOT", root), \
                    mock.patch.object(lane.spice, "Corner", return_value=corner), \
                    mock.patch.object(lane.unit_pulse, "measure", measure_pulse), \
                    mock.patch.object(lane, "write_unit_pulse"), mock.patch.object(lane, "write_bathtub"), \
                    mock.patch.object(lane, "train", return_value=training), \
                    mock.patch.object(lane, "Link", link), \
                    mock.patch.object(lane, "transistor_lane", transistor_lane):
                try:
                    lane.main()
                except self.Stop:
                    pass
        return seen

    def test_prbs31_reaches_the_transistor_lane(self):
        seen = self.run_bench("--prbs31")
        self.assertEqual(seen["pattern"], "prbs31")
        self.assertEqual(seen["codes"], (0, 23, -9))
        np.testing.assert_array_equal(seen["precoded"], measure.precode(lane.prbs31(lane.WORDS * 16), 0))
        self.assertEqual(seen["pulse_rate"], unit_pulse.RATE)

    def test_default_sends_prbs7_at_25_gbps(self):
        seen = self.run_bench()
        self.assertEqual(seen["pattern"], "prbs7")
        np.testing.assert_array_equal(seen["precoded"], measure.precode(measure.prbs7(lane.WORDS * 16), 0))
        self.assertIs(seen["pulse_rate"], unit_pulse.RATE)
        self.assertEqual(seen["link_ui"], 40e-12)

    def test_model_at_28_gbps(self):
        seen = self.run_bench("--model", "--rate", "28")
        self.assertEqual(seen["pulse_rate"], RATE_28)
        self.assertEqual(seen["link_ui"], RATE_28.ui)
        self.assertNotIn("pattern", seen)


class Options(unittest.TestCase):

    def parse_error(self, *options):
        with mock.patch("sys.argv", ["lane.py"] + list(options)), \
                mock.patch("sys.stderr"), \
                mock.patch.object(lane.spice, "Corner", side_effect=AssertionError("options were accepted")):
            with self.assertRaises(SystemExit) as raised:
                lane.main()
        self.assertEqual(raised.exception.code, 2)

    def test_refused_options(self):
        self.parse_error("--rate", "28")
        self.parse_error("--model", "--prbs31")
        self.parse_error("--model", "--rate", "fast")
        self.parse_error("--model", "--rate", "0")

    def test_rate_option(self):
        self.assertEqual(lane.gigabits("25"), unit_pulse.RATE)
        self.assertEqual(lane.gigabits("28").ui, RATE_28.ui)


if __name__ == "__main__":
    unittest.main()
