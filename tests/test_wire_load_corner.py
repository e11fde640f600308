import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from bench import spice, unit_pulse
from bench.spice import Corner, SimulationError


def environment(folder, **extra):
    folder = Path(folder)
    header = folder / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 25\n.param vdd=0.7\n.param cwire=1.5e-16\n")
    netlist = folder / "cells.spice"
    netlist.write_text(CELLS)
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
           "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_CWIRE": "1.5e-16"}
    env.update(extra)
    return env


# one wire load in the leaf, one of twice the wire load in the middle, three in all
CELLS = """.subckt leaf a vss
C1 a vss {cwire}
.ends
.subckt middle a vss params: size=1
Xleaf a vss leaf
C2 a vss {cwire*size}
.ends
.subckt top a vss
Xmiddle a vss middle size=2
.ends
"""


class Factor(unittest.TestCase):
    def corner(self, **extra):
        with tempfile.TemporaryDirectory() as folder:
            return Corner(environment(folder, **extra))

    def test_unset_leaves_the_corner_as_it_is(self):
        corner = self.corner()
        self.assertEqual(corner.wire_load, 1.0)
        self.assertAlmostEqual(corner.cwire, 1.5e-16, delta=1e-22)
        self.assertNotIn("cwire", corner.includes())

    def test_two_doubles_cwire_after_the_header(self):
        corner = self.corner(PINTREL_WIRE_LOAD="2")
        self.assertAlmostEqual(corner.cwire, 3e-16, delta=1e-22)
        lines = corner.includes().splitlines()
        self.assertEqual(lines[0], ".include %s" % corner.header)
        self.assertEqual(lines[-1], ".param cwire=3e-16")

    def test_mismatch_netlist_keeps_the_scaled_cwire(self):
        corner = self.corner(PINTREL_WIRE_LOAD="0.5")
        lines = corner.includes(netlist="seeded.sp").splitlines()
        self.assertEqual(lines[1:], [".include seeded.sp", ".param cwire=7.5e-17"])

    def test_garbled_or_not_positive_fails(self):
        for text in ("", "two", "0", "-2", "nan", "inf", "2 fF"):
            with self.subTest(text=text), self.assertRaises(SimulationError):
                self.corner(PINTREL_WIRE_LOAD=text)

    def test_scaling_needs_the_corner_cwire(self):
        with tempfile.TemporaryDirectory() as folder:
            env = environment(folder, PINTREL_WIRE_LOAD="2")
            del env["SIGNOFF_CWIRE"]
            with self.assertRaises(SimulationError):
                Corner(env)

    def test_unit_pulse_corner_takes_the_factor(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PINTREL_WIRE_LOAD": "2"}):
            corner = unit_pulse.corner_from_limits("ss_hot", folder)
        self.assertAlmostEqual(corner.cwire, 3e-16, delta=1e-22)
        self.assertTrue(corner.includes().endswith(".param cwire=3e-16\n"))


class LastParameterWins(unittest.TestCase):
    """Capacitance at 1 GHz of nested subcircuits defined before and after the scaled cwire."""

    def capacitances(self, **extra):
        with tempfile.TemporaryDirectory() as folder:
            corner = Corner(environment(folder, **extra))
            (Path(folder) / "late.spice").write_text(".subckt late a vss\nC3 a vss {cwire}\nXtop a vss top\n.ends\n")
            deck = ("* wire load check\n%s.include late.spice\n"
                    "I1 0 n1 dc 0 ac 1\nXtop n1 0 top\nR1 n1 0 1e12\n"
                    "I2 0 n2 dc 0 ac 1\nXlate n2 0 late\nR2 n2 0 1e12\n"
                    ".control\nac lin 1 1e9 1e9\nlet c_top = 1/(2*pi*1e9*mag(v(n1)))\n"
                    "let c_late = 1/(2*pi*1e9*mag(v(n2)))\nprint c_top c_late\n.endc\n.end\n" % corner.includes())
            (Path(folder) / "check.sp").write_text(deck)
            (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
            log = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                                 timeout=60).stdout
        spice.check_log(log, ["c_top", "c_late"])
        return [float(re.search(r"^%s = (\S+)" % name, log, re.M).group(1)) for name in ("c_top", "c_late")]

    def test_nominal(self):
        top, late = self.capacitances()
        self.assertAlmostEqual(top, 4.5e-16, delta=1e-19)
        self.assertAlmostEqual(late, 6e-16, delta=1e-19)

    def test_doubled_in_every_instance(self):
        top, late = self.capacitances(PINTREL_WIRE_LOAD="2")
        self.assertAlmostEqual(top, 9e-16, delta=1e-19)
        self.assertAlmostEqual(late, 1.2e-15, delta=1e-19)


if __name__ == "__main__":
    unittest.main()
