"""DCO, divider and TDC plant"""

import dataclasses

import numpy as np

REFERENCE_HZ = 250e6
RANGES = 4
BANDS = 64
CODES = 256
STAGES = 40


def dac_levels(weights):
    """Fine DAC output at every code, in LSB, from the binary fingers (1, 2, 4, 8 LSB first) and the 15 units."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (19,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise ValueError("the fine DAC needs 19 positive finger weights")
    binary, units = weights[:4], weights[4:]
    codes = np.arange(CODES)
    low = sum(binary[bit] * ((codes >> bit) & 1) for bit in range(4))
    high = np.concatenate(([0.0], np.cumsum(units)))[codes >> 4]
    return low + high


def dnl(levels):
    """DNL of each code step in LSB, the LSB being the mean step."""
    steps = np.diff(np.asarray(levels, dtype=float))
    return steps / ((levels[-1] - levels[0]) / (len(levels) - 1)) - 1.0


@dataclasses.dataclass
class Parameters:
    """Everything the plant takes from the block benches at one corner."""

    fine0_hz: np.ndarray
    fine255_hz: np.ndarray
    fine_weights: np.ndarray
    stage_delays_s: np.ndarray
    tdc_offset_s: float
    tdc_settle_s: float
    realign_delay_s: float
    temperature_c: float = 25.0
    vdd: float = 0.70
    frequency_per_c: float = 0.0
    frequency_per_v: float = 0.0
    delay_per_c: float = 0.0
    reference_hz: float = REFERENCE_HZ
    fine_levels: np.ndarray = None
    tdc_flip_s: float = 0.0
    tdc_zero_ones_div: int = 0
    tdc_zero_ones_ref: int = 0
    tdc_bin_s: float = None
    tdc_codes_per_bin: int = 1
    tdc_edge_s: float = None
    tdc_edge_ones: int = None

    def __post_init__(self):
        self.fine0_hz = np.asarray(self.fine0_hz, dtype=float)
        self.fine255_hz = np.asarray(self.fine255_hz, dtype=float)
        self.fine_weights = np.asarray(self.fine_weights, dtype=float)
        self.stage_delays_s = np.asarray(self.stage_delays_s, dtype=float)
        if self.fine0_hz.shape != (RANGES, BANDS) or self.fine255_hz.shape != (RANGES, BANDS):
            raise ValueError("the tuning table needs fine 0 and fine 255 for 4 ranges of 64 bands")
        if not (np.all(np.isfinite(self.fine0_hz)) and np.all(self.fine255_hz > self.fine0_hz)):
            raise ValueError("every band must run faster at fine 255 than at fine 0")
        if self.stage_delays_s.shape != (STAGES,) or np.any(self.stage_delays_s <= 0):
            raise ValueError("the TDC needs 40 positive stage delays")
        dac_levels(self.fine_weights)
        if not (0 <= self.tdc_zero_ones_div < STAGES and 0 <= self.tdc_zero_ones_ref < STAGES):
            raise ValueError("the zero-lag words must hold 0 to 39 ones")
        if self.tdc_bin_s is not None:
            if not (self.tdc_bin_s > 0 and self.tdc_codes_per_bin >= 1 and self.tdc_edge_s is not None
                    and self.tdc_edge_ones is not None and 0 < self.tdc_edge_ones < STAGES):
                raise ValueError("a measured TDC bin needs a positive width, its codes and one code edge")

        # measured fine levels, in LSB, stand in for the finger weights' levels
        if self.fine_levels is not None:
            self.fine_levels = np.asarray(self.fine_levels, dtype=float)
            if self.fine_levels.shape != (256,) or not np.all(np.isfinite(self.fine_levels)):
                raise ValueError("256 finite fine levels are needed")
            if not self.fine_levels[-1] > self.fine_levels[0]:
                raise ValueError("the fine levels do not rise from fine 0 to fine 255")

    def tdc_step_s(self):
        """Lag per code near lock: the measured bin over its codes, or the mean stage delay."""
        if self.tdc_bin_s is not None:
            return self.tdc_bin_s / self.tdc_codes_per_bin
        return float(np.mean(self.stage_delays_s[1:]))

    @classmethod
    def nominal(cls):
        """A plausible set for tt, 25 C and 0.7 V, near the schematic's block runs.

        The bank is 0.032 of the top band's load per unit, the fine DAC spans 8.9% of f (about 2 MHz a
        code at 5.75 GHz) and ranges step by 14%. The frequency moves +7% from -40 to 125 C and +1.7% per
        10 mV of supply. Both are estimates until the DCO bench measures them.
        """
        generator = np.random.default_rng(7)
        top_hz = 6.4e9 * 1.14 ** (np.arange(RANGES)[:, None] - 1)
        fine0 = top_hz / (1.0 + 0.032 * (63 - np.arange(BANDS))[None, :])
        weights = np.concatenate(([1.0, 2.0, 4.0, 8.0], np.full(15, 16.0)))
        weights *= 1.0 + 0.01 * generator.standard_normal(19)
        delays = 6.45e-12 * (1.0 + 0.08 * generator.standard_normal(STAGES))
        return cls(
            fine0_hz=fine0,
            fine255_hz=fine0 * 1.089,
            fine_weights=weights,
            stage_delays_s=delays,
            tdc_offset_s=9.0e-12,
            tdc_settle_s=100e-12,
            realign_delay_s=57e-12,
            frequency_per_c=0.07 / 165.0,
            frequency_per_v=1.7,
            delay_per_c=(7.00 / 5.93 - 1.0) / 165.0,
        )


@dataclasses.dataclass
class Codes:
    """Outputs of the logic that the plant takes."""

    dco_range: int = 0
    dco_band: int = 32
    dco_fine: int = 128
    div_p: int = 3
    div_s: int = 0
    div_sync: int = 1


@dataclasses.dataclass
class Step:
    """One reference slot of the plant."""

    tdc_q: int
    tdc_sign: int
    ones: int
    lag_s: float
    frequency_hz: float
    div_edges: list


class Plant:
    """The DCO, divider and TDC, advanced one reference period at a time."""

    def __init__(self, parameters, seed=1):
        self.parameters = parameters
        self.period = 1.0 / parameters.reference_hz
        if parameters.fine_levels is None:
            self.levels = dac_levels(parameters.fine_weights)
        else:
            self.levels = parameters.fine_levels - parameters.fine_levels[0]
        self.random = np.random.default_rng(seed)
        self.temperature = parameters.temperature_c
        self.vdd = parameters.vdd
        self.scale = 1.0
        self.gain = 1.0
        self.time = 0.0
        self.held = True
        self.cycles_left = 0.0
        self.running_from = 0.0
        self.armed_from = 0.0
        self.leading = None
        self.words = []
        self.tdc_q = 0
        self.tdc_sign = 0
        self.ones = 0
        self.lag = float("nan")

    # DCO

    def frequency(self, dco_range, band, fine):
        """DCO frequency at the given codes, temperature, supply and drift."""
        parameters = self.parameters
        low = parameters.fine0_hz[dco_range, band]
        high = parameters.fine255_hz[dco_range, band]
        tuned = low + (high - low) * self.gain * self.levels[fine] / self.levels[-1]
        temperature = 1.0 + parameters.frequency_per_c * (self.temperature - parameters.temperature_c)
        supply = 1.0 + parameters.frequency_per_v * (self.vdd - parameters.vdd)
        return tuned * temperature * supply * self.scale

    # TDC

    def taps(self):
        """Lag at which each tap's bit turns to one."""
        parameters = self.parameters
        stretch = 1.0 + parameters.delay_per_c * (self.temperature - parameters.temperature_c)
        return np.cumsum(parameters.stage_delays_s * stretch) - parameters.tdc_offset_s

    def thermometer(self, lag):
        """Ones of the word for a lag of the lagging edge; 40 once the edge has left the chain."""
        return int(np.searchsorted(self.taps(), lag, side="left"))

    def word(self, lag):
        """Ones and sign for a signed lag (div edge minus ref edge).

        The sign turns to ref-led only past the flip lag. Near lock the word moves in bins of the measured
        width and codes from one measured edge, and it never reads below the zero-lag word of its side.
        The stage delays set where the leading edge leaves the chain, which saturates the word.
        """
        parameters = self.parameters
        sign = int(lag > parameters.tdc_flip_s)
        size = lag if sign else -lag
        taps = self.taps()
        if size >= taps[-1]:
            return STAGES, sign
        if parameters.tdc_bin_s is None:
            ones = int(np.searchsorted(taps, size, side="left"))
        else:
            stretch = 1.0 + parameters.delay_per_c * (self.temperature - parameters.temperature_c)
            bins = np.floor((size - parameters.tdc_edge_s * stretch) / (parameters.tdc_bin_s * stretch))
            ones = parameters.tdc_edge_ones + parameters.tdc_codes_per_bin * int(bins)
        floor = parameters.tdc_zero_ones_ref if sign else parameters.tdc_zero_ones_div
        return min(STAGES, max(floor, ones, 0)), sign

    def _sample(self, leading_time, sign, lag):
        taps = self.taps()
        signed_lag = lag if sign else -lag
        ones, sign = self.word(signed_lag)
        ready = leading_time + min(lag, taps[-1]) + self.parameters.tdc_settle_s
        self.words.append((ready, ones, sign, signed_lag))

    def _chain_end(self, until):
        # Sample a saturated word when the leading edge leaves the chain first
        if self.leading is not None and not self.leading[2]:
            start, sign, _ = self.leading
            end = self.taps()[-1]
            if start + end <= until:
                self._sample(start, sign, end + 1e-15)
                self.leading = (start, sign, True)

    def _edge(self, time, from_reference):
        self._chain_end(time)
        if self.leading is None:
            self.leading = (time, 1 if from_reference else 0, False)
            return
        start, sign, sampled = self.leading
        if (sign == 1) == from_reference:
            return
        if not sampled:
            self._sample(start, sign, time - start)
        self.leading = None

    # Divider and slot

    def step(self, codes, reference=True):
        """Run one reference period from its rising edge with the codes that the logic drives there."""
        start = self.time
        end = start + self.period
        divide = 4 * codes.div_p + codes.div_s
        frequency = self.frequency(codes.dco_range, codes.dco_band, codes.dco_fine)

        # Hold or release the divider and the phase detector
        if codes.div_sync:
            self.held = True
            self.leading = None
            self.words = []
            self.tdc_q = 0
            self.tdc_sign = 0
        elif self.held:
            self.held = False
            self.running_from = start + self.parameters.realign_delay_s
            self.cycles_left = divide - 0.5 + self.random.random()
            self.armed_from = start + 0.5 * self.period

        # Count DCO cycles into divider edges
        edges = []
        if not self.held:
            origin = max(start, self.running_from)
            while origin + self.cycles_left / frequency < end:
                origin += self.cycles_left / frequency
                edges.append(origin)
                self.cycles_left = float(divide)
            self.cycles_left -= (end - origin) * frequency

        # Feed the phase detector in time order
        if not self.held:
            events = [(edge, False) for edge in edges]
            if reference and start >= self.armed_from:
                events.append((start, True))
            for time, from_reference in sorted(events):
                self._edge(time, from_reference)
            self._chain_end(start + 0.5 * self.period)

        # Capture the latest word on the falling edge of the reference
        capture = start + 0.5 * self.period
        ready = [word for word in self.words if word[0] <= capture]
        if ready:
            _, self.ones, self.tdc_sign, self.lag = ready[-1]
            self.tdc_q = (1 << self.ones) - 1
            self.words = [word for word in self.words if word[0] > capture]

        self.time = end
        return Step(self.tdc_q, self.tdc_sign, self.ones, self.lag, frequency, edges)
