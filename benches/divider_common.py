"""Stimulus and measurements shared by the prescaler and divider benches"""

import os
import resource
import pathlib
import re

import numpy as np

import ngspice
import waves


class BenchError(RuntimeError):
    pass


# clock source edge, shaped further by two kit inverters in the deck
SOURCE_EDGE = 10e-12

# ngspice stopped with "timestep too small" at 5 ps on these decks, and now and then at 3 ps
MAX_STEP = "3p"
RETRY_STEPS = ["2.5p", "2p", "1.5p"]
OPTIONS = "method=trap"
STEP_ATTEMPTS = [(OPTIONS, step) for step in [MAX_STEP] + RETRY_STEPS]

# The default charge tolerance (10 fC) is far above the charge of any node here, so only the step bound limits
# the step, and ngspice then stalls now and then at a div edge at fast, -40 C. A tolerance near a node's charge
# lets the step follow the edges, with fewer iterations than the default at 3 ps. Larger bounds stalled during
# the supply ramp, so the retries tighten both.
CHARGE_ATTEMPTS = [
    ("method=trap klu chgtol=1e-16", "4p"),
    ("method=trap klu chgtol=5e-17", "5p"),
    ("method=trap klu chgtol=1e-17", "3p"),
]


def clock_edges(segments, start):
    """Rising edge times of a clock made of (frequency, duration) segments, from start."""
    edges = []
    time = start
    for frequency, duration in segments:
        if frequency <= 0 or duration <= 0:
            raise BenchError("a clock segment needs a positive frequency and duration")
        period = 1.0 / frequency
        count = int(round(duration / period))
        edges.extend(time + period * np.arange(count))
        time += period * count
    return np.asarray(edges), time


def clock_pwl(rises, stop, vdd, edge=SOURCE_EDGE, high=None):
    """PWL points of a clock with the given rising edges, high for half its period or for high seconds."""
    rises = np.asarray(rises, dtype=float)
    if rises.size < 2 or np.any(np.diff(rises) <= 2 * edge):
        raise BenchError("clock edges too close for the source edge")
    periods = np.diff(rises)
    periods = np.append(periods, periods[-1])
    if high is not None and not 2 * edge < high < np.min(periods) - edge:
        raise BenchError("high time does not fit the clock periods")
    points = [(0.0, 0.0)]
    for rise, period in zip(rises, periods):
        fall = rise + (period / 2 if high is None else high)
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    if points[-1][0] >= stop:
        raise BenchError("clock runs past the end of the run")
    return pwl_text(points)


def step_pwl(changes, vdd, initial, edge=SOURCE_EDGE):
    """PWL points of a logic level that changes at the given (time, level) pairs."""
    level = initial
    points = [(0.0, vdd * level)]
    for time, new in sorted(changes):
        if new == level:
            continue
        points += [(time, vdd * level), (time + edge, vdd * new)]
        level = new
    return pwl_text(points)


def pwl_text(points):
    times = [point[0] for point in points]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("PWL times must not decrease")
    body = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"pwl({body})"


def run_once(text, workdir, name, standard, setting, finished=None):
    """Run a deck with setting, an (options, step) pair, in place of the standard one it was written with.

    Returns False when ngspice gave up on the time step or, by finished(), stopped early without a word; any other
    failure raises."""
    option_line = f".options {standard[0]}\n"
    marker = f".tran {standard[1]} "
    if option_line not in text or marker not in text:
        raise BenchError("deck has no .options or .tran line with the standard settings")
    deck = text.replace(option_line, f".options {setting[0]}\n").replace(marker, f".tran {setting[1]} ")
    try:
        ngspice.run(deck, workdir, name)
    except ngspice.SimulationError as error:
        # ngspice exits non-zero after giving up, so look for the cause in its log
        path = pathlib.Path(workdir) / f"{name}.log"
        text_of_log = path.read_text() if path.is_file() else ""
        if "timestep too small" not in (str(error) + text_of_log).lower():
            raise
        print(f"{name}: time step too small with {setting[0]} at {setting[1]}", flush=True)
        return False
    if finished is not None and not finished():
        print(f"{name}: ngspice stopped early with {setting[0]} at {setting[1]}", flush=True)
        return False
    return True


def run_deck(text, workdir, name, attempts=STEP_ATTEMPTS, finished=None):
    """Run a deck with the first (options, step) of attempts; if ngspice gives up on the time step, or finished()
    says it stopped early without a word, run the whole deck again with the next."""
    for setting in attempts:
        if run_once(text, workdir, name, attempts[0], setting, finished):
            return
    raise BenchError(f"{name}: ngspice stalled with every setting")


def reached(path, stop):
    """True when the last row of a wrdata file lies at the stop time."""
    path = pathlib.Path(path)
    if not path.is_file():
        return False
    lines = path.read_text().split("\n")
    rows = [line for line in lines[-3:] if line.strip()]
    if not rows:
        return False
    try:
        last = float(rows[-1].split()[0])
    except ValueError:
        return False
    return last >= 0.999 * stop


def check_finished(time, stop):
    """ngspice can stop early and still exit 0: the run must reach its end."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] < 0.999 * stop:
        reached = time[-1] if time.size else 0.0
        raise BenchError(f"run stopped at {reached:.4g} s of {stop:.4g} s")


def period_counts(input_edges, output_edges, start, stop):
    """Input edges in each output period whose both edges lie inside [start, stop]."""
    output_edges = np.asarray(output_edges, dtype=float)
    inside = output_edges[(output_edges >= start) & (output_edges <= stop)]
    if inside.size < 2:
        raise BenchError(f"fewer than two output edges between {start:.4g} and {stop:.4g} s")
    return waves.ratio(input_edges, inside)


def worst_count(counts, target):
    """The per-period count farthest from target; a single bad period is never averaged away."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise BenchError("no output period to count")
    return int(counts[int(np.argmax(np.abs(counts - target)))])


def worst_by_distance(values, target):
    """The value farthest from target, and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite value to choose the worst from")
    index = int(np.argmax(np.abs(values - target)))
    return float(values[index]), index


def worst_magnitude(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite value to choose the worst from")
    return float(values[int(np.argmax(np.abs(values)))])


def cpu_minutes():
    """CPU time of this process and the simulators it ran, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60.0
