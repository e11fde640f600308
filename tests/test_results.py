import unittest
from pathlib import Path

from bench import results

CASES = Path(__file__).resolve().parent / "cases"


class ResultsTest(unittest.TestCase):
    def test_values_by_corner(self):
        rows = results.read_values(CASES / "results_values.csv")
        self.assertEqual(rows["eye_height"]["values"], {"tt": 45.2, "ss_hot": 38.1})
        text = results.table(rows, "t")
        block = [line.strip() for line in text[text.index("* - eye_height"):].splitlines()]
        self.assertEqual(block[:5], ["* - eye_height", "- mV", "- schematic", "- 45.2", "- 38.1"])

    def test_corner_not_judged_is_empty(self):
        text = results.table(results.read_values(CASES / "results_values.csv"), "t")
        block = text[text.index("* - channel_loss_nyquist"):].splitlines()
        self.assertEqual(block[3].strip(), "- 16.01")
        self.assertEqual(block[4].strip(), "-")

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            results.read_values(CASES / "results_garbled.csv")

    def test_missing_file_fails(self):
        with self.assertRaises(FileNotFoundError):
            results.read_values(CASES / "no_such_values.csv")


if __name__ == "__main__":
    unittest.main()
