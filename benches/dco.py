"""DCO tuning bench"""

import json
import os
import pathlib
import re
import sys

import numpy as np

import ngspice
import waves

RANGE_MARGIN_BANDS = 3
TARGET_LOW_HZ = 3.0e9
TARGET_HIGH_HZ = 5.75e9

PORTS = (
    ["range1", "range0"]
    + [f"band{bit}" for bit in range(5, -1, -1)]
    + [f"fine{bit}" for bit in range(7, -1, -1)]
)
FINE_FINGERS = [f"nf{bit}" for bit in range(8)]
DRIVER = "INVx1_ASAP7_75t_R"
SETTLE_S = 80e-12
SLOW_PORTS = {"band5": 450e-12, "band4": 250e-12, "band3": 120e-12, "fine7": 350e-12, "fine6": 200e-12}
PERIODS = 1.5
EDGE_S = 5e-12
START_S = 1.5e-9
SAVED = ["v(clk)", "v(xdco.n3)", "i(vdd)"]
STEP_S = 5e-12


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


def driver_groups(codes):
    """Ports that carry the same level sequence share one kit driver; returns (sequence, ports) pairs."""
    groups = {}
    for port in PORTS:
        sequence = tuple(code_bits(code)[port] for code in codes)
        groups.setdefault(sequence, []).append(port)
    return list(groups.items())


# Schedule and deck

def settle_time(previous, code):
    """Wait after a code change: the range gates and the large switch gates behind one kit inverter are slow."""
    if previous is None:
        return SETTLE_S
    if previous[0] != code[0]:
        return 1.0e-9
    old = code_bits(previous)
    new = code_bits(code)
    extra = [delay for port, delay in SLOW_PORTS.items() if old[port] != new[port]]
    return SETTLE_S + max(extra, default=0.0)


def schedule(codes, f_guess, periods=PERIODS):
    """Start, measurement start and stop of each code's window; a window holds periods of f_guess."""
    if len(codes) != len(f_guess):
        raise BenchError("one frequency guess is needed for each code")
    windows = []
    start = START_S
    previous = None
    for code, guess in zip(codes, f_guess):
        if not guess > 0:
            raise BenchError(f"bad frequency guess {guess} for {code}")
        settle = settle_time(previous, code)
        stop = start + settle + periods / guess
        windows.append((start, start + settle, stop))
        start = stop
        previous = code
    return windows


def pwl(levels, windows, vdd):
    points = [(0.0, vdd * (1 - levels[0]))]
    for level, (start, _, _) in zip(levels[1:], windows[1:]):
        points.append((start, points[-1][1]))
        points.append((start + EDGE_S, vdd * (1 - level)))
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


def initial_conditions(instance, vdd):
    """.ic lines that start a DCO instance oscillating, for a transient with uic."""
    return "\n".join([
        f".ic v({instance}.n1)=0 v({instance}.n2)={vdd} v({instance}.n3)=0",
        ".ic " + " ".join(f"v({instance}.b{stage}{bit})={vdd}" for stage in (1, 2, 3) for bit in range(6)),
        ".ic " + " ".join(f"v({instance}.dc{stage})={vdd}" for stage in (1, 2, 3)),
    ])


def deck_text(settings, netlist_path, kit_path, codes, windows, title, probes):
    vdd = settings["vdd"]
    stop = windows[-1][2]
    groups = driver_groups(codes)
    nets = {port: ports[0] for _, ports in groups for port in ports}
    lines = [
        f"* {title}",
        f".include {settings['header']}",
        f".include {netlist_path}",
        f".include {kit_path}",
        ".options method=trap",
        "",
        "* supplies",
        f"vdd vdd 0 {vdd}",
        f"vdrv vdrv 0 {vdd}",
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
    saves = " ".join(SAVED + [f"@n.xdco.{device}[ids]" for device in probes])
    lines += [
        "",
        "* initial state: ring kicked, capacitor plates and load drains at their operating points",
        initial_conditions("xdco", vdd),
        "",
        "* control",
        ".control",
        f"save {saves}",
        f"tran {STEP_S:.3g} {stop:.6e} uic",
        f"wrdata {title.split()[0]}.dat {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Measurements

def window_frequency(time, clk, start, stop, level):
    """Frequency from the last full period inside [start, stop], from rising or falling edges, in Hz."""
    best = None
    for edge in ("rise", "fall"):
        edges = waves.crossings(time, clk, level, edge)
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size >= 2:
            candidate = (edges[-1], edges.size - 1, edges[-1] - edges[0])
            if best is None or candidate[1] > best[1] or (candidate[1] == best[1] and candidate[0] > best[0]):
                best = candidate
    if best is None:
        raise waves.MeasurementError(f"no full period of clk between {start:.4g} and {stop:.4g} s")
    return best[1] / best[2]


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


def dnl_from_weights(weights):
    """DNL in LSB of every step of a binary DAC from its bit weights (any unit, LSB first)."""
    weights = np.asarray(weights, dtype=float)
    if weights.size < 2 or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise BenchError("DAC weights must be positive and finite")
    codes = np.arange(2 ** weights.size)
    bits = (codes[:, None] >> np.arange(weights.size)) & 1
    levels = bits @ weights
    steps = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / (codes.size - 1)
    return steps / lsb - 1.0


def worst(values, pick):
    values = [value for value in values]
    if not values or not all(np.isfinite(values)):
        raise BenchError("no finite sample to pick the worst from")
    return max(values) if pick == "max" else min(values)


# Simulation

def frequencies(settings, netlist_text, workdir, codes, f_guess=None, name="codes", probes=(), keep=None):
    """Frequency in Hz of each (range, band, fine) code, stepped in one transient through kit inverters.

    A code whose window holds no full period is measured again, in a second transient with longer windows.
    """
    codes = [tuple(int(part) for part in code) for code in codes]
    if not codes:
        raise BenchError("no codes to simulate")
    if f_guess is None:
        f_guess = [2.0e9] * len(codes)
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    netlist_path = workdir / f"{name}.cells.sp"
    netlist_path.write_text(netlist_text)
    kit_path = workdir / "kit_drivers.sp"
    if not kit_path.exists():
        kit_path.write_text(ngspice.kit_cells([DRIVER], netlist_text))
    windows = schedule(codes, f_guess)
    deck = deck_text(settings, netlist_path, kit_path, codes, windows, f"{name} codes", probes)
    ngspice.run(deck, workdir, name)
    names = SAVED + [f"@n.xdco.{device}[ids]" for device in probes]
    time, columns = ngspice.read_wrdata(workdir / f"{name}.dat", names)
    if time[-1] < windows[-1][2] * 0.999:
        raise BenchError(f"{name}: transient stopped at {time[-1]:.4g} s")
    check_clock(time, columns["v(clk)"], columns["v(xdco.n3)"], settings["vdd"], windows[0][1])

    # measure on the ring node: the restorer's self-bias drifts for a few periods after a code change
    ring = columns["v(xdco.n3)"]
    result = []
    missed = []
    for index, (_, start, stop) in enumerate(windows):
        try:
            level = window_mean(time, ring, start, stop)
            result.append(window_frequency(time, ring, start, stop, level))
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
        )
        for index, value in zip(missed, again):
            result[index] = value
    if keep is not None:
        keep.update(time=time, columns=columns, windows=windows, missed=missed)
    return result


def bank_step(f_high, f_low, distance_high, distance_low):
    """Capacitor step s of a bank with f = f_top / (1 + d s), d bands below the top, from two bands."""
    ratio = f_low / f_high
    denominator = distance_low * ratio - distance_high
    if not (0 < ratio < 1) or denominator <= 0:
        raise BenchError(f"bank check frequencies {f_high:.4g} and {f_low:.4g} Hz are not ordered")
    return (1 - ratio) / denominator


def band_guess(f_high, band_high, step, bands, margin=0.95):
    """Frequency guess of each band from one measured band and the bank step."""
    top = f_high * (1 + (63 - band_high) * step)
    return [margin * top / (1 + (63 - band) * step) for band in bands]


def run_seed(settings, netlist_text, workdir, seed):
    print(f"seed {seed}: range choice", flush=True)
    check_band = 63 - RANGE_MARGIN_BANDS
    low_band = check_band - 16
    checks = [(rng, band, 128) for rng in range(4) for band in (check_band, low_band)]
    check_hz = frequencies(settings, netlist_text, workdir, checks, [3.0e9, 2.0e9] * 4, f"seed{seed}_range")
    range_hz = check_hz[0::2]
    rng = choose_range(range_hz)
    step = bank_step(check_hz[2 * rng], check_hz[2 * rng + 1], 63 - check_band, 63 - low_band)

    print(f"seed {seed}: range {rng}, bands at fine 0 and 255", flush=True)
    bands = list(range(64))
    guess = band_guess(check_hz[2 * rng], check_band, step, bands)
    codes = [(rng, band, 0) for band in bands] + [(rng, band, 255) for band in reversed(bands)]
    f_guess = guess + [1.05 * value for value in reversed(guess)]
    keep = {}
    table_hz = frequencies(settings, netlist_text, workdir, codes, f_guess, f"seed{seed}_table", FINE_FINGERS, keep)
    low = np.array(table_hz[:64])
    high = np.array(table_hz[64:][::-1])

    # fine DAC weights from the finger currents at the top band with every finger on
    _, start, stop = keep["windows"][63]
    weights = [
        abs(window_mean(keep["time"], keep["columns"][f"@n.xdco.{device}[ids]"], start, stop))
        for device in FINE_FINGERS
    ]
    dnl = dnl_from_weights(weights)

    # supply power in the window nearest 5.75 GHz
    usable = [index for index in range(len(table_hz)) if index not in keep["missed"]]
    nearest = min(usable, key=lambda index: abs(table_hz[index] - TARGET_HIGH_HZ))
    _, start, stop = keep["windows"][nearest]
    power_w = settings["vdd"] * abs(window_mean(keep["time"], keep["columns"]["i(vdd)"], start, stop))

    overlaps = band_overlaps(low, high)
    steps = low[1:] / low[:-1] - 1
    fine_range = high[63] / low[63] - 1
    return {
        "seed": seed,
        "range": rng,
        "range_check_hz": range_hz,
        "bank_step": step,
        "fine0_hz": low.tolist(),
        "fine255_hz": high.tolist(),
        "fmin_ghz": low[0] / 1e9,
        "fmax_ghz": high[63] / 1e9,
        "overlap_pct": float(np.min(overlaps)),
        "overlap_band": int(np.argmin(overlaps)),
        "top_step_pct": 100 * float(np.max(steps)),
        "top_step_band": int(np.argmax(steps)),
        "fine_range_steps": fine_range / steps[62],
        "kdco_mhz": (high[63] - low[63]) / 255 / 1e6,
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "fine_weights_a": weights,
        "power_mw": power_w * 1e3,
        "power_code_ghz": table_hz[nearest] / 1e9,
    }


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


def main():
    settings = ngspice.corner()
    workdir = settings["dir"]
    netlist = settings["netlist"].read_text()
    samples = []
    for seed in range(1, settings["mcruns"] + 1):
        text, count = ngspice.with_mismatch(netlist, settings["sigvt"], seed)
        print(f"seed {seed}: mismatch on {count} devices", flush=True)
        samples.append(run_seed(settings, text, workdir, seed))
    table = {
        "corner": settings["name"],
        "temp": settings["temp"],
        "vdd": settings["vdd"],
        "range_margin_bands": RANGE_MARGIN_BANDS,
        "samples": samples,
    }
    (pathlib.Path(workdir) / "dco_table.json").write_text(json.dumps(table, indent=1))
    for name, value in summary(samples).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, waves.MeasurementError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
