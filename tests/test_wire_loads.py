import contextlib
import io
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from bench import wire_loads
from bench.results import ResultsError

CASES = Path(__file__).resolve().parent / "cases" / "wire_loads"
ROOT = CASES.parents[2]
CONFIG = CASES / "config.toml"
PLAN = ((2.0, ("lane", "model", "ser16to4", "return_loss"), ("tt", "ss_hot")),
        (3.0, ("ser16to4", "lane"), ("ss_hot",)))
BLOCK_FIGURES = (("ser16to4.capture_setup_ps", 30, None, "ps"),
                 ("ser16to4.clk_div_period_error_ps", None, None, "ps"))
FAILURE = "ser16to4 bench failed: lane contents differ from the mapping"


def bench_folder(folder, cwire):
    """The header, cells and one deck that signoff and a bench leave beside each command.log."""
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
        self.scaled = Path(self.folder.name) / "scaled"
        shutil.copytree(CASES / "nominal", self.nominal)
        shutil.copytree(CASES / "scaled", self.scaled)

        # the cases hold each log as .txt; the run folders that signoff leaves name them .log
        for case in list(Path(self.folder.name).rglob("*.txt")):
            case.rename(case.with_suffix(".log"))
        for log in self.nominal.rglob("command.log"):
            bench_folder(log.parent, None)
        for factor, cwire in (("x2", "3e-16"), ("x3", "4.5e-16")):
            for log in (self.scaled / factor).rglob("command.log"):
                bench_folder(log.parent, cwire)

    def run_folder(self, factor, bench, corner):
        return self.scaled / factor / bench / corner

    def log(self, factor, bench, corner):
        return self.run_folder(factor, bench, corner) / "spec" / bench / corner / "command.log"

    def build(self):
        return wire_loads.build(self.nominal, self.scaled, CONFIG, ROOT, PLAN, BLOCK_FIGURES)

    def tables(self):
        """{table title: {(first cell, second cell): remaining cells}}, the whole text and the gaps."""
        text, gaps = self.build()
        rows, title = {}, None
        for line in text.splitlines():
            if line.startswith(".. list-table:: "):
                title = line[len(".. list-table:: "):]
                rows[title] = []
            elif line.startswith("   * - "):
                rows[title].append([line[len("   * - "):].strip("`")])
            elif line.startswith("     - "):
                rows[title][-1].append(line[len("     - "):])
        tables = {title: {tuple(row[:2]): row[2:] for row in found[1:]} for title, found in rows.items()}
        return tables, text, gaps

    def main_table(self):
        tables, _, gaps = self.tables()
        return tables["Margins with nominal wire loads and wire load x2 (cwire 0.3 fF)"], gaps

    def assertFails(self, words):
        with self.assertRaises(ResultsError) as caught:
            self.build()
        self.assertIn(words, str(caught.exception))


class KnownFigures(CaseRuns):
    def test_both_runs_with_limit_and_margin_change(self):
        cells, _ = self.main_table()
        self.assertEqual(cells[("eye_height", "tt")],
                         ["schematic", "at least 30 mV", "43.64 mV, margin 13.64 mV", "41.2 mV, margin 11.2 mV",
                          "-2.44 mV"])
        self.assertEqual(cells[("retimer_delay_max", "tt")][2:],
                         ["26.1 ps, margin 8.9 ps", "28.4 ps, margin 6.6 ps", "-2.3 ps"])

    def test_two_sided_limit_takes_the_nearer_side(self):
        cells, _ = self.main_table()
        self.assertEqual(cells[("level_ratio", "tt")][2:], ["0.994, margin 0.094", "0.92, margin 0.02", "-0.074"])
        self.assertEqual(cells[("level_ratio", "ss_hot")][2:], ["1.06, margin 0.04", "1.03, margin 0.07", "+0.03"])

    def test_negative_margins_are_bold(self):
        cells, _ = self.main_table()
        self.assertEqual(cells[("return_loss", "ss_hot")][3:], ["**7.9 dB, margin -0.1 dB, missed**", "-0.37 dB"])
        self.assertEqual(cells[("eye_height_stretch", "tt")][2:4],
                         ["43.64 mV, margin 1.64 mV", "**41.2 mV, margin -0.8 mV, stretch missed**"])

    def test_row_of_one_corner_shows_the_figure_without_a_margin(self):
        cells, _ = self.main_table()
        self.assertEqual(cells[("energy", "ss_hot")][2:],
                         ["0.45 pJ/bit, not judged at ss_hot", "0.47 pJ/bit, not judged at ss_hot",
                          "figure +0.02 pJ/bit"])

    def test_model_row_and_block_figure(self):
        cells, _ = self.main_table()
        self.assertEqual(cells[("margin_1e12", "ss_hot")][:1] + cells[("margin_1e12", "ss_hot")][4:],
                         ["model", "-0.67 mV"])
        self.assertEqual(cells[("ser16to4.capture_setup_ps", "tt")][1:],
                         ["at least 30 ps", "48 ps, margin 18 ps", "44.2 ps, margin 14.2 ps", "-3.8 ps"])

    def test_unchanged_margin_has_no_sign(self):
        for path in (self.log("x2", "return_loss", "tt"), self.run_folder("x2", "return_loss", "tt") / "spec" /
                     "values.csv"):
            path.write_text(path.read_text().replace("8.41", "8.82"))
        cells, _ = self.main_table()
        self.assertEqual(cells[("return_loss", "tt")][4], "0 dB")

    def test_runs_are_named_with_their_times_and_cwire(self):
        tables, text, _ = self.tables()
        self.assertIn("sign-off run of ", text)
        self.assertIn("/nominal/ (signoff 1.6c, verdict OPEN)", text)
        self.assertIn("cwire at 0.15 fF on every local net", text)
        self.assertIn("with wire load x3 (cwire 0.45 fF)", text)
        runs = tables["Runs with scaled wire loads"]
        self.assertEqual(runs[("lane", "tt")][:2], ["x2", "passed"])
        self.assertRegex(runs[("lane", "tt")][2], r"^\d{4}-\d\d-\d\d \d\d:\d\d UTC$")
        self.assertEqual(runs[("model", "ss_hot")][3], "95.0")

    def test_values_with_several_entries_at_a_corner_take_the_worst_in_both_orders(self):
        path = self.run_folder("x2", "lane", "ss_hot") / "spec" / "values.csv"
        original = path.read_text().replace("eye_height,ss_hot,36.25,mV,schematic\n", "")
        for first, second in (("38.5", "36.25"), ("36.25", "38.5")):
            with self.subTest(first=first):
                path.write_text(original + "eye_height,\"ss_hot, seed 1\",%s,mV,schematic\n"
                                           "eye_height,\"ss_hot, seed 2\",%s,mV,schematic\n" % (first, second))
                cells, _ = self.main_table()
                self.assertEqual(cells[("eye_height", "ss_hot")][3:], ["36.25 mV, margin 6.25 mV", "-1.52 mV"])

    def test_largest_share_of_margin_lost_in_both_orders(self):
        line = wire_loads.Line
        entry = wire_loads.Entry
        figures = {figure.name: figure for figure in wire_loads.expected_figures(
            wire_loads.results.read_configuration(CONFIG, ROOT), wire_loads.row_figures(CONFIG, ROOT))}
        small = line(figures["return_loss"], "tt", entry("", 8.82, 0.82), entry("", 8.41, 0.41))
        large = line(figures["ser16to4_setup"], "tt", entry("", 52.3, 22.3), entry("", 47.9, 17.9))
        self.assertIs(wire_loads.largest_loss([small, large]), small)
        self.assertIs(wire_loads.largest_loss([large, small]), small)

    def test_largest_share_leaves_out_stretch_rows(self):
        # without return_loss at ss_hot, which loses 137% of its margin, level_ratio at tt loses most (79%),
        # less than eye_height_stretch at tt (149%)
        for path in (self.log("x2", "return_loss", "ss_hot"),
                     self.run_folder("x2", "return_loss", "ss_hot") / "spec" / "values.csv"):
            path.write_text(path.read_text().replace("7.9", "8.27"))
        _, text, _ = self.tables()
        self.assertIn("the margin falls most in level_ratio at tt, by 0.074 or 79% of its nominal 0.094.", text)
        self.assertIn("No limit is missed with wire load x2 by a figure that a run gave.", text)

    def test_summary_names_missed_limits_and_broken_runs(self):
        _, text, _ = self.tables()
        self.assertIn("With wire load x2 these limits are missed: return_loss at ss_hot.", text)
        self.assertIn("2 of them failed or were not run: ser16to4 at ss_hot, wire load x2 (failed), "
                      "lane at ss_hot, wire load x3 (not run).", text)
        self.assertIn("by 0.37 dB or 137% of its nominal 0.27 dB", text)


class MarginRun(CaseRuns):
    def test_triple_load_table_beside_nominal_and_doubled(self):
        tables, text, _ = self.tables()
        cells = tables["Margin run with wire load x3"]
        self.assertEqual(cells[("retimer_delay_max", "ss_hot")],
                         ["at most 35 ps", "30.66 ps, margin 4.34 ps",
                          "failed: %s (printed 54.53 ps)" % FAILURE, "**38.2 ps, margin -3.2 ps, missed**",
                          "-7.54 ps"])
        self.assertEqual(cells[("ser16to4.capture_setup_ps", "ss_hot")][3:], ["33 ps, margin 3 ps", "-7.5 ps"])
        self.assertNotIn(("retimer_delay_max", "tt"), cells)
        self.assertIn("The margin run takes benches ser16to4 and lane at ss_hot with wire load x3", text)
        self.assertIn("With wire load x3 these limits are missed: ser16to4_setup at ss_hot, retimer_delay_max at "
                      "ss_hot.", text)

    def test_missing_triple_load_run_is_not_run(self):
        tables, _, gaps = self.tables()
        cells = tables["Margin run with wire load x3"]
        self.assertTrue(cells[("eye_height", "ss_hot")][3].startswith("not run: no run folder "))
        self.assertEqual(cells[("eye_height", "ss_hot")][4], "not compared")
        self.assertIn("lane at ss_hot in the run with wire load x3 not run", "\n".join(gaps))


class FailedAndMissing(CaseRuns):
    def test_failed_corner_leaves_the_others_figures(self):
        cells, gaps = self.main_table()
        self.assertEqual(cells[("ser16to4_setup", "ss_hot")][3:],
                         ["failed: %s (printed 9.09 ps)" % FAILURE, "not compared"])
        self.assertEqual(cells[("ser16to4_setup", "tt")][3], "47.9 ps, margin 17.9 ps")
        self.assertEqual(cells[("ser16to4.clk_div_period_error_ps", "ss_hot")][3], "failed: %s" % FAILURE)
        self.assertIn("ser16to4 at ss_hot in the run with wire load x2 failed: %s" % FAILURE, gaps)

    def test_run_that_printed_no_reason_takes_signoffs_line(self):
        path = self.log("x2", "ser16to4", "ss_hot")
        path.write_text(path.read_text().replace(FAILURE + "\n", ""))
        cells, _ = self.main_table()
        self.assertEqual(cells[("ser16to4_setup", "ss_hot")][3],
                         "failed: ser16to4 ss_hot: the command of bench ser16to4 exited with 1: cpu_s = 98.4; "
                         "see command.log (printed 9.09 ps)")

    def test_log_cut_off_before_cpu_s_is_a_failure(self):
        path = self.log("x2", "return_loss", "tt")
        path.write_text("min_db = 8.41\n")
        values = self.run_folder("x2", "return_loss", "tt") / "spec" / "values.csv"
        values.write_text("row,where,value,unit,netlist\n")
        cells, gaps = self.main_table()
        self.assertEqual(cells[("return_loss", "tt")][3],
                         "failed: its log ends without cpu_s, so the bench was cut off (printed 8.41 dB)")
        self.assertTrue([gap for gap in gaps if gap.startswith("return_loss at tt in the run with wire load x2")])

    def test_run_without_values_is_a_failure(self):
        (self.run_folder("x2", "model", "tt") / "spec" / "values.csv").unlink()
        cells, _ = self.main_table()
        self.assertEqual(cells[("margin_1e12", "tt")][3], "failed: signoff sim wrote no values.csv (printed 28.5 mV)")

    def test_missing_run_takes_the_reason_from_signoffs_output(self):
        folder = self.run_folder("x2", "model", "ss_hot")
        shutil.rmtree(folder)
        cells, gaps = self.main_table()
        self.assertTrue(cells[("margin_1e12", "ss_hot")][3].startswith("not run: no run folder "))
        folder.with_name("ss_hot.log").write_text("signoff: error: no bench model in the configuration\n")
        cells, gaps = self.main_table()
        self.assertEqual(cells[("margin_1e12", "ss_hot")][3],
                         "not run: signoff: error: no bench model in the configuration")
        self.assertIn("model at ss_hot in the run with wire load x2 not run: signoff: error: no bench model in the "
                      "configuration", gaps)

    def test_figure_that_a_bench_does_not_print(self):
        cells, gaps = self.main_table()
        self.assertEqual(cells[("ser16to4.clk_div_period_error_ps", "tt")][2:],
                         ["not printed by ser16to4 at tt", "not printed by ser16to4 at tt", "not compared"])
        self.assertIn("ser16to4.clk_div_period_error_ps at tt in the run with wire load x2: not printed", gaps)
        self.assertIn("ser16to4.clk_div_period_error_ps at tt in the sign-off run: not printed", gaps)
        self.assertEqual(len(gaps), 6)

    def test_failed_corner_of_the_sign_off_run(self):
        path = self.nominal / "spec" / "return_loss" / "ss_hot" / "command.log"
        path.write_text("return_loss bench failed: no operating point\ncpu_s = 1.0\n")
        values = self.nominal / "spec" / "values.csv"
        values.write_text("".join(line for line in values.read_text().splitlines(True)
                                  if not line.startswith("return_loss,")))
        cells, gaps = self.main_table()
        self.assertEqual(cells[("return_loss", "ss_hot")][2], "failed: return_loss bench failed: no operating point")
        self.assertEqual(cells[("return_loss", "tt")][2:4], ["8.82 dB, margin 0.82 dB", "8.41 dB, margin 0.41 dB"])
        self.assertIn("return_loss at ss_hot in the sign-off run failed: return_loss bench failed: no operating point",
                      gaps)

    def test_bench_missing_from_the_configuration_is_not_run(self):
        plan = PLAN + ((2.0, ("duty",), ("tt",)),)
        text, gaps = wire_loads.build(self.nominal, self.scaled, CONFIG, ROOT, plan, BLOCK_FIGURES)
        self.assertIn("duty at tt in the run with wire load x2 not run: bench duty is not in", "\n".join(gaps))

    def test_missing_run_folder_fails(self):
        shutil.rmtree(self.scaled)
        self.assertFails("make wire-loads")

    def test_missing_report_fails(self):
        (self.nominal / "report.json").unlink()
        self.assertFails("report.json")

    def test_missing_sign_off_values_fail(self):
        (self.nominal / "spec" / "values.csv").unlink()
        self.assertFails("missing")


class Garbled(CaseRuns):
    def test_garbled_values_fail(self):
        path = self.run_folder("x2", "return_loss", "tt") / "spec" / "values.csv"
        path.write_text(path.read_text().replace("8.41", "8.4l"))
        self.assertFails("not a number")

    def test_garbled_figure_in_a_log_fails(self):
        path = self.log("x2", "lane", "tt")
        path.write_text(path.read_text().replace("level_ratio = 0.92", "level_ratio = 0.9b2"))
        self.assertFails("garbled log")

    def test_figure_printed_twice_fails(self):
        path = self.log("x2", "model", "tt")
        path.write_text("margin_mv = 28.5\n" + path.read_text())
        self.assertFails("printed twice")

    def test_log_that_disagrees_with_its_values_fails(self):
        path = self.log("x2", "return_loss", "ss_hot")
        path.write_text(path.read_text().replace("7.9", "8.9"))
        self.assertFails("values.csv of")

    def test_unparsed_line_in_a_run_with_values_fails(self):
        path = self.log("x2", "lane", "tt")
        path.write_text("Traceback (most recent call last):\n" + path.read_text())
        self.assertFails("unparsed line")

    def test_garbled_report_fails(self):
        (self.nominal / "report.json").write_text('{"name": "pintrel", "verdict": ')
        self.assertFails("garbled")

    def test_run_that_did_not_scale_cwire_fails(self):
        bench_folder(self.log("x2", "return_loss", "tt").parent, None)
        self.assertFails("not 3e-16 F")

    def test_triple_load_run_with_doubled_cwire_fails(self):
        bench_folder(self.log("x3", "ser16to4", "ss_hot").parent, "3e-16")
        self.assertFails("not 4.5e-16 F")

    def test_sign_off_run_with_scaled_cwire_fails(self):
        bench_folder(self.nominal / "spec" / "lane" / "ss_hot", "3e-16")
        self.assertFails("not 1.5e-16 F")

    def test_bench_without_header_deck_fails(self):
        for deck in self.log("x2", "lane", "tt").parent.rglob("*.sp"):
            deck.unlink()
        self.assertFails("wire load is unknown")

    def test_other_cells_than_the_sign_off_run_fail(self):
        (self.log("x2", "model", "tt").parent / "cells.spice").write_text("* The cells, changed\n")
        self.assertFails("other cells")

    def test_factor_of_one_fails(self):
        with self.assertRaises(ResultsError):
            wire_loads.build(self.nominal, self.scaled, CONFIG, ROOT, ((1.0, ("lane",), ("tt",)),), BLOCK_FIGURES)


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
        arguments = ["--nominal", str(self.nominal), "--scaled", str(self.scaled), "--config", str(CONFIG),
                     "--datasheet", str(page)] + list(extra)
        errors = io.StringIO()
        with mock.patch.object(wire_loads, "PLAN", PLAN), \
                mock.patch.object(wire_loads, "BLOCK_FIGURES", BLOCK_FIGURES), \
                contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            try:
                status = wire_loads.main(arguments)
            except ResultsError:
                status = None
        return status, errors.getvalue(), page.read_text()

    def test_missing_runs_and_figures_are_written_and_fail_the_command(self):
        status, errors, page = self.command()
        self.assertEqual(status, 1, errors)
        self.assertIn("failed: %s" % FAILURE, page)
        self.assertIn("6 runs or figures missing", errors)

    def test_partial_run_passes_with_the_flag(self):
        status, errors, page = self.command("--partial")
        self.assertEqual(status, 0, errors)
        self.assertIn("41.2 mV, margin 11.2 mV", page)

    def test_garbled_run_writes_nothing(self):
        path = self.run_folder("x2", "return_loss", "tt") / "spec" / "values.csv"
        path.write_text(path.read_text().replace("8.41", "x"))
        status, _, page = self.command("--partial")
        self.assertIsNone(status)
        self.assertEqual(page, self.PAGE)


class Runs(unittest.TestCase):
    def test_every_run_in_the_order_of_the_benches(self):
        errors = io.StringIO()
        plan = ((2.0, ("lane", "duty", "return_loss"), ("tt", "ss_hot")), (3.0, ("return_loss",), ("ss_hot",)))
        with contextlib.redirect_stderr(errors):
            runs = wire_loads.runs_to_make(CONFIG, ROOT, Path("out"), plan)
        self.assertEqual([(factor, bench, corner, str(folder)) for factor, bench, corner, folder in runs],
                         [(2.0, "lane", "tt", "out/x2/lane/tt"), (2.0, "lane", "ss_hot", "out/x2/lane/ss_hot"),
                          (2.0, "return_loss", "tt", "out/x2/return_loss/tt"),
                          (2.0, "return_loss", "ss_hot", "out/x2/return_loss/ss_hot"),
                          (3.0, "return_loss", "ss_hot", "out/x3/return_loss/ss_hot")])
        self.assertIn("bench duty is not in", errors.getvalue())

    def test_every_row_of_the_benches_is_expected(self):
        configuration = wire_loads.results.read_configuration(wire_loads.results.CONFIG, ROOT)
        figures = wire_loads.row_figures(wire_loads.results.CONFIG, ROOT)
        names = [figure.name for figure in wire_loads.expected_figures(configuration, figures)]
        for name in ("prbs_corners", "eye_height", "eye_width", "level_ratio", "margin_1e12", "ser16to4_setup",
                     "retimer_delay_min", "serialiser_swing", "driver_wrong_side", "driver_code_error",
                     "return_loss", "duty_residual", "duty_rise_skew", "duty_window_error", "duty_code_step",
                     "sensor_filter_tau", "ser16to4.clk_div_period_error_ps", "driver.output_cap_ff"):
            self.assertIn(name, names)
        for name in ("channel_loss_nyquist", "logic_bench", "flow_violations"):
            self.assertNotIn(name, names)


if __name__ == "__main__":
    unittest.main()
