import re
import tempfile
import unittest
from unittest import mock
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from bench import spice, unit_pulse
from model.transmitter import UnitPulse, read_unit_pulse, write_unit_pulse
from bench.unit_pulse import (DT, FRAME, LANES, LEAD, PULSE_FRAME, RECORD_FRAME, RETIME, UI, PulseError,
                              drive_current, half_level_centre, lane_offsets, side_capacitance, timing_frame,
                              timing_window, window_centre)


def triangle(time, start, peak, end, height):
    rising = height * (time - start) / (peak - start)
    falling = height * (end - time) / (end - peak)
    return np.clip(np.where(time < peak, rising, falling), 0, None)


def respond(time, current, capacitance, rscale):
    """Differential voltage of the pads' network driven by a differential current, stepped exactly."""
    conductance = 1 / (unit_pulse.LOAD_OHMS * rscale) + 2 / unit_pulse.TERMINATION
    tau = capacitance / conductance
    volts = np.zeros_like(current)
    for i in range(1, len(time)):
        step = time[i] - time[i - 1]
        decay = np.exp(-step / tau)
        # current taken as linear over the step
        slope = (current[i] - current[i - 1]) / step
        forced = (current[i - 1] - slope * tau) / conductance
        volts[i] = forced + slope * step / conductance + (volts[i - 1] - forced) * decay
    return volts


class DriveCurrent(unittest.TestCase):

    def test_constant_and_ramp(self):
        time = np.arange(200) * DT
        # 50 ohm loads and 100 ohm across the pads make 25 ohm differential
        np.testing.assert_allclose(drive_current(time, np.full(200, 0.1), 190e-15, 1.0), 0.1 / 25, rtol=1e-12)
        # with rscale 1.1 the loads are 55 ohm
        np.testing.assert_allclose(drive_current(time, np.full(200, 0.1), 190e-15, 1.1), 0.1 / 55 + 0.1 / 50,
                                   rtol=1e-12)
        ramp = 1e9 * time
        np.testing.assert_allclose(drive_current(time, ramp, 190e-15, 1.0), ramp / 25 + 190e-15 * 1e9,
                                   rtol=1e-9, atol=1e-15)

    def test_recovers_a_known_current(self):
        time = np.arange(0, 400e-12, 0.05e-12)
        current = triangle(time, 100e-12, 110e-12, 125e-12, 10e-3)
        volts = respond(time, current, 190e-15, 1.0)
        found = drive_current(time, volts, 190e-15, 1.0)
        self.assertLess(np.abs(found - current).max(), 0.005 * current.max())
        # the capacitance counts: the wrong one leaves a clear error
        wrong = drive_current(time, volts, 95e-15, 1.0)
        self.assertGreater(np.abs(wrong - current).max(), 0.1 * current.max())

    def test_garbled_waveform(self):
        time = np.arange(10) * DT
        for values in (np.full(9, 0.1), np.array([0.1] * 9 + [np.nan])):
            with self.assertRaises(spice.SimulationError):
                drive_current(time, values, 190e-15, 1.0)


class Capacitance(unittest.TestCase):

    def test_side_capacitance(self):
        frequency = 12.5e9
        omega = 2 * np.pi * frequency
        for side in (150e-15, 190e-15):
            admittance = 1 / 50 + 1 / 50 + 1j * omega * side
            self.assertAlmostEqual(side_capacitance(frequency, 2 / admittance), side, delta=1e-20)

    def test_port_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "port.txt"
            with self.assertRaises(spice.SimulationError):
                unit_pulse.read_port(path)
            path.write_text(" 1.25e10  4.3e+01 -1.56e+01\n")
            frequency, impedance = unit_pulse.read_port(path)
            self.assertEqual(frequency, 12.5e9)
            self.assertEqual(impedance, 43 - 15.6j)
            for text in ("", " 1.25e10  4.3e+01\n", " 1.25e10 4.3e1 -1.5e1\n 2.5e10 4.3e1 -1.5e1\n",
                         " 1.25e10 nan -1.5e1\n"):
                path.write_text(text)
                with self.subTest(text=text), self.assertRaises((spice.SimulationError, ValueError)):
                    unit_pulse.read_port(path)


class PulseTiming(unittest.TestCase):

    def setUp(self):
        self.time = np.arange(0, 600e-12, DT)

    def test_centre_of_a_lopsided_pulse(self):
        # slow rise then fast fall, and the reverse: half-height points at the midpoints of each edge
        for start, peak, end in ((100e-12, 160e-12, 180e-12), (100e-12, 120e-12, 180e-12)):
            current = triangle(self.time, start, peak, end, 1e-3)
            centre, height = half_level_centre(self.time, current, 50e-12, 300e-12)
            self.assertAlmostEqual(centre, (start + 2 * peak + end) / 4, delta=0.01e-12)
            self.assertAlmostEqual(height, 1e-3, delta=1e-3 * DT / 20e-12)

    def test_centre_above_a_standing_level(self):
        # a lopsided pulse on a standing level crosses half its own height at the midpoints of its edges,
        # where a half level taken from zero would sit a quarter of the way up
        start, peak, end = 100e-12, 160e-12, 180e-12
        current = triangle(self.time, start, peak, end, 1e-3) - 0.5e-3
        centre, height = half_level_centre(self.time, current, 50e-12, 300e-12, base=-0.5e-3)
        self.assertAlmostEqual(centre, (start + 2 * peak + end) / 4, delta=0.01e-12)
        self.assertAlmostEqual(height, 1e-3, delta=1e-3 * DT / 20e-12)
        shifted, _ = half_level_centre(self.time, current + 1e-3, 50e-12, 300e-12)
        self.assertGreater(abs(shifted - centre), 2e-12)

    def test_missing_or_cut_pulse(self):
        current = triangle(self.time, 100e-12, 130e-12, 160e-12, 1e-3)
        with self.assertRaisesRegex(PulseError, "no pulse"):
            half_level_centre(self.time, -current, 50e-12, 300e-12)
        with self.assertRaisesRegex(PulseError, "no pulse"):
            half_level_centre(self.time, np.zeros_like(current), 50e-12, 300e-12)
        with self.assertRaisesRegex(PulseError, "not whole"):
            half_level_centre(self.time, current, 120e-12, 300e-12)
        with self.assertRaisesRegex(PulseError, "no samples"):
            half_level_centre(self.time, current, 700e-12, 800e-12)

    def lone_bits(self, offsets, heights=(1, 1, 1, 1), standing=0.0):
        time = np.arange(0, unit_pulse.timing_stop(), DT)
        current = np.full_like(time, standing)
        for lane, (offset, height) in enumerate(zip(offsets, heights)):
            centre = window_centre(timing_frame(lane), lane) + 18e-12 + offset
            current += triangle(time, centre - 30e-12, centre, centre + 30e-12, height * 1e-2)
        return time, current

    def test_lane_offsets_of_known_windows(self):
        for offsets in ((0.0, 0.6e-12, -0.4e-12, 0.2e-12), (0.3e-12, -0.5e-12, 0.0, 0.9e-12)):
            time, current = self.lone_bits(offsets)
            found = lane_offsets(time, current)
            expected = [1e12 * (offset - offsets[0]) for offset in offsets]
            np.testing.assert_allclose(found, expected, atol=0.01)

    def test_lane_offsets_on_the_standing_current_of_a_lone_copy(self):
        # lopsided bits of unequal height on a negative standing level, in each order of the offsets,
        # with the peaks on the sample grid. Half levels taken from zero would move lane 1 by 0.26 ps.
        for offsets in ((0.0, 0.5e-12, -0.25e-12, 0.25e-12), (0.25e-12, -0.25e-12, 0.5e-12, 0.0)):
            time = np.arange(0, unit_pulse.timing_stop(), DT)
            current = np.full_like(time, -3e-3)
            for lane, (offset, height) in enumerate(zip(offsets, (1.0, 0.85, 1.0, 0.9))):
                centre = window_centre(timing_frame(lane), lane) + 18e-12 + offset
                current += triangle(time, centre - 20e-12, centre, centre + 40e-12, height * 1e-2)
            expected = [1e12 * (offset - offsets[0]) for offset in offsets]
            np.testing.assert_allclose(lane_offsets(time, current), expected, atol=0.01)

    def test_a_late_unit_pulse_moves_the_other_lanes_early(self):
        time, current = self.lone_bits((0.8e-12, 0.0, 0.0, 0.0))
        np.testing.assert_allclose(lane_offsets(time, current), [0.0, -0.8, -0.8, -0.8], atol=0.01)

    def test_lane_without_its_bit(self):
        time, current = self.lone_bits((0, 0, 0, 0), heights=(1, 1, 0.5, 1))
        with self.assertRaisesRegex(PulseError, "unequally"):
            lane_offsets(time, current)
        time, current = self.lone_bits((0, 0, 0, 0), heights=(1, 1, 1, 0))
        with self.assertRaises(PulseError):
            lane_offsets(time, current)


class Run(unittest.TestCase):
    """The reduction of one run, on waveforms made from a known drive current."""

    corner = SimpleNamespace(name="tt", rscale=1.0, cscale=1.0)
    c_driver = 40e-15
    unit = 250e-6
    offsets = (0.0, 0.5e-12, -0.3e-12, 0.2e-12)
    pulse_peak = 120e-12

    def write_run(self, folder, taps=unit_pulse.RESET_TAPS, stop=None, timing_stop=None):
        stop = unit_pulse.pulse_stop() if stop is None else stop
        timing_stop = unit_pulse.timing_stop() if timing_stop is None else timing_stop
        capacitance = self.c_driver + unit_pulse.PAD
        omega = 2 * np.pi * unit_pulse.CAPACITANCE_HZ
        impedance = 2 / (1 / 50 + 2 / 100 + 1j * omega * capacitance)
        (folder / "port.txt").write_text("%.10e %.10e %.10e\n" % (unit_pulse.CAPACITANCE_HZ, impedance.real,
                                                                  impedance.imag))
        units = 2 * self.unit * taps[1]
        common = 0.51

        # uneven steps, as ngspice's own
        def kept(count):
            return np.unique(np.concatenate([np.arange(0, count, 7), np.arange(0, count, 5), [count - 1]]))

        # the unit pulse in lane 0 of the sending copy, and a quiet copy
        time = np.arange(0, stop, 0.05e-12)
        centre = PULSE_FRAME * FRAME + 18e-12 + self.pulse_peak
        current = triangle(time, centre - 25e-12, centre, centre + 35e-12, units)
        sending = respond(time, current, capacitance, 1.0) - 0.072
        quiet = np.full_like(time, -0.072)
        rows = np.column_stack([time, common + sending / 2, time, common - sending / 2,
                                time, common + quiet / 2, time, common - quiet / 2])
        np.savetxt(folder / "pulse.txt", rows[kept(len(time))])

        # a lone bit in each lane of one copy on its standing level
        timing_time = np.arange(0, timing_stop, 0.05e-12)
        timing = np.full_like(timing_time, -0.3 * units)
        for lane, offset in enumerate(self.offsets):
            centre = window_centre(timing_frame(lane), lane) + 18e-12 + offset
            timing += triangle(timing_time, centre - 25e-12, centre, centre + 35e-12, units)
        sending = respond(timing_time, timing, capacitance, 1.0)
        rows = np.column_stack([timing_time, common + sending / 2, timing_time, common - sending / 2])
        np.savetxt(folder / "timing.txt", rows[kept(len(timing_time))])
        return time, current

    def test_known_pulse_recovered(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            time, current = self.write_run(folder)
            pulse = unit_pulse.read_run(self.corner, folder)

        self.assertAlmostEqual(pulse.c_driver, self.c_driver, delta=1e-18)
        self.assertEqual(pulse.dt, DT)
        self.assertEqual(pulse.lead, LEAD)
        np.testing.assert_allclose(pulse.lane_offsets_ps, [1e12 * offset for offset in self.offsets], atol=0.02)

        # one main-tap unit, starting LEAD ahead of the UI that carries it
        self.assertAlmostEqual(pulse.current.max(), self.unit, delta=0.01 * self.unit)
        self.assertAlmostEqual(pulse.current.sum() * DT, self.unit * 30e-12, delta=0.005 * self.unit * 30e-12)
        peak = np.argmax(pulse.current) * DT - LEAD
        self.assertAlmostEqual(peak, 18e-12 + self.pulse_peak, delta=2 * DT)
        self.assertAlmostEqual(len(pulse.current) * DT, (RECORD_FRAME - PULSE_FRAME) * FRAME + LEAD, delta=DT)

    def test_short_or_missing_run(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.write_run(folder, stop=unit_pulse.pulse_stop() * 0.9)
            with self.assertRaisesRegex(PulseError, "pulse.txt: transient ended"):
                unit_pulse.read_run(self.corner, folder)
            self.write_run(folder, timing_stop=unit_pulse.timing_stop() * 0.9)
            with self.assertRaisesRegex(PulseError, "timing.txt: transient ended"):
                unit_pulse.read_run(self.corner, folder)
            for name in ("pulse.txt", "timing.txt"):
                self.write_run(folder)
                (folder / name).unlink()
                with self.subTest(missing=name), self.assertRaises(spice.SimulationError):
                    unit_pulse.read_run(self.corner, folder)

    def test_garbled_timing_run(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.write_run(folder)
            # four columns where the lone copy writes two, and a cut line
            (folder / "timing.txt").write_text((folder / "pulse.txt").read_text())
            with self.assertRaises(spice.SimulationError):
                unit_pulse.read_run(self.corner, folder)
            self.write_run(folder)
            lines = (folder / "timing.txt").read_text().splitlines()
            lines[10] = lines[10].split()[0]
            (folder / "timing.txt").write_text("\n".join(lines) + "\n")
            with self.assertRaises((spice.SimulationError, ValueError)):
                unit_pulse.read_run(self.corner, folder)

    def test_lane_missing_from_the_timing_run(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.write_run(folder)
            rows = np.loadtxt(folder / "timing.txt")
            lane_2 = (rows[:, 0] > unit_pulse.timing_window(2)[0]) & (rows[:, 0] < unit_pulse.timing_window(2)[1])
            rows[lane_2, 1:] = rows[0, 1:]
            np.savetxt(folder / "timing.txt", rows)
            with self.assertRaises(PulseError):
                unit_pulse.read_run(self.corner, folder)

    def test_inverted_pulse_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.write_run(folder)
            rows = np.loadtxt(folder / "pulse.txt")
            rows[:, [1, 3]] = rows[:, [3, 1]]
            np.savetxt(folder / "pulse.txt", rows)
            with self.assertRaisesRegex(PulseError, "wrong sign"):
                unit_pulse.read_run(self.corner, folder)


class OperatingPointFallback(unittest.TestCase):
    """A deck whose source stepping fails runs once more with gmin stepping, and nothing else does."""

    def measure_with(self, logs):
        calls = []

        def run(deck, folder, name, expect=(), timeout=3600):
            calls.append((name, deck))
            log = logs[len(calls) - 1]
            (Path(folder) / (name + ".log")).write_text(log)
            if "failed" in log:
                raise spice.SimulationError("%s: ngspice exit 1" % name)

        corner = SimpleNamespace(name="ff_hot", vdd=0.735)
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(unit_pulse.spice, "run", run), \
                mock.patch.object(unit_pulse, "pulse_deck", lambda *args: "pulse\n" + unit_pulse.OPTIONS), \
                mock.patch.object(unit_pulse, "timing_deck", lambda *args: "timing\n" + unit_pulse.OPTIONS), \
                mock.patch.object(unit_pulse, "read_run", lambda corner, folder, taps, rate: "pulse"):
            result = unit_pulse.measure(corner, folder)
        return result, calls

    def test_source_stepping_failure_runs_gmin_stepping(self):
        failed = "Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
        result, calls = self.measure_with([failed, "Note: Dynamic gmin stepping completed\n",
                                           "Note: source stepping completed\n"])
        self.assertEqual(result, "pulse")
        self.assertEqual([name for name, _ in calls], ["unit_pulse", "unit_pulse_gmin", "lane_timing"])
        self.assertIn("gminsteps=0", calls[0][1])
        self.assertNotIn("gminsteps", calls[1][1])
        self.assertTrue(calls[2][1].startswith("timing") and "gminsteps=0" in calls[2][1])

        result, calls = self.measure_with(["Note: source stepping completed\n", failed,
                                           "Note: Dynamic gmin stepping completed\n"])
        self.assertEqual([name for name, _ in calls], ["unit_pulse", "lane_timing", "lane_timing_gmin"])
        self.assertNotIn("gminsteps", calls[2][1])

    def test_first_runs_converging_run_once(self):
        result, calls = self.measure_with(["Note: source stepping completed\n"] * 2)
        self.assertEqual([name for name, _ in calls], ["unit_pulse", "lane_timing"])

    def test_other_failure_is_not_retried(self):
        with self.assertRaises(spice.SimulationError):
            self.measure_with(["Error: singular matrix, simulation(s) aborted failed\n", "never read\n"])
        with self.assertRaises(spice.SimulationError):
            self.measure_with(["Note: source stepping completed\n",
                               "Error: singular matrix, simulation(s) aborted failed\n", "never read\n"])

    def test_fallback_failing_too_fails(self):
        with self.assertRaises(spice.SimulationError):
            self.measure_with(["Warning: source stepping failed\n", "Warning: source stepping failed\n"])
        with self.assertRaises(spice.SimulationError):
            self.measure_with(["Note: source stepping completed\n", "Warning: source stepping failed\n",
                               "Warning: source stepping failed\n"])


class FramePlan(unittest.TestCase):

    corner = SimpleNamespace(vdd=0.7, includes=lambda: ".include header\n")

    def edges(self, deck, copy, lane):
        points = re.search(r"(?m)^V%s_main%d_src %s_main%d_src 0 PWL\((.*)\)$" % (copy, lane, copy, lane),
                           deck).group(1)
        values = [float(value) for value in points.split()]
        return [(values[i] + values[i + 2]) / 2 for i in range(2, len(values), 4)]

    def test_record_and_lone_bits(self):
        self.assertEqual([timing_frame(lane) for lane in range(LANES)], [2, 3, 4, 5])
        self.assertAlmostEqual(unit_pulse.timing_stop(), 1160e-12, delta=1e-16)
        record_end = RECORD_FRAME * FRAME
        self.assertAlmostEqual(record_end - (PULSE_FRAME * FRAME - LEAD), 560e-12, delta=1e-16)
        self.assertAlmostEqual(unit_pulse.pulse_stop(), record_end + 4e-12, delta=1e-16)

    def test_unit_pulse_in_lane_0_of_the_sending_copy_only(self):
        deck = unit_pulse.pulse_deck(self.corner, unit_pulse.RESET_TAPS, unit_pulse.pulse_stop())
        first = window_centre(PULSE_FRAME - 1, 0) + RETIME
        np.testing.assert_allclose(self.edges(deck, "a", 0), [first, first + FRAME], atol=1e-15)
        for lane in range(1, LANES):
            self.assertEqual(self.edges(deck, "a", lane), [])
        for lane in range(LANES):
            self.assertRegex(deck, r"(?m)^Vb_main%d_src b_main%d_src 0 PWL\(0 0\)$" % (lane, lane))
        self.assertRegex(deck, r"(?m)^tran 0.5p 8.040000e-10 0 1p$")
        self.assertNotIn("Iport", deck)

    def test_one_bit_a_lane_in_the_timing_deck(self):
        deck = unit_pulse.timing_deck(self.corner, unit_pulse.RESET_TAPS, unit_pulse.timing_stop())
        for lane in range(LANES):
            first = window_centre(timing_frame(lane) - 1, lane) + RETIME
            np.testing.assert_allclose(self.edges(deck, "a", lane), [first, first + FRAME], atol=1e-15)
        self.assertNotIn("Xmain_b", deck)
        self.assertRegex(deck, r"(?m)^Iport txn_a txp_a dc 0 ac 1$")
        self.assertRegex(deck, r"(?m)^tran 1p 1.160000e-09 0 2p$")
        self.assertIn("wrdata timing.txt v(txp_a) v(txn_a)\n", deck)

    def test_lone_bits_5_ui_apart(self):
        centres = [window_centre(timing_frame(lane), lane) for lane in range(LANES)]
        np.testing.assert_allclose(np.diff(centres), 5 * UI, atol=1e-16)
        for lane in range(LANES - 1):
            following = window_centre(timing_frame(lane + 1), lane + 1)
            self.assertLessEqual(timing_window(lane)[1], following - 2 * UI + 1e-16, "lane %d" % lane)


class Codes(unittest.TestCase):

    def test_reset_taps(self):
        codes = unit_pulse.tap_codes(0, 22, -10)
        self.assertEqual([codes["main%d" % bit] for bit in range(5)], [0, 1, 1, 0, 1])
        self.assertEqual([codes["post%d" % bit] for bit in range(4)], [0, 1, 0, 1])
        self.assertEqual([codes["pre%d" % bit] for bit in range(3)], [0, 0, 0])

    def test_codes_outside_the_driver(self):
        for taps in ((0, 32, 0), (-8, 20, 0), (0, 20, 16), (4, 20, -10), (0, 0, -10)):
            with self.subTest(taps=taps), self.assertRaises(PulseError):
                unit_pulse.tap_codes(*taps)


class PulseFile(unittest.TestCase):

    def test_header_and_samples(self):
        pulse = UnitPulse(current=np.array([1e-6, 2.5e-4, -3e-6]), dt=DT, lead=5e-13, c_driver=4.4e-14,
                          rscale=1.1, cscale=0.9, lane_offsets_ps=(0.0, 0.3, -0.2, 0.1), corner="ss_hot")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pulse.txt"
            write_unit_pulse(path, pulse, "python3 -m bench.unit_pulse --write pulse.txt --corner ss_hot")
            lines = path.read_text().splitlines()
            read = read_unit_pulse(path)
        self.assertEqual(lines[0], "# unit pulse of one main-tap unit at ss_hot, generated by "
                                   "python3 -m bench.unit_pulse --write pulse.txt --corner ss_hot; do not edit")
        header = dict(line[2:].split(" = ", 1) for line in lines[1:8])
        self.assertEqual(set(header), {"corner", "dt", "lead", "c_driver", "rscale", "cscale", "lane_offsets_ps"})
        self.assertEqual((read.corner, read.dt, read.lead, read.c_driver), ("ss_hot", DT, 5e-13, 4.4e-14))
        self.assertEqual((read.rscale, read.cscale), (1.1, 0.9))
        self.assertEqual(read.lane_offsets_ps, (0.0, 0.3, -0.2, 0.1))
        np.testing.assert_allclose(read.current, pulse.current, rtol=1e-8)

    def test_committed_typical_file(self):
        path = spice.ROOT / "model" / "unit_pulse_tt.txt"
        pulse = read_unit_pulse(path)
        self.assertIn("generated by python3 -m bench.unit_pulse --write model/unit_pulse_tt.txt;",
                      path.read_text().splitlines()[0])
        self.assertEqual((pulse.corner, pulse.rscale, pulse.cscale), ("tt", 1.0, 1.0))
        self.assertEqual((pulse.dt, pulse.lead), (DT, LEAD))
        # one unit of 250 uA for one UI, less what the driver loses at the lane's operating point
        self.assertAlmostEqual(pulse.current.sum() * pulse.dt / (250e-6 * UI), 1.0, delta=0.25)
        self.assertTrue(20e-15 < pulse.c_driver < 80e-15)


class CornerFromLimits(unittest.TestCase):

    def test_typical_header_as_signoff_writes_it(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = unit_pulse.corner_from_limits("tt", folder)
            header = corner.header.read_text()
            cells = corner.netlist.read_text()
        card = spice.PDK_ROOT / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
        self.assertEqual(header, "* tt\n.include %s\n.option seed=1 \n.temp 25\n.param vdd=0.7\n"
                                 ".param rscale=1.0\n.param cscale=1.0\n.param cwire=1.5e-16\n" % card)
        self.assertEqual((corner.name, corner.vdd, corner.temp, corner.cwire), ("tt", 0.7, 25.0, 0.15e-15))
        for cell in ("ser16to4", "ser4to1", "tx_driver", "clk_buf", "bias", "tx_pad"):
            self.assertIn(".include %s\n" % (spice.ROOT / "analog" / (cell + ".sp")), cells)

    def test_slow_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = unit_pulse.corner_from_limits("ss_hot", folder)
            header = corner.header.read_text()
        self.assertIn("7nm_SS.pm", header)
        self.assertIn(".temp 100\n.param vdd=0.665\n.param rscale=1.1\n.param cscale=1.1\n", header)
        self.assertEqual((corner.rscale, corner.cscale), (1.1, 1.1))

    def test_unknown_corner_or_limits(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(PulseError, "sf_cold"):
                unit_pulse.corner_from_limits("sf_cold", folder)
            with self.assertRaises(PulseError):
                unit_pulse.corner_from_limits("tt", folder, limits=Path(folder) / "missing.toml")
            garbled = Path(folder) / "garbled.toml"
            garbled.write_text("[[corner]\nname = tt\n")
            with self.assertRaises(PulseError):
                unit_pulse.corner_from_limits("tt", folder, limits=garbled)


if __name__ == "__main__":
    unittest.main()
