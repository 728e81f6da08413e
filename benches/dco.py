"""DCO tuning bench"""

import json
import pathlib
import sys

import numpy as np

import ngspice
import waves

RANGE_MARGIN_BANDS = 3
TARGET_LOW_HZ = 3.0e9
TARGET_HIGH_HZ = 5.75e9
# fmin and fmax leave 32 fine codes spare, so normalisation can step both ways at N = 12 and N = 23
FMIN_CODE = (0, 32)
FMAX_CODE = (63, 223)

PORTS = (
    ["range1", "range0"]
    + [f"band{bit}" for bit in range(5, -1, -1)]
    + [f"fine{bit}" for bit in range(7, -1, -1)]
)
BINARY_FINGERS = [f"nl{bit}" for bit in range(4)]
UNIT_FINGERS = [f"nu{unit}" for unit in range(1, 16)]
FINE_FINGERS = BINARY_FINGERS + UNIT_FINGERS
DRIVER = "INVx1_ASAP7_75t_R"
RING_NODES = ["v(xdco.n1)", "v(xdco.n2)", "v(xdco.n3)"]
SAVED = ["v(clk)"] + RING_NODES + ["i(vdd)"]

SETTLE_S = 80e-12
RANGE_SETTLE_S = 0.6e-9
# extra waits after a band switch opens (its plate floats and clamps for a while) or closes
BAND_OFF_SETTLE_S = {"band5": 1.0e-9, "band4": 0.6e-9, "band3": 0.4e-9, "band2": 0.2e-9}
BAND_ON_SETTLE_S = {"band5": 0.45e-9, "band4": 0.25e-9, "band3": 0.12e-9}
CELL_SETTLE_S = 40e-12
# A supply step of 70 mV settles the bias and header within 0.6 ns at tt; the wait also covers a band
# switch that opens with it.
SUPPLY_SETTLE_S = 1.2e-9
PERIODS = 1.25
EDGE_S = 5e-12
# The bias takes up to 3 ns to start from 0 V at slow, -40 C, so no window opens before 4 ns.
START_S = 4.0e-9
# A transient that starts its bias and ring supply from the levels an earlier one reached at its first
# window (warm start) has its ring running within a nanosecond. The bank plates still start at vdd: open
# plates drift for several nanoseconds, and plates started from a later state read the fine range at
# tt, 125 C 0.13 steps higher on average.
WARM_START_S = 2.0e-9
WARM_NODES = ["ibias"] + [f"xbias.{node}" for node in ("n1", "n2", "s2", "st", "sp1", "sp2")] + ["xdco.vring"]
STEP_S = 5e-12
# ngspice gives up on the time step now and then at 5 ps
RETRY_STEPS_S = (4e-12, 3e-12, 2e-12)

KICK_FINE = (63, 64, 63, 127, 128, 127, 191, 192, 191)
KICK_BAND = 63
# Fits over 1.2 to 2 ns read each kick within 0.08 ps of fits over 3 ns, the fits' own scatter. Each fit
# before a step still starts 0.95 ns after the step before, since the ring drifts for most of a
# nanosecond after a fine step.
KICK_FIRST_S = START_S + 2.0e-9
KICK_SEGMENT_S = 2.5e-9
KICK_GUARD_S = 50e-12
KICK_SETTLE_S = 0.6e-9
KICK_SPAN_S = 1.5e-9

# The two-band model of the bank reads up to 29% fast at band 0 (slow, 125 C), so a full table's guesses
# below the lower band of the range choice fall by up to this share, and its windows hold a full period.
LOW_BAND_FALL = 0.18

TOP_PAIRS = 8
SEED_PAIRS = 2


class BenchError(RuntimeError):
    pass


# Codes and drivers

def code_bits(code):
    """Port levels (0 or 1) of a (range, band, fine) code."""
    rng, band, fine = code
    if not (0 <= rng <= 3 and 0 <= band <= 63 and 0 <= fine <= 255):
        raise BenchError(f"code out of range: {code}")
    levels = {f"range{bit}": (rng >> bit) & 1 for bit in range(2)}
    levels.update({f"band{bit}": (band >> bit) & 1 for bit in range(6)})
    levels.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(8)})
    return levels


def driver_groups(codes, separate=()):
    """Ports that carry the same level sequence share one kit driver, except the band ports and those in
    separate; returns (sequence, ports) pairs.

    A shared driver would switch several band switches at once and settle far slower than the bench allows.
    """
    groups = {}
    for port in PORTS:
        sequence = tuple(code_bits(code)[port] for code in codes)
        own = port in separate or port.startswith("band")
        key = (sequence, port) if own else (sequence, None)
        groups.setdefault(key, []).append(port)
    return [(key[0], ports) for key, ports in groups.items()]


def cells_switched_on(old, new):
    """DAC cells that turn on from fine code old to new: thermometer units plus binary bits."""
    units = max(0, (new >> 4) - (old >> 4))
    bits = bin(new & ~old & 15).count("1")
    return units + bits


# Schedule and deck

def settle_time(previous, code):
    """Wait after a code change.

    The range gates and the large band switches behind one kit inverter are slow, a band plate that
    floats after its switch opens takes up to a nanosecond to settle, and every DAC cell that turns on
    dumps its gate charge into the bias node, which takes some 100 ps to recover.
    """
    if previous is None:
        return SETTLE_S
    if previous[0] != code[0]:
        return RANGE_SETTLE_S
    old = code_bits(previous)
    new = code_bits(code)
    extra = [delay for port, delay in BAND_OFF_SETTLE_S.items() if new[port] > old[port]]
    extra += [delay for port, delay in BAND_ON_SETTLE_S.items() if new[port] < old[port]]
    extra.append(CELL_SETTLE_S * cells_switched_on(previous[2], code[2]))
    return SETTLE_S + min(max(extra), 1.0e-9)


def schedule(codes, f_guess, periods=PERIODS, supplies=None, start=START_S):
    """Start, measurement start and stop of each code's window; a window holds periods of f_guess, and
    the first opens at start.

    supplies, when given, holds the supply of each window, and a window whose supply differs from the one
    before waits at least SUPPLY_SETTLE_S.
    """
    if len(codes) != len(f_guess):
        raise BenchError("one frequency guess is needed for each code")
    if supplies is not None and len(supplies) != len(codes):
        raise BenchError("one supply is needed for each code")
    windows = []
    previous = None
    for index, (code, guess) in enumerate(zip(codes, f_guess)):
        if not guess > 0:
            raise BenchError(f"bad frequency guess {guess} for {code}")
        settle = settle_time(previous, code)
        if supplies is not None and index > 0 and supplies[index] != supplies[index - 1]:
            settle = max(settle, SUPPLY_SETTLE_S)
        stop = start + settle + periods / guess
        windows.append((start, start + settle, stop))
        start = stop
        previous = code
    return windows


def pwl(levels, windows, vdd):
    """PWL points of a driver input: the inverse of each window's level, times vdd (one value, or one for
    each window)."""
    supplies = list(vdd) if isinstance(vdd, (list, tuple)) else [vdd] * len(levels)
    points = [(0.0, supplies[0] * (1 - levels[0]))]
    for level, supply, (start, _, _) in zip(levels[1:], supplies[1:], windows[1:]):
        points.append((start, points[-1][1]))
        points.append((start + EDGE_S, supply * (1 - level)))
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


def initial_conditions(instance, vdd):
    """.ic lines that start a DCO instance oscillating, for a transient with uic."""
    return "\n".join([
        f".ic v({instance}.n1)=0 v({instance}.n2)={vdd} v({instance}.n3)=0",
        ".ic " + " ".join(f"v({instance}.b{stage}{bit})={vdd}" for stage in (1, 2, 3) for bit in range(6)),
        ".ic " + " ".join(f"v({instance}.dc{stage})={vdd}" for stage in (1, 2, 3)),
    ])


def warm_conditions(state):
    """.ic lines of a warm start: those of a start from 0 V, and the bias and ring supply at their levels in
    state (node -> V)."""
    missing = [node for node in WARM_NODES if node not in state]
    if missing:
        raise BenchError(f"warm state lacks {missing}")
    values = [state[node] for node in WARM_NODES]
    if not all(np.isfinite(value) for value in values):
        raise BenchError("warm state holds a non-finite voltage")
    lines = [initial_conditions("xdco", state["vdd"])]
    for first in range(0, len(WARM_NODES), 8):
        lines.append(".ic " + " ".join(f"v({node})={state[node]:.6g}" for node in WARM_NODES[first:first + 8]))
    return "\n".join(lines)


def warm_state(time, columns, at, vdd):
    """Voltages of the warm-start nodes at time at, and the supply they belong to."""
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"no samples at {at:.4g} s for the warm state")
    state = {node: float(np.interp(at, time, columns[f"v({node})"])) for node in WARM_NODES}
    state["vdd"] = vdd
    return state


def deck_text(settings, netlist_path, kit_path, codes, windows, title, probes, separate=(), step=STEP_S,
              supplies=None, warm=None, state=False):
    vdd = settings["vdd"] if supplies is None else list(supplies)
    source = vdd if supplies is None else f"pwl({pwl([0] * len(codes), windows, vdd)})"
    start_vdd = vdd if supplies is None else vdd[0]
    stop = windows[-1][2]
    groups = driver_groups(codes, separate)
    nets = {port: ports[0] for _, ports in groups for port in ports}
    lines = [
        f"* {title}",
        f".include {settings['header']}",
        f".include {netlist_path}",
        f".include {kit_path}",
        ".options method=trap",
        "",
        "* supplies",
        f"vdd vdd 0 {source}",
        f"vdrv vdrv 0 {source}",
        "",
        "* device under test",
        "Xbias ibias vdd 0 dco_bias",
        f"Xdco ibias {' '.join(nets[port] for port in PORTS)} clk vdd 0 dco",
        "",
        "* next stage",
        "Xload 0 vdd clk clkb INVx1_ASAP7_75t_R",
        "Cload clkb 0 2f",
        "",
        "* code drivers, standing for the control logic",
    ]
    for index, (sequence, ports) in enumerate(groups):
        lines.append(f"vcode{index} code{index} 0 pwl({pwl(sequence, windows, vdd)})")
        lines.append(f"Xdrv{index} 0 vdrv code{index} {ports[0]} {DRIVER}")
    saves = " ".join(saved_vectors(probes, state))
    if warm is not None and abs(warm["vdd"] - start_vdd) > 1e-6:
        raise BenchError(f"warm state at {warm['vdd']} V for a transient that starts at {start_vdd} V")
    lines += [
        "",
        "* initial state: ring kicked, capacitor plates and load drains at their operating points",
        initial_conditions("xdco", start_vdd) if warm is None else warm_conditions(warm),
        "",
        "* control",
        ".control",
        f"save {saves}",
        f"tran {step:.3g} {stop:.6e} uic",
        f"wrdata {title.split()[0]}.dat {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def saved_vectors(probes=(), state=False):
    """Vectors a transient writes: the ring and clock, the supply current, the probed DAC fingers' currents
    and, for a state to keep, the warm-start nodes."""
    nodes = [f"v({node})" for node in WARM_NODES] if state else []
    return SAVED + [f"@n.xdco.{device}[ids]" for device in probes] + nodes


# Measurements

def window_frequency(time, signals, start, stop, levels):
    """Frequency in Hz from the last full period inside [start, stop].

    Each signal is read at its own level on rising and falling edges; the three ring nodes give six
    edge streams a period, so a window of 1.2 periods always holds one full period of some stream.
    The stream with the most periods wins, and of those the one that ends last.
    """
    best = None
    for signal, level in zip(signals, levels):
        for edge in ("rise", "fall"):
            edges = waves.crossings(time, signal, level, edge)
            edges = edges[(edges >= start) & (edges <= stop)]
            if edges.size >= 2:
                candidate = (edges.size - 1, edges[-1], edges[-1] - edges[0])
                if best is None or candidate[:2] > best[:2]:
                    best = candidate
    if best is None:
        raise waves.MeasurementError(f"no full period between {start:.4g} and {stop:.4g} s")
    return best[0] / best[2]


def check_clock(time, clk, ring, vdd, start):
    """The restored clock must swing rail to rail and toggle once for each ring period."""
    late = time >= start
    if np.count_nonzero(late) < 2:
        raise waves.MeasurementError("no samples after the start")
    if clk[late].max() < 0.9 * vdd or clk[late].min() > 0.1 * vdd:
        raise waves.MeasurementError(f"clk swings only from {clk[late].min():.3f} to {clk[late].max():.3f} V")
    clock_edges = waves.crossings(time[late], clk[late], vdd / 2, "rise").size
    ring_edges = waves.crossings(time[late], ring[late], float(np.mean(ring[late])), "rise").size
    if abs(clock_edges - ring_edges) > 2:
        raise waves.MeasurementError(f"clk has {clock_edges} rising edges against {ring_edges} of the ring")


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise waves.MeasurementError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def range_from_checks(check_hz, target=TARGET_HIGH_HZ):
    """Range that the start-up rule picks from the check frequencies of adjacent ranges (range -> Hz), or
    None when the ranges measured do not decide it.

    Each range adds header fingers, so its check code runs faster than the range below. The pick is then
    the lowest measured range above target, once the range below it is measured too or it is range 0.
    """
    if not check_hz:
        raise BenchError("no range check frequency")
    ranges = sorted(check_hz)
    if ranges[0] < 0 or ranges[-1] > 3 or ranges != list(range(ranges[0], ranges[-1] + 1)):
        raise BenchError(f"check ranges {ranges} are not adjacent ranges of 0 to 3")
    values = [check_hz[rng] for rng in ranges]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"range check frequencies {values} are not all positive")
    if any(upper <= lower for lower, upper in zip(values, values[1:])):
        raise BenchError(f"range check frequencies {values} do not rise with the range")

    faster = [rng for rng in ranges if check_hz[rng] > target]
    if not faster:
        return 3 if ranges[-1] == 3 else None
    if faster[0] == 0 or faster[0] - 1 in check_hz:
        return faster[0]
    return None


def choose_range(range_frequencies, target=TARGET_HIGH_HZ):
    """Lowest range whose check code runs faster than target; the highest range when none does."""
    if len(range_frequencies) != 4:
        raise BenchError("one check frequency is needed for each of the four ranges")
    for rng, frequency in enumerate(range_frequencies):
        if not np.isfinite(frequency) or frequency <= 0:
            raise BenchError(f"range {rng} check frequency is {frequency}")
        if frequency > target:
            return rng
    return 3


def band_overlaps(low, high):
    """Overlap of adjacent bands as a share of the band step, percent, for bands 0..62 against the next."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size < 2:
        raise BenchError("band tables must be equal and hold at least two bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise BenchError("band table holds a non-finite frequency")
    step = low[1:] - low[:-1]
    if np.any(step <= 0):
        worst = int(np.argmin(step))
        raise BenchError(f"band {worst + 1} at fine 0 is not faster than band {worst}")
    return 100.0 * (high[:-1] - low[1:]) / step


def pair_figures(low, high, pairs):
    """Overlap (percent of the step) and relative step of each listed band pair (b, b + 1).

    low and high map a band to its frequency at fine 0 and 255.
    """
    overlaps = {}
    steps = {}
    for band in pairs:
        try:
            f0, f1, top = low[band], low[band + 1], high[band]
        except KeyError as missing:
            raise BenchError(f"band pair {band} lacks the frequency of band {missing}") from None
        if not all(np.isfinite(value) and value > 0 for value in (f0, f1, top)):
            raise BenchError(f"band pair {band} holds a bad frequency")
        if f1 <= f0:
            raise BenchError(f"band {band + 1} at fine 0 is not faster than band {band}")
        overlaps[band] = 100.0 * (top - f1) / (f1 - f0)
        steps[band] = f1 / f0 - 1.0
    return overlaps, steps


def checked_pairs(overlaps=None, top=TOP_PAIRS, count=SEED_PAIRS):
    """Band pairs (b, b + 1) measured on every sample: the top pairs, the highest carry of each band
    bit, and the count pairs of least overlap in overlaps (a full table) when given.

    A band step is a near fixed capacitance while the fine range is a near fixed share of f, so the
    overlap falls towards band 63. A carry of bit k swaps that bit's capacitor and switch for the
    lower bits', the same error wherever it falls, and the step it sits on is largest at its highest
    place, band 63 - 2**k. The worst pair of any bank lies in this set.
    """
    if top < 1 or top > 63:
        raise BenchError(f"top pair count {top} out of range")
    pairs = set(range(63 - top, 63)) | {63 - 2 ** bit for bit in range(6)}
    if overlaps is not None:
        if not overlaps:
            raise BenchError("no band pairs to choose from")
        pairs |= set(sorted(overlaps, key=lambda band: overlaps[band])[:count])
    return sorted(pairs)


def dac_levels(binary, units):
    """Output of the segmented DAC at every code from its binary weights (LSB first) and its 15 units,
    which the thermometer turns on in order."""
    binary = np.asarray(binary, dtype=float)
    units = np.asarray(units, dtype=float)
    if binary.size != 4 or units.size != 15:
        raise BenchError("the DAC has 4 binary bits and 15 units")
    if not (np.all(np.isfinite(binary)) and np.all(np.isfinite(units))) or np.any(binary <= 0) or np.any(units <= 0):
        raise BenchError("DAC weights must be positive and finite")
    codes = np.arange(256)
    low = ((codes[:, None] >> np.arange(4)) & 1) @ binary
    high = np.concatenate([[0.0], np.cumsum(units)])[codes >> 4]
    return low + high


def dnl(levels):
    """DNL in LSB of every code step of a DAC from its output levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 3 or not np.all(np.isfinite(levels)):
        raise BenchError("DAC levels must be finite and at least three")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb <= 0:
        raise BenchError("DAC output does not rise over its codes")
    return np.diff(levels) / lsb - 1.0


def phase_kick(edges, step_time, guard=KICK_GUARD_S, settle=KICK_SETTLE_S, span=KICK_SPAN_S):
    """Phase kick in s of a code step at step_time: the lines fitted to the edge times before and after
    the step, both continued to the step; positive when the edges come late."""
    edges = np.asarray(edges, dtype=float)
    index = np.arange(edges.size)
    before = (edges > step_time - guard - span) & (edges < step_time - guard)
    after = (edges > step_time + settle) & (edges < step_time + settle + span)
    if np.count_nonzero(before) < 4 or np.count_nonzero(after) < 4:
        raise waves.MeasurementError(f"too few edges around the step at {step_time:.4g} s")
    if np.any(np.diff(edges) <= 0):
        raise waves.MeasurementError("edge times must rise")
    slope_before, offset_before = np.polyfit(index[before], edges[before], 1)
    slope_after, offset_after = np.polyfit(index[after], edges[after], 1)
    crossing = (step_time - offset_before) / slope_before
    return offset_after + slope_after * crossing - step_time


def worst(values, pick):
    values = [value for value in values]
    if not values or not all(np.isfinite(values)):
        raise BenchError("no finite sample to pick the worst from")
    return max(values) if pick == "max" else min(values)


# Simulation

def run_deck(make_deck, workdir, name):
    """Run the deck that make_deck(step) gives; after a time-step failure, again at the retry steps."""
    steps = (STEP_S,) + RETRY_STEPS_S
    for index, step in enumerate(steps):
        try:
            return ngspice.run(make_deck(step), workdir, name)
        except ngspice.SimulationError as error:
            log = pathlib.Path(workdir) / f"{name}.log"
            cause = str(error) + (log.read_text(errors="replace") if log.is_file() else "")
            if "timestep too small" not in cause.lower() or index == len(steps) - 1:
                raise
            print(f"{name}: time step too small at {step * 1e12:g} ps, running again at "
                  f"{steps[index + 1] * 1e12:g} ps", flush=True)
    raise BenchError("no step left to try")


def write_inputs(netlist_text, workdir, name):
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    netlist_path = workdir / f"{name}.cells.sp"
    netlist_path.write_text(netlist_text)
    kit_path = workdir / "kit_drivers.sp"
    if not kit_path.exists():
        kit_path.write_text(ngspice.kit_cells([DRIVER], netlist_text))
    return workdir, netlist_path, kit_path


def frequencies(settings, netlist_text, workdir, codes, f_guess=None, name="codes", probes=(), keep=None,
                supplies=None, warm=None, state=None):
    """Frequency in Hz of each (range, band, fine) code, stepped in one transient through kit inverters.

    supplies, when given, sets the supply of each code's window in place of the corner's. A code whose
    window holds no full period is measured again, in a second transient with longer windows. warm, a
    state from an earlier transient of the same corner and temperature, starts this one warm
    (first window at WARM_START_S); state, when given, receives this transient's own state at its first
    window.
    """
    codes = [tuple(int(part) for part in code) for code in codes]
    if not codes:
        raise BenchError("no codes to simulate")
    if f_guess is None:
        f_guess = [2.0e9] * len(codes)
    workdir, netlist_path, kit_path = write_inputs(netlist_text, workdir, name)
    windows = schedule(codes, f_guess, supplies=supplies, start=START_S if warm is None else WARM_START_S)
    run_deck(
        lambda step: deck_text(settings, netlist_path, kit_path, codes, windows, f"{name} codes", probes, step=step,
                               supplies=supplies, warm=warm, state=state is not None),
        workdir, name,
    )
    time, columns = ngspice.read_wrdata(workdir / f"{name}.dat", saved_vectors(probes, state is not None))
    if time[-1] < windows[-1][2] * 0.999:
        raise BenchError(f"{name}: transient stopped at {time[-1]:.4g} s")
    lowest = settings["vdd"] if supplies is None else min(supplies)
    check_clock(time, columns["v(clk)"], columns["v(xdco.n3)"], lowest, windows[0][1])
    if state is not None:
        state.update(warm_state(time, columns, windows[0][1], settings["vdd"] if supplies is None else supplies[0]))

    # measure on the ring nodes: the restorer's self-bias drifts for a few periods after a code change
    result = []
    missed = []
    for index, (_, start, stop) in enumerate(windows):
        try:
            signals = [columns[node] for node in RING_NODES]
            levels = [window_mean(time, signal, start, stop) for signal in signals]
            result.append(window_frequency(time, signals, start, stop, levels))
        except waves.MeasurementError:
            result.append(float("nan"))
            missed.append(index)
    if missed:
        if name.endswith("_again"):
            raise BenchError(f"{name}: no full period for codes {[codes[index] for index in missed]}")
        print(f"{name}: {len(missed)} windows too short, measured again", flush=True)
        again = frequencies(
            settings, netlist_text, workdir, [codes[index] for index in missed],
            [0.5 * f_guess[index] for index in missed], f"{name}_again",
            supplies=None if supplies is None else [supplies[index] for index in missed],
        )
        for index, value in zip(missed, again):
            result[index] = value
    if keep is not None:
        keep.update(time=time, columns=columns, windows=windows, missed=missed)
    return result


def kick_schedule(fine_codes=KICK_FINE):
    """Windows of the carry-kick run: a first long segment for the start, then one step every segment."""
    windows = []
    start = 0.0
    for index in range(len(fine_codes)):
        length = KICK_FIRST_S if index == 0 else KICK_SEGMENT_S
        windows.append((start, start, start + length))
        start += length
    return windows


def kicks(settings, netlist_text, workdir, rng, name="kick"):
    """Phase kick in s of each single-LSB fine step of KICK_FINE at band 63, every fine port on its own
    kit inverter, as the logic's flip-flops drive them."""
    codes = [(rng, KICK_BAND, fine) for fine in KICK_FINE]
    workdir, netlist_path, kit_path = write_inputs(netlist_text, workdir, name)
    windows = kick_schedule()
    fine_ports = [f"fine{bit}" for bit in range(8)]
    run_deck(
        lambda step: deck_text(settings, netlist_path, kit_path, codes, windows, f"{name} carries", (), fine_ports,
                               step=step),
        workdir, name,
    )
    time, columns = ngspice.read_wrdata(workdir / f"{name}.dat", SAVED)
    if time[-1] < windows[-1][2] * 0.999:
        raise BenchError(f"{name}: transient stopped at {time[-1]:.4g} s")
    ring = columns["v(xdco.n3)"]
    late = time >= START_S
    edges = waves.crossings(time, ring, float(np.mean(ring[late])), "rise")
    result = []
    for index in range(1, len(codes)):
        old, new = KICK_FINE[index - 1], KICK_FINE[index]
        if abs(new - old) != 1:
            continue
        step_time = windows[index][0] + 0.5 * EDGE_S
        result.append((old, new, phase_kick(edges, step_time)))
    return result


def bank_step(f_high, f_low, distance_high, distance_low):
    """Capacitor step s of a bank with f = f_top / (1 + d s), d bands below the top, from two bands."""
    ratio = f_low / f_high
    denominator = distance_low * ratio - distance_high
    if not (0 < ratio < 1) or denominator <= 0:
        raise BenchError(f"bank check frequencies {f_high:.4g} and {f_low:.4g} Hz are not ordered")
    return (1 - ratio) / denominator


def band_guess(f_high, band_high, step, bands, margin=0.95, band_low=None, fall=0.0):
    """Frequency guess of each band from one measured band and the bank step. Below band_low the margin
    falls linearly, to (1 - fall) of itself at band 0."""
    top = f_high * (1 + (63 - band_high) * step)
    guesses = []
    for band in bands:
        share = 1.0
        if band_low is not None and band < band_low:
            share -= fall * (band_low - band) / band_low
        guesses.append(share * margin * top / (1 + (63 - band) * step))
    return guesses


def sweep_codes(rng, low_bands, high_bands):
    """Codes of a table: the fine-0 bands upwards, the fmax code, the fine-255 bands downwards and the
    fmin code, so the fine code changes three times."""
    return (
        [(rng, band, 0) for band in sorted(low_bands)]
        + [(rng, *FMAX_CODE)]
        + [(rng, band, 255) for band in sorted(high_bands, reverse=True)]
        + [(rng, *FMIN_CODE)]
    )


def end_frequencies(codes, values):
    """Frequencies at the fmin and fmax codes of a table."""
    found = {(code[1], code[2]): value for code, value in zip(codes, values)}
    missing = [code for code in (FMIN_CODE, FMAX_CODE) if code not in found]
    if missing:
        raise BenchError(f"table lacks the end codes {missing}")
    return found[FMIN_CODE], found[FMAX_CODE]


def sample_figures(seed, rng, low, high, ends, pairs, weights, power_w, power_code):
    """Figures of one sample from its measured bands (dicts band -> Hz at fine 0 and 255) and the
    frequencies at its fmin and fmax codes."""
    fmin_hz, fmax_hz = ends
    if not all(np.isfinite(value) and value > 0 for value in ends):
        raise BenchError(f"bad end frequencies {ends}")
    _, power_band, power_fine = power_code
    power_hz = (high if power_fine else low)[power_band]
    overlaps, steps = pair_figures(low, high, pairs)
    worst_overlap = min(overlaps, key=lambda band: overlaps[band])
    largest_step = max(steps, key=lambda band: steps[band])
    levels = dac_levels(weights[:4], weights[4:])
    return {
        "seed": seed,
        "range": rng,
        "fine0_hz": {str(band): value for band, value in sorted(low.items())},
        "fine255_hz": {str(band): value for band, value in sorted(high.items())},
        "fmin_ghz": fmin_hz / 1e9,
        "fmax_ghz": fmax_hz / 1e9,
        "overlap_pct": overlaps[worst_overlap],
        "overlap_band": worst_overlap,
        "top_step_pct": 100 * steps[largest_step],
        "top_step_band": largest_step,
        "fine_range_steps": (high[63] / low[63] - 1) / steps[62],
        "kdco_mhz": (high[63] - low[63]) / 255 / 1e6,
        "dnl_lsb": float(np.max(np.abs(dnl(levels)))),
        "fine_weights_a": list(weights),
        "power_mw": power_w * 1e3,
        "power_code": [power_band, power_fine],
        "power_code_ghz": power_hz / 1e9,
        "pairs": len(pairs),
    }


def table_run(settings, netlist_text, workdir, name, codes, f_guess, warm=None):
    """Frequencies of a table's codes, the finger currents at band 63, fine 255, and the supply power at
    the code nearest 5.75 GHz."""
    keep = {}
    values = frequencies(settings, netlist_text, workdir, codes, f_guess, name, FINE_FINGERS, keep, warm=warm)
    top = codes.index((codes[0][0], 63, 255))
    _, start, stop = keep["windows"][top]
    weights = [
        abs(window_mean(keep["time"], keep["columns"][f"@n.xdco.{device}[ids]"], start, stop))
        for device in FINE_FINGERS
    ]
    usable = [index for index in range(len(values)) if index not in keep["missed"] and codes[index][2] in (0, 255)]
    nearest = min(usable, key=lambda index: abs(values[index] - TARGET_HIGH_HZ))
    _, start, stop = keep["windows"][nearest]
    power_w = settings["vdd"] * abs(window_mean(keep["time"], keep["columns"]["i(vdd)"], start, stop))
    low = {code[1]: value for code, value in zip(codes, values) if code[2] == 0}
    high = {code[1]: value for code, value in zip(codes, values) if code[2] == 255}
    return low, high, end_frequencies(codes, values), weights, power_w, codes[nearest]


def full_sample(settings, netlist_text, workdir, seed, state=None):
    """Range choice, then every band at fine 0 and 255. The range choice starts from 0 V and leaves its
    state at its first window in state (a dict) for the table and for later transients."""
    print(f"seed {seed}: range choice", flush=True)
    check_band = 63 - RANGE_MARGIN_BANDS
    low_band = check_band - 16
    checks = [(rng, band, 128) for rng in range(4) for band in (check_band, low_band)]
    state = {} if state is None else state
    check_hz = frequencies(settings, netlist_text, workdir, checks, [3.0e9, 2.0e9] * 4, f"seed{seed}_range",
                           state=state)
    range_hz = check_hz[0::2]
    rng = choose_range(range_hz)
    step = bank_step(check_hz[2 * rng], check_hz[2 * rng + 1], 63 - check_band, 63 - low_band)

    print(f"seed {seed}: range {rng}, every band at fine 0 and 255", flush=True)
    bands = list(range(64))
    guess = dict(zip(bands, band_guess(check_hz[2 * rng], check_band, step, bands, band_low=low_band,
                                       fall=LOW_BAND_FALL)))
    codes = sweep_codes(rng, bands, bands)
    f_guess = [guess[band] * (1.0 + 0.05 * fine / 255) for _, band, fine in codes]
    low, high, ends, weights, power_w, power_code = table_run(
        settings, netlist_text, workdir, f"seed{seed}_table", codes, f_guess, warm=state)
    figures = sample_figures(seed, rng, low, high, ends, range(63), weights, power_w, power_code)
    figures["range_check_hz"] = range_hz
    return figures


def checked_sample(settings, netlist_text, workdir, seed, reference, warm=None):
    """Range choice and the checked band pairs of the reference sample in one transient, with the check
    codes of the reference range and the range below; a range run and a second transient when those pick
    another range or do not decide it. warm is the state of an earlier range choice, which starts at the
    same check band."""
    print(f"seed {seed}: range choice and checked bands", flush=True)
    check_band = 63 - RANGE_MARGIN_BANDS
    pairs = reference["checked_pairs"]
    power_band, power_fine = reference["power_code"]
    low_bands = {0, 63} | set(pairs) | {band + 1 for band in pairs}
    high_bands = {63} | set(pairs)
    (high_bands if power_fine else low_bands).add(power_band)

    def table_codes(rng, scale):
        codes = sweep_codes(rng, low_bands, high_bands)
        f_guess = [
            0.95 * scale * reference["fine255_hz" if fine == 255 else "fine0_hz"][str(band)] for _, band, fine in codes
        ]
        return codes, f_guess

    # checks next to the reference range, then its table
    rng = reference["range"]
    near = [value for value in (rng - 1, rng) if value >= 0]
    checks = [(value, check_band, 128) for value in near]
    codes, f_guess = table_codes(rng, 1.0)
    check_guess = [0.9 * reference["range_check_hz"][value] for value in near]
    keep = {}
    values = frequencies(settings, netlist_text, workdir, checks + codes, check_guess + f_guess,
                         f"seed{seed}_checked", FINE_FINGERS, keep, warm=warm)
    range_hz = dict(zip(near, values[:len(checks)]))
    chosen = range_from_checks(range_hz)

    # every range when the near ones leave the pick open
    if chosen is None:
        print(f"seed {seed}: ranges {near} leave the range open; every range checked", flush=True)
        every = [(value, check_band, 128) for value in range(4)]
        found = frequencies(settings, netlist_text, workdir, every,
                            [0.9 * value for value in reference["range_check_hz"]], f"seed{seed}_range", warm=warm)
        range_hz = dict(enumerate(found))
        chosen = choose_range(found)

    if chosen != rng:
        print(f"seed {seed}: range {chosen}, not {rng}; checked bands again", flush=True)
        codes, f_guess = table_codes(chosen, range_hz[chosen] / reference["range_check_hz"][chosen])
        low, high, ends, weights, power_w, power_code = table_run(
            settings, netlist_text, workdir, f"seed{seed}_checked_range{chosen}", codes, f_guess, warm=warm)
    else:
        low, high, ends, weights, power_w, power_code = table_from_keep(settings, checks, codes, values, keep)
    figures = sample_figures(seed, chosen, low, high, ends, pairs, weights, power_w, power_code)
    figures["range_check_hz"] = {str(value): hz for value, hz in sorted(range_hz.items())}
    return figures


def table_from_keep(settings, checks, codes, values, keep):
    """The table_run results from a transient that began with the range checks."""
    offset = len(checks)
    top = offset + codes.index((codes[0][0], 63, 255))
    _, start, stop = keep["windows"][top]
    weights = [
        abs(window_mean(keep["time"], keep["columns"][f"@n.xdco.{device}[ids]"], start, stop))
        for device in FINE_FINGERS
    ]
    usable = [
        index for index in range(offset, len(values))
        if index not in keep["missed"] and codes[index - offset][2] in (0, 255)
    ]
    nearest = min(usable, key=lambda index: abs(values[index] - TARGET_HIGH_HZ))
    _, start, stop = keep["windows"][nearest]
    power_w = settings["vdd"] * abs(window_mean(keep["time"], keep["columns"]["i(vdd)"], start, stop))
    table = values[offset:]
    low = {code[1]: value for code, value in zip(codes, table) if code[2] == 0}
    high = {code[1]: value for code, value in zip(codes, table) if code[2] == 255}
    return low, high, end_frequencies(codes, table), weights, power_w, codes[nearest - offset]


FIGURES = [
    ("fmin_ghz", "max"),
    ("fmax_ghz", "min"),
    ("overlap_pct", "min"),
    ("top_step_pct", "max"),
    ("fine_range_steps", "min"),
    ("kdco_mhz", "min"),
    ("dnl_lsb", "max"),
    ("power_mw", "max"),
]


def summary(samples):
    """Worst sample of each figure, and the range chosen in the sample with the worst fmin."""
    if not samples:
        raise BenchError("no sample")
    figures = {name: worst([sample[name] for sample in samples], pick) for name, pick in FIGURES}
    slowest = max(samples, key=lambda sample: sample["fmin_ghz"])
    figures["range"] = slowest["range"]
    return figures


def worst_kick(steps):
    """Largest kick magnitude in ps over (old, new, kick in s) steps."""
    if not steps:
        raise BenchError("no kick measured")
    return worst([abs(kick) * 1e12 for _, _, kick in steps], "max")


def main():
    settings = ngspice.bench_corner()
    workdir = settings["dir"]
    netlist = settings["netlist"].read_text()
    samples = []
    kick_steps = []
    state = {}
    for seed in range(1, settings["mcruns"] + 1):
        text, count = ngspice.with_mismatch(netlist, settings["sigvt"], seed)
        print(f"seed {seed}: mismatch on {count} devices", flush=True)
        if seed == 1:
            sample = full_sample(settings, text, workdir, seed, state)
            overlaps, _ = pair_figures(
                {int(band): value for band, value in sample["fine0_hz"].items()},
                {int(band): value for band, value in sample["fine255_hz"].items()},
                range(63),
            )
            sample["checked_pairs"] = checked_pairs(overlaps)
            print(f"seed {seed}: carry kicks at band {KICK_BAND}", flush=True)
            kick_steps = kicks(settings, text, workdir, sample["range"], f"seed{seed}_kick")
            sample["kicks_ps"] = [[old, new, kick * 1e12] for old, new, kick in kick_steps]
            reference = sample
        else:
            sample = checked_sample(settings, text, workdir, seed, reference, state)
        samples.append(sample)
    table = {
        "generator": "benches/dco.py",
        "corner": settings["name"],
        "temp": settings["temp"],
        "vdd": settings["vdd"],
        "range_margin_bands": RANGE_MARGIN_BANDS,
        "samples": samples,
    }
    (pathlib.Path(workdir) / "dco_table.json").write_text(json.dumps(table, indent=1))
    figures = summary(samples)
    figures["kick_ps"] = worst_kick(kick_steps)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_min = {ngspice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, waves.MeasurementError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
