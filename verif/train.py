"""Trains the lane's taps with the RTL tap search from the reset taps, closed around the model."""

import argparse
import json
import sys
from pathlib import Path

from verif import build


def train(pulse, out, work):
    """Runs the search and returns its result.

    A search that ends in tap_fail is a result, with the reset taps that the logic restores. A build or
    simulation that fails raises build.BenchError.
    """
    pulse, out, work = Path(pulse).resolve(), Path(out).resolve(), Path(work).resolve()
    if not pulse.is_file():
        raise build.BenchError("missing unit pulse %s" % pulse)
    work.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    runner = build.build(work)
    outcome = build.run(runner, "verif.training", work, {"TRAIN_PULSE": str(pulse), "TRAIN_OUT": str(out)})
    if not outcome.get("train"):
        raise build.BenchError("the training simulation failed, see %s" % (work / "sim.log"))
    try:
        result = json.loads(out.read_text())
    except (OSError, ValueError) as error:
        raise build.BenchError("no readable result in %s: %s" % (out, error)) from None
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pulse", required=True, help="unit pulse file")
    parser.add_argument("--out", required=True, help="result file (JSON)")
    parser.add_argument("--work", required=True, help="build and run folder")
    arguments = parser.parse_args()
    result = train(arguments.pulse, arguments.out, arguments.work)
    ending = "tap_fail, reset taps restored" if result["tap_fail"] else "best taps kept"
    print("taps: pre %d, main %d, post %d after %d trials, %s" % (result["pre"], result["main"], result["post"],
                                                                    len(result["trials"]), ending))


if __name__ == "__main__":
    try:
        main()
    except (build.BenchError, OSError) as error:
        print("train: %s" % error, file=sys.stderr)
        sys.exit(1)
