import math
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from bench import spice
from bench.mismatch import mismatch_includes, with_mismatch
from bench.spice import Corner, SimulationError


def corner(folder, header_text, netlist_text):
    folder = Path(folder)
    header = folder / "header.spice"
    header.write_text(header_text)
    netlist = folder / "cells.sp"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    return Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25"}), netlist

NETLIST = """.subckt pair a b vdd vss
N1 a b vss vss nmos_lvt l=21n nfin=4 asej={fin_area(4)}
N2 b a vdd vdd pmos_lvt l=21n
+ nfin={size*2} asej={fin_area(2)}
R1 a b 1k
.ends
"""


class Text(unittest.TestCase):
    def test_sigma_follows_each_fin_count(self):
        lines = with_mismatch(NETLIST).splitlines()
        self.assertTrue(lines[1].endswith("delvtrand={agauss(0, 0.034/sqrt(4), 1)}"))
        self.assertIn("nfin={size*2}", lines[2])
        self.assertTrue(lines[2].endswith("delvtrand={agauss(0, 0.034/sqrt(size*2), 1)}"))
        self.assertNotIn("delvtrand", lines[3])

    def test_device_without_fins_fails(self):
        with self.assertRaises(SimulationError):
            with_mismatch("N1 a b 0 0 nmos_lvt l=21n\n")

    def test_second_draw_on_one_device_fails(self):
        with self.assertRaises(SimulationError):
            with_mismatch("N1 a b 0 0 nmos_lvt nfin=2 delvtrand=0.01\n")

    def test_netlist_without_devices_fails(self):
        with self.assertRaises(SimulationError):
            with_mismatch("R1 a b 1k\n")

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            bench, netlist = corner(folder, ".option seed=1\n", None)
            bench.netlist = netlist
            with self.assertRaises(SimulationError):
                mismatch_includes(bench, folder, 1)

    def test_seed_comes_ahead_of_the_corner_header(self):
        with tempfile.TemporaryDirectory() as folder:
            bench, netlist = corner(folder, ".option seed=1\n", NETLIST)
            bench.netlist = netlist
            lines = mismatch_includes(bench, Path(folder) / "run", 5).splitlines()
            with self.assertRaises(SimulationError):
                mismatch_includes(bench, Path(folder) / "run", 0)
        self.assertEqual(lines[0], ".option seed=5")
        self.assertEqual(lines[1], ".include %s" % bench.header)
        self.assertTrue(lines[2].endswith("cells_seed5.sp"))


@unittest.skipUnless(shutil.which("ngspice") and spice.OSDI.is_file(), "ngspice with the kit's OSDI models")
class Draw(unittest.TestCase):
    """Forty devices of 4 fins in one subcircuit instanced three times, and the offsets ngspice drew."""

    def offsets(self, folder, seed):
        # a corner header with a seed of its own, as signoff writes it
        card = spice.PDK_ROOT / "asap7" / "models" / "ngspice" / "7nm_FF.pm"
        cells = ".subckt many d g\n" + "".join("N%d d g 0 0 nmos_lvt l=21n nfin=4\n" % k for k in range(40)) + ".ends\n"
        bench, netlist = corner(folder, "* ff\n.include %s\n.option seed=1\n" % card, cells)
        bench.netlist = netlist
        include = mismatch_includes(bench, folder, seed)
        names = ["@n.x%d.n%d[delvtrand]" % (i, k) for i in range(3) for k in range(40)]
        deck = ("* mismatch draw\n%sVd d 0 0.7\nVg g 0 0.3\nX0 d g many\nX1 d g many\nX2 d g many\n"
                ".op\n.control\nrun\nprint %s\n.endc\n.end\n" % (include, " ".join(names)))
        spice.spiceinit(folder)
        (Path(folder) / "draw.sp").write_text(deck)
        log = subprocess.run(["ngspice", "-b", "draw.sp"], cwd=folder, capture_output=True, text=True).stdout
        values = [float(v) for v in re.findall(r"^@n\.\S+ = (\S+)$", log, re.M)]
        self.assertEqual(len(values), 120, log[-2000:])
        return values

    def test_every_instance_draws_its_own_offsets_and_the_seed_repeats_them(self):
        with tempfile.TemporaryDirectory() as folder:
            first = self.offsets(folder, 3)
            again = self.offsets(folder, 3)
            other = self.offsets(folder, 4)
        self.assertEqual(first, again)
        self.assertNotEqual(first, other)
        self.assertNotEqual(first[:40], first[40:80])
        # 17 mV at 4 fins; 120 draws put the sample deviation within about 20% of it
        mean = sum(first) / len(first)
        spread = math.sqrt(sum((v - mean) ** 2 for v in first) / (len(first) - 1))
        self.assertLess(abs(mean), 0.006)
        self.assertGreater(spread, 0.0136)
        self.assertLess(spread, 0.0204)
