"""Waveform measurements"""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be equal 1-D arrays")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a non-finite point")
    # ngspice may write a time point twice at a breakpoint
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not decrease")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown edge {edge!r}")
    time, value = _checked(time, value)
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    v0 = value[change]
    v1 = value[change + 1]
    t0 = time[change]
    t1 = time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("fewer than two edges")
    return np.diff(edges)


def frequency(time, value, level, skip=2, edge="rise"):
    """Mean frequency from the edges after the first skip, in Hz."""
    edges = crossings(time, value, level, edge)[skip:]
    if edges.size < 2:
        raise MeasurementError(f"only {edges.size} edges after skipping {skip}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def count_edges(time, value, level, start, stop, edge="rise"):
    """Number of edges with start <= t < stop."""
    if stop <= start:
        raise MeasurementError("window must have stop after start")
    edges = crossings(time, value, level, edge)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def ratio(input_edges, output_edges):
    """Input edges between consecutive output edges, one count for each output period."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if output_edges.size < 2:
        raise MeasurementError("fewer than two output edges")
    if input_edges.size < 2:
        raise MeasurementError("fewer than two input edges")
    counts = np.searchsorted(input_edges, output_edges[1:]) - np.searchsorted(input_edges, output_edges[:-1])
    return counts


def duty_cycle(time, value, level, skip=2):
    rises = crossings(time, value, level, "rise")[skip:]
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise MeasurementError("fewer than two rising edges")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasurementError("not one falling edge between two rising edges")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))
