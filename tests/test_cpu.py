import contextlib
import io
import re
import subprocess
import sys
import time
import tomllib
import unittest
from pathlib import Path

from bench import spice

ROOT = Path(__file__).resolve().parent.parent
BURN = "import time\nend = time.process_time() + %g\nwhile time.process_time() < end:\n    pass\n"


def burn(seconds):
    end = time.process_time() + seconds
    while time.process_time() < end:
        pass


class CpuSeconds(unittest.TestCase):

    def test_child_time_counted_once_waited_for(self):
        before = spice.cpu_seconds()
        subprocess.run([sys.executable, "-c", BURN % 0.5], check=True)
        spent = spice.cpu_seconds() - before
        self.assertGreater(spent, 0.45)
        self.assertLess(spent, 2.0)

    def test_own_time_counted(self):
        before = spice.cpu_seconds()
        burn(0.3)
        self.assertGreater(spice.cpu_seconds() - before, 0.28)

    def test_printed_figure(self):
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            spice.print_cpu()
        self.assertRegex(printed.getvalue(), r"\Acpu_s = \d+\.\d\n\Z")

    def test_time_elsewhere_is_added(self):
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            spice.print_cpu(1000.0)
        value = float(printed.getvalue().split("=")[1])
        self.assertGreaterEqual(value, 1000.0)
        self.assertLess(value, 1000.0 + spice.cpu_seconds() + 1.0)
        for wrong in (-1.0, float("nan")):
            with self.subTest(wrong=wrong), self.assertRaises(ValueError):
                spice.print_cpu(wrong)


class EveryBench(unittest.TestCase):

    def test_every_command_bench_prints_its_cpu_time(self):
        config = tomllib.loads((ROOT / "signoff" / "pintrel.toml").read_text())
        benches = config["bench"]
        self.assertGreater(len(benches), 5)
        for bench in benches:
            with self.subTest(bench=bench["name"]):
                module = re.fullmatch(r"python3 -m ([\w.]+)( .*)?", bench["command"])
                self.assertIsNotNone(module, bench["command"])
                source = (ROOT / (module.group(1).replace(".", "/") + ".py")).read_text()
                main = source[source.index('if __name__ == "__main__":'):]
                self.assertRegex(main, r"finally:\n\s+spice\.print_cpu\((flow_cpu)?\)\n")


if __name__ == "__main__":
    unittest.main()
