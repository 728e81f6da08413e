"""Measurements of the closed-loop runs"""

import numpy as np

import waves


class LoopError(ValueError):
    pass


def bus_values(bits, level):
    """Unsigned integer of a bus whose bit waveforms are given LSB first."""
    if not bits:
        raise LoopError("empty bus")
    value = np.zeros(np.asarray(bits[0]).shape, dtype=np.int64)
    for index, bit in enumerate(bits):
        bit = np.asarray(bit, dtype=float)
        if bit.shape != value.shape:
            raise LoopError("bus bits differ in length")
        if not np.all(np.isfinite(bit)):
            raise LoopError("bus bit holds a non-finite point")
        value |= (bit > level).astype(np.int64) << index
    return value


def signed(value, width):
    value = np.asarray(value, dtype=np.int64)
    if np.any(value < 0) or np.any(value >= (1 << width)):
        raise LoopError(f"value outside {width} bits")
    return np.where(value >= (1 << (width - 1)), value - (1 << width), value)


def strobe_samples(time, strobe, values, level, settle):
    """Values read settle seconds after each toggle of the strobe."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if values.shape != time.shape:
        raise LoopError("values and time differ in length")
    toggles = waves.crossings(time, strobe, level, "both")
    reads = toggles + settle
    reads = reads[reads <= time[-1]]
    if reads.size == 0:
        raise LoopError("the strobe never toggled")
    index = np.searchsorted(time, reads, side="right") - 1
    return reads, values[index]


def hold_steps(errors, window):
    """Largest distance of the TDC error from the lock point over the last window samples."""
    errors = np.asarray(errors)
    if window < 1:
        raise LoopError("window must hold a sample")
    if errors.size < window:
        raise LoopError(f"only {errors.size} samples for a window of {window}")
    return int(np.max(np.abs(errors[-window:])))


def settled_cycle(errors, limit):
    """First sample from which the error stays within limit to the end, or None."""
    errors = np.abs(np.asarray(errors))
    if errors.size == 0:
        raise LoopError("no samples")
    outside = np.nonzero(errors > limit)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1] + 1)


def final_level(time, value, level, at):
    """Logic level of a waveform at time at."""
    time = np.asarray(time, dtype=float)
    if at < time[0] or at > time[-1]:
        raise LoopError("time outside the run")
    return int(np.interp(at, time, np.asarray(value, dtype=float)) > level)
