"""Phase noise budget"""

from dataclasses import dataclass, field

import numpy as np

CARRIER_HZ = 5.75e9
BAND_HZ = (1e5, 1e8)
OFFSET_POINTS = 301
DCO_SOURCES = ("ring_white", "ring_flicker", "bias", "header", "dac")
ESTIMATE = "estimate from simulated sensitivities and device noise"


class NoiseError(ValueError):
    pass


# Conversions between SSB phase noise and time-error density

def ssb_to_time_psd(ssb_dbc, carrier_hz=CARRIER_HZ):
    """One-sided time-error density in s^2/Hz from L(f) in dBc/Hz: S_t = 2 L / (2 pi f0)^2."""
    ssb_dbc = np.asarray(ssb_dbc, dtype=float)
    if not np.all(np.isfinite(ssb_dbc)):
        raise NoiseError("phase noise holds a non-finite value")
    return 2 * 10 ** (ssb_dbc / 10) / (2 * np.pi * carrier_hz) ** 2


def time_psd_to_ssb(time_psd, carrier_hz=CARRIER_HZ):
    time_psd = np.asarray(time_psd, dtype=float)
    with np.errstate(divide="ignore"):
        return 10 * np.log10((2 * np.pi * carrier_hz) ** 2 * time_psd / 2)


def integrate(frequency_hz, density, band=BAND_HZ):
    """Integral of a density over band, piecewise power law between points (exact for f^a segments)."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.shape != density.shape or frequency_hz.size < 2:
        raise NoiseError("frequency and density must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(density))):
        raise NoiseError("spectrum holds a non-finite value")
    if np.any(np.diff(frequency_hz) <= 0) or frequency_hz[0] <= 0:
        raise NoiseError("frequencies must be positive and rise")
    if np.any(density < 0):
        raise NoiseError("a density is negative")
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"bad band {band}")
    if frequency_hz[0] > low * (1 + 1e-9) or frequency_hz[-1] < high * (1 - 1e-9):
        raise NoiseError(f"spectrum from {frequency_hz[0]:.4g} to {frequency_hz[-1]:.4g} Hz does not cover the band")

    # clip the grid to the band, log-log interpolated at its edges
    grid = np.unique(np.concatenate([[low, high], frequency_hz[(frequency_hz > low) & (frequency_hz < high)]]))
    values = log_interpolate(grid, frequency_hz, density)

    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s0 <= 0 or s1 <= 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        slope = np.log(s1 / s0) / np.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * np.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def log_interpolate(target, frequency_hz, density):
    """Density at target frequencies, linear in log-log, zero densities linear."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    target = np.asarray(target, dtype=float)
    if np.all(density > 0):
        return np.exp(np.interp(np.log(target), np.log(frequency_hz), np.log(density)))
    return np.interp(target, frequency_hz, density)


def integrated_jitter_s(frequency_hz, ssb_dbc, carrier_hz=CARRIER_HZ, band=BAND_HZ):
    """RMS jitter in s from L(f) in dBc/Hz over band."""
    return float(np.sqrt(integrate(frequency_hz, ssb_to_time_psd(ssb_dbc, carrier_hz), band)))


# Budget

@dataclass
class Budget:
    """Time-error densities (s^2/Hz) by source on one offset grid; an estimate, never a measurement."""

    frequency_hz: np.ndarray
    sources: dict = field(default_factory=dict)
    carrier_hz: float = CARRIER_HZ
    label: str = ESTIMATE

    def add(self, name, density):
        density = np.asarray(density, dtype=float)
        if density.shape != self.frequency_hz.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise NoiseError(f"source {name}: density must be finite, not negative and on the offset grid")
        self.sources[name] = density

    def total(self):
        if not self.sources:
            raise NoiseError("the budget holds no source")
        return np.sum(list(self.sources.values()), axis=0)

    def jitter_s(self, name=None, band=BAND_HZ):
        density = self.total() if name is None else self.sources[name]
        return float(np.sqrt(integrate(self.frequency_hz, density, band)))

    def ssb_dbc(self, name=None):
        density = self.total() if name is None else self.sources[name]
        return time_psd_to_ssb(density, self.carrier_hz)

    def at(self, offset_hz, name=None):
        """L in dBc/Hz of one source, or of the total, at one offset."""
        density = self.total() if name is None else self.sources[name]
        return float(time_psd_to_ssb(log_interpolate([offset_hz], self.frequency_hz, density)[0], self.carrier_hz))

    def summary(self, offset_hz=1e6):
        """L at one offset by source and in total (dBc/Hz), and the jitter of each over the band (ps)."""
        figures = {}
        for name in self.sources:
            figures[f"{name}_dbc"] = self.at(offset_hz, name)
        figures["total_dbc"] = self.at(offset_hz)
        for name in self.sources:
            figures[f"{name}_ps"] = self.jitter_s(name) * 1e12
        figures["total_ps"] = self.jitter_s() * 1e12
        return figures


def offset_grid(band=BAND_HZ, points=OFFSET_POINTS):
    return np.geomspace(band[0], band[1], points)


# Free-running DCO from its impulse sensitivity and device noise

def periodic_interpolate(phase_grid, phase, value):
    phase = np.asarray(phase, dtype=float) % 1.0
    order = np.argsort(phase)
    return np.interp(phase_grid, phase[order], np.asarray(value, dtype=float)[order], period=1.0)


def ring_time_psd(isf, point_phases, noise_frequency_hz, ring_spectra, offsets, white_floor_hz=1e9):
    """Time-error density of the ring from each node's ISF (s/C) and its noise current at the bias points.

    White part: sum over nodes of the cycle mean of h^2 S / (2 pi f)^2, with S the node's current noise
    at white_floor_hz less its flicker. Flicker part: for each device, the square of the cycle mean of
    h sqrt(S_flicker(f)), over (2 pi f)^2, because a device's slow noise is the same process all cycle.
    """
    grid = np.linspace(0.0, 1.0, 360, endpoint=False)
    noise_frequency_hz = np.asarray(noise_frequency_hz, dtype=float)
    floor = int(np.argmin(np.abs(np.log(noise_frequency_hz / white_floor_hz))))
    white = 0.0
    flicker = np.zeros_like(offsets, dtype=float)
    for node, spectra in ring_spectra.items():
        if node not in isf:
            raise NoiseError(f"node {node} has noise but no ISF")
        h = periodic_interpolate(grid, isf[node]["phase"], isf[node]["isf_s_per_c"])
        total = np.asarray(spectra["total"], dtype=float)
        devices = [np.asarray(spectra[key], dtype=float) for key in ("flicker_n", "flicker_p")]
        if total.shape != (len(point_phases), noise_frequency_hz.size):
            raise NoiseError(f"node {node}: spectra do not match the bias points and the sweep")
        floor_density = np.clip(total[:, floor] - sum(device[:, floor] for device in devices), 0.0, None)
        white += np.mean(h**2 * periodic_interpolate(grid, point_phases, floor_density))
        for device in devices:
            at_offsets = np.array([log_interpolate(offsets, noise_frequency_hz, row) for row in device])
            root = np.sqrt(np.clip(at_offsets, 0.0, None))
            weighted = np.array([np.mean(h * periodic_interpolate(grid, point_phases, root[:, index]))
                                 for index in range(offsets.size)])
            flicker += weighted**2
    omega = 2 * np.pi * np.asarray(offsets)
    return white / omega**2, flicker / omega**2


def header_time_psd(current_psd_hz, current_psd, kdco_hz, lsb_current_a, carrier_hz, offsets):
    """Time-error density of header current noise: S_f = (KDCO / I_LSB)^2 S_I, S_t = S_f / (f0 2 pi f)^2."""
    if not (kdco_hz > 0 and lsb_current_a > 0 and carrier_hz > 0):
        raise NoiseError("KDCO, LSB current and carrier must be positive")
    sensitivity = kdco_hz / lsb_current_a
    density = log_interpolate(offsets, current_psd_hz, current_psd)
    return sensitivity**2 * density / (carrier_hz * 2 * np.pi * np.asarray(offsets)) ** 2


def dco_phase_noise(result, offsets=None, white_floor_hz=1e9):
    """Free-running DCO budget from a dco_noise measurement, at its own carrier."""
    for key in ("isf", "noise_frequency_hz", "ring_a2_per_hz", "header_frequency_hz", "header_a2_per_hz",
                "lsb_current_a", "kdco_hz", "frequency_hz"):
        if key not in result:
            raise NoiseError(f"the DCO noise result lacks {key}")
    offsets = offset_grid() if offsets is None else np.asarray(offsets, dtype=float)
    points = len(next(iter(result["ring_a2_per_hz"].values()))["total"])
    point_phases = np.arange(points) / points
    white, flicker = ring_time_psd(result["isf"], point_phases, result["noise_frequency_hz"],
                                   result["ring_a2_per_hz"], offsets, white_floor_hz)
    budget = Budget(offsets, carrier_hz=result["frequency_hz"])
    budget.add("ring_white", white)
    budget.add("ring_flicker", flicker)
    for group in ("bias", "header", "dac"):
        budget.add(group, header_time_psd(result["header_frequency_hz"], result["header_a2_per_hz"][group],
                                          result["kdco_hz"], result["lsb_current_a"], result["frequency_hz"],
                                          offsets))
    return budget


# Closed loop

def loop_budget(free_running, loop, kdco_hz, tdc_step_s, carrier_hz=CARRIER_HZ, dither_order=1):
    """Budget at the output of the locked loop.

    DCO sources pass 1 / (1 + L). The fine code's rounding error (1/12 code^2 a cycle, shaped by the
    filter's error-feedback dither) and the TDC's quantisation (step^2 / 12) enter as white sequences
    at the reference rate.
    """
    if not (kdco_hz > 0 and tdc_step_s > 0):
        raise NoiseError("KDCO and TDC step must be positive")
    offsets = free_running.frequency_hz
    budget = Budget(offsets, carrier_hz=carrier_hz)
    dco = np.abs(loop.dco_transfer(offsets)) ** 2
    for name, density in free_running.sources.items():
        budget.add(name, density * dco)

    # white sequences at the reference rate, one-sided density 2 sigma^2 / fref
    reference = loop.reference_hz
    z = np.exp(2j * np.pi * offsets / reference)
    code_seconds = kdco_hz / (carrier_hz * reference)
    shaping = np.abs(1 - 1 / z) ** (2 * dither_order)
    code = 2 * (1 / 12) / reference * shaping * np.abs(code_seconds / (z - 1) * loop.dco_transfer(offsets)) ** 2
    budget.add("fine_quantisation", code)
    tdc = 2 * (tdc_step_s**2 / 12) / reference * np.abs(loop.reference_transfer(offsets)) ** 2
    budget.add("tdc_quantisation", tdc)
    return budget
