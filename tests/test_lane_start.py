import re
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

from bench import lane, measure, spice

STATE = "Xq d ck q qb late vdd vss ser16to4_state\n"
RETIMER = "Xr d ck out outb vdd vss ser16to4_retimer size=2\n"
LATCH = "Xh d en enb qb vdd vss ser16to4_latch\n"


def netlist(*instances):
    return ".subckt ser16to4_state d ck q qb late vdd vss\n.ends\n.subckt ser16to4 d ck en vdd vss\n%s.ends ser16to4\n" % (
        "".join(instances))


def held(line):
    return dict((node, float(value)) for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line))


class StoredNodes(unittest.TestCase):

    def test_flop_on_either_clock_level(self):
        self.assertEqual(lane.stored_nodes(netlist(STATE), {"ck": 1}), {"xq.xstore.x": 0, "xq.xstore.y": 0})
        self.assertEqual(lane.stored_nodes(netlist(STATE), {"ck": 0}), {"xq.x": 0})
        self.assertEqual(lane.stored_nodes(netlist(RETIMER), {"ck": 1}), {"xr.x1": 0, "xr.y": 0})
        self.assertEqual(lane.stored_nodes(netlist(RETIMER), {"ck": 0}), {"xr.x": 0})

    def test_closed_latch_at_0_and_open_latch_at_its_input(self):
        self.assertEqual(lane.stored_nodes(netlist(LATCH), {"d": 1, "en": 0}), {"xh.n": 0})
        self.assertEqual(lane.stored_nodes(netlist(LATCH), {"d": 1, "en": 1}), {"xh.n": 1})
        self.assertEqual(lane.stored_nodes(netlist(LATCH), {"d": 0, "en": 1}), {"xh.n": 0})

    def test_continued_instance_line(self):
        text = netlist("Xr d\n+ ck out outb vdd vss ser16to4_retimer size=1\n")
        self.assertEqual(lane.stored_nodes(text, {"ck": 0}), {"xr.x": 0})

    def test_unknown_level_refused(self):
        with self.assertRaisesRegex(lane.LaneError, "xq is on ck"):
            lane.stored_nodes(netlist(STATE), {"en": 0})
        with self.assertRaisesRegex(lane.LaneError, "xh is on d"):
            lane.stored_nodes(netlist(LATCH), {"en": 1})

    def test_garbled_netlist_refused(self):
        with self.assertRaisesRegex(lane.LaneError, "no subcircuit"):
            lane.stored_nodes(STATE, {"ck": 0})
        with self.assertRaisesRegex(lane.LaneError, "no flop or latch"):
            lane.stored_nodes(netlist("R1 d ck 1k\n"), {"ck": 0})
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(lane.LaneError, "no readable"):
                lane.start_conditions(0.7, Path(folder) / "missing.sp")
            lane_without_sensor = Path(folder) / "tx_lane.sp"
            lane_without_sensor.write_text(re.sub(r"(?m)^Xsense .*$", "", lane.TX_LANE.read_text()))
            with self.assertRaisesRegex(lane.LaneError, "no duty_sensor"):
                lane.start_conditions(0.7, tx_lane=lane_without_sensor)


class LaneStart(unittest.TestCase):
    """The start of the lane deck, from the committed ser16to4 netlist."""

    def setUp(self):
        self.held = held(lane.start_conditions(0.7))

    def test_every_flop_and_closed_latch_of_ser16to4(self):
        # 2 state flops on ck0 with two nodes, 6 with one, 16 capture flops, 12 retimers
        # (3 on ck0 with two nodes), 17 latches, 4 clock buffers and the sensor's two
        self.assertEqual(len(self.held), 4 + 6 + 16 + 6 + 9 + 17 + 4 + 2)
        for node in ("xa2.xstore.x", "xa2.xstore.y", "xb0.x", "xword15.x", "xretime_main2.x1",
                     "xretime_post2.y", "xretime_pre0.x", "xretime_main3.x", "xheld_main0_3.n",
                     "xheld_post3_3.n"):
            self.assertEqual(self.held.get("xlane.xser16." + node), 0.0, node)
        for node in ("xheld_main2_2.n", "xheld_pre2_3.n", "xheld_post2_2.n"):
            self.assertEqual(self.held.get("xlane.xser16." + node), 0.7, node)
        for node in ("xa2.x", "xb0.xstore.x", "xretime_main2.x", "xretime_main0.x1", "xword0.xstore.x"):
            self.assertNotIn("xlane.xser16." + node, self.held)

    def test_clock_buffers_at_their_phases(self):
        latches = [self.held["xlane.xclock%d.latch" % index] for index in range(4)]
        self.assertEqual(latches, [0.7, 0.0, 0.0, 0.0])

    def test_sensor_latch_starts_with_ds_out_low(self):
        self.assertEqual(self.held["xlane.xsense.high"], 0.0)
        self.assertEqual(self.held["xlane.xsense.high_b"], 0.7)

    def test_placed_in_the_deck(self):
        corner = SimpleNamespace(name="tt", vdd=0.7, includes=lambda: ".include header\n.include cells\n")
        words = measure.precode(measure.prbs7(lane.WORDS * 16), 0).reshape(lane.WORDS, 16)
        deck = lane.lane_deck(corner, words, lane.tap_settings(0, 22, -10), 16e-9)
        self.assertEqual(deck.count(".ic "), 1)
        self.assertLess(deck.index(".ic "), deck.index(".tran "))
        self.assertIn("gminsteps=0", deck)


class StartLevels(unittest.TestCase):
    """The levels at time zero that the start is derived from, run in ngspice."""

    def test_phases_as_the_sources_start_them(self):
        sources = [line for line in lane.clock_sources(0.7).splitlines(True) if line.startswith("B")]
        nodes = ["%s_src" % phase for phase in lane.PHASES]
        deck = ["clocks\n"] + sources + ["R%s %s 0 1k\n" % (node, node) for node in nodes]
        deck.append(".control\ntran 0.1p 2p\nwrdata clocks.txt %s\n.endc\n.end\n" % " ".join("v(%s)" % n for n in nodes))
        with tempfile.TemporaryDirectory() as folder:
            spice.run("".join(deck), folder, "clocks")
            _, clocks = spice.read_wrdata(Path(folder) / "clocks.txt", len(nodes))
        # the kit buffers and clk_buf between a source and ser16to4 do not invert
        levels = {phase: int(clock[0] > 0.35) for phase, clock in zip(lane.PHASES, clocks)}
        self.assertEqual(levels, lane.PHASES_AT_START)

    def test_nets_that_the_held_divider_sets(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            header = folder / "header.spice"
            header.write_text(".include %s\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n"
                              ".param cwire=1.5e-16\n" % (spice.PDK_ROOT / "asap7" / "models" / "ngspice" / "7nm_TT.pm"))
            nets = sorted(lane.SER16TO4_NETS_AT_START)
            pins = ["d%d" % bit for bit in range(16)] + list(lane.PHASES) + ["rst", "pre_neg", "post_neg", "clk_div"]
            outputs = ["%s%d%s" % (copy, k, side) for copy in ("dmain", "dpre", "dpost")
                       for k in range(4) for side in ("", "_b")]
            levels = dict(lane.PHASES_AT_START, rst=1, pre_neg=0, post_neg=1)
            start = lane.start_conditions(0.7).replace("xlane.xser16.", "xser16.")
            start = re.sub(r" v\(xlane\.xsense\.[^)]*\)=\S+", "", start)
            deck = ["ser16to4 at time zero\n.include %s\n.include %s\n" % (header, lane.SER16TO4),
                    "Vdd vdd 0 0.7\n",
                    "".join("V%s %s 0 %g\n" % (pin, pin, 0.7 * levels.get(pin, 0)) for pin in pins if pin != "clk_div"),
                    "Xser16 %s %s vdd 0 ser16to4\n" % (" ".join(pins), " ".join(outputs)),
                    lane.OPTIONS, start,
                    ".control\ntran 0.1p 0.2p\nwrdata nets.txt %s\n.endc\n.end\n"
                    % " ".join("v(xser16.%s)" % net for net in nets)]
            spice.run("".join(deck), folder, "nets")
            _, values = spice.read_wrdata(folder / "nets.txt", len(nets))
        found = {net: int(value[0] > 0.35) for net, value in zip(nets, values)}
        self.assertEqual(found, lane.SER16TO4_NETS_AT_START)
        for value in values:
            self.assertTrue(value[0] < 0.05 or value[0] > 0.65, "a net between the rails")


if __name__ == "__main__":
    unittest.main()
