import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import bench.flow
from bench.flow import FlowError, derate_pct, read_flow_report, read_route_violations, read_stamp, source_key, worst_slack

CASES = Path(__file__).resolve().parent / "cases" / "flow"
ROOT = Path(__file__).resolve().parent.parent


class FlowReport(unittest.TestCase):
    def test_known_report(self):
        report = read_flow_report(CASES / "known.rpt")
        slacks = report["slacks"]
        self.assertEqual(worst_slack(slacks, "slow", "setup"), 45.25)
        self.assertEqual(worst_slack(slacks, "slow", "hold"), 12.0)
        self.assertEqual(worst_slack(slacks, "fast", "setup"), 210.0)
        self.assertEqual(worst_slack(slacks, "fast", "hold"), 8.75)
        self.assertEqual(worst_slack(slacks, "slow", "setup", "clk_word"), 310.0)
        self.assertEqual(report["cells"], 3716)
        self.assertAlmostEqual(report["core_area_um2"], 1070.9)

    def test_worst_in_both_orders(self):
        forward = read_flow_report(CASES / "known.rpt")["slacks"]
        backward = read_flow_report(CASES / "reversed.rpt")["slacks"]
        for corner in ("slow", "fast"):
            for check in ("setup", "hold"):
                self.assertEqual(worst_slack(forward, corner, check), worst_slack(backward, corner, check))
        self.assertEqual(worst_slack(backward, "fast", "hold"), 8.75)
        self.assertEqual(worst_slack(backward, "slow", "setup"), 45.25)

    def test_unknown_clock_fails(self):
        slacks = read_flow_report(CASES / "known.rpt")["slacks"]
        with self.assertRaises(FlowError):
            worst_slack(slacks, "slow", "setup", "clk_missing")

    def test_derate_takes_the_smaller_side(self):
        # late 8% and early 5%, then late 5% and early 8%
        self.assertAlmostEqual(derate_pct(read_flow_report(CASES / "known.rpt")["derate"]), 5.0)
        self.assertAlmostEqual(derate_pct(read_flow_report(CASES / "early_larger.rpt")["derate"]), 5.0)
        self.assertAlmostEqual(derate_pct({"max": (216.0, 200.0), "min": (92.0, 100.0)}), 8.0)

    def test_no_derate_is_zero(self):
        self.assertAlmostEqual(derate_pct(read_flow_report(CASES / "no_derate.rpt")["derate"]), 0.0)

    def test_one_sided_derate_is_zero(self):
        self.assertAlmostEqual(derate_pct(read_flow_report(CASES / "late_only.rpt")["derate"]), 0.0)

    def test_reversed_derate_is_negative(self):
        self.assertAlmostEqual(derate_pct({"max": (190.0, 200.0), "min": (105.0, 100.0)}), -5.0)

    def test_zero_plain_delay_fails(self):
        with self.assertRaises(FlowError):
            derate_pct({"max": (1.0, 0.0), "min": (1.0, 1.0)})

    def test_missing_and_garbled_reports_fail(self):
        for name in ("no_fast_hold.rpt", "no_derate_min.rpt", "no_cells.rpt", "garbled_slack.rpt",
                     "garbled_derate.rpt", "empty.rpt", "truncated.rpt", "absent.rpt"):
            with self.subTest(name=name), self.assertRaises(FlowError):
                read_flow_report(CASES / name)


class RouteLog(unittest.TestCase):
    def test_last_iteration_counts(self):
        self.assertEqual(read_route_violations(CASES / "route_clean.txt"), 0)
        self.assertEqual(read_route_violations(CASES / "route_left.txt"), 3)

    def test_unfinished_or_missing_fails(self):
        for name in ("route_unfinished.txt", "route_no_count.txt", "absent.txt"):
            with self.subTest(name=name), self.assertRaises(FlowError):
                read_route_violations(CASES / name)


def sources(folder):
    """a small tree with the files that the layout is made from"""
    for name, text in (("rtl/tx_logic.sv", "module tx_logic; endmodule\n"), ("flow/config.mk", "export X = 1\n"),
                       ("flow/tx_logic.sdc", "set_timing_derate -late 1.05\n"), ("flow/run.sh", "true\n")):
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


class Sources(unittest.TestCase):
    def test_key_follows_the_sources(self):
        with tempfile.TemporaryDirectory() as one, tempfile.TemporaryDirectory() as two:
            sources(one)
            sources(two)
            self.assertEqual(source_key(one), source_key(two))
            (Path(two) / "flow" / "tx_logic.sdc").write_text("set_timing_derate -late 1.00\n")
            self.assertNotEqual(source_key(one), source_key(two))
            sources(two)
            (Path(two) / "rtl" / "extra.sv").write_text("module extra; endmodule\n")
            self.assertNotEqual(source_key(one), source_key(two))
            # a file that the layout is not made from leaves the key alone
            (Path(one) / "flow" / "plot_layout.py").write_text("print()\n")
            (Path(two) / "rtl" / "extra.sv").unlink()
            self.assertEqual(source_key(one), source_key(two))

    def test_key_without_sources_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FlowError):
                source_key(folder)
            (Path(folder) / "rtl").mkdir()
            (Path(folder) / "rtl" / "a.sv").write_text("module a; endmodule\n")
            with self.assertRaises(FlowError):
                source_key(folder)

    def test_stamp(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertIsNone(read_stamp(folder))
            (Path(folder) / "layout.json").write_text('{"key": "ab", "cpu_s": 12.5}\n')
            self.assertEqual(read_stamp(folder), {"key": "ab", "cpu_s": 12.5})
            for text in ('{"key": "ab"}', '{"cpu_s": 3}', "not json", '{"key": 1, "cpu_s": 3}'):
                (Path(folder) / "layout.json").write_text(text)
                with self.subTest(text=text), self.assertRaises(FlowError):
                    read_stamp(folder)


class Layout(unittest.TestCase):
    """layout() runs the flow once for a set of sources, and again when they change, with the flow itself replaced"""

    def setUp(self):
        self.runs = []
        self.saved = bench.flow.run_flow

        def fake_run(work):
            self.runs.append(work)
            work.mkdir(parents=True, exist_ok=True)
            return 30.0 + len(self.runs)

        bench.flow.run_flow = fake_run

    def tearDown(self):
        bench.flow.run_flow = self.saved

    def test_made_once_then_read(self):
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder) / "flow"
            self.assertEqual(bench.flow.layout(work, "one"), (True, 31.0))
            self.assertEqual(bench.flow.layout(work, "one"), (False, 31.0))
            self.assertEqual(len(self.runs), 1)
            self.assertEqual(bench.flow.layout(work, "two"), (True, 32.0))
            self.assertEqual(bench.flow.layout(work, "two"), (False, 32.0))
            self.assertEqual(len(self.runs), 2)

    def test_garbled_stamp_makes_it_again(self):
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder) / "flow"
            bench.flow.layout(work, "one")
            (work / "layout.json").write_text("{")
            self.assertEqual(bench.flow.layout(work, "one"), (True, 32.0))
            self.assertEqual(len(self.runs), 2)

    def test_failed_flow_leaves_no_stamp(self):
        def failing(work):
            work.mkdir(parents=True, exist_ok=True)
            raise FlowError("the flow stopped")

        bench.flow.run_flow = failing
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder) / "flow"
            with self.assertRaises(FlowError):
                bench.flow.layout(work, "one")
            self.assertIsNone(read_stamp(work))


class Bench(unittest.TestCase):
    def test_missing_run_fails(self):
        result = subprocess.run([sys.executable, "-m", "bench.flow", "--read", "--work", str(CASES / "absent")],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no flow report", result.stderr)
        self.assertNotIn("route_violations", result.stdout)


class LayoutPlot(unittest.TestCase):
    def test_missing_layout_fails(self):
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        with tempfile.TemporaryDirectory() as folder:
            png = Path(folder) / "layout.png"
            result = subprocess.run([python, str(ROOT / "flow" / "plot_layout.py"), str(CASES / "absent.gds"), str(png)],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("no layout", result.stderr)
            self.assertFalse(png.exists())


if __name__ == "__main__":
    unittest.main()
