import json
import os
import shutil
import tempfile
import unittest
from pathlib import Path

from bench import results

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
RUN = CASES / "results_run"
CONFIG = CASES / "results_config.toml"

# what each bench run of the case prints into the command.log that signoff keeps,
# written into the copied run by setUp so that no log file is committed
BENCH_LOGS = {
    "spec/channel/tt": "loss_12g5_db = 16.01\ncpu_s = 30.0\n",
    "spec/ser4to1/ss_hot": ("swing_mv = 290\nedge_ps = 16.3\npower_main_uw = 1600\npower_pre_uw = 800\n"
                            "power_post_uw = 900\ncpu_s = 150.0\n"),
    "spec/ser4to1/tt": ("swing_mv = 320\nedge_ps = 12.1\npower_main_uw = 2000\npower_pre_uw = 1000\n"
                        "power_post_uw = 1000\ncpu_s = 120.0\n"),
    "spec/clk_buf/tt": "step_ps = 0.41\npower_uw = 400\ncpu_s = 6.0\n",
    "spec/clk_buf/ss_hot": "step_ps = 0.38\npower_uw = 300\ncpu_s = 6.0\n",
    "spec/duty_sensor/tt": "filter_tau_ns = 19.0\npower_uw = 100\ncpu_s = 6.0\n",
    "spec/duty_sensor/ss_hot": "filter_tau_ns = 20.9\npower_uw = 80\ncpu_s = 6.0\n",
    "spec/ser16to4/tt": "setup_ps = 38.0\npower_uw = 500\ncpu_s = 6.0\n",
    "spec/ser16to4/ss_hot": "setup_ps = 37.0\npower_uw = 400\ncpu_s = 6.0\n",
    "spec/driver/tt": "unit_ua = 231\npower_uw = 5000.0\ncpu_s = 6.0\n",
    "spec/driver/ss_hot": "unit_ua = 192\npower_uw = 4000.0\ncpu_s = 6.0\n",
    "spec/lane/ss_hot": ("tap_pre = 0\ntap_main = 23\ntap_post = -10\nerrors = 0\nbits_compared = 256\n"
                         "eye_height_mv = 43.80\nenergy_pj_per_bit = 0.400\ncpu_s_per_bit = 2.60\n"
                         "simulated_bits = 420\ncpu_s = 1134.0\n"),
    "spec/lane/tt": ("tap_pre = 0\ntap_main = 22\ntap_post = -10\nerrors = 0\nbits_compared = 256\n"
                     "eye_height_mv = 49.31\nenergy_pj_per_bit = 0.400\ncpu_s_per_bit = 2.30\n"
                     "simulated_bits = 420\ncpu_s = 990.0\n"),
    "faults/slow_tail/run/spec/ser4to1/ss_hot": "swing_mv = 212\nedge_ps = 19.8\ncpu_s = 180.0\n",
}
class CaseRun(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.run_folder = Path(self.folder.name) / "pintrel"
        shutil.copytree(RUN, self.run_folder)
        for folder, text in BENCH_LOGS.items():
            (self.run_folder / folder).mkdir(parents=True, exist_ok=True)
            (self.run_folder / folder / "command.log").write_text(text)
        self.report_path = self.run_folder / "report.json"
        self.values_path = self.run_folder / "spec" / "values.csv"

    def build(self):
        return results.build(self.run_folder, CONFIG, ROOT)

    def collected(self):
        configuration = results.read_configuration(CONFIG, ROOT)
        report = results.read_report(self.report_path)
        values = results.read_values(self.values_path)
        return {result.row.name: result for result in results.collect(configuration, report, values)}

    def edit_report(self, change):
        report = json.loads(self.report_path.read_text())
        change(report)
        self.report_path.write_text(json.dumps(report))

    def assertFails(self, words):
        with self.assertRaises(results.ResultsError) as caught:
            self.build()
        self.assertIn(words, str(caught.exception))


class KnownFigures(CaseRun):
    def test_eye_height_at_tt_and_worst(self):
        eye = self.collected()["eye_height"]
        self.assertEqual((eye.typical, eye.worst, eye.source, eye.status),
                         ("49.31 mV", "43.8 mV (ss_hot)", "schematic", "met"))

    def test_two_sided_row_takes_the_nearer_limit(self):
        ratio = self.collected()["level_ratio"]
        self.assertEqual((ratio.typical, ratio.worst), ("0.995", "1.06 (ss_hot)"))
        self.assertEqual(results.limit_text(ratio.row), "0.9 to 1.1")

    def test_sources_from_about_and_reason(self):
        found = self.collected()
        self.assertEqual(found["agreement"].source, "model and schematic")
        self.assertEqual(found["agreement"].worst, "7.4 % (ss_hot)")
        self.assertEqual(found["channel_loss"].source, "channel model")
        self.assertEqual(found["margin_1e12"].source, "model")

    def test_row_judged_at_tt_alone(self):
        found = self.collected()
        self.assertEqual((found["errors_typical"].typical, found["errors_typical"].worst), ("0", "0 (tt)"))
        self.assertEqual(results.limit_text(found["errors_typical"].row), "at most 0, at tt")
        self.assertEqual(results.limit_text(found["channel_loss"].row), "15.5 to 16.5 dB, at tt")

    def test_statuses(self):
        found = self.collected()
        self.assertEqual(found["eye_height_stretch"].status, "stretch missed")
        self.assertEqual(found["serialiser_edge"].status, "missed")
        self.assertEqual(found["serialiser_edge"].worst, "16.3 ps (ss_hot)")
        self.assertEqual(found["serialiser_swing"].status,
                         "missed, pending: the main serialiser's tail leaves saturation at ss_hot")
        self.assertEqual(found["margin_1e12"].status,
                         "pending: bench model (statistical eye at an estimated 1e-12) is not built")
        self.assertEqual((found["margin_1e12"].typical, found["margin_1e12"].worst), ("no figure", "no figure"))

    def test_page_and_readme_name_generator_and_run(self):
        page, block = self.build()
        self.assertTrue(page.startswith(".. generated by make results (python -m bench.results)"))
        self.assertIn("verdict FAIL", page)
        self.assertIn("signoff 1.6c", block)
        self.assertIn("`make results`", block)

    def test_budget_rows_stay_out_of_readme(self):
        page, block = self.build()
        self.assertLess(page.index("``eye_height``"), page.index("Block budgets"))
        self.assertGreater(page.index("``serialiser_edge``"), page.index("Block budgets"))
        self.assertIn("| `eye_height` |", block)
        self.assertNotIn("serialiser_edge", block)
        self.assertEqual(block.count("\n| `"), 7)


class EveryCorner(CaseRun):
    def table(self):
        configuration = results.read_configuration(CONFIG, ROOT)
        header, rows = results.corner_table(configuration, results.read_values(self.values_path))
        return header, {cells[0]: dict(zip(header[1:], cells[1:])) for cells in rows}

    def test_figures_by_corner(self):
        header, rows = self.table()
        self.assertEqual(header[0], "Row")
        self.assertEqual(header[-1], "Limit")
        self.assertEqual((rows["eye_height"]["tt"], rows["eye_height"]["ss_hot"]), ("49.31 mV", "43.8 mV"))
        self.assertEqual((rows["level_ratio"]["tt"], rows["level_ratio"]["ss_hot"]), ("0.995", "1.06"))

    def test_row_without_figure(self):
        _, rows = self.table()
        self.assertEqual(rows["margin_1e12"]["tt"], "no figure")
        self.assertEqual(rows["errors_typical"]["ss_hot"], "not a row here")

    def test_page_holds_the_table(self):
        page, _ = self.build()
        self.assertIn("Rows at every corner", page)
        self.assertLess(page.index("Every corner"), page.index("Simulation time"))

    def test_worst_of_a_corner_both_orders(self):
        configuration = results.read_configuration(CONFIG, ROOT)
        for pairs in ([(45.0, "tt", "schematic"), (41.0, "tt, seed 2", "schematic")],
                      [(41.0, "tt, seed 2", "schematic"), (45.0, "tt", "schematic")]):
            _, rows = results.corner_table(configuration, {"eye_height": pairs})
            eye = [cells for cells in rows if cells[0] == "eye_height"][0]
            self.assertEqual(eye[1 + configuration.corners.index("tt")], "41 mV")


class WorstCorner(unittest.TestCase):
    def test_lower_limit_both_orders(self):
        row = results.Row("eye", low=30)
        self.assertEqual(results.worst(row, [(49.31, "tt"), (43.8, "ss_hot")]), (43.8, "ss_hot"))
        self.assertEqual(results.worst(row, [(43.8, "ss_hot"), (49.31, "tt")]), (43.8, "ss_hot"))

    def test_upper_limit_both_orders(self):
        row = results.Row("edge", high=15)
        self.assertEqual(results.worst(row, [(12.1, "tt"), (16.3, "ss_hot")]), (16.3, "ss_hot"))
        self.assertEqual(results.worst(row, [(16.3, "ss_hot"), (12.1, "tt")]), (16.3, "ss_hot"))

    def test_two_sided_both_orders(self):
        row = results.Row("ratio", low=0.9, high=1.1)
        self.assertEqual(results.worst(row, [(0.93, "ff_hot"), (1.06, "ss_hot")]), (0.93, "ff_hot"))
        self.assertEqual(results.worst(row, [(1.06, "ss_hot"), (0.93, "ff_hot")]), (0.93, "ff_hot"))
        self.assertEqual(results.worst(row, [(1.08, "ss_cold"), (0.95, "tt")]), (1.08, "ss_cold"))
        self.assertEqual(results.worst(row, [(0.95, "tt"), (1.08, "ss_cold")]), (1.08, "ss_cold"))

    def test_no_values_fails(self):
        with self.assertRaises(results.ResultsError):
            results.worst(results.Row("eye", low=30), [])


class BenchTime(CaseRun):
    def log(self, name):
        return self.run_folder / name / "command.log"

    def test_cpu_minutes_by_bench_and_corner(self):
        configuration = results.read_configuration(CONFIG, ROOT)
        header, rows, total = results.ledger(configuration, results.bench_cpu(self.run_folder))
        self.assertEqual(header, ["Bench", "tt", "ss_hot", "All corners"])
        self.assertEqual(rows, [
            ["lane", "16.5", "18.9", "35.4"],
            ["channel", "0.5", "not run", "0.5"],
            ["ser4to1", "2.0", "2.5", "4.5"],
            ["clk_buf", "0.1", "0.1", "0.2"],
            ["duty_sensor", "0.1", "0.1", "0.2"],
            ["ser16to4", "0.1", "0.1", "0.2"],
            ["driver", "0.1", "0.1", "0.2"],
            ["fault slow_tail, ser4to1", "not run", "3.0", "3.0"],
        ])
        self.assertAlmostEqual(total, 44.2, places=6)

    def test_total_on_the_page(self):
        page, block = self.build()
        self.assertIn("44.2 CPU minutes in all", page)
        self.assertIn("| lane | 35.4 |", block)

    def test_run_without_the_figure_fails(self):
        log = self.log("spec/channel/tt")
        log.write_text(log.read_text().replace("cpu_s = 30.0\n", ""))
        self.assertFails("channel/tt/command.log holds 0 cpu_s figures")

    def test_fault_run_without_the_figure_fails(self):
        self.log("faults/slow_tail/run/spec/ser4to1/ss_hot").write_text("swing_mv = 212\n")
        self.assertFails("cpu_s figures")

    def test_run_without_a_log_fails(self):
        self.log("spec/ser4to1/tt").unlink()
        self.assertFails("missing")

    def test_garbled_figure_fails(self):
        for garbled in ("cpu_s = nan", "cpu_s = ", "cpu_s = 12 s", "cpu_s = -3.0"):
            log = self.log("spec/lane/ss_hot")
            log.write_text(BENCH_LOGS["spec/lane/ss_hot"].replace("cpu_s = 1134.0",
                                                                                            garbled))
            self.assertFails("unparsed cpu_s figure")

    def test_two_figures_fail(self):
        log = self.log("spec/lane/tt")
        log.write_text(log.read_text() + "cpu_s = 990.0\n")
        self.assertFails("holds 2 cpu_s figures")

    def test_other_cpu_figures_are_not_the_total(self):
        log = self.log("spec/lane/tt")
        log.write_text("transient_cpu_s = 700.0\ncpu_s_per_bit = 1.7\n" + log.read_text())
        self.assertEqual(results.read_cpu(log), 990.0)

    def test_check_without_time_fails(self):
        self.edit_report(lambda report: report["checks"]["faults"].pop("seconds"))
        self.assertFails("check faults")


class BlockPower(CaseRun):
    def log(self, name):
        return self.run_folder / name / "command.log"

    def table(self, values=None):
        configuration = results.read_configuration(CONFIG, ROOT)
        return results.power_table(configuration, results.block_power(configuration, self.run_folder, values))

    def test_known_power_and_shares(self):
        header, rows, differences = self.table()
        self.assertEqual(header, ["Block", "tt", "ss_hot"])
        cells = {row[0]: row[1:] for row in rows}
        self.assertEqual(cells["clk_buf (4)"], ["1600 uW, 16.0%, 0.0640 pJ/bit", "1200 uW, 12.0%, 0.0480 pJ/bit"])
        self.assertEqual(cells["ser4to1 pre"][1], "800.0 uW, 8.0%, 0.0320 pJ/bit")
        self.assertEqual(cells["ser4to1 post"][1], "900.0 uW, 9.0%, 0.0360 pJ/bit")
        self.assertEqual(cells["tx_driver and bias"][0], "5000 uW, 50.0%, 0.2000 pJ/bit")
        self.assertEqual(cells["sum of the block benches"], ["11200 uW, 112.0%, 0.4480 pJ/bit",
                                                             "8980 uW, 89.8%, 0.3592 pJ/bit"])
        self.assertEqual(cells["lane (bench lane)"][0], "10000 uW, 100.0%, 0.4000 pJ/bit")
        self.assertAlmostEqual(differences["tt"], 12.0, places=6)
        self.assertAlmostEqual(differences["ss_hot"], -10.2, places=6)

    def test_page_names_the_difference(self):
        page, block = self.build()
        self.assertLess(page.index("Power by block"), page.index("Simulation time"))
        self.assertIn("both more and less than the lane's own figure (+12.0% at tt, -10.2% at ss_hot)", page)
        self.assertIn("verdict FAIL", page[page.index("Power by block"):])
        self.assertNotIn("Power by block", block)

    def test_sign_of_the_difference_both_ways(self):
        self.assertIn("up to more than", results.power_text("run", {"tt": 2.0, "ss_hot": 5.0})[1])
        self.assertIn("up to more than", results.power_text("run", {"tt": 5.0, "ss_hot": 2.0})[1])
        self.assertIn("up to less than", results.power_text("run", {"tt": -2.0, "ss_hot": -5.0})[1])
        self.assertIn("up to less than", results.power_text("run", {"tt": -5.0, "ss_hot": -2.0})[1])

    def test_missing_block_figure_fails(self):
        log = self.log("spec/ser4to1/tt")
        log.write_text(log.read_text().replace("power_main_uw = 2000\n", ""))
        self.assertFails("holds 0 power_main_uw figures")

    def test_missing_lane_energy_fails(self):
        log = self.log("spec/lane/ss_hot")
        log.write_text(log.read_text().replace("energy_pj_per_bit = 0.400\n", ""))
        self.assertFails("holds 0 energy_pj_per_bit figures")

    def test_missing_bench_run_fails(self):
        self.log("spec/driver/ss_hot").unlink()
        self.assertFails("driver/ss_hot/command.log")

    def test_garbled_and_doubled_figures_fail(self):
        log = self.log("spec/clk_buf/tt")
        log.write_text("power_uw = n/a\ncpu_s = 6.0\n")
        self.assertFails("unparsed power_uw figure")
        log.write_text("power_uw = 400\npower_uw = 410\ncpu_s = 6.0\n")
        self.assertFails("holds 2 power_uw figures")

    def test_energy_row_must_match_the_lane(self):
        self.table({"energy": [(0.400, "tt", "schematic")]})
        with self.assertRaises(results.ResultsError) as caught:
            self.table({"energy": [(0.800, "tt", "schematic")]})
        self.assertIn("energy at tt", str(caught.exception))


class CiTime(CaseRun):
    def write(self, text):
        path = Path(self.folder.name) / "ci_times.txt"
        path.write_text(text)
        return path

    def test_known_times_on_page_and_readme(self):
        path = self.write("wall_s = 1500\ncpu_s = 7230.0\n")
        page, block = results.build(self.run_folder, CONFIG, ROOT, ci_path=path)
        for text in (page, block):
            self.assertIn("25.0 minutes of wall time", text)
            self.assertIn("120.5 CPU minutes in all", text)

    def test_missing_file_says_so(self):
        page, block = results.build(self.run_folder, CONFIG, ROOT, ci_path=Path(self.folder.name) / "none.txt")
        self.assertIn("No CI time was recorded", block)

    def test_file_older_than_the_run_is_not_read(self):
        path = self.write("wall_s = 1500\ncpu_s = 7230\n")
        old = self.report_path.stat().st_mtime - 60
        os.utime(path, (old, old))
        self.assertIsNone(results.read_ci_times(path, self.report_path))

    def test_garbled_and_partial_files_fail(self):
        for text in ("wall_s = 1500\ncpu_s = lots\n", "wall_s = 1500\n", "cpu_s = 10\ncpu_s = 11\nwall_s = 1\n",
                     "wall_s = -3\ncpu_s = 10\n", "elapsed 25 min\n"):
            path = self.write(text)
            with self.assertRaises(results.ResultsError, msg=text):
                results.read_ci_times(path, self.report_path)


class BrokenRun(CaseRun):
    def test_missing_run_folder(self):
        shutil.rmtree(self.run_folder)
        self.assertFails("no run folder")

    def test_folder_without_report_as_signoff_sim_leaves(self):
        self.report_path.unlink()
        self.assertFails("signoff sim")

    def test_missing_values(self):
        self.values_path.unlink()
        self.assertFails("values.csv")

    def test_truncated_report(self):
        text = self.report_path.read_text()
        self.report_path.write_text(text[:len(text) // 2])
        self.assertFails("garbled")

    def test_garbled_value(self):
        shutil.copy(CASES / "results_garbled.csv", self.values_path)
        self.assertFails("fourty")

    def test_record_without_netlist_column(self):
        lines = self.values_path.read_text().splitlines()
        lines[3] = lines[3].rpartition(",")[0]
        self.values_path.write_text("\n".join(lines) + "\n")
        self.assertFails("line 4")

    def test_values_of_another_run(self):
        shutil.copy(CASES / "results_values.csv", self.values_path)
        self.assertFails("channel_loss_nyquist")

    def test_values_cut_short(self):
        lines = self.values_path.read_text().splitlines()
        kept = [line for line in lines if not line.startswith("eye_height,ss_hot")]
        self.values_path.write_text("\n".join(kept) + "\n")
        self.assertFails("row eye_height: values.csv gives 49.31")

    def test_row_without_figure_or_pending_line(self):
        def drop(report):
            for item in report["checks"]["spec"]["items"]:
                item.pop("pending", None) if item["name"] == "margin_1e12" else None
        self.edit_report(drop)
        self.assertFails("row margin_1e12 has no figure and no pending line")

    def test_row_missing_from_report(self):
        self.edit_report(lambda report: report["checks"]["spec"]["items"].pop(3))
        self.assertFails("0 items for row agreement")

    def test_stretch_row_missing_from_report(self):
        self.edit_report(lambda report: report["checks"]["spec"]["notes"].pop(0))
        self.assertFails("stretch row eye_height_stretch")

    def test_partial_run(self):
        self.edit_report(lambda report: report.update(not_run=["faults"]))
        self.assertFails("partial run")

    def test_run_of_another_configuration(self):
        self.edit_report(lambda report: report.update(name="nokit"))
        self.assertFails("run of nokit")

    def test_figure_from_a_layout_called_schematic(self):
        self.values_path.write_text(self.values_path.read_text().replace("level_ratio,tt,0.995,,schematic",
                                                                         "level_ratio,tt,0.995,,layout"))
        self.assertFails("from the layout netlist")


class Configuration(unittest.TestCase):
    def test_row_without_source_fails(self):
        with self.assertRaises(results.ResultsError):
            results.source_of(results.Row("loss", about="insertion loss at 12.5 GHz", reason="pads excluded"))

    def test_sources(self):
        cases = {
            "worst setup margin over every register, transistors (extracted)": "extracted layout",
            "bits compared with those sent in the transistor run": "schematic",
            "outputs that are unknown after reset in the Icarus reset test": "RTL in Icarus",
            "violations left by the stock OpenROAD flow after detailed routing": "OpenROAD flow",
            "bits that the model simulates bit by bit at this corner": "model",
            "on-chip variation derate applied early and late in the flow's timing": "OpenROAD flow",
        }
        for about, source in cases.items():
            self.assertEqual(results.source_of(results.Row("row", about=about)), source, about)

    def test_reason_names_icarus_ahead_of_transistor(self):
        row = results.Row("logic", about="failed checks of the self-checking logic bench",
                          reason="the bench runs around the model in Icarus, where no transistor corner bears on it")
        self.assertEqual(results.source_of(row), "RTL in Icarus")

    def test_missing_config_fails(self):
        with self.assertRaises(results.ResultsError):
            results.read_configuration(CASES / "no_such_config.toml", ROOT)

    def test_garbled_config_fails(self):
        with self.assertRaises(results.ResultsError):
            results.read_configuration(CASES / "results_garbled.csv", ROOT)

    def test_rows_of_the_specification_first(self):
        configuration = results.read_configuration(CONFIG, ROOT)
        flags = [(row.name, row.specification) for row in configuration.rows]
        self.assertEqual(flags[0], ("errors_typical", True))
        self.assertEqual(flags[-2:], [("serialiser_swing", False), ("serialiser_edge", False)])
        self.assertEqual(configuration.corners, ["tt", "ss_hot"])


class ReadmeBlock(unittest.TestCase):
    def test_text_around_the_block_stays(self):
        text = "# Title\n\nbefore\n%s\nold table\n%s\nafter\n" % (results.BEGIN, results.END)
        block = "%s\nnew table\n%s" % (results.BEGIN, results.END)
        self.assertEqual(results.replace_block(text, block), "# Title\n\nbefore\n%s\nafter\n" % block)

    def test_missing_end_fails(self):
        with self.assertRaises(results.ResultsError):
            results.replace_block("before\n%s\nold table\n" % results.BEGIN, "x")

    def test_two_blocks_fail(self):
        text = ("%s\na\n%s\n" % (results.BEGIN, results.END)) * 2
        with self.assertRaises(results.ResultsError):
            results.replace_block(text, "x")

    def test_readme_holds_one_block(self):
        self.assertTrue(results.replace_block((ROOT / "README.md").read_text(), "x").count("x"))

    def test_table_cells_are_escaped(self):
        self.assertEqual(results.rst_cell("a*b|c d_ ss_hot"), "a\\*b\\|c d\\_ ss_hot")
        self.assertEqual(results.markdown_table(["Row"], [["a|b"]])[-1], "| a\\|b |")

    def test_ends_in_wrong_order_fail(self):
        with self.assertRaises(results.ResultsError):
            results.replace_block("%s\na\n%s\n" % (results.END, results.BEGIN), "x")


FLOW_LOG = """route_violations = 0
setup_slack_slow_ns = 0.0573
hold_slack_slow_ns = 0.0149
setup_slack_fast_ns = 0.1734
hold_slack_fast_ns = 0.0194
derate_pct = 5.00
word_setup_slack_ns = 0.0626
cells = 4084
core_area_um2 = 1110.1
cpu_s = 1800.0
"""


class LayoutTable(unittest.TestCase):
    def write_run(self, folder, text, corners=("tt",)):
        for corner in corners:
            log = Path(folder) / "spec" / "flow" / corner / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text(text)

    def rows(self, page):
        return [line.strip() for line in page.splitlines() if line.strip().startswith(("* -", "- "))]

    def test_known_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder, FLOW_LOG)
            page = results.layout_page(folder, "run X")
        self.assertIn("in the run X", page)
        self.assertIn("took 30.0 CPU minutes", page)
        rows = self.rows(page)
        # slow and fast corners in their own columns, not swapped
        setup = rows.index("* - Worst setup slack")
        self.assertEqual(rows[setup + 1:setup + 3], ["- 57.3 ps", "- 173.4 ps"])
        hold = rows.index("* - Worst hold slack")
        self.assertEqual(rows[hold + 1:hold + 3], ["- 14.9 ps", "- 19.4 ps"])
        self.assertIn("- 5.00%", rows)
        self.assertIn("- 62.6 ps", rows)
        self.assertIn("- 4,084", rows)
        self.assertIn("- 1110.1 um2", rows)

    def test_negative_slack_is_shown(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder, FLOW_LOG.replace("hold_slack_fast_ns = 0.0194", "hold_slack_fast_ns = -0.0031"))
            rows = self.rows(results.layout_page(folder, "run X"))
        hold = rows.index("* - Worst hold slack")
        self.assertEqual(rows[hold + 2], "- -3.1 ps")

    def test_missing_garbled_or_doubled_fails(self):
        cases = {"missing figure": FLOW_LOG.replace("derate_pct = 5.00\n", ""),
                 "garbled figure": FLOW_LOG.replace("cells = 4084", "cells = many"),
                 "count not whole": FLOW_LOG.replace("cells = 4084", "cells = 40.5"),
                 "two figures": FLOW_LOG + "route_violations = 3\n",
                 "no cpu": FLOW_LOG.replace("cpu_s = 1800.0\n", "")}
        for name, text in cases.items():
            with self.subTest(case=name), tempfile.TemporaryDirectory() as folder:
                self.write_run(folder, text)
                with self.assertRaises(results.ResultsError):
                    results.layout_page(folder, "run X")
        for corners in ((), ("tt", "ss_hot")):
            with self.subTest(corners=corners), tempfile.TemporaryDirectory() as folder:
                if corners:
                    self.write_run(folder, FLOW_LOG, corners)
                with self.assertRaises(results.ResultsError):
                    results.layout_page(folder, "run X")


if __name__ == "__main__":
    unittest.main()
