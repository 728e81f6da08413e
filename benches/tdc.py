#!/usr/bin/env python3
"""TDC span and step bench"""

import os
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import waves  # noqa: E402

BITS = 40
PERIOD = 1.5e-9
CLEAR_EDGE = 0.05e-9
SYNC_RELEASE = 0.1e-9
FIRST_EDGE = 0.7e-9
CAPTURE_MARGIN = 0.05e-9
EDGE = 20e-12
REFERENCE_HZ = 250e6
MIDDLE_LAG = 90e-12
SATURATED_LAG = 400e-12
MAX_STEPS = ("4p", "2p", "1p")
# Bound quiet phases: 2% of peak supply current, 100 ps past it, 50 ps before the next edge
QUIET_CURRENT = 0.02
QUIET_MARGIN = 100e-12
QUIET_GUARD = 50e-12
QUIET_SHORTEST = 100e-12
WINDOW_TAPS = 3
WINDOW_POINTS_PER_TAP = 2
TARGET = 20
LOGIC_CELL = "INVx1_ASAP7_75t_R"
OUTPUTS = [f"q{index}" for index in range(BITS)] + ["sign"]
TAPS = [f"xdut.tap{index}" for index in range(BITS)]


class BenchError(RuntimeError):
    pass


# measurement code

def decode(bits):
    """Number of ones of a word given as a sequence of 0 and 1, first bit q0."""
    bits = [int(bit) for bit in bits]
    if len(bits) != BITS or any(bit not in (0, 1) for bit in bits):
        raise BenchError(f"word must hold {BITS} bits of 0 or 1")
    return sum(bits)


def bubbles(bits):
    """Places where a one follows a zero: zero for a clean thermometer from q0."""
    decode(bits)
    return sum(1 for low, high in zip(bits[:-1], bits[1:]) if int(high) > int(low))


def error_code(ones, sign, target=20):
    """The logic's error: ones - target when ref led, -ones - target when div led."""
    if not 0 <= ones <= BITS:
        raise BenchError(f"{ones} ones is outside the word")
    return ones - target if sign else -ones - target


def tap_delays(time, taps, start, level):
    """Delay from start to the first crossing of each tap after it, in order of the taps."""
    delays = []
    for name, value in taps:
        edges = waves.crossings(time, value, level, "both")
        after = edges[edges > start]
        if after.size == 0:
            raise BenchError(f"{name} never switches after {start * 1e9:.4f} ns")
        delays.append(after[0] - start)
    delays = np.array(delays)
    if np.any(np.diff(delays) <= 0):
        raise BenchError("tap delays do not increase along the chain")
    return delays


def offset_bounds(lag, ones, delays):
    """Interval of the sampling offset o that a word of ones at this lag allows: tap k is set when delay_k <= lag + o."""
    delays = np.asarray(delays, dtype=float)
    if delays.size != BITS:
        raise BenchError(f"{delays.size} tap delays for {BITS} bits")
    if not 0 <= ones <= BITS:
        raise BenchError(f"{ones} ones is outside the word")
    lag = abs(lag)
    low = -np.inf if ones == 0 else delays[ones - 1] - lag
    high = np.inf if ones == BITS else delays[ones] - lag
    return low, high


def span_bounds(lag, ones, delays):
    """Smallest lag that gives the saturated code, bounded from one intermediate word: last tap delay less the offset."""
    if ones in (0, BITS):
        raise BenchError("a saturated or empty word does not bound the span")
    low, high = offset_bounds(lag, ones, delays)
    return delays[-1] - high, delays[-1] - low


def steps(delays):
    """Step of each stage: mean, largest and worst deviation from the mean in steps."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2:
        raise BenchError("fewer than two taps")
    each = np.diff(delays)
    if np.any(each <= 0):
        raise BenchError("a step is not positive")
    mean = (delays[-1] - delays[0]) / (delays.size - 1)
    return mean, float(each.max()), float(np.max(np.abs(each / mean - 1.0)))


def worst(values, pick):
    """Worst of per-sample figures: pick is min or max; any missing value fails."""
    values = list(values)
    if not values:
        raise BenchError("no sample to pick the worst from")
    if any(value is None or not np.isfinite(value) for value in values):
        raise BenchError("a sample has no figure")
    return pick(values)


def capture_word(time, columns, at, vdd):
    """Bits of q0..q39 and sign at one instant, and the outputs that are not within 10% of a rail."""
    index = int(np.searchsorted(time, at))
    if index >= time.size:
        raise BenchError(f"no data at {at * 1e9:.4f} ns")
    levels = [columns[name][index] for name in OUTPUTS]
    middle = [name for name, level in zip(OUTPUTS, levels) if 0.1 * vdd < level < 0.9 * vdd]
    bits = [1 if level > vdd / 2 else 0 for level in levels]
    return bits[:BITS], bits[BITS], middle


def last_output_edge(time, columns, start, stop, vdd):
    """Latest crossing of any output between start and stop, or None when none switches."""
    latest = None
    for name in OUTPUTS:
        edges = waves.crossings(time, columns[name], vdd / 2, "both")
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size:
            latest = inside[-1] if latest is None else max(latest, inside[-1])
    return latest


# stimulus and deck

def plan(seed):
    """Lags of one seed's measurements; seed 1 also checks both saturated words."""
    lags = [MIDDLE_LAG, -MIDDLE_LAG]
    if seed == 1:
        lags = [-SATURATED_LAG] + lags + [SATURATED_LAG]
    return lags


def pwl(points):
    return " ".join(f"{when:.6g} {level}" for when, level in points)


def first_edge(lags):
    """First measured ref edge: a leading div edge must come after the chain has settled from the start."""
    return FIRST_EDGE + max(0.0, -lags[0])


def stop_time(lags):
    return first_edge(lags) + (len(lags) - 1) * PERIOD + PERIOD / 2 + CAPTURE_MARGIN


def pulses(rises, high):
    points = [(0, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + EDGE, "{vdd}"), (rise + EDGE + high, "{vdd}"), (rise + 2 * EDGE + high, 0)]
    return points


def deck(settings, netlist, lags, max_step, phases=None):
    """The first ref edge only precedes the release of sync; each later ref edge starts one measurement.

    Without phases the deck bounds every step by max_step. With phases (a list, maybe empty) it uses the
    KLU solver and lifts the bound only inside each quiet phase (start, end), see tran_lines.
    """
    vdd = settings["vdd"]
    stop = stop_time(lags)
    high = PERIOD / 2 - EDGE
    ref_rises = [first_edge(lags) + index * PERIOD for index in range(len(lags))]
    ref_points = pulses([CLEAR_EDGE], 0.2e-9) + pulses(ref_rises, high)[1:]
    div_points = pulses([rise + lag for rise, lag in zip(ref_rises, lags)], high)
    release = CLEAR_EDGE + SYNC_RELEASE
    probes = ["v(ref)", "v(div)"] + [f"v({name})" for name in OUTPUTS] + [f"v({name})" for name in TAPS] + ["i(vtdc)"]
    lines = [
        "* TDC span and step",
        f".include {settings['header']}",
        f".include {netlist}",
        "",
        "* supplies: the TDC has its own source for its power",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vtdc vdd_tdc 0 {vdd}",
        "",
        "* ref, div and sync through 200 ohm into two logic inverters each",
        f"vref ref_source 0 pwl({pwl(ref_points)})",
        f"vdiv div_source 0 pwl({pwl(div_points)})",
        f"vsync sync_source 0 pwl({pwl([(0, '{vdd}'), (release, '{vdd}'), (release + EDGE, 0)])})",
    ]
    for name in ("ref", "div", "sync"):
        lines += [f"r{name} {name}_source {name}_in 200",
                  f"x{name}1 vss vdd {name}_in {name}_mid {LOGIC_CELL}",
                  f"x{name}2 vss vdd {name}_mid {name} {LOGIC_CELL}"]
    lines += ["", "* device under test, each output loaded by a logic inverter",
              "xdut ref div sync " + " ".join(OUTPUTS) + " vdd_tdc vss tdc"]
    lines += [f"xload_{name} vss vdd {name} {name}_load {LOGIC_CELL}" for name in OUTPUTS]
    if phases is None:
        lines += ["", "* the step bound avoids ngspice time-step failures on this netlist",
                  ".options method=trap chgtol=1e-16 abstol=1e-9",
                  f".tran 20p {stop:.6g} 0 {max_step} uic",
                  ".control", "run", "wrdata tdc.dat " + " ".join(probes), ".endc", ".end", ""]
    else:
        lines += [""] + tran_lines(stop, max_step, phases, "wrdata tdc.dat " + " ".join(probes)) + [".end", ""]
    return "\n".join(lines), probes, vdd


def tran_lines(stop, max_step, phases, write):
    """Transient and control lines that bound the step by max_step outside the quiet phases only.

    With no tmax on the .tran line ngspice bounds the step by tstep, or by a fiftieth of the run while
    nostepsizelimit is set, and it takes the bound again at every resume. A stop at each end of a quiet
    phase toggles the variable.
    """
    bounds = [time for phase in sorted(phases) for time in phase]
    if any(later <= earlier for earlier, later in zip(bounds[:-1], bounds[1:])):
        raise BenchError("quiet phases overlap or touch")
    if bounds and not (0 < bounds[0] and bounds[-1] < stop):
        raise BenchError("a quiet phase lies outside the run")
    lines = ["* the step bound avoids ngspice time-step failures on this netlist; it is lifted in quiet phases",
             ".options klu method=trap chgtol=1e-16 abstol=1e-9",
             f".tran {max_step} {stop:.6g} 0 uic",
             ".control"]
    lines += [f"stop when time = {time:.6g}" for time in bounds]
    lines.append("run")
    for index in range(len(bounds)):
        lines += ["set nostepsizelimit" if index % 2 == 0 else "unset nostepsizelimit", "resume"]
    return lines + [write, ".endc"]


def simulate(settings, seed, lags, folder=None, phases=None):
    """Run one seed's transient, halving the step bound after a time-step failure.

    With phases the first attempt lifts the bound in those quiet phases; after a time-step failure
    the bound holds everywhere, as without phases.
    """
    workdir = settings["dir"] / (folder or f"seed{seed}")
    workdir.mkdir(parents=True, exist_ok=True)
    text = settings["netlist"].read_text()
    mismatched, count = ngspice.with_mismatch(text, settings["sigvt"], seed)
    netlist = workdir / "netlist.sp"
    netlist.write_text(mismatched)
    if LOGIC_CELL.lower() not in text.lower():
        raise BenchError(f"the netlist lacks {LOGIC_CELL}, which drives and loads the TDC")
    for max_step, quiet in attempts(phases):
        body, probes, vdd = deck(settings, netlist, lags, max_step, quiet)
        if not run_once(body, workdir, "tdc", f"seed {seed}", max_step):
            continue
        names = [probe[2:-1] if probe.startswith("v(") else probe for probe in probes]
        time, columns = ngspice.read_wrdata(workdir / "tdc.dat", names)
        stop = stop_time(lags)
        if time[-1] < 0.999 * stop:
            raise BenchError(f"seed {seed}: ngspice stopped at {time[-1] * 1e9:.3f} ns")
        return time, columns, vdd
    raise BenchError(f"seed {seed}: time-step failure at every step bound")


def attempts(phases=None):
    """Step bounds and quiet phases of each attempt, in order."""
    first = [] if phases is None else [(MAX_STEPS[0], list(phases))]
    return first + [(max_step, None) for max_step in MAX_STEPS]


def input_edges(lags):
    """First rise and end of the last fall of the ref and div sources, for each measurement."""
    high = PERIOD / 2 - EDGE
    edges = []
    for index, lag in enumerate(lags):
        ref = first_edge(lags) + index * PERIOD
        edges.append((min(ref, ref + lag), max(ref, ref + lag) + 2 * EDGE + high))
    return edges


def settle_time(time, current, lags, share=QUIET_CURRENT):
    """Longest time from the end of a measurement's last input fall to the end of the TDC's supply activity.

    The activity ends at the last instant before the next measurement's first input edge where the
    supply current differs from its level just before that edge by more than share of the measurement's
    peak. The last measurement, which the run stops inside, is left out.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = input_edges(lags)
    settles = []
    for (rise, fall), (following, _) in zip(edges[:-1], edges[1:]):
        inside = (time > rise) & (time < following)
        before = (time > following - 100e-12) & (time < following)
        if np.count_nonzero(inside) < 2 or not np.any(before):
            raise BenchError(f"no supply current for the measurement at {rise * 1e9:.3f} ns")
        quiet = np.median(current[before])
        deviation = np.abs(current[inside] - quiet)
        active = time[inside][deviation > share * deviation.max()]
        if active.size == 0:
            raise BenchError(f"the supply current does not move in the measurement at {rise * 1e9:.3f} ns")
        settles.append(active[-1] - fall)
    if not settles:
        raise BenchError("a settling time needs two measurements in one run")
    return max(0.0, max(settles))


def quiet_phases(lags, settle):
    """Phases between measurements where the TDC is quiet: from settle past the last input fall, with a
    margin, to a guard before the next first input edge; shorter ones are left out."""
    edges = input_edges(lags)
    phases = []
    for (_, fall), (following, _) in zip(edges[:-1], edges[1:]):
        start, end = fall + settle + QUIET_MARGIN, following - QUIET_GUARD
        if end - start >= QUIET_SHORTEST:
            phases.append((start, end))
    return phases


def time_step_failure(error, log):
    """True when ngspice stopped on a time step that became too small."""
    text = str(error) + (log.read_text(errors="replace") if log.is_file() else "")
    return "timestep too small" in text.lower()


def run_once(body, workdir, name, label, max_step):
    """Run a deck; False after a time-step failure, which the caller retries with a smaller step bound."""
    try:
        ngspice.run(body, workdir, name)
    except ngspice.SimulationError as error:
        if not time_step_failure(error, workdir / f"{name}.log"):
            raise
        print(f"{label}: time-step failure at a {max_step} bound, running again with a smaller one", flush=True)
        return False
    return True


def measure(time, columns, vdd, lags):
    """Figures of every measurement of one transient."""
    level = vdd / 2
    ref_edges = waves.crossings(time, columns["ref"], level, "rise")
    ref_falls = waves.crossings(time, columns["ref"], level, "fall")
    div_edges = waves.crossings(time, columns["div"], level, "rise")
    taps = [(name, columns[name]) for name in TAPS]
    results = []
    for index, planned in enumerate(lags):
        nominal = first_edge(lags) + index * PERIOD
        ref_edge = ref_edges[np.argmin(np.abs(ref_edges - nominal))]
        div_edge = div_edges[np.argmin(np.abs(div_edges - nominal - planned))]
        if abs(ref_edge - nominal) > 50e-12 or abs(div_edge - nominal - planned) > 50e-12:
            raise BenchError(f"measurement {index}: ref or div edge missing")
        lag = div_edge - ref_edge
        lead, lagging = min(ref_edge, div_edge), max(ref_edge, div_edge)
        capture = ref_falls[ref_falls > ref_edge][0]
        bits, sign, middle = capture_word(time, columns, capture, vdd)
        delays = tap_delays(time, taps, lead, level)
        settled = last_output_edge(time, columns, lead, capture, vdd)
        results.append({
            "lag": lag, "bits": bits, "ones": decode(bits), "sign": sign, "bubbles": bubbles(bits),
            "middle": middle, "delays": delays,
            "stable": None if settled is None else settled - lagging,
        })
    return results


def power(time, current, vdd, lags):
    """TDC power at the reference rate from the energy of each measurement, leakage of its spacing included."""
    start = first_edge(lags) - 0.05e-9 + min(0.0, min(lags))
    measurements = len(lags)
    window = (time > start) & (time < start + measurements * PERIOD)
    if np.count_nonzero(window) < 2 or time[-1] < start + (measurements - 1) * PERIOD:
        raise BenchError("no data for the power figure")
    energy = np.trapezoid(-np.asarray(current)[window], time[window]) * vdd
    return energy / measurements * REFERENCE_HZ


# transfer: the word against lag

def window_lags(step_s, target=TARGET, zero_ones=7, taps=WINDOW_TAPS, per_tap=WINDOW_POINTS_PER_TAP):
    """Lags of two windows of 2 x taps taps, one around zero lag and one around the lock lag."""
    if not step_s > 0:
        raise BenchError("the step must be positive to place the windows")
    spacing = step_s / per_tap
    offsets = [index * spacing for index in range(-taps * per_tap, taps * per_tap + 1)]
    lock = (target - zero_ones) * step_s
    if lock - taps * step_s <= taps * step_s:
        raise BenchError(f"the lock window at {lock * 1e12:.1f} ps overlaps the zero window")
    return offsets + [lock + offset for offset in offsets]


def sweep(settings, seed, lags, folder=None, settle=None):
    """Word, ones and sign at each lag, from one transient.

    The first measurements after the release of sync, one with each edge leading, are dropped,
    because the first word with div leading read one more one than the same lag later in the run.
    With settle (s) the step bound is lifted in the quiet phases between the measurements.
    """
    lags = sweep_lags(lags)
    phases = None if settle is None else quiet_phases(lags, settle)
    series, columns, vdd = simulate(settings, seed, lags, folder, phases)
    return sweep_points(series, columns, vdd, lags)


def sweep_lags(lags):
    """The planned lags of a sweep, behind the two measurements that it drops."""
    return [MIDDLE_LAG, -MIDDLE_LAG] + list(lags)


def sweep_points(series, columns, vdd, lags):
    """Measured points of a sweep's transient, without the two dropped measurements."""
    return [{"lag": result["lag"], "ones": result["ones"], "sign": result["sign"], "bits": result["bits"],
             "middle": result["middle"], "delays": result["delays"]}
            for result in measure(series, columns, vdd, lags)[2:]]


def split_windows(lags):
    """Indices of sorted lags grouped into runs whose spacing stays within twice the median spacing.

    The lags are measured from the edges, so the spacing inside a window scatters by about half a ps
    around the planned one. Against the smallest spacing a quarter-step sweep split at random.
    """
    lags = np.asarray(lags, dtype=float)
    if lags.size < 2 or np.any(np.diff(lags) <= 0):
        raise BenchError("a window needs at least two distinct lags in rising order")
    gaps = np.diff(lags)
    breaks = np.nonzero(gaps > 2 * np.median(gaps))[0]
    bounds = [0] + [int(index) + 1 for index in breaks] + [lags.size]
    return [list(range(low, high)) for low, high in zip(bounds[:-1], bounds[1:])]


def transfer(points, target=TARGET):
    """Code edges, bins, missing codes, the jump across zero lag and the sign's flip, from measured points.

    Each edge sits halfway between the two measured lags around it. A bin is the distance between two
    edges in the same window, so it is known to within one lag spacing.
    """
    points = sorted(points, key=lambda point: point["lag"])
    lags = np.array([point["lag"] for point in points], dtype=float)
    codes = [error_code(point["ones"], point["sign"], target) for point in points]
    edges, bins, missing, reversals, flips = [], [], [], [], []
    for window in split_windows(lags):
        window_edges = []
        for left, right in zip(window[:-1], window[1:]):
            middle = (lags[left] + lags[right]) / 2
            if points[left]["sign"] != points[right]["sign"]:
                flips.append((middle, points[left], points[right], codes[right] - codes[left]))
            if codes[right] < codes[left]:
                reversals.append((middle, codes[left], codes[right]))
            elif codes[right] > codes[left]:
                window_edges.append((middle, codes[left], codes[right]))
                flipped = points[left]["sign"] != points[right]["sign"]
                if not flipped:
                    missing += list(range(codes[left] + 1, codes[right]))
        edges += window_edges
        bins += [(code, high - low, low, high)
                 for (low, _, code), (high, _, _) in zip(window_edges[:-1], window_edges[1:])]
    if len(flips) != 1:
        raise BenchError(f"the sign changes {len(flips)} times across the windows, not once")
    if not bins:
        raise BenchError("no bin has both edges inside a window")
    flip_lag, before, after, jump = flips[0]
    if before["sign"] != 0 or after["sign"] != 1:
        raise BenchError("the sign falls where the lag rises")
    lock_window = max(split_windows(lags), key=lambda window: lags[window[0]])
    lock_low, lock_high = lags[lock_window[0]], lags[lock_window[-1]]
    lock_edges = [edge for edge in edges if lock_low < edge[0] < lock_high]
    if len(lock_edges) < 2:
        raise BenchError("fewer than two code edges in the lock window")
    lock_span = lock_edges[-1][0] - lock_edges[0][0]
    lock_codes = lock_edges[-1][2] - lock_edges[0][2]

    # Keep the bins that touch the sign's flip out of the mean, since their width is the dead zone's
    inner = [width for _, width, low, high in bins if flip_lag not in (low, high)]
    return {
        "edges": edges,
        "bins": [(code, width) for code, width, _, _ in bins],
        "widest_bin_s": max(width for _, width, _, _ in bins),
        "mean_bin_s": float(np.mean(inner)) if inner else float("nan"),
        "missing_codes": sorted(set(missing)),
        "reversals": reversals,
        "zero_jump_codes": jump,
        "sign_flip_s": flip_lag,
        "zero_ones_div": before["ones"],
        "zero_ones_ref": after["ones"],
        "lock_bin_s": lock_span / (len(lock_edges) - 1),
        "lock_codes_per_bin": lock_codes / (len(lock_edges) - 1),
    }


def thermometer_error(bits):
    """Ones below the last zero run or zeros above the first one run, past one bubble at the boundary."""
    ones = decode(bits)
    return sum(1 for index, bit in enumerate(bits) if (index < ones - 1 and not bit) or (index > ones and bit))


def main():
    settings = ngspice.bench_corner()
    settings["dir"].mkdir(parents=True, exist_ok=True)
    print(f"tdc bench: corner {settings['name']}, {settings['temp']:g} C, {settings['mcruns']} seeds", flush=True)
    started = time.process_time()
    figures = {"span": [], "step": [], "step_max": [], "dnl": [], "stable": [], "power": [], "offset": [], "bubbles": []}
    failures = []
    settle = None
    for seed in range(1, settings["mcruns"] + 1):
        lags = plan(seed)
        # Bound every step for seed 1, whose supply current then places the quiet phases of later runs
        phases = [] if settle is None else quiet_phases(lags, settle)
        series, columns, vdd = simulate(settings, seed, lags, phases=phases)
        results = measure(series, columns, vdd, lags)
        if seed == 1:
            probe = next(result for result in results if abs(result["lag"] - MIDDLE_LAG) < 20e-12)
            settle = settle_time(series, columns["i(vtdc)"], lags)
            print(f"seed 1: supply settles {settle * 1e12:.0f} ps after the last input fall", flush=True)
        figures["power"].append(power(series, columns["i(vtdc)"], vdd, lags))
        seed_spans = []
        for result in results:
            lag, ones = result["lag"], result["ones"]
            tag = f"seed {seed} lag {lag * 1e12:+.1f} ps"
            print(f"{tag}: {ones} ones, sign {result['sign']}, word {''.join(map(str, result['bits']))}", flush=True)
            if result["middle"]:
                failures.append(f"{tag}: outputs not at a rail at capture: {' '.join(result['middle'])}")
            figures["bubbles"].append(result["bubbles"])
            if thermometer_error(result["bits"]):
                failures.append(f"{tag}: not a thermometer within one bit of its boundary")
            if result["sign"] != (1 if lag > 0 else 0):
                failures.append(f"{tag}: sign {result['sign']}")
            mean, largest, deviation = steps(result["delays"])
            figures["step"].append(mean)
            figures["step_max"].append(largest)
            figures["dnl"].append(deviation)
            if abs(lag) >= SATURATED_LAG / 2:
                if ones != BITS:
                    failures.append(f"{tag}: {ones} ones where the word must saturate")
                continue
            if ones in (0, BITS):
                failures.append(f"{tag}: {ones} ones where the word must not saturate")
                continue
            low, high = span_bounds(lag, ones, result["delays"])
            figures["span"].append(low)
            seed_spans.append(low)
            figures["offset"].append(offset_bounds(lag, ones, result["delays"])[1])
            if result["stable"] is not None:
                figures["stable"].append(result["stable"])
        seed_step = np.mean([steps(result["delays"])[0] for result in results])
        seed_span = f"{min(seed_spans) * 1e12:.2f} ps" if seed_spans else "none"
        print(f"seed {seed}: span {seed_span}, mean step {seed_step * 1e12:.3f} ps", flush=True)
    curve = transfer_run(settings, failures, probe, settle)
    for failure in failures:
        print("failure:", failure, flush=True)
    print(f"cpu_s = {time.process_time() - started + cpu_of_children():.1f}", flush=True)
    print(f"span_ps = {worst(figures['span'], min) * 1e12:.2f}")
    print(f"step_ps = {np.mean(figures['step']) * 1e12:.3f}")
    print(f"step_max_ps = {worst(figures['step_max'], max) * 1e12:.3f}")
    print(f"dnl_lsb = {worst(figures['dnl'], max):.3f}")
    print(f"offset_ps = {worst(figures['offset'], max) * 1e12:.2f}")
    print(f"stable_ps = {worst(figures['stable'], max) * 1e12:.1f}")
    print(f"power_uw = {worst(figures['power'], max) * 1e6:.2f}")
    print(f"bubbles_max = {worst(figures['bubbles'], max)}")
    print(f"widest_bin_ps = {curve['widest_bin_s'] * 1e12:.2f}")
    print(f"mean_bin_ps = {curve['mean_bin_s'] * 1e12:.2f}")
    print(f"widest_bin_taps = {curve['widest_bin_s'] / curve['step_s']:.2f}")
    print(f"missing_codes = {len(curve['missing_codes'])}")
    print(f"zero_jump_codes = {curve['zero_jump_codes']}")
    print(f"zero_ones = {max(curve['zero_ones_div'], curve['zero_ones_ref'])}")
    print(f"sign_flip_ps = {curve['sign_flip_s'] * 1e12:.2f}")
    print(f"lock_bin_ps = {curve['lock_bin_s'] * 1e12:.2f}")
    print(f"lock_codes_per_bin = {curve['lock_codes_per_bin']:.2f}")
    print(f"word_failures = {len(failures)}")
    return 1 if failures else 0


def transfer_run(settings, failures, probe, settle=None, seed=1):
    """Word against lag of one seed in the zero and lock windows, placed from its word at +90 ps."""
    step = steps(probe["delays"])[0]
    zero_ones = int(round(probe["ones"] - MIDDLE_LAG / step))
    lags = window_lags(step, zero_ones=min(max(zero_ones, 0), TARGET - 2 * WINDOW_TAPS - 1))
    points = sweep(settings, seed, lags, folder=f"seed{seed}-transfer", settle=settle)
    for point in points:
        code = error_code(point["ones"], point["sign"])
        print(f"transfer seed {seed} lag {point['lag'] * 1e12:+7.2f} ps: {point['ones']} ones, sign {point['sign']},"
              f" e {code:+d}", flush=True)
        if point["middle"]:
            failures.append(f"transfer lag {point['lag'] * 1e12:+.2f} ps: outputs not at a rail at capture")
    curve = transfer(points)
    for lag, below, above in curve["edges"]:
        print(f"transfer seed {seed}: edge at {lag * 1e12:+7.2f} ps, e {below:+d} to {above:+d}", flush=True)
    for middle, left, right in curve["reversals"]:
        failures.append(f"transfer: e falls from {left:+d} to {right:+d} at {middle * 1e12:+.2f} ps")
    curve["step_s"] = step
    return curve


def cpu_of_children():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, waves.MeasurementError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
