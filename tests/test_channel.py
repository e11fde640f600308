import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np
import skrf

from bench import channel as bench
from bench import spice
from channel import gen_backplane as gen
from model import channel as model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPICE_CASES = CASES / "channel_cases.sp"
IDEAL_LINE = CASES / "channel_ideal_line.s4p"

# a grid far beyond the pulse's edges, so the inverse FFT matches the analytic pulse
WIDE = np.arange(0, 2e12 + 1, 1e8)
FINE_STEP = 0.2e-12


def trapezoid(time):
    start = bench.PULSE_START
    corners = [-1, start, start + bench.PULSE_EDGE, start + bench.PULSE_WIDTH,
               start + bench.PULSE_WIDTH + bench.PULSE_EDGE, 1]
    return np.interp(time, corners, [0, 0, bench.PULSE_VOLTS, bench.PULSE_VOLTS, 0, 0])


def lowpass_pulse(time, gain, tau):
    """Far-end voltage of a matched first-order low-pass with dc gain `gain` (Sdd21) to the source pulse."""
    start = bench.PULSE_START
    ramps = ((start, 1), (start + bench.PULSE_EDGE, -1), (start + bench.PULSE_WIDTH, -1),
             (start + bench.PULSE_WIDTH + bench.PULSE_EDGE, 1))
    total = np.zeros_like(time)
    for begin, sign in ramps:
        s = np.clip(time - begin, 0, None)
        total += sign * (s - tau * (1 - np.exp(-s / tau)))
    return gain / 2 * bench.PULSE_VOLTS / bench.PULSE_EDGE * total


def line_s21(z, theta):
    """S21 of a lossless line of normalised impedance z and electrical length theta."""
    return 1 / (np.cos(theta) + 0.5j * (z + 1 / z) * np.sin(theta))


def coupled_line(freq, even, odd, delay):
    """4-port S-matrix (inp, inn, outp, outn; 50 ohm) of a lossless pair with one delay for both modes."""
    theta = 2 * np.pi * np.asarray(freq) * delay
    modes = np.zeros((len(theta), 4, 4), complex)
    for first, impedance in ((0, odd), (2, even)):
        z = impedance / gen.Z0
        through = line_s21(z, theta)
        reflect = 0.5j * (z - 1 / z) * np.sin(theta) * through
        modes[:, first, first] = modes[:, first + 1, first + 1] = reflect
        modes[:, first, first + 1] = modes[:, first + 1, first] = through

    # rows: differential in, differential out, common in, common out
    mixing = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)
    return mixing.T @ modes @ mixing


def crossing(time, volts, level):
    k = np.argmax(volts >= level)
    return time[k - 1] + (level - volts[k - 1]) / (volts[k] - volts[k - 1]) * (time[k] - time[k - 1])


class GeneratorTest(unittest.TestCase):
    def test_committed_ladder_is_current(self):
        self.assertEqual(gen.NETLIST.read_text(), gen.netlist())

    def test_skin_fit(self):
        freq = np.logspace(8, np.log10(50e9), 60)
        for board in (gen.LINE_CARD, gen.BACKPLANE):
            pairs = gen.skin_pairs(board)
            omega = 2 * np.pi * freq
            impedance = sum(r * 1j * omega * (l / r) / (1 + 1j * omega * (l / r)) for r, l in pairs)
            target = board.skin_ohm * np.sqrt(freq / 1e9)
            np.testing.assert_allclose(impedance.real, target, rtol=0.1)
            np.testing.assert_allclose(impedance.imag, target, rtol=0.15)

    def test_dielectric_fit(self):
        freq = np.logspace(np.log10(3e8), np.log10(50e9), 60)
        omega = 2 * np.pi * freq
        for board in (gen.LINE_CARD, gen.BACKPLANE):
            admittance = sum(c * 1j * omega / (1 + 1j * omega * r * c) for r, c in gen.dielectric_branches(board))
            target = omega * gen.inch_capacitance(board) * board.tan_delta
            np.testing.assert_allclose(admittance.real, target, rtol=0.05)

    def test_inch_is_matched(self):
        # series arm over shunt arm is 50 ohm squared at every frequency
        for board in (gen.LINE_CARD, gen.BACKPLANE):
            freq = np.array([1e8, 1e9, 12.5e9, 50e9])
            omega = 2 * np.pi * freq
            skin = sum(r * 1j * omega * (l / r) / (1 + 1j * omega * (l / r)) for r, l in gen.skin_pairs(board))
            dielectric = sum(c * 1j * omega / (1 + 1j * omega * r * c) for r, c in gen.dielectric_branches(board))
            series = (skin + gen.Z0 ** 2 * dielectric) / 2
            shunt = (dielectric + skin / gen.Z0 ** 2) / 2
            np.testing.assert_allclose(series / shunt, gen.Z0 ** 2, rtol=1e-9)

    def test_single_strip_limit(self):
        # far apart, both modes tend to the zero-thickness stripline, Z0 sqrt(eps_r) = 30 pi b / (w + 0.441 b)
        for width in (0.2e-3, 0.4e-3):
            board = gen.BACKPLANE._replace(width=width, spacing=20e-3, planes=0.4e-3)
            wheeler = 30 * np.pi / np.sqrt(board.eps_r) * board.planes / (width + 0.441 * board.planes)
            even, odd = gen.mode_impedances(board)
            self.assertAlmostEqual(even / wheeler, 1, delta=0.02)
            self.assertAlmostEqual(odd / wheeler, 1, delta=0.02)

    def test_mode_impedances(self):
        for board in (gen.LINE_CARD, gen.BACKPLANE):
            even, odd = gen.mode_impedances(board)
            self.assertAlmostEqual(odd, gen.Z0, delta=0.5)
            self.assertGreater(even, 55)
            self.assertLess(even, 60)

            # closer traces couple harder
            near = gen.mode_impedances(board._replace(spacing=board.spacing / 2))
            self.assertGreater(near[0], even)
            self.assertLess(near[1], odd)

            # the line between the traces brings the odd mode to 50 ohm
            self.assertAlmostEqual(1 / gen.even_impedance(board) + 2 / gen.coupling_impedance(board), 1 / gen.Z0)

    def test_connector_modes(self):
        ground, mutual, inductance, coupling = gen.connector_parts()
        ratio = gen.even_impedance(gen.BACKPLANE) / gen.Z0
        self.assertAlmostEqual(ground + 2 * mutual, gen.CONNECTOR_PAD, delta=1e-20)
        self.assertAlmostEqual(inductance * (1 - coupling), gen.CONNECTOR_PIN, delta=1e-16)
        self.assertAlmostEqual(inductance * (1 + coupling) / ground, ratio ** 2 * gen.CONNECTOR_PIN / gen.CONNECTOR_PAD)
        self.assertGreater(coupling, 0)
        self.assertLess(coupling, 0.2)

    def test_size_and_time_constants(self):
        text = gen.netlist()
        per_cell = {}
        cell = None
        for line in text.splitlines():
            if line.startswith(".subckt"):
                cell = line.split()[1]
                per_cell[cell] = 0
            elif line.startswith(".ends"):
                cell = None
            elif cell and line[:1] and line[0] in "rlct":
                per_cell[cell] += 1
        used = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
        elements = sum(per_cell[name] for name in used)
        self.assertGreater(elements, 500)
        self.assertLess(elements, 3000)

        for board in (gen.LINE_CARD, gen.BACKPLANE):
            taus = [l / r for r, l in gen.skin_pairs(board)] + [r * c for r, c in gen.dielectric_branches(board)]
            self.assertGreater(min(taus), 1.5e-12)
        self.assertGreater(gen.CONNECTOR_PIN / gen.Z0, 0.5e-12)
        self.assertGreater(gen.CONNECTOR_PAD * gen.Z0, 0.5e-12)


class MeasureTest(unittest.TestCase):
    def test_through_pulse(self):
        time, volts = bench.reference_pulse(WIDE, np.ones(len(WIDE)), FINE_STEP)
        self.assertAlmostEqual(np.max(volts), bench.PULSE_VOLTS / 2, delta=0.005)
        inside = time < 2e-9
        np.testing.assert_allclose(volts[inside], trapezoid(time[inside]) / 2, atol=0.005)

    def test_attenuator_pulse_and_loss(self):
        time, volts = bench.reference_pulse(WIDE, np.full(len(WIDE), 0.5), FINE_STEP)
        self.assertAlmostEqual(np.max(volts), bench.PULSE_VOLTS / 4, delta=0.003)
        self.assertAlmostEqual(bench.loss_db(WIDE, np.full(len(WIDE), 0.5), 12.5e9), 6.0206, places=3)
        self.assertAlmostEqual(bench.loss_db(WIDE, np.full(len(WIDE), 0.1), 6.25e9), 20.0, places=6)

    def test_delay_pulse(self):
        sdd21 = np.exp(-2j * np.pi * WIDE * 1e-9)
        time, volts = bench.reference_pulse(WIDE, sdd21, FINE_STEP)
        inside = time < 3e-9
        np.testing.assert_allclose(volts[inside], trapezoid(time[inside] - 1e-9) / 2, atol=0.005)
        rising = bench.PULSE_START + bench.PULSE_EDGE / 2 + 1e-9
        self.assertAlmostEqual(crossing(time, volts, 0.25), rising, delta=0.2e-12)

    def test_lowpass_pulse_and_loss(self):
        tau = 20e-12
        sdd21 = (2 / 3) / (1 + 2j * np.pi * WIDE * tau)
        time, volts = bench.reference_pulse(WIDE, sdd21, FINE_STEP)
        inside = time < 2e-9
        expected = lowpass_pulse(time[inside], 2 / 3, tau)
        np.testing.assert_allclose(volts[inside], expected, atol=0.002 * np.max(expected))
        corner = 1 / (2 * np.pi * tau)
        self.assertAlmostEqual(bench.loss_db(WIDE, sdd21, corner), 20 * np.log10(1.5) + 3.0103, places=2)

    def test_pulse_error_takes_largest_difference_in_both_orders(self):
        ref_time = np.arange(0, 10e-9, 0.5e-12)
        ref_volts = trapezoid(ref_time) / 2
        time = np.sort(np.concatenate([np.arange(0, 8e-9, 0.7e-12), [1e-9, 2e-9]]))
        base = trapezoid(time) / 2
        for first, second in ((0.01, 0.03), (0.03, 0.01)):
            volts = base + first * (time == 1e-9) + second * (time == 2e-9)
            error = bench.pulse_error_pct(time, volts, ref_time, ref_volts)
            self.assertAlmostEqual(error, 100 * 0.03 / 0.5, places=6)

    def test_pulse_error_of_a_scaled_response(self):
        ref_time = np.arange(0, 10e-9, 0.5e-12)
        ref_volts = trapezoid(ref_time) / 2
        time = np.arange(0, 8e-9, 0.5e-12)
        error = bench.pulse_error_pct(time, 1.02 * trapezoid(time) / 2, ref_time, ref_volts)
        self.assertAlmostEqual(error, 100 * 0.02 / 1.02, places=6)

    def test_conversion_and_its_floor(self):
        freq = np.arange(0, 50e9 + 1, 10e6)
        self.assertAlmostEqual(bench.conversion_db(freq, np.full(len(freq), 0.5), 12.5e9), -6.0206, places=3)
        self.assertAlmostEqual(bench.conversion_db(freq, np.full(len(freq), 0.1j), 6.25e9), -20.0, places=6)
        self.assertEqual(bench.conversion_db(freq, np.zeros(len(freq)), 12.5e9), bench.CONVERSION_FLOOR_DB)
        self.assertEqual(bench.conversion_db(freq, np.full(len(freq), 1e-15), 12.5e9), bench.CONVERSION_FLOOR_DB)
        self.assertAlmostEqual(bench.conversion_db(freq, np.full(len(freq), 1e-9), 12.5e9), -180.0, places=6)

    def test_coupled_line_modes(self):
        # an ideal pair a quarter wave long at 12.5 GHz, with the modes in both orders
        freq = np.arange(0, 50e9 + 1, 10e6)
        for even, odd, differential, common in ((100, 50, 0, 1.9382), (50, 25, 1.9382, 0)):
            s = coupled_line(freq, even, odd, 20e-12)
            sdd21 = (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1]) / 2
            scc21 = (s[:, 2, 0] + s[:, 2, 1] + s[:, 3, 0] + s[:, 3, 1]) / 2
            scd21 = (s[:, 2, 0] - s[:, 2, 1] + s[:, 3, 0] - s[:, 3, 1]) / 2
            self.assertAlmostEqual(bench.loss_db(freq, sdd21, 12.5e9), differential, places=3)
            self.assertAlmostEqual(bench.loss_db(freq, scc21, 12.5e9), common, places=3)
            self.assertEqual(bench.conversion_db(freq, scd21, 12.5e9), bench.CONVERSION_FLOOR_DB)

    def test_bad_conversion_input_fails(self):
        freq = np.arange(0, 50e9 + 1, 10e6)
        flat = np.full(len(freq), 0.1)
        with self.assertRaises(bench.MeasureError):
            bench.conversion_db(freq[1:], flat[1:], 12.5e9)
        with self.assertRaises(bench.MeasureError):
            bench.conversion_db(freq, flat[:-1], 12.5e9)
        with self.assertRaises(bench.MeasureError):
            bench.conversion_db(freq, np.where(freq == 1e9, np.inf, flat), 12.5e9)
        with self.assertRaises(bench.MeasureError):
            bench.conversion_db(freq, flat, 60e9)

    def test_bad_spectrum_fails(self):
        freq = np.arange(0, 50e9 + 1, 10e6)
        flat = np.ones(len(freq))
        with self.assertRaises(bench.MeasureError):
            bench.loss_db(freq[1:], flat[1:], 12.5e9)
        with self.assertRaises(bench.MeasureError):
            bench.loss_db(freq, flat[:-1], 12.5e9)
        with self.assertRaises(bench.MeasureError):
            bench.loss_db(freq, np.where(freq == 1e9, np.nan, flat), 12.5e9)
        with self.assertRaises(bench.MeasureError):
            bench.loss_db(np.concatenate([freq[:10], freq[11:]]), np.ones(len(freq) - 1), 12.5e9)
        with self.assertRaises(bench.MeasureError):
            bench.loss_db(freq, flat, 60e9)
        with self.assertRaises(bench.MeasureError):
            bench.reference_pulse(freq, flat, step=20e-12)

    def test_bad_transient_fails(self):
        ref_time = np.arange(0, 10e-9, 0.5e-12)
        ref_volts = trapezoid(ref_time) / 2
        with self.assertRaises(bench.MeasureError):
            bench.pulse_error_pct([], [], ref_time, ref_volts)
        with self.assertRaises(bench.MeasureError):
            bench.pulse_error_pct([0, 1e-9], [0, np.nan], ref_time, ref_volts)
        with self.assertRaises(bench.MeasureError):
            bench.pulse_error_pct([0, 1e-9], [0, 0], ref_time, ref_volts)
        with self.assertRaises(bench.MeasureError):
            bench.pulse_error_pct([0, 20e-9], [0, 1], ref_time, ref_volts)

    def test_garbled_waveform_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "channel_ac.txt"
            path.write_text(" 0 1 0 0\n 1e7 0.99 1e7 -0.0x1\n")
            with self.assertRaises(ValueError):
                spice.read_wrdata(path, 2)
            path.write_text(" 0 1 0\n 1e7 0.99 1e7\n")
            with self.assertRaises(spice.SimulationError):
                spice.read_wrdata(path, 2)


class BenchCaseTest(unittest.TestCase):
    """The bench's decks on channels with known answers, through ngspice."""

    NAMES = ("through", "attenuator", "delay", "lowpass", "coupled_even100", "coupled_odd25", "skew_p", "skew_n")

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.runs = {}
        for name in cls.NAMES:
            cls.runs[name] = bench.simulate(Path(cls.folder.name) / name, SPICE_CASES, "case_" + name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_through(self):
        run = self.runs["through"]
        self.assertAlmostEqual(bench.loss_db(run.freq, run.sdd21, 12.5e9), 0, places=3)
        self.assertAlmostEqual(bench.loss_db(run.freq, run.scc21, 12.5e9), 0, places=3)
        self.assertEqual(bench.conversion_db(run.freq, run.scd21, 12.5e9), bench.CONVERSION_FLOOR_DB)
        self.assertAlmostEqual(np.max(run.volts), bench.PULSE_VOLTS / 2, places=4)
        self.assertAlmostEqual(np.min(run.volts), 0, places=4)

    def test_attenuator(self):
        run = self.runs["attenuator"]
        self.assertAlmostEqual(bench.loss_db(run.freq, run.sdd21, 6.25e9), 6.0206, places=3)
        self.assertAlmostEqual(bench.loss_db(run.freq, run.sdd21, 12.5e9), 6.0206, places=3)
        self.assertAlmostEqual(bench.loss_db(run.freq, run.scc21, 12.5e9), 6.0206, places=3)
        self.assertAlmostEqual(np.max(run.volts), bench.PULSE_VOLTS / 4, places=4)

    def test_delay(self):
        run = self.runs["delay"]
        rising = bench.PULSE_START + bench.PULSE_EDGE / 2 + 1e-9
        self.assertAlmostEqual(crossing(run.time, run.volts, 0.25), rising, delta=0.2e-12)
        ref_time, ref_volts = bench.reference_pulse(run.freq, run.sdd21)
        self.assertAlmostEqual(crossing(ref_time, ref_volts, 0.25), rising, delta=1e-12)

    def test_lowpass(self):
        run = self.runs["lowpass"]
        tau = 20e-12
        for at in (6.25e9, 12.5e9):
            expected = 20 * np.log10(1.5) + 10 * np.log10(1 + (2 * np.pi * at * tau) ** 2)
            self.assertAlmostEqual(bench.loss_db(run.freq, run.sdd21, at), expected, places=3)
        expected = lowpass_pulse(run.time, 2 / 3, tau)
        np.testing.assert_allclose(run.volts, expected, atol=0.005 * np.max(expected))

        # the sweep stops at 50 GHz, which this slow roll-off still passes
        ref_time, ref_volts = bench.reference_pulse(run.freq, run.sdd21)
        self.assertLess(bench.pulse_error_pct(run.time, run.volts, ref_time, ref_volts), 4)

    def test_coupled_pairs_in_both_orders(self):
        # a quarter wave at 12.5 GHz, an eighth at 6.25 GHz; the mismatched mode loses 2 / (z + 1/z)
        quarter = -20 * np.log10(0.8)
        eighth = 10 * np.log10(0.5 + 0.5 * 1.25 ** 2)
        for name, differential, common in (("coupled_even100", (0, 0), (eighth, quarter)),
                                           ("coupled_odd25", (eighth, quarter), (0, 0))):
            run = self.runs[name]
            for k, at in enumerate((6.25e9, 12.5e9)):
                self.assertAlmostEqual(bench.loss_db(run.freq, run.sdd21, at), differential[k], places=3)
                self.assertAlmostEqual(bench.loss_db(run.freq, run.scc21, at), common[k], places=3)
            self.assertEqual(bench.conversion_db(run.freq, run.scd21, 12.5e9), bench.CONVERSION_FLOOR_DB)

    def test_skew_converts_in_both_orders(self):
        # 10 ps of skew is 45 degrees at 12.5 GHz
        for name in ("skew_p", "skew_n"):
            run = self.runs[name]
            self.assertAlmostEqual(bench.conversion_db(run.freq, run.scd21, 12.5e9),
                                   20 * np.log10(np.sin(np.pi / 8)), places=3)
            self.assertAlmostEqual(bench.loss_db(run.freq, run.sdd21, 12.5e9),
                                   -20 * np.log10(np.cos(np.pi / 8)), places=3)
            self.assertAlmostEqual(bench.loss_db(run.freq, run.scc21, 12.5e9),
                                   -20 * np.log10(np.cos(np.pi / 8)), places=3)

    def test_missing_channel_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.SimulationError):
                bench.simulate(folder, SPICE_CASES, "case_missing")
            with self.assertRaises(spice.SimulationError):
                bench.simulate(folder, Path(folder) / "nothing.sp", "backplane")

    def test_bench_exits_non_zero_on_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=str(Path(folder) / "missing.spice"))
            result = subprocess.run([sys.executable, "-m", "bench.channel"], cwd=ROOT, env=env,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            figures = [line for line in result.stdout.splitlines() if "=" in line]
            self.assertEqual([line.split("=")[0].strip() for line in figures], ["cpu_s"])


class TouchstoneTest(unittest.TestCase):
    """The Touchstone file against the bench, both from ngspice ac of the committed ladder."""

    def test_readback_matches_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            freq, s = gen.simulate_s(folder / "ac")
            path = folder / "backplane.s4p"
            gen.write_touchstone(path, freq, s)
            network = skrf.Network(str(path))
            figures = bench.measure(folder / "bench")

            self.assertEqual(network.nports, 4)
            self.assertEqual(network.f[0], 0)
            self.assertAlmostEqual(network.f[1] - network.f[0], 10e6, delta=1)
            self.assertGreaterEqual(network.f[-1], 50e9)

            k = np.argmin(np.abs(network.f - 12.5e9))
            self.assertEqual(network.f[k], 12.5e9)
            sdd21 = (network.s[k, 2, 0] - network.s[k, 2, 1] - network.s[k, 3, 0] + network.s[k, 3, 1]) / 2
            self.assertAlmostEqual(-20 * np.log10(abs(sdd21)), figures["loss_12g5_db"], places=3)
            self.assertAlmostEqual(model.insertion_loss_db(12.5e9, path)[0], figures["loss_12g5_db"], places=3)
            self.assertLess(figures["pulse_error_pct"], 100)

            np.testing.assert_allclose(network.s[:, 2, 0], network.s[:, 0, 2], atol=1e-9)
            np.testing.assert_allclose(network.s[:, 2, 0], network.s[:, 3, 1], atol=1e-9)

            # at dc each mode is its trace resistance between two 50 ohm ports; the even mode's is
            # scaled by Ze / Z0 with the rest of its section
            segments = [segment for segment in gen.ROUTE if segment]
            odd = sum(board.dc_ohm * inches for board, inches in segments)
            even = sum(board.dc_ohm * inches * gen.even_impedance(board) / gen.Z0 for board, inches in segments)
            self.assertGreater(even, 1.1 * odd)
            s = network.s[0]
            for sign, resistance in ((-1, odd), (1, even)):
                self.assertAlmostEqual((s[0, 0] + sign * s[0, 1]).real, resistance / (resistance + 100), places=6)
                self.assertAlmostEqual((s[2, 0] + sign * s[2, 1]).real, 100 / (resistance + 100), places=6)

            # the common mode meets Ze against 50 ohm a side, the differential mode is matched
            ratio = gen.even_impedance(gen.BACKPLANE) / gen.Z0
            mismatch = (ratio - 1) / (ratio + 1)
            low = (network.f >= 50e6) & (network.f <= 1e9)
            common = np.max(np.abs(network.s[low, 0, 0] + network.s[low, 0, 1]))
            self.assertAlmostEqual(common / (2 * mismatch / (1 + mismatch ** 2)), 0.95, delta=0.08)
            self.assertLess(np.max(np.abs(network.s[low, 0, 0] - network.s[low, 0, 1])), 0.03)

            # a symmetric pair converts nothing
            conversion = model.conversion_s21(network.f, path)
            self.assertLess(np.max(np.abs(conversion)), 1e-9)
            self.assertAlmostEqual(model.common_loss_db(12.5e9, path)[0], figures["cm_loss_db"], places=3)
            self.assertEqual(figures["mode_conversion_db"], bench.CONVERSION_FLOOR_DB)
            self.assertLess(np.max(np.sum(np.abs(network.s) ** 2, axis=1)), 1 + 1e-9)


class ModelTest(unittest.TestCase):
    bare = dict(c_driver=0, cscale=0, c_far_pad=0, path=IDEAL_LINE)

    def test_ideal_line_step(self):
        dt = 1e-12
        time = np.arange(3000) * dt
        current = 8e-3 * np.clip((time - 0.5e-9) / 10e-12, 0, 1)
        volts = model.far_end_response(current, dt, **self.bare)

        # 8 mA into 25 ohm a side reaches the far end 200 ps later
        expected = 0.2 * np.clip((time - 0.7e-9) / 10e-12, 0, 1)
        away = np.abs(time - 0.705e-9) > 50e-12
        np.testing.assert_allclose(volts[away], expected[away], atol=0.004)
        self.assertAlmostEqual(crossing(time, volts, 0.1), 0.705e-9, delta=1e-12)

    def test_dc_transfer(self):
        self.assertAlmostEqual(model.far_end_transfer([0], **self.bare)[0].real, 25, places=6)
        loaded = 55 * 50 / 105
        transfer = model.far_end_transfer([0], rscale=1.1, **self.bare)[0]
        self.assertAlmostEqual(transfer.real, loaded, places=6)

    def test_pads(self):
        freq = np.array([10e9, 10.5e9])
        omega = 2 * np.pi * freq
        line = np.exp(-1j * omega * 200e-12)

        far = model.far_end_transfer(freq, c_driver=0, cscale=0, path=IDEAL_LINE)
        np.testing.assert_allclose(far, 25 / (1 + 1j * omega * 25 * 150e-15) * line, rtol=1e-6)

        near = model.far_end_transfer(freq, c_far_pad=0, cscale=2, path=IDEAL_LINE)
        np.testing.assert_allclose(near, 25 / (1 + 1j * omega * 25 * 340e-15) * line, rtol=1e-6)

    def test_missing_touchstone_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "backplane.s4p"
            with self.assertRaises(FileNotFoundError):
                model.far_end_transfer([1e9], path=path)
            with self.assertRaises(FileNotFoundError):
                model.far_end_response(np.ones(10), 1e-12, path=path)

    def test_garbled_touchstone_fails(self):
        for name in ("channel_garbled.s4p", "channel_truncated.s4p"):
            with self.assertRaises(ValueError):
                model.load(CASES / name)

    def test_bad_current_fails(self):
        with self.assertRaises(ValueError):
            model.far_end_response([], 1e-12, **self.bare)
        with self.assertRaises(ValueError):
            model.far_end_response([0, np.nan], 1e-12, **self.bare)
        with self.assertRaises(ValueError):
            model.far_end_response([0, 1], 0, **self.bare)
        with self.assertRaises(ValueError):
            model.far_end_transfer([60e9], **self.bare)


if __name__ == "__main__":
    unittest.main()
