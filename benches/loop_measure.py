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


def count_errors(dco_edges, divider_edges, modulus):
    """DCO rising edges in each divider period, less the modulus N, one value a period."""
    dco_edges = _edge_times(dco_edges, "DCO")
    divider_edges = _edge_times(divider_edges, "divider")
    if divider_edges[0] < dco_edges[0] or divider_edges[-1] > dco_edges[-1]:
        raise LoopError("the divider periods reach beyond the DCO edges")
    counts = np.searchsorted(dco_edges, divider_edges[1:]) - np.searchsorted(dco_edges, divider_edges[:-1])
    return counts - int(modulus)


def worst_count_error(dco_edges, divider_edges, modulus):
    """Largest distance of a divider period's DCO edge count from N."""
    return int(np.max(np.abs(count_errors(dco_edges, divider_edges, modulus))))


def correction_sign(errors, codes, centre):
    """1 when every fine-code correction opposes the phase error that it follows, else 0.

    errors[n] is the TDC error of sample n, positive when the divider is late (the DCO is slow), and
    codes[n] the fine code that the logic applies after that sample. The correction is the code less
    centre, the integrator's code at the start of the run, and up is faster. A positive error therefore
    calls for a positive correction. Samples with no error or no correction are not judged: within
    about three steps of the lock point the proportional term is below one code, where the dither
    leaves the code at centre or one code off it.
    """
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if errors.ndim != 1 or errors.shape != codes.shape:
        raise LoopError("errors and codes must be equal 1-D arrays")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(codes)) or not np.isfinite(centre):
        raise LoopError("errors or codes hold a non-finite value")
    corrections = codes - centre
    judged = (errors != 0) & (corrections != 0)
    if not np.any(judged):
        raise LoopError("no sample has both an error and a correction")
    return int(np.all(np.sign(corrections[judged]) == np.sign(errors[judged])))


def reference_spur_dbc(edges, reference_hz, start, cycles):
    """Reference spur of a clock, in dBc, from its rising edge times over whole reference cycles.

    A carrier phase-modulated at the reference frequency fm with peak deviation beta,

        v(t) = cos(w0 t + beta sin(wm t))
             = J0(beta) cos(w0 t) + J1(beta) [cos((w0 + wm) t) - cos((w0 - wm) t)] + ...,

    has each first sideband J1(beta) / J0(beta) below the carrier, which is beta / 2 for the small
    beta of a spur, so the spur is 20 log10(beta / 2) dBc. The phase is taken from the edges: a line
    fitted to edge time against edge number gives the period T, and the residual x_k of edge k is a
    phase of 2 pi x_k / T. beta is the magnitude of the phase's Fourier component at fm over the
    window, which holds a whole number of cycles of fm.
    """
    edges = _edge_times(edges, "output")
    stop = start + cycles / reference_hz
    if cycles < 1 or edges[0] > start or edges[-1] < stop:
        raise LoopError("the edges do not cover the window")
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 8 * cycles:
        raise LoopError(f"only {inside.size} edges in {cycles} reference cycles")
    index = np.arange(inside.size)
    slope, offset = np.polyfit(index, inside, 1)
    phase = 2 * np.pi * (inside - (offset + slope * index)) / slope
    component = 2.0 / inside.size * np.sum(phase * np.exp(-2j * np.pi * reference_hz * inside))
    return float(20 * np.log10(max(abs(component), 1e-12) / 2))


def mean_power(time, voltage, current, start, stop):
    """Mean power that a source delivers over start to stop, with current as ngspice gives it (into the
    source's positive terminal, so negative while it supplies)."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or voltage.shape != time.shape or current.shape != time.shape or time.size < 2:
        raise LoopError("time, voltage and current must be equal 1-D arrays")
    power = -voltage * current
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(power)):
        raise LoopError("supply waveform holds a non-finite point")
    if np.any(np.diff(time) < 0):
        raise LoopError("time must not decrease")
    if stop <= start or start < time[0] or stop > time[-1]:
        raise LoopError("power window outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def ip_power_mw(analog_w, drivers_w, logic_mw):
    """The IP's power in mW with its parts: the analog supply, the port drivers with the reference buffers,
    and the control logic's recorded figure. Every part must be a positive, finite figure."""
    parts = {"analog_power_mw": analog_w * 1e3, "drivers_power_mw": drivers_w * 1e3, "logic_power_mw": logic_mw}
    for name, value in parts.items():
        if not np.isfinite(value) or value <= 0:
            raise LoopError(f"{name} is {value!r}")
    return {"power_mw": sum(parts.values()), **parts}


def agree_pct(model_errors, transistor_errors):
    """Agreement of the model with the transistors on a phase step: the largest difference between the
    two responses over the settling window, in percent of the initial step.

    Both responses are TDC errors in steps, one a reference cycle, from the same first sample of the
    same step; the initial step is the transistors' first error.
    """
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if model_errors.ndim != 1 or model_errors.shape != transistor_errors.shape:
        raise LoopError("the two responses differ in length")
    if model_errors.size < 2:
        raise LoopError("a response needs at least two samples")
    if not np.all(np.isfinite(model_errors)) or not np.all(np.isfinite(transistor_errors)):
        raise LoopError("a response holds a non-finite value")
    step = abs(transistor_errors[0])
    if step == 0:
        raise LoopError("the transistor response starts with no step")
    return float(100 * np.max(np.abs(model_errors - transistor_errors)) / step)


def divider_phases(reference_edges, divider_edges, period):
    """Divider edge less reference edge at each reference edge, from the divider edge nearest it.

    Positive when the divider is late. A reference edge with no divider edge within a third of a period
    fails, so does one whose nearest divider edge is shared with another reference edge.
    """
    reference_edges = _edge_times(reference_edges, "reference")
    divider_edges = _edge_times(divider_edges, "divider")
    if not period > 0:
        raise LoopError("the period must be positive")
    after = np.clip(np.searchsorted(divider_edges, reference_edges), 1, divider_edges.size - 1)
    nearest = np.where(np.abs(divider_edges[after] - reference_edges)
                       < np.abs(divider_edges[after - 1] - reference_edges), after, after - 1)
    phases = divider_edges[nearest] - reference_edges
    if np.any(np.abs(phases) > period / 3):
        index = int(np.argmax(np.abs(phases) > period / 3))
        raise LoopError(f"no divider edge within a third of a period of reference edge {index}")
    if np.unique(nearest).size != nearest.size:
        raise LoopError("two reference edges share a divider edge")
    return phases


def regular_from(edges, period, tolerance):
    """Index of the first edge from which every interval is one period within tolerance.

    The bench moves a reference edge to set the phase step, so this is the first edge after the last
    correction. Fails when the last interval is itself irregular.
    """
    edges = _edge_times(edges, "reference")
    irregular = np.nonzero(np.abs(np.diff(edges) - period) > tolerance)[0]
    if irregular.size == 0:
        return 0
    if irregular[-1] == edges.size - 2:
        raise LoopError("the last reference period is irregular")
    return int(irregular[-1] + 1)


def word_of_error(error, target=20):
    """Ones and sign of the TDC word that the logic decodes to error (the inverse of its decode)."""
    error = int(error)
    if -target <= error <= 40 - target:
        return error + target, 1
    if -40 - target <= error < -target:
        return -error - target, 0
    raise LoopError(f"error {error} is outside the word's range")


def words_by_edge(toggles, values, reference_edges):
    """Value read after each strobe toggle, by reference period, or None where the logic took no sample.

    The logic captures the word of reference edge j on its falling edge and toggles the strobe there, so
    a value read after a toggle between edges j and j + 1 is the word of edge j, or the fine code that
    the logic has applied from edge j. Two toggles in one period fail.
    """
    toggles = np.asarray(toggles, dtype=float)
    reference_edges = _edge_times(reference_edges, "reference")
    if toggles.shape != np.shape(values):
        raise LoopError("toggles and values differ in length")
    slots = np.searchsorted(reference_edges, toggles) - 1
    words = [None] * (reference_edges.size - 1)
    for slot, value in zip(slots, values):
        if 0 <= slot < len(words):
            if words[slot] is not None:
                raise LoopError(f"two strobe toggles after reference edge {slot}")
            words[slot] = int(value)
    return words


def code_edges(points, target=20):
    """(lag, error below, error above) at each change of a thermometer word with the reference leading,
    halfway between the two measured lags around it."""
    points = sorted((float(lag), int(ones)) for lag, ones in points)
    edges = []
    for (left, below), (right, above) in zip(points[:-1], points[1:]):
        if above < below:
            raise LoopError(f"the word falls from {below} to {above} ones where the lag rises")
        if above > below:
            edges.append((0.5 * (left + right), below - target, above - target))
    if len(edges) < 2:
        raise LoopError("fewer than two code edges")
    return edges


def lock_lag(edges):
    """Lag at which the error crosses zero with the reference leading, from the TDC's code edges.

    edges holds (lag, error below, error above) at each code change. With a bin that reads zero, its
    middle; else the edge that jumps from below zero to above it.
    """
    rising = sorted((float(lag), int(low), int(high)) for lag, low, high in edges if high > low)
    across = [lag for lag, low, high in rising if low < 0 < high]
    into = [lag for lag, low, high in rising if low < 0 and high == 0]
    out = [lag for lag, low, high in rising if low == 0 and high > 0]
    if len(across) == 1 and not into and not out:
        return across[0]
    if len(into) == 1 and len(out) == 1 and not across and out[0] > into[0]:
        return 0.5 * (into[0] + out[0])
    raise LoopError("the code edges do not cross zero error exactly once")


def tap_lags(points, step, stages=40):
    """Lag at which each tap of a thermometer TDC turns to one, from words measured against lag.

    points holds (lag, ones) with the reference leading. Each change of the word puts the taps it adds
    halfway between the two lags around it; taps outside the measured span are spaced by step. Taps that
    turn at the same lag are kept apart by a femtosecond, so the stages stay positive.
    """
    points = sorted((float(lag), int(ones)) for lag, ones in points)
    if len(points) < 2 or not step > 0:
        raise LoopError("two measured lags and a positive step are needed")
    lags = np.array([lag for lag, _ in points])
    ones = np.array([count for _, count in points])
    if np.any(np.diff(lags) <= 0):
        raise LoopError("two words were measured at the same lag")
    if np.any(np.diff(ones) < 0):
        raise LoopError("the word falls where the lag rises")
    if ones[0] == ones[-1]:
        raise LoopError("the word never changes over the measured lags")
    taps = np.full(stages, np.nan)
    for index in range(lags.size - 1):
        middle = 0.5 * (lags[index] + lags[index + 1])
        taps[ones[index]:ones[index + 1]] = middle
    known = np.nonzero(np.isfinite(taps))[0]
    low, high = known[0], known[-1]
    below = min(taps[low] - step, lags[0] - 1e-15)
    taps[:low] = below - step * np.arange(low - 1, -1, -1)
    above = max(taps[high] + step, lags[-1])
    taps[high + 1:] = above + step * np.arange(stages - high - 1)
    for index in range(1, stages):
        taps[index] = max(taps[index], taps[index - 1] + 1e-15)
    return taps


def tap_shift(taps, phases, errors, target=20, span=30e-12, resolution=0.25e-12):
    """Shift of the taps that best matches words read at known phases, and the mean code miss there.

    Each shift from -span to span is scored by the mean distance of the taps' error from the measured
    error; the middle of the best-scoring shifts is taken.
    """
    taps = np.asarray(taps, dtype=float)
    phases = np.asarray(phases, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if phases.ndim != 1 or phases.shape != errors.shape or phases.size == 0:
        raise LoopError("phases and errors must be equal, non-empty 1-D arrays")
    if not np.all(np.isfinite(phases)) or not np.all(np.isfinite(errors)):
        raise LoopError("phases or errors hold a non-finite value")
    shifts = np.arange(-span, span + resolution / 2, resolution)
    misses = np.array([np.mean(np.abs(np.searchsorted(taps + shift, phases, side="left") - target - errors))
                       for shift in shifts])
    best = shifts[misses <= misses.min() + 1e-9]
    return float(0.5 * (best[0] + best[-1])), float(misses.min())


def period_frequencies(edges, boundaries, delay=0.0):
    """Mean frequency of a clock in each interval between boundaries (each moved by delay), from its
    rising edges inside the interval."""
    edges = _edge_times(edges, "clock")
    boundaries = np.asarray(boundaries, dtype=float) + delay
    frequencies = []
    for low, high in zip(boundaries[:-1], boundaries[1:]):
        inside = edges[(edges >= low) & (edges < high)]
        if inside.size < 3:
            raise LoopError(f"only {inside.size} clock edges from {low * 1e9:.3f} ns")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def phase_agree_pct(model_phases, transistor_phases, step):
    """Largest difference between two phase responses, in percent of the applied step.

    Both are divider-less-reference phases from edge times, one a reference cycle, over the same cycles
    from the same start; step is the start's distance from the lock phase.
    """
    model_phases = np.asarray(model_phases, dtype=float)
    transistor_phases = np.asarray(transistor_phases, dtype=float)
    if model_phases.ndim != 1 or model_phases.shape != transistor_phases.shape:
        raise LoopError("the two responses differ in length")
    if model_phases.size < 2:
        raise LoopError("a response needs at least two cycles")
    if not np.all(np.isfinite(model_phases)) or not np.all(np.isfinite(transistor_phases)):
        raise LoopError("a response holds a non-finite value")
    if not np.isfinite(step) or step == 0:
        raise LoopError("the applied step is zero")
    return float(100 * np.max(np.abs(model_phases - transistor_phases)) / abs(step))


def _edge_times(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise LoopError(f"fewer than two {name} edges")
    if not np.all(np.isfinite(edges)):
        raise LoopError(f"{name} edges hold a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise LoopError(f"{name} edges are not in order")
    return edges
