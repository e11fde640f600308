import re
import unittest

from bench.spice import ROOT

CELLS = ("tx_driver", "ser4to1", "bias", "duty_sensor")
FUNCTIONS = [".func fin_area(n) {n*8.64e-16}", ".func fin_perimeter(n) {(54*n+64)*1e-9}"]
JUNCTIONS = (("asej", "fin_area"), ("adej", "fin_area"), ("psej", "fin_perimeter"), ("pdej", "fin_perimeter"))


def netlist(cell):
    return re.sub(r"\n\+", " ", (ROOT / "analog" / (cell + ".sp")).read_text())


def function(text, name):
    match = re.search(r"^\.func %s\((\w+)\) \{(.+)\}$" % name, text, re.M)
    if not match:
        raise AssertionError("no .func %s" % name)
    argument, body = match.groups()
    return lambda n: eval(body, {}, {argument: n})


class Formula(unittest.TestCase):
    def test_every_cell_opens_with_both_functions(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                lines = [line for line in netlist(cell).splitlines() if line.strip()]
                self.assertEqual(lines[:2], FUNCTIONS)

    def test_functions_at_known_fin_counts(self):
        text = netlist("tx_driver")
        area, perimeter = function(text, "fin_area"), function(text, "fin_perimeter")
        self.assertAlmostEqual(area(1) / 8.64e-16, 1.0, places=12)
        self.assertAlmostEqual(area(784) / 6.77376e-13, 1.0, places=12)
        self.assertAlmostEqual(perimeter(1) / 1.18e-7, 1.0, places=12)
        self.assertAlmostEqual(perimeter(480) / 2.5984e-5, 1.0, places=12)

    def test_every_device_takes_its_junctions_from_its_fin_count(self):
        for cell in CELLS:
            devices = [line for line in netlist(cell).splitlines() if line[:1] in ("N", "n")]
            self.assertGreater(len(devices), 0, cell)
            for line in devices:
                with self.subTest(cell=cell, device=line.split()[0]):
                    fins = re.search(r"\snfin=(\{[^}]+\}|\S+)", line).group(1).strip("{}")
                    for parameter, name in JUNCTIONS:
                        value = re.search(r"\s%s=\{(\w+)\((.+?)\)\}(\s|$)" % parameter, line)
                        self.assertIsNotNone(value, parameter)
                        self.assertEqual(value.groups()[:2], (name, fins))


class Lanes(unittest.TestCase):
    def test_lane_k_opens_on_ck_k_and_closes_on_ck_k_minus_1(self):
        text = netlist("ser4to1")
        phases = ("ck0", "ck90", "ck180", "ck270")
        lanes = re.findall(r"^Xlane(\d) (\S+) (\S+) (\S+) (\S+) tail outp outn vdd vss ser4to1_lane size=\{size\}$",
                           text, re.M)
        self.assertEqual(len(lanes), 4)
        for lane, data, inverse, late, early in lanes:
            k = int(lane)
            self.assertEqual((data, inverse), ("d%d" % k, "d%d_b" % k))
            self.assertEqual((late, early), (phases[k], phases[k - 1]))


if __name__ == "__main__":
    unittest.main()
