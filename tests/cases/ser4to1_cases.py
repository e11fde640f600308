"""Writes the ser4to1 waveform cases: python3 tests/cases/ser4to1_cases.py"""

import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
UI = 40e-12
FRAME = 4 * UI
VDD = 0.7
FIRST_RISE = 100e-12
DELAY = 15e-12
RAMP = 15e-12
SLOW_RAMP = 20e-12
BITS = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0]
FIRST = 4


def clock():
    points = [(0.0, VDD), (20e-12 - 5e-12, VDD), (20e-12 + 5e-12, 0.0)]
    rise = FIRST_RISE
    while rise < FIRST_RISE + FRAME * (len(BITS) // 4 + 1):
        points += [(rise - 5e-12, 0.0), (rise + 5e-12, VDD),
                   (rise + FRAME / 2 - 5e-12, VDD), (rise + FRAME / 2 + 5e-12, 0.0)]
        rise += FRAME
    return points


def output(high, low, slow_bit, invert=False):
    levels = [(low if invert else high) if bit else (high if invert else low) for bit in BITS]
    points = [(0.0, levels[0])]
    for n in range(1, len(BITS)):
        if BITS[n] != BITS[n - 1]:
            start = FIRST_RISE + n * UI + DELAY
            ramp = SLOW_RAMP if n == slow_bit else RAMP
            points += [(start, levels[n - 1]), (start + ramp, levels[n])]
    return points


def current():
    # -1 mA in the first half of every frame and -3 mA in the second, 2 mA on average
    points = [(0.0, -1e-3)]
    start = FIRST_RISE
    while start < FIRST_RISE + FRAME * (len(BITS) // 4 + 1):
        points += [(start + FRAME / 2 - 1e-12, -1e-3), (start + FRAME / 2, -3e-3),
                   (start + FRAME - 1e-12, -3e-3), (start + FRAME, -1e-3)]
        start += FRAME
    return points


def write(name, signals, stop):
    grid = sorted({round(t, 15) for points in signals for t, _ in points if t <= stop} | {stop})
    columns = []
    for points in signals:
        t, v = zip(*points)
        columns += [np.array(grid), np.interp(grid, t, v)]
    np.savetxt(HERE / name, np.column_stack(columns), fmt="%.9e")


def main():
    stop = FIRST_RISE + len(BITS) * UI + 2 * UI
    # outp swings 0.35 V and outn 0.32 V; the edge into bit 13 (falling) is slow
    falling = [output(0.70, 0.35, 13), output(0.70, 0.38, 13, invert=True), current(), clock()]
    write("ser4to1_slow_fall.txt", falling, stop)
    # outp swings 0.32 V and outn 0.35 V; the edge into bit 14 (rising) is slow
    rising = [output(0.70, 0.38, 14), output(0.70, 0.35, 14, invert=True), current(), clock()]
    write("ser4to1_slow_rise.txt", rising, stop)
    # the same as the first, cut short in the last frame
    write("ser4to1_truncated.txt", falling, stop - 3 * UI)
    (HERE / "ser4to1_known.json").write_text(json.dumps(dict(
        bits=BITS, first=FIRST, vdd=VDD, swing=0.32, edge=0.8 * SLOW_RAMP, power=VDD * 2e-3,
        delay_low=DELAY, delay_high=DELAY + RAMP)) + "\n")


if __name__ == "__main__":
    main()
