"""Linear loop dynamics"""

from dataclasses import dataclass

import numpy as np
from scipy import optimize

REFERENCE_HZ = 250e6

# Register defaults and fixed points of the logic
KP_CODE = 64
KI_CODE = 64
K_ONE = 256
K_MIN = 64
K_MAX = 1024
GAIN_NOMINAL = 287 / 1024

GRID_POINTS = 4000


class DynamicsError(ValueError):
    pass


def filter_gains(kp_code=KP_CODE, ki_code=KI_CODE, k_code=K_ONE, boosted=False):
    """Proportional and integral gain of the PI filter in fine codes per TDC step.

    kp x k is Q.16 and ki x k is Q.22, as the filter forms them; saturation raises Kp twice and Ki
    sixteen times.
    """
    for name, value in (("kp", kp_code), ("ki", ki_code), ("k", k_code)):
        if not (isinstance(value, (int, np.integer)) and value >= 0):
            raise DynamicsError(f"{name} code must be a non-negative integer, not {value!r}")
    proportional = kp_code * k_code / 2**16
    integral = ki_code * k_code / 2**22
    if boosted:
        proportional *= 2
        integral *= 16
    return proportional, integral


def loop_gain(kdco_hz, frequency_hz, step_s, reference_hz=REFERENCE_HZ):
    """G: TDC steps that one fine code moves the divider edge in one reference cycle."""
    if not (kdco_hz > 0 and frequency_hz > 0 and step_s > 0 and reference_hz > 0):
        raise DynamicsError("KDCO, frequency, TDC step and reference must be positive")
    return kdco_hz / (frequency_hz * reference_hz * step_s)


def normalisation_code(gain, gain_nominal=GAIN_NOMINAL):
    """k in Q3.8 as normalisation finds it for a measured G, clamped to 1/4 to 4."""
    if not gain > 0:
        raise DynamicsError(f"loop gain must be positive, not {gain}")
    return int(np.clip(round(K_ONE * gain_nominal / gain), K_MIN, K_MAX))


@dataclass
class Loop:
    """Sampled loop: DCO phase accumulator, PI filter and cycles of delay from the TDC sample to the code.

    gain is G in TDC steps per cycle per code; proportional and integral are in codes per TDC step.
    """

    gain: float
    proportional: float
    integral: float
    delay: int = 1
    reference_hz: float = REFERENCE_HZ

    def __post_init__(self):
        if not (np.isfinite(self.gain) and self.gain > 0):
            raise DynamicsError(f"loop gain must be positive, not {self.gain}")
        if not (self.proportional >= 0 and self.integral >= 0 and self.proportional + self.integral > 0):
            raise DynamicsError("filter gains must be non-negative and not both zero")
        if not (isinstance(self.delay, (int, np.integer)) and self.delay >= 0):
            raise DynamicsError(f"delay must be a whole number of cycles, not {self.delay!r}")

    @classmethod
    def design(cls, gain, k_code=None, kp_code=KP_CODE, ki_code=KI_CODE, delay=1, reference_hz=REFERENCE_HZ):
        """The loop as the logic sets it up; k_code None normalises to this gain."""
        if k_code is None:
            k_code = normalisation_code(gain)
        proportional, integral = filter_gains(kp_code, ki_code, k_code)
        return cls(gain, proportional, integral, delay, reference_hz)

    def _z(self, frequency_hz):
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        if np.any(frequency_hz < 0) or not np.all(np.isfinite(frequency_hz)):
            raise DynamicsError("frequencies must be finite and not negative")
        return np.exp(2j * np.pi * frequency_hz / self.reference_hz)

    def open_loop(self, frequency_hz):
        """L(z) = G F(z) z^-delay / (z - 1), F = Kp + Ki / (1 - z^-1)."""
        z = self._z(frequency_hz)
        with np.errstate(divide="ignore", invalid="ignore"):
            pi_filter = self.proportional + self.integral / (1 - 1 / z)
            return self.gain * pi_filter * z ** (-self.delay) / (z - 1)

    def reference_transfer(self, frequency_hz):
        """Output phase over reference or TDC phase: L / (1 + L), low-pass."""
        loop = self.open_loop(frequency_hz)
        with np.errstate(invalid="ignore"):
            return np.where(np.isfinite(loop), loop / (1 + loop), 1.0 + 0j)

    def dco_transfer(self, frequency_hz):
        """Output phase over free-running DCO phase: 1 / (1 + L), high-pass."""
        loop = self.open_loop(frequency_hz)
        with np.errstate(invalid="ignore"):
            return np.where(np.isfinite(loop), 1 / (1 + loop), 0j)

    def code_transfer(self, frequency_hz):
        """Output phase in TDC steps over an error added to the fine code, in codes."""
        z = self._z(frequency_hz)
        with np.errstate(divide="ignore", invalid="ignore"):
            return -self.gain / (z - 1) * self.dco_transfer(frequency_hz)

    def poles(self):
        """Closed-loop poles: roots of z^delay (z - 1)^2 + G ((Kp + Ki) z - Kp) = 0.

        Without an integral path the pole and zero at z = 1 cancel, so the order drops by one.
        """
        shift = np.r_[1.0, np.zeros(self.delay)]
        if self.integral == 0:
            return np.roots(np.polyadd(np.polymul(shift, [1.0, -1.0]), [self.gain * self.proportional]))
        denominator = np.polymul(shift, np.polymul([1.0, -1.0], [1.0, -1.0]))
        numerator = self.gain * np.array([self.proportional + self.integral, -self.proportional])
        return np.roots(np.polyadd(denominator, numerator))

    def stable(self):
        return bool(np.all(np.abs(self.poles()) < 1 - 1e-12))

    def _grid(self):
        return np.geomspace(self.reference_hz * 1e-7, self.reference_hz / 2, GRID_POINTS)

    def peaking_db(self):
        """Largest gain of L / (1 + L) up to half the reference, in dB."""
        self._require_stable()
        grid = self._grid()
        magnitude = np.abs(self.reference_transfer(grid))
        index = int(np.argmax(magnitude))
        if 0 < index < grid.size - 1:
            result = optimize.minimize_scalar(
                lambda f: -abs(self.reference_transfer(f)), bounds=(grid[index - 1], grid[index + 1]),
                method="bounded", options={"xatol": grid[index] * 1e-9})
            peak = max(magnitude[index], -result.fun)
        else:
            peak = magnitude[index]
        return max(0.0, 20 * np.log10(peak))

    def bandwidth_hz(self):
        """Closed-loop -3 dB point: first frequency where |L / (1 + L)| falls below 1 / sqrt(2)."""
        self._require_stable()
        grid = self._grid()
        level = 1 / np.sqrt(2)
        excess = np.abs(self.reference_transfer(grid)) - level
        below = np.nonzero(excess < 0)[0]
        if below.size == 0:
            raise DynamicsError("the closed loop stays above -3 dB up to half the reference")
        index = int(below[0])
        if index == 0:
            raise DynamicsError("the closed loop is below -3 dB at the lowest frequency")
        return optimize.brentq(lambda f: abs(self.reference_transfer(f)) - level,
                               grid[index - 1], grid[index], xtol=1e-3)

    def _require_stable(self):
        if not self.stable():
            worst = float(np.max(np.abs(self.poles())))
            raise DynamicsError(f"the closed loop is unstable (pole radius {worst:.4f})")


def figures(loop):
    """Bandwidth in MHz and peaking in dB of a loop."""
    return {"bw_mhz": loop.bandwidth_hz() / 1e6, "peaking_db": loop.peaking_db()}
