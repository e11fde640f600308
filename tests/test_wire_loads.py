import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from bench import wire_loads
from bench.results import ResultsError

CASES = Path(__file__).resolve().parent / "cases" / "wire_loads"
ROOT = CASES.parents[2]
CONFIG = CASES / "config.toml"
ROWS = ("eye_height", "energy", "serialiser_edge", "return_loss", "level_ratio", "margin_1e12", "duty_residual")
CORNERS = ("tt", "ss_hot")

# bench folders of each case run, written by setUp as signoff leaves them, so that no deck is committed
NOMINAL_BENCHES = ("lane/tt", "lane/ss_hot", "model/tt", "model/ss_hot", "ser4to1/tt", "ser4to1/ss_hot",
                   "return_loss/tt", "return_loss/ss_hot")
DOUBLED_BENCHES = ("lane/tt", "ser4to1/tt", "ser4to1/ss_hot", "return_loss/tt", "return_loss/ss_hot")


def bench_folder(folder, cwire):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("* corner\n.option seed=1 \n.param vdd=0.7\n.param cwire=1.5e-16\n")
    (folder / "cells.spice").write_text("* The cells\n.subckt leaf a vss\nC1 a vss {cwire}\n.ends\n")
    scaled = "" if cwire is None else ".param cwire=%s\n" % cwire
    (folder / "run").mkdir(exist_ok=True)
    (folder / "run" / "bench.sp").write_text("* bench\n.include %s\n.include %s\n%sX1 a 0 leaf\n.end\n"
                                             % (folder / "header.spice", folder / "cells.spice", scaled))


class CaseRuns(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.nominal = Path(self.folder.name) / "nominal"
        self.doubled = Path(self.folder.name) / "doubled"
        shutil.copytree(CASES / "nominal", self.nominal)
        shutil.copytree(CASES / "doubled", self.doubled)
        for bench in NOMINAL_BENCHES:
            bench_folder(self.nominal / "spec" / bench, None)
        for bench in DOUBLED_BENCHES:
            bench_folder(self.doubled / "spec" / bench, "3e-16")

    def build(self):
        return wire_loads.build(self.nominal, self.doubled, 2.0, CONFIG, ROOT, ROWS, CORNERS)

    def table(self):
        text, gaps = self.build()
        lines = text.splitlines()
        cells = {}
        for index, line in enumerate(lines):
            if line.startswith("   * - ``"):
                row = [line[len("   * - "):]] + [lines[index + k][len("     - "):] for k in range(1, 7)]
                cells[(row[0].strip("`"), row[1])] = row[2:]
        return cells, gaps, text

    def assertFails(self, words):
        with self.assertRaises(ResultsError) as caught:
            self.build()
        self.assertIn(words, str(caught.exception))


class KnownFigures(CaseRuns):
    def test_both_runs_with_change_and_limit(self):
        cells, _, _ = self.table()
        self.assertEqual(cells[("eye_height", "tt")],
                         ["schematic", "43.64 mV, margin 13.64 mV", "41.2 mV, margin 11.2 mV", "-2.44 mV",
                          "at least 30 mV"])
        self.assertEqual(cells[("serialiser_edge", "tt")][1:4],
                         ["10.53 ps, margin 4.47 ps", "13.1 ps, margin 1.9 ps", "+2.57 ps"])

    def test_negative_margins_show_as_missed(self):
        cells, _, _ = self.table()
        self.assertEqual(cells[("serialiser_edge", "ss_hot")][2], "15.62 ps, margin -0.62 ps, missed")
        self.assertEqual(cells[("return_loss", "ss_hot")][2:4], ["7.9 dB, margin -0.1 dB, missed", "-0.37 dB"])

    def test_no_change_has_no_sign(self):
        path = self.doubled / "spec" / "values.csv"
        path.write_text(path.read_text().replace("return_loss,tt,8.41", "return_loss,tt,8.82"))
        cells, _, _ = self.table()
        self.assertEqual(cells[("return_loss", "tt")][3], "0 dB")

    def test_two_sided_limit_takes_the_nearer_side(self):
        cells, _, _ = self.table()
        self.assertEqual(cells[("level_ratio", "ss_hot")][1], "1.06, margin 0.04")
        self.assertEqual(cells[("level_ratio", "tt")][2], "0.92, margin 0.02")

    def test_model_row_says_model(self):
        cells, _, _ = self.table()
        self.assertEqual(cells[("margin_1e12", "tt")][:2], ["model", "29.07 mV, margin 19.07 mV"])

    def test_runs_are_named_with_their_times_and_cwire(self):
        _, _, text = self.table()
        self.assertIn("sign-off run, report.json of ", text)
        self.assertIn("(signoff 1.6c, verdict OPEN)", text)
        self.assertIn("``signoff sim`` with PINTREL_WIRE_LOAD=2 (values.csv of ", text)
        self.assertIn("cwire at 0.15 fF on every local net", text)
        self.assertIn("cwire at 0.3 fF", text)

    def test_worst_of_one_corner_in_both_orders(self):
        path = self.doubled / "spec" / "values.csv"
        original = path.read_text()
        for first, second in (("38.5", "36.25"), ("36.25", "38.5")):
            with self.subTest(first=first):
                path.write_text(original + "eye_height,\"ss_hot, seed 1\",%s,mV,schematic\n"
                                           "eye_height,\"ss_hot, seed 2\",%s,mV,schematic\n" % (first, second))
                bench_folder(self.doubled / "spec" / "lane" / "ss_hot", "3e-16")
                cells, _, _ = self.table()
                self.assertEqual(cells[("eye_height", "ss_hot")][2:4], ["36.25 mV, margin 6.25 mV", "-1.52 mV"])


class Missing(CaseRuns):
    def test_benches_without_results_say_not_run(self):
        cells, gaps, _ = self.table()
        self.assertEqual(cells[("eye_height", "ss_hot")][2:4], ["not run", "not compared"])
        self.assertEqual(cells[("margin_1e12", "tt")][2], "not run")
        self.assertEqual(cells[("duty_residual", "tt")][1:3], ["not run", "not run"])
        self.assertIn("eye_height at ss_hot in the doubled run: not run", gaps)
        self.assertIn("duty_residual at tt in the sign-off run: not run", gaps)
        self.assertEqual(len(gaps), 8)

    def test_row_of_one_corner_is_not_judged_elsewhere(self):
        cells, gaps, _ = self.table()
        self.assertEqual(cells[("energy", "ss_hot")][1:4], ["not judged at ss_hot"] * 2 + ["not compared"])
        self.assertFalse([gap for gap in gaps if gap.startswith("energy")])

    def test_bench_that_ran_without_a_figure_is_a_failure(self):
        path = self.doubled / "spec" / "values.csv"
        path.write_text("".join(line for line in path.read_text().splitlines(True)
                                if not line.startswith("return_loss,tt")))
        cells, gaps, _ = self.table()
        self.assertEqual(cells[("return_loss", "tt")][2], wire_loads.NO_FIGURE)
        self.assertIn("return_loss at tt in the doubled run: %s" % wire_loads.NO_FIGURE, gaps)

    def test_missing_doubled_run_fails(self):
        shutil.rmtree(self.doubled)
        self.assertFails("make wire-loads")

    def test_missing_values_fail(self):
        (self.doubled / "spec" / "values.csv").unlink()
        self.assertFails("missing")

    def test_missing_report_fails(self):
        (self.nominal / "report.json").unlink()
        self.assertFails("report.json")

    def test_row_missing_from_the_configuration_fails(self):
        with self.assertRaises(ResultsError):
            wire_loads.build(self.nominal, self.doubled, 2.0, CONFIG, ROOT, ROWS + ("retimer_delay_max",), CORNERS)


class Garbled(CaseRuns):
    def test_garbled_figure_fails(self):
        path = self.doubled / "spec" / "values.csv"
        path.write_text(path.read_text().replace("8.41", "8.4l"))
        self.assertFails("not a number")

    def test_garbled_report_fails(self):
        (self.nominal / "report.json").write_text('{"name": "pintrel", "verdict": ')
        self.assertFails("garbled")

    def test_run_that_did_not_scale_cwire_fails(self):
        bench_folder(self.doubled / "spec" / "return_loss" / "tt", None)
        self.assertFails("not 3e-16 F")

    def test_sign_off_run_with_scaled_cwire_fails(self):
        bench_folder(self.nominal / "spec" / "ser4to1" / "ss_hot", "3e-16")
        self.assertFails("not 1.5e-16 F")

    def test_bench_without_header_deck_fails(self):
        for deck in (self.doubled / "spec" / "lane" / "tt").rglob("*.sp"):
            deck.unlink()
        self.assertFails("wire load is unknown")

    def test_other_cells_than_the_sign_off_run_fail(self):
        (self.doubled / "spec" / "ser4to1" / "tt" / "cells.spice").write_text("* The cells, changed\n")
        self.assertFails("other cells")

    def test_factor_of_one_fails(self):
        with self.assertRaises(ResultsError):
            wire_loads.build(self.nominal, self.doubled, 1.0, CONFIG, ROOT, ROWS, CORNERS)


class Datasheet(CaseRuns):
    PAGE = "Wire loads\n----------\n\nText.\n\n%s\nold table\n%s\n\nNext\n----\n" % (wire_loads.BEGIN, wire_loads.END)

    def test_block_is_replaced_and_the_rest_kept(self):
        text, _ = self.build()
        page = wire_loads.replace_block(self.PAGE, text)
        self.assertNotIn("old table", page)
        self.assertTrue(page.startswith("Wire loads\n----------\n\nText.\n\n" + wire_loads.BEGIN))
        self.assertTrue(page.endswith(wire_loads.END + "\n\nNext\n----\n"))
        self.assertEqual(wire_loads.replace_block(page, text), page)

    def test_page_without_one_block_fails(self):
        for page in ("no block\n", self.PAGE + wire_loads.BEGIN + "\n"):
            with self.subTest(page=page[:20]), self.assertRaises(ResultsError):
                wire_loads.replace_block(page, "table")

    def command(self, *extra):
        page = Path(self.folder.name) / "datasheet.rst"
        page.write_text(self.PAGE)
        arguments = ["wire_loads", "--nominal", str(self.nominal), "--doubled", str(self.doubled),
                     "--config", str(CONFIG), "--datasheet", str(page)] + list(extra)
        errors = io.StringIO()
        with mock.patch.object(sys, "argv", arguments), mock.patch.object(wire_loads, "ROWS", ROWS), \
                mock.patch.object(wire_loads, "CORNERS", CORNERS), contextlib.redirect_stderr(errors), \
                contextlib.redirect_stdout(io.StringIO()):
            try:
                status = wire_loads.main()
            except ResultsError:
                status = None
        return status, errors.getvalue(), page.read_text()

    def test_missing_figures_are_written_and_fail_the_command(self):
        status, errors, page = self.command()
        self.assertEqual(status, 1, errors)
        self.assertIn("not run", page)
        self.assertIn("8 figures missing", errors)

    def test_partial_run_passes_with_the_flag(self):
        status, errors, page = self.command("--partial")
        self.assertEqual(status, 0, errors)
        self.assertIn("41.2 mV, margin 11.2 mV", page)
        self.assertIn("missing duty_residual at tt in the sign-off run: not run", errors)

    def test_garbled_run_writes_nothing(self):
        path = self.doubled / "spec" / "values.csv"
        path.write_text(path.read_text().replace("8.41", "x"))
        status, errors, page = self.command("--partial")
        self.assertIsNone(status)
        self.assertEqual(page, self.PAGE)


class Configured(unittest.TestCase):
    def test_benches_of_the_configuration_in_order(self):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            found = wire_loads.configured(CONFIG, ROOT, ["return_loss", "duty", "lane"])
        self.assertEqual(found, ["return_loss", "lane"])
        self.assertIn("bench duty is not in", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
