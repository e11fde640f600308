"""Channel bench: loss of both modes, mode conversion, and the transient pulse against the inverse FFT of Sdd21."""

import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from bench import spice

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel" / "backplane.sp"

AC_POINTS = 5001
AC_STOP = 50e9

PULSE_VOLTS = 1.0
PULSE_WIDTH = 40e-12
PULSE_EDGE = 5e-12
PULSE_START = 20e-12

TRAN_STOP = 8e-9
TRAN_STEP = 0.5e-12

# an exactly symmetric pair converts only rounding error, which is printed as this floor
CONVERSION_FLOOR_DB = -200.0


class MeasureError(ValueError):
    pass


class Run(NamedTuple):
    freq: np.ndarray
    sdd21: np.ndarray
    scd21: np.ndarray
    scc21: np.ndarray
    time: np.ndarray
    volts: np.ndarray


def pulse_source(sign):
    half = sign * PULSE_VOLTS / 2
    points = [
        (0, 0),
        (PULSE_START, 0),
        (PULSE_START + PULSE_EDGE, half),
        (PULSE_START + PULSE_WIDTH, half),
        (PULSE_START + PULSE_WIDTH + PULSE_EDGE, 0),
    ]
    return "pwl(%s)" % " ".join("%g %g" % point for point in points)


def deck(include, subckt, extra_includes=()):
    lines = ["channel pulse and loss"]
    lines += [".include %s" % path for path in extra_includes]
    lines += [
        ".include %s" % include,
        "vp sp 0 dc 0 ac %g %s" % (PULSE_VOLTS / 2, pulse_source(1)),
        "vn sn 0 dc 0 ac %g 180 %s" % (PULSE_VOLTS / 2, pulse_source(-1)),
        "rsp sp inp 50",
        "rsn sn inn 50",
        "xchannel inp inn outp outn %s" % subckt,
        "rlp outp 0 50",
        "rln outn 0 50",
        ".control",
        "ac lin %d 0 %g" % (AC_POINTS, AC_STOP),
        "wrdata channel_ac.txt real(v(outp)-v(outn)) imag(v(outp)-v(outn))"
        " real(v(outp)+v(outn)) imag(v(outp)+v(outn))",
        "alter vn acphase = 0",
        "ac lin %d 0 %g" % (AC_POINTS, AC_STOP),
        "wrdata channel_cm.txt real(v(outp)+v(outn)) imag(v(outp)+v(outn))",
        "tran %g %g 0 %g" % (TRAN_STEP, TRAN_STOP, TRAN_STEP),
        "wrdata channel_tran.txt v(outp)-v(outn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, include=None, subckt="backplane", extra_includes=()):
    """Runs the channel between 50 ohm ports: mixed-mode S21 from two ac sweeps, and the far-end pulse."""
    folder = Path(folder)
    include = Path(include or CHANNEL)
    if not include.is_file():
        raise spice.SimulationError("missing %s" % include)
    outputs = [folder / name for name in ("channel_ac.txt", "channel_cm.txt", "channel_tran.txt")]
    for path in outputs:
        if path.exists():
            path.unlink()
    spice.run(deck(include.resolve(), subckt, extra_includes), folder, "channel")

    freq, (diff_real, diff_imag, sum_real, sum_imag) = spice.read_wrdata(outputs[0], 4)
    common_freq, (common_real, common_imag) = spice.read_wrdata(outputs[1], 2)
    for sweep in (freq, common_freq):
        if len(sweep) != AC_POINTS:
            raise spice.SimulationError("ac gave %d points, expected %d" % (len(sweep), AC_POINTS))
    if not np.array_equal(freq, common_freq):
        raise spice.SimulationError("the two ac sweeps have different frequencies")
    time, (volts,) = spice.read_wrdata(outputs[2], 1)
    if time[-1] < TRAN_STOP * 0.999:
        raise spice.SimulationError("transient stopped at %g s" % time[-1])

    # a matched load takes half of each source, so a mode's S21 is twice the far-end difference or sum
    scale = 2 / PULSE_VOLTS
    return Run(freq, scale * (diff_real + 1j * diff_imag), scale * (sum_real + 1j * sum_imag),
               scale * (common_real + 1j * common_imag), time, volts)


def check_spectrum(freq, response):
    freq = np.asarray(freq, float)
    response = np.asarray(response)
    if freq.ndim != 1 or len(freq) < 3 or response.shape != freq.shape:
        raise MeasureError("spectrum must be two vectors of the same length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise MeasureError("spectrum holds a value that is not finite")
    if freq[0] != 0:
        raise MeasureError("spectrum must start at DC, not %g Hz" % freq[0])
    step = freq[1] - freq[0]
    if step <= 0 or np.max(np.abs(np.diff(freq) - step)) > 1e-6 * step:
        raise MeasureError("spectrum must be on a uniform rising grid")
    return freq, response, step


def loss_db(freq, response, at):
    freq, response, _ = check_spectrum(freq, response)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError("%g Hz lies outside the sweep" % at)
    return -20 * np.log10(np.interp(at, freq, np.abs(response)))


def conversion_db(freq, response, at, floor=CONVERSION_FLOOR_DB):
    """Mode conversion in dB at `at`, never below `floor`."""
    freq, response, _ = check_spectrum(freq, response)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError("%g Hz lies outside the sweep" % at)
    magnitude = np.interp(at, freq, np.abs(response))
    if magnitude <= 10 ** (floor / 20):
        return floor
    return 20 * np.log10(magnitude)


def pulse_spectrum(freq):
    """Spectrum of the differential source pulse: a trapezoid with linear edges."""
    freq = np.asarray(freq, float)
    centre = PULSE_START + (PULSE_WIDTH + PULSE_EDGE) / 2
    return (PULSE_VOLTS * PULSE_WIDTH * np.sinc(freq * PULSE_WIDTH) * np.sinc(freq * PULSE_EDGE)
            * np.exp(-2j * np.pi * freq * centre))


def reference_pulse(freq, sdd21, step=TRAN_STEP):
    """Far-end differential voltage from the inverse FFT of Sdd21 times the source spectrum."""
    freq, sdd21, df = check_spectrum(freq, sdd21)
    count = int(round(1 / (df * step)))
    count += count % 2
    bins = np.zeros(count // 2 + 1, complex)
    if len(freq) > len(bins):
        raise MeasureError("time step %g s is too coarse for the sweep" % step)

    # half of the source voltage reaches a matched load
    bins[:len(freq)] = sdd21 * pulse_spectrum(freq) / 2
    volts = np.fft.irfft(bins, n=count) * count * df
    return np.arange(count) / (count * df), volts


def pulse_error_pct(time, volts, ref_time, ref_volts):
    time = np.asarray(time, float)
    volts = np.asarray(volts, float)
    if len(time) < 2 or time.shape != volts.shape or not np.all(np.isfinite(volts)):
        raise MeasureError("transient response is empty or not finite")
    if time[-1] > ref_time[-1]:
        raise MeasureError("transient runs past the reference window")
    peak = np.max(np.abs(volts))
    if peak <= 0:
        raise MeasureError("transient response is zero")
    expected = np.interp(time, ref_time, ref_volts)
    return 100 * np.max(np.abs(volts - expected)) / peak


def measure(folder, include=None, subckt="backplane", extra_includes=()):
    run = simulate(folder, include, subckt, extra_includes)
    ref_time, ref_volts = reference_pulse(run.freq, run.sdd21)
    return {
        "loss_12g5_db": loss_db(run.freq, run.sdd21, 12.5e9),
        "loss_6g25_db": loss_db(run.freq, run.sdd21, 6.25e9),
        "pulse_error_pct": pulse_error_pct(run.time, run.volts, ref_time, ref_volts),
        "cm_loss_db": loss_db(run.freq, run.scc21, 12.5e9),
        "mode_conversion_db": conversion_db(run.freq, run.scd21, 12.5e9),
    }


def signoff_includes():
    # a command bench reads the corner files that signoff hands it, though no die corner moves the channel
    paths = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if os.environ.get(key):
            path = Path(os.environ[key])
            if not path.is_file():
                raise spice.SimulationError("missing %s" % path)
            paths.append(path.resolve())
    return paths


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "channel" / "bench")
    try:
        figures = measure(folder, extra_includes=signoff_includes())
    except (spice.SimulationError, ValueError) as error:
        print("channel: %s" % error, file=sys.stderr)
        return 1
    for name, number in figures.items():
        print("%s = %.3f" % (name, number))
    return 0


if __name__ == "__main__":
    try:
        status = main()
    finally:
        spice.print_cpu()
    sys.exit(status)
