"""Far-end network of the model: driver loads, pads, the backplane S-parameters and the termination."""

from functools import lru_cache
from pathlib import Path

import numpy as np
import skrf
from scipy.fft import next_fast_len

ROOT = Path(__file__).resolve().parent.parent
TOUCHSTONE = ROOT / "build" / "channel" / "backplane.s4p"

Z0 = 50.0
PAD = 150e-15
FAR_PAD = 150e-15
TERMINATION = 100.0

THROUGH = np.zeros((4, 4), bool)
THROUGH[:2, 2:] = True
THROUGH[2:, :2] = True


class ChannelData:
    def __init__(self, freq, s):
        self.freq = freq
        self.s = s
        self.delay = through_delay(freq, s)

        # interpolate the through terms with the bulk delay taken out
        self.flat = s * np.where(THROUGH, np.exp(2j * np.pi * freq * self.delay)[:, None, None], 1)

    def at(self, freqs):
        freqs = np.asarray(freqs, float)
        if np.any(freqs < self.freq[0]) or np.any(freqs > self.freq[-1]):
            raise ValueError("frequencies outside %g to %g Hz" % (self.freq[0], self.freq[-1]))
        flat = np.empty((len(freqs), 4, 4), complex)
        for row in range(4):
            for column in range(4):
                values = self.flat[:, row, column]
                flat[:, row, column] = (np.interp(freqs, self.freq, values.real)
                                        + 1j * np.interp(freqs, self.freq, values.imag))
        return flat * np.where(THROUGH, np.exp(-2j * np.pi * freqs * self.delay)[:, None, None], 1)


def through_delay(freq, s):
    through = (s[:, 2, 0] + s[:, 3, 1]) / 2
    strong = np.abs(through) > 0.1 * np.max(np.abs(through))
    last = np.argmin(strong) if not np.all(strong) else len(freq)
    if last < 3:
        return 0.0
    phase = np.unwrap(np.angle(through[:last]))
    return -np.polyfit(2 * np.pi * freq[:last], phase, 1)[0]


@lru_cache(maxsize=4)
def read(path, stamp):
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise ValueError("cannot read %s: %s" % (path, error)) from error
    if network.nports != 4:
        raise ValueError("%s has %d ports, expected 4" % (path, network.nports))
    if np.any(np.abs(network.z0 - Z0) > 1e-9):
        raise ValueError("%s is not referred to 50 ohm" % path)
    freq = network.f
    if len(freq) < 3 or freq[0] != 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("%s must start at DC and rise" % path)
    if not np.all(np.isfinite(network.s)):
        raise ValueError("%s holds a value that is not finite" % path)
    return ChannelData(freq, network.s)


def load(path=None):
    path = Path(path) if path else TOUCHSTONE
    if not path.is_file():
        raise FileNotFoundError("missing %s (python3 -m channel.gen_backplane --touchstone writes it)" % path)
    return read(str(path), path.stat().st_mtime_ns)


def differential_s21(freqs, path=None):
    s = load(path).at(freqs)
    return (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1]) / 2


def common_s21(freqs, path=None):
    s = load(path).at(freqs)
    return (s[:, 2, 0] + s[:, 2, 1] + s[:, 3, 0] + s[:, 3, 1]) / 2


def conversion_s21(freqs, path=None):
    """Common mode at the far end per differential wave sent (Scd21)."""
    s = load(path).at(freqs)
    return (s[:, 2, 0] - s[:, 2, 1] + s[:, 3, 0] - s[:, 3, 1]) / 2


def insertion_loss_db(freq, path=None):
    freq = np.atleast_1d(np.asarray(freq, float))
    return -20 * np.log10(np.abs(differential_s21(freq, path)))


def common_loss_db(freq, path=None):
    freq = np.atleast_1d(np.asarray(freq, float))
    return -20 * np.log10(np.abs(common_s21(freq, path)))


def far_end_transfer(freqs, r_load=50, rscale=1, cscale=1, c_driver=40e-15,
                     c_pad=PAD, c_far_pad=FAR_PAD, termination=TERMINATION, path=None):
    """Differential far-pad voltage per ampere of differential driver current (V/A).

    The current enters inp and leaves inn. Each side of the driver has its load to
    an ac ground and its own capacitance, then the transmit pad. The far pads and
    the floating termination close the channel's other end.
    """
    freqs = np.atleast_1d(np.asarray(freqs, float))
    s = load(path).at(freqs)
    omega = 2 * np.pi * freqs
    near = 1 / (r_load * rscale) + 1j * omega * (c_driver + c_pad * cscale)
    far = 1j * omega * c_far_pad

    outside = np.zeros((len(freqs), 4, 4), complex)
    outside[:, 0, 0] = near
    outside[:, 1, 1] = near
    outside[:, 2, 2] = far + 1 / termination
    outside[:, 3, 3] = far + 1 / termination
    outside[:, 2, 3] = -1 / termination
    outside[:, 3, 2] = -1 / termination

    # incident waves a from (1 - S) a + Z0 Y (1 + S) a = sqrt(Z0) J, then V = sqrt(Z0) (1 + S) a
    unit = np.eye(4)
    system = unit - s + Z0 * outside @ (unit + s)
    source = np.sqrt(Z0) * np.array([0.5, -0.5, 0, 0], complex)
    waves = np.linalg.solve(system, np.broadcast_to(source, (len(freqs), 4))[..., None])
    volts = np.sqrt(Z0) * (unit + s) @ waves
    return volts[:, 2, 0] - volts[:, 3, 0]


def far_end_response(current, dt, settle=20e-9, **network):
    """Far-pad differential voltage on the grid of a differential current waveform (A, every dt)."""
    current = np.asarray(current, float)
    if current.ndim != 1 or len(current) == 0 or not np.all(np.isfinite(current)):
        raise ValueError("current must be a finite waveform")
    if not dt > 0:
        raise ValueError("dt must be positive")
    data = load(network.get("path"))

    # zero-pad past the channel delay and the pad reflections to avoid wrap-around
    count = next_fast_len(len(current) + int(np.ceil((4 * data.delay + settle) / dt)))
    freqs = np.fft.rfftfreq(count, dt)
    transfer = np.zeros(len(freqs), complex)
    inside = freqs <= data.freq[-1]
    transfer[inside] = far_end_transfer(freqs[inside], **network)
    return np.fft.irfft(np.fft.rfft(current, count) * transfer, count)[:len(current)]


def periodic_response(current, dt, period, start=0.0, **network):
    """Steady-state far-pad voltage while a current record repeats every period.

    With the record's first sample at time start, and I_k its spectrum at the
    harmonics k / period, v(i dt) = sum_k H(k / period) I_k exp(j 2 pi k i dt / period)
    for i from 0 to period / dt - 1. H is far_end_transfer, taken as zero above the
    Touchstone file's last frequency. No tail is cut, because every harmonic is exact.
    """
    current = np.asarray(current, float)
    if current.ndim != 1 or len(current) == 0 or not np.all(np.isfinite(current)):
        raise ValueError("current must be a finite waveform")
    if not dt > 0:
        raise ValueError("dt must be positive")
    count = int(round(period / dt))
    if count < 2 or abs(count * dt - period) > 1e-6 * dt:
        raise ValueError("period %.6g s is not a whole number of %.6g s samples" % (period, dt))
    if len(current) > count:
        raise ValueError("a record of %d samples does not fit a period of %d" % (len(current), count))
    data = load(network.get("path"))

    freqs = np.fft.rfftfreq(count, dt)
    transfer = np.zeros(len(freqs), complex)
    inside = freqs <= data.freq[-1]
    transfer[inside] = far_end_transfer(freqs[inside], **network)
    spectrum = np.fft.rfft(current, count) * np.exp(-2j * np.pi * freqs * start)
    return np.fft.irfft(spectrum * transfer, count)
