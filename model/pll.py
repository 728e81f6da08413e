"""Closed loop of the logic port and the plant"""

import dataclasses

import numpy as np

from plant import Codes, Plant

CONTROL = 0x00
N_REQUEST = 0x04
PRESET = 0x08
PRESET_GAIN = 0x0C

QUANTITIES = ("temperature", "vdd", "scale", "gain")


@dataclasses.dataclass
class Write:
    """Register write on the APB port: setup phase at cycle, access phase at the next edge."""

    cycle: int
    address: int
    data: int


@dataclasses.dataclass
class Reference:
    """Reference clock stops (present False) or returns at cycle."""

    cycle: int
    present: bool


@dataclasses.dataclass
class Ramp:
    """Plant quantity moved linearly to target over cycles, starting at cycle.

    temperature in C, vdd in V, scale a factor on the DCO frequency, gain a factor on the fine DAC's span.
    """

    cycle: int
    quantity: str
    target: float
    cycles: int = 0

    def __post_init__(self):
        if self.quantity not in QUANTITIES:
            raise ValueError(f"no plant quantity {self.quantity}")


@dataclasses.dataclass
class Record:
    """Per-cycle trace: one entry a reference period."""

    time_s: np.ndarray
    error: np.ndarray
    saturated: np.ndarray
    dco_range: np.ndarray
    dco_band: np.ndarray
    dco_fine: np.ndarray
    lock: np.ndarray
    div_sync: np.ndarray
    divide: np.ndarray
    ones: np.ndarray
    tdc_sign: np.ndarray
    phase_error_s: np.ndarray
    frequency_hz: np.ndarray
    reference: np.ndarray


def preset_writes(cycle, n, dco_range, band, fine, k=256, bandstep=0):
    """Writes that start preset tracking at N with the given codes."""
    return [
        Write(cycle, N_REQUEST, n),
        Write(cycle, PRESET, (fine << 16) | (band << 8) | dco_range),
        Write(cycle, PRESET_GAIN, (bandstep << 16) | k),
        Write(cycle, CONTROL, 2),
    ]


def startup_writes(cycle, n):
    """Writes that start calibration and lock at N."""
    return [Write(cycle, N_REQUEST, n), Write(cycle, CONTROL, 1)]


def bus_phases(writes):
    """Bus (psel, penable, pwrite, paddr, pwdata) at each edge for queued writes, two edges each, in order."""
    phases = {}
    edge = 0
    for write in sorted(writes, key=lambda item: item.cycle):
        edge = max(edge, write.cycle)
        phases[edge] = (1, 0, 1, write.address, write.data)
        phases[edge + 1] = (1, 1, 1, write.address, write.data)
        edge += 2
    return phases


IDLE_BUS = (0, 0, 0, 0, 0)


def simulate(parameters, port, cycles, events=(), seed=1):
    """Run the port against the plant for a number of reference periods, one period a step.

    The word that the port takes at an edge is the one the TDC held at the previous falling edge, and the
    codes that it returns drive the plant until the next edge: one cycle of loop delay.
    """
    plant = Plant(parameters, seed)
    writes = [event for event in events if isinstance(event, Write)]
    switches = {event.cycle: event.present for event in events if isinstance(event, Reference)}
    ramps = [event for event in events if isinstance(event, Ramp)]
    unknown = [event for event in events if not isinstance(event, (Write, Reference, Ramp))]
    if unknown:
        raise ValueError(f"unknown events {unknown}")
    phases = bus_phases(writes)

    # Hold each ramp's start value once it begins
    starts = {}

    port.reset()
    codes = Codes()
    present = True
    lock = 0
    error = 0
    saturated = 0
    word, sign = 0, 0
    columns = {name: [] for name in Record.__dataclass_fields__}

    for cycle in range(cycles):
        present = switches.get(cycle, present)

        # Move the plant's temperature, supply and drift
        for index, ramp in enumerate(ramps):
            if cycle < ramp.cycle:
                continue
            if index not in starts:
                starts[index] = getattr(plant, ramp.quantity)
            share = 1.0 if ramp.cycles <= 0 else min(1.0, (cycle - ramp.cycle + 1) / ramp.cycles)
            value = starts[index] + (ramp.target - starts[index]) * share
            setattr(plant, ramp.quantity, value)

        # Clock the port on the reference edge
        if present:
            outputs = port.ref_edge(word, sign, phases.get(cycle, IDLE_BUS))
            codes = Codes(outputs["dco_range"], outputs["dco_band"], outputs["dco_fine"],
                          outputs["div_p"], outputs["div_s"], outputs["div_sync"])
            lock = outputs["lock"]
            error = outputs["error"]
            saturated = outputs["saturated"]

        # Run the plant and clock the watchdog on each divider edge
        step = plant.step(codes, present)
        for _ in step.div_edges:
            result = port.div_edge()
            if isinstance(result, dict) and "lock" in result:
                lock = result["lock"]
        if present:
            word, sign = step.tdc_q, step.tdc_sign

        row = {
            "time_s": cycle / parameters.reference_hz,
            "error": error,
            "saturated": saturated,
            "dco_range": codes.dco_range,
            "dco_band": codes.dco_band,
            "dco_fine": codes.dco_fine,
            "lock": lock,
            "div_sync": codes.div_sync,
            "divide": 4 * codes.div_p + codes.div_s,
            "ones": step.ones,
            "tdc_sign": step.tdc_sign,
            "phase_error_s": step.lag_s,
            "frequency_hz": step.frequency_hz,
            "reference": int(present),
        }
        for name, value in row.items():
            columns[name].append(value)

    return Record(**{name: np.asarray(values) for name, values in columns.items()})
