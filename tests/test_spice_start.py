import unittest

from bench import spice


class SensorStart(unittest.TestCase):

    def test_latch_starts_with_out_low(self):
        self.assertEqual(spice.sensor_start("xlane.xsense", 0.665),
                         {"xlane.xsense.high": 0.0, "xlane.xsense.high_b": 0.665})

    def test_one_line_for_two_copies(self):
        held = dict(spice.sensor_start("xsense_a", 0.7), **spice.sensor_start("xsense_b", 0.7))
        self.assertEqual(spice.initial_conditions(held),
                         ".ic v(xsense_a.high)=0 v(xsense_a.high_b)=0.7 v(xsense_b.high)=0 v(xsense_b.high_b)=0.7\n")


if __name__ == "__main__":
    unittest.main()
