import dataclasses
import math

import numpy as np


class LoopError(Exception):
    pass


@dataclasses.dataclass
class Loop:
    """Linearised loop of the integral filter, sampled once a reference frame.

    With injection the ring's phase is reset every frame, so the frame error e has no memory in
    the ring and the only integrator is the filter's accumulator. With d the DAC code set after
    frame n and a the share of a frame that a new code acts on in its first frame,

        e[n] = s[n] - 8 * Tcode * (a * d[n-1-extra] + (1 - a) * d[n-2-extra])
        d[n] = d[n-1] + (Ki / LSB) * e[n]

    so L(z) = g * (a * z^-1 + (1 - a) * z^-2) * z^-extra / (1 - z^-1), g = Ki * 8 * Tcode / LSB.

    With the injected edge's echo (frames.Params.kappa) a frame's departure from its own codes'
    steady state, here the unsettled part u[n] = 8 * Tcode * (1 - a) * (d[n-1] - d[n-2]) - echo * u[n-1],
    comes back into the next frame, so the plant is
    8 * Tcode * (z^-1 - (1 - a) * (z^-1 - z^-2) / (1 + echo * z^-1)) * z^-extra. Its gain at DC is
    unchanged.
    """
    ref_hz: float
    code_period_s: float        # magnitude of the period change of one DAC code
    lsb_s: float                # the TDC's mean step
    ki: float                   # in codes per LSB, frames.KI / 16 by default
    share: float                # a
    extra_frames: int = 0
    divide: int = 8
    echo: float = 0.0           # kappa

    def __post_init__(self):
        for name in ("ref_hz", "code_period_s", "lsb_s", "ki"):
            value = getattr(self, name)
            if value is None or not math.isfinite(value) or value <= 0:
                raise LoopError(f"{name} = {value!r}: a positive number is needed")
        if not 0 <= self.share <= 1:
            raise LoopError(f"share {self.share} outside 0..1")
        if self.extra_frames < 0:
            raise LoopError("extra_frames cannot be negative")
        if self.echo is None or not math.isfinite(self.echo) or not abs(self.echo) < 1:
            raise LoopError(f"echo {self.echo!r}: a number within -1..1 is needed")

    @property
    def gain(self):
        return self.ki * self.divide * self.code_period_s / self.lsb_s

    def open_loop(self, z):
        z = np.asarray(z, dtype=complex)
        unsettled = (1 - self.share) * (1 / z - 1 / z ** 2) / (1 + self.echo / z)
        delay = (1 / z - unsettled) / z ** self.extra_frames
        return self.gain * delay / (1 - 1 / z)

    def closed_loop(self, frequency):
        """REF phase to output phase at frequency (Hz)."""
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / self.ref_hz)
        loop = self.open_loop(z)
        return loop / (1 + loop)

    def error_transfer(self, frequency):
        """A disturbance of the ring's period to the frame error: 1 / (1 + L)."""
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / self.ref_hz)
        return 1 / (1 + self.open_loop(z))

    def poles(self):
        """Roots of the characteristic polynomial in z; all inside the unit circle when stable."""
        g, a, extra, k = self.gain, self.share, self.extra_frames, self.echo
        # z^extra * (z^2 + (k - 1) z - k) + g * (a z + (1 - a + k)) = 0, highest power first
        order = 2 + extra
        coefficients = np.zeros(order + 1)
        coefficients[0] += 1
        coefficients[1] += k - 1
        coefficients[2] -= k
        coefficients[order - 1] += g * a
        coefficients[order] += g * (1 - a + k)
        return np.roots(coefficients)

    def stable(self):
        return bool(np.all(np.abs(self.poles()) < 1))

    def bandwidth(self, points=20000):
        """The -3 dB frequency of the closed loop: the first frequency where |H| falls below 1/sqrt(2)."""
        if not self.stable():
            raise LoopError(f"the loop is unstable at g = {self.gain:.3f}, a = {self.share:.3f}")
        frequency = np.linspace(0, self.ref_hz / 2, points + 1)[1:]
        magnitude = np.abs(self.closed_loop(frequency))
        below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
        if len(below) == 0:
            raise LoopError("the closed loop stays above -3 dB up to half the reference rate")
        k = below[0]
        if k == 0:
            return float(frequency[0])
        # interpolate in magnitude between the two grid points
        f0, f1 = frequency[k - 1], frequency[k]
        m0, m1 = magnitude[k - 1], magnitude[k]
        return float(f0 + (f1 - f0) * (m0 - 1 / math.sqrt(2)) / (m0 - m1))

    def peaking_db(self, points=20000):
        frequency = np.linspace(0, self.ref_hz / 2, points + 1)[1:]
        return float(20 * np.log10(np.max(np.abs(self.closed_loop(frequency)))))


def from_params(params, band, dac, ki=None, trim=None, ofs=None, extra_frames=0, code_period_s=None):
    """The linear loop at a band and DAC code of a frames.Params set, by default at the trims
    that the chip's step calibration leaves. code_period_s, when given, is a measured period
    change a code about the lock (s) in place of the fitted DAC curve's."""
    from . import frames

    ki = ki if ki is not None else frames.KI / 16
    trim = trim if trim is not None else frames.chip_trim(params)
    ofs = ofs if ofs is not None else frames.OFS_CENTRE
    step = abs(code_period_s) if code_period_s is not None else abs(params.code_period(band, dac))
    return Loop(ref_hz=params.ref_hz, code_period_s=step,
                lsb_s=params.lsb(trim, ofs), ki=ki, share=params.share(), extra_frames=extra_frames,
                divide=params.divide, echo=params.kappa)


def first_order_bandwidth(gain, ref_hz):
    """Closed form for a = 1 and no extra frame: H = g z^-1 / (1 - (1 - g) z^-1)."""
    pole = 1 - gain
    cosine = (1 + pole ** 2 - 2 * gain ** 2) / (2 * pole)
    return math.acos(cosine) * ref_hz / (2 * math.pi)


def one_frame_late_bandwidth(gain, ref_hz):
    """Closed form for a = 1 and one extra frame: H = g z^-2 / (1 - z^-1 + g z^-2).

    |1 - z^-1 + g z^-2|^2 = 2 g^2 gives 4 g c^2 - 2 (1 + g) c + 2 - 2 g - g^2 = 0 in c = cos(w),
    and the -3 dB point is the larger root.
    """
    a, b, c = 4 * gain, -2 * (1 + gain), 2 - 2 * gain - gain ** 2
    roots = [(-b + sign * math.sqrt(b * b - 4 * a * c)) / (2 * a) for sign in (1, -1)]
    cosine = max(root for root in roots if -1 <= root <= 1)
    return math.acos(cosine) * ref_hz / (2 * math.pi)
