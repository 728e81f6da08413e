#!/usr/bin/env python3
"""DCO phase noise bench"""

import json
import pathlib
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import dco  # noqa: E402
import ngspice  # noqa: E402
import noise  # noqa: E402
import waves  # noqa: E402

RING = ("n1", "n2", "n3")
REFERENCE_NODE = "v(xdco.n3)"

# Kicks: one node at a time, the phase walking 1/30 of a cycle from one kick to the next
KICKS_PER_NODE = 10
KICK_CHARGE_C = 2e-15
KICK_WIDTH_S = 4e-12
KICK_PERIODS = 4
FIRST_KICK_S = dco.START_S + 1.0e-9
KICK_SETTLE_PERIODS = 1.5
ISF_STEP_S = 4e-12

# Bias points of one cycle, taken from a free-running transient
BIAS_POINTS = 12
SNAPSHOT_STEP_S = 3e-12

# .noise sweep: offsets up to 100 MHz, and the carrier region for the white floor
NOISE_START_HZ = 1e5
NOISE_STOP_HZ = 1e10
NOISE_PER_DECADE = 5
WHITE_FLOOR_HZ = 1e9

# Header current groups by device name inside the DCO and its bias
GROUPS = {
    "bias": re.compile(r"^[nr]\.xbias\.|^n\.xdco\.nd$"),
    "header": re.compile(r"^[nr]\.xdco\.(nh\d|rh\d|ngp\d|ngn\d)$"),
    "dac": re.compile(r"^[nr]\.xdco\.(nu\d+|ru\d+|nup\d+|nun\d+|nl\d|rl\d|nlp\d|nln\d)$"),
}


class BenchError(RuntimeError):
    pass


# Kick plan and ISF

def kick_plan(frequency_hz, first=FIRST_KICK_S, per_node=KICKS_PER_NODE, periods=KICK_PERIODS):
    """Kick times and nodes: node j mod 3, spaced so that the phase walks evenly over one cycle."""
    if not frequency_hz > 0:
        raise BenchError(f"bad frequency guess {frequency_hz}")
    count = per_node * len(RING)
    spacing = (periods + 1.0 / count) / frequency_hz
    return [(first + index * spacing, RING[index % len(RING)]) for index in range(count)]


def kick_source(index, start, node, charge=KICK_CHARGE_C, width=KICK_WIDTH_S):
    """Triangular current pulse of the given charge into a ring node."""
    peak = 2 * charge / width
    points = f"0 0 {start:.6e} 0 {start + width / 2:.6e} {peak:.6g} {start + width:.6e} 0"
    return f"ikick{index} 0 xdco.{node} pwl({points})"


def kick_shifts(edges, kicks, period, settle_periods=KICK_SETTLE_PERIODS):
    """Time shift (s, positive late) and cycle phase of each kick, from the reference node's rising edges.

    Around each kick, one period and two offsets are fitted to the edges between the kick and its
    neighbours, leaving out the edges within settle periods after a kick. The phase is the kick time
    after the last rising edge, in cycles.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 8 or np.any(np.diff(edges) <= 0):
        raise BenchError("too few edges, or edge times that do not rise")
    times = [when for when, _ in kicks]
    if np.any(np.diff(times) <= 0):
        raise BenchError("kick times must rise")
    settle = settle_periods * period
    index = np.arange(edges.size, dtype=float)
    results = []
    for number, (when, node) in enumerate(kicks):
        earlier = times[number - 1] + settle if number > 0 else when - 6 * period
        later = times[number + 1] if number + 1 < len(times) else when + settle + 6 * period
        before = (edges > earlier) & (edges < when)
        after = (edges > when + settle) & (edges < later)
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise BenchError(f"too few edges around the kick at {when:.4g} s")
        chosen = before | after
        design = np.column_stack([before[chosen], after[chosen], index[chosen]]).astype(float)
        (offset_before, offset_after, slope), *_ = np.linalg.lstsq(design, edges[chosen], rcond=None)
        if not 0.5 * period < slope < 2 * period:
            raise BenchError(f"fitted period {slope:.4g} s is far from {period:.4g} s")
        last = edges[edges <= when]
        if last.size == 0:
            raise BenchError(f"no edge before the kick at {when:.4g} s")
        phase = ((when - last[-1]) / slope) % 1.0
        results.append({"node": node, "phase": float(phase), "shift_s": float(offset_after - offset_before),
                        "period_s": float(slope)})
    return results


def isf_table(shifts, charge=KICK_CHARGE_C):
    """ISF of each node in s/C: phases in cycles (sorted) and time shift per charge."""
    table = {}
    for node in RING:
        points = sorted((item["phase"], item["shift_s"] / charge) for item in shifts if item["node"] == node)
        if len(points) < 4:
            raise BenchError(f"node {node} has {len(points)} kicks, fewer than 4")
        table[node] = {"phase": [phase for phase, _ in points], "isf_s_per_c": [value for _, value in points]}
    return table


# Decks

def static_code_lines(code, vdd):
    """Code ports each driven by its own kit inverter from a DC level, as the logic's flip-flops would."""
    lines = []
    for index, (port, level) in enumerate(sorted(dco.code_bits(code).items())):
        lines.append(f"vcode{index} code{index} 0 dc {vdd * (1 - level):.4g}")
        lines.append(f"Xdrv{index} 0 vdrv code{index} {port} {dco.DRIVER}")
    return lines


def circuit_lines(settings, netlist_path, kit_path, code, title):
    vdd = settings["vdd"]
    return [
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
        f"Xdco ibias {' '.join(dco.PORTS)} clk vdd 0 dco",
        "",
        "* next stage",
        "Xload 0 vdd clk clkb INVx1_ASAP7_75t_R",
        "Cload clkb 0 2f",
        "",
        "* code drivers, standing for the control logic",
    ] + static_code_lines(code, vdd)


def isf_deck(settings, netlist_path, kit_path, code, kicks, stop, step=ISF_STEP_S):
    lines = circuit_lines(settings, netlist_path, kit_path, code, f"isf kicks at {code}")
    lines += ["", "* charge kicks"]
    lines += [kick_source(index, when, node) for index, (when, node) in enumerate(kicks)]
    saves = " ".join(f"v(xdco.{node})" for node in RING) + " v(clk)"
    lines += [
        "",
        "* initial state",
        dco.initial_conditions("xdco", settings["vdd"]),
        "",
        "* control",
        ".control",
        f"save {saves}",
        f"tran {step:.3g} {stop:.6e} uic",
        f"wrdata isf.dat {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def snapshot_deck(settings, netlist_path, kit_path, code, start, stop, step=SNAPSHOT_STEP_S):
    """Free-running transient that keeps every node over one window, in an ASCII raw file."""
    lines = circuit_lines(settings, netlist_path, kit_path, code, f"snapshot at {code}")
    lines += [
        "",
        "* initial state",
        dco.initial_conditions("xdco", settings["vdd"]),
        "",
        "* control",
        ".control",
        "save all",
        "set filetype=ascii",
        f"tran {step:.3g} {stop:.6e} {start:.6e} uic",
        "write snapshot.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_sweep():
    decades = np.log10(NOISE_STOP_HZ / NOISE_START_HZ)
    return f"dec {NOISE_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}", int(round(decades * NOISE_PER_DECADE)) + 1


def noise_deck(settings, netlist_path, kit_path, code, state, header=False):
    """Ring nodes and vring held at one bias point; the hold sources' currents are sensed by CCVS.

    One analysis takes the sum of the three ring node currents, split later by device; with header, a
    second takes the ring supply's current. state maps node names as ngspice writes them (v(...)) to
    voltages, and the nodes that no source holds start from it as nodesets.
    """
    lines = circuit_lines(settings, netlist_path, kit_path, code, "bias point noise")
    lines += ["", "* noise input, a dummy source", "vnoise nin 0 dc 0 ac 1", "rnoise nin 0 1k", ""]
    held = {f"v(xdco.{node})" for node in RING + ("vring",)}
    missing = held - set(state)
    if missing:
        raise BenchError(f"the bias point lacks {sorted(missing)}")
    lines += ["* nodesets from the free-running transient"]
    sets = [f"{name}={value:.6g}" for name, value in sorted(state.items()) if usable_node(name) and name not in held]
    lines += [".nodeset " + " ".join(sets[index:index + 8]) for index in range(0, len(sets), 8)]

    # Newton from the nodesets fails at some bias points; a 10 GOhm shunt on every node lets source
    # stepping reach the operating point there
    lines += [".options rshunt=1e10", "", "* ring nodes and ring supply held, currents sensed"]
    for node in RING + ("vring",):
        lines.append(f"vhold_{node} xdco.{node} 0 dc {state[f'v(xdco.{node})']:.6g}")
    lines.append("hsense_ring sense_ring 0 poly(3) " + " ".join(f"vhold_{node}" for node in RING) + " 0 1 1 1")
    lines.append("hsense_vring sense_vring 0 vhold_vring 1")

    text = netlist_path.read_text()
    sweep, _ = noise_sweep()
    ring_names = [name for names in ring_devices(text).values() for name in names]
    flicker = [f"onoise_n.xdco.nr{kind}{number}_1overf" for number in (1, 2, 3) for kind in "np"]
    lines += [
        "", "* control", ".control", "set sqrnoise",
        f"noise v(sense_ring) vnoise {sweep} 1",
        "setplot noise1",
        "wrdata ring.dat onoise_spectrum " + " ".join(flicker + [f"onoise_{name}" for name in ring_names]),
    ]
    if header:
        names = header_devices(text)
        lines += [
            f"noise v(sense_vring) vnoise {sweep} 1",
            "setplot noise3",
            "wrdata header.dat onoise_spectrum " + " ".join(f"onoise_{name}" for name in names),
        ]
        for index, device in enumerate(dac_fingers()):
            lines.append(f"let finger{index} = @n.xdco.{device}[ids]")
            lines.append(f"print finger{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Devices whose noise current enters each ring node: the stage that drives it, and its bank
RING_PATTERNS = {
    "n1": re.compile(r"^[nr]\.xdco\.(nrn1|nrp1|nb1\d|rk1\d)$"),
    "n2": re.compile(r"^[nr]\.xdco\.(nrn2|nrp2|nb2\d|rk2\d)$"),
    "n3": re.compile(r"^[nr]\.xdco\.(nrn3|nrp3|nb3\d|rk3\d|rfb|nqn|nqp)$"),
}


def ring_devices(netlist_text):
    """ngspice noise names of the devices that drive each ring node, from the DCO cell."""
    names = [f"{name[0]}.xdco.{name}" for name in subckt_devices(netlist_text, "dco")]
    found = {node: [name for name in names if pattern.match(name)] for node, pattern in RING_PATTERNS.items()}
    for node, members in found.items():
        if not any(name.startswith("n.xdco.nrn") for name in members):
            raise BenchError(f"the DCO cell has no stage driving {node}")
    return found


def usable_node(name):
    """Node voltages that a nodeset can name: no device-internal or kit-parasitic nodes, no driven nodes."""
    if not (name.startswith("v(") and name.endswith(")")):
        return False
    inner = name[2:-1]
    if any(mark in inner for mark in "#%"):
        return False
    return not (inner in ("vdd", "vdrv", "nin") or inner.startswith("code"))


def subckt_devices(netlist_text, subckt):
    """Device names (N and R lines) of one subcircuit, in lower case."""
    names = []
    inside = False
    for line in ngspice.logical_lines(netlist_text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "NnRr":
            names.append(words[0].lower())
    return names


def header_devices(netlist_text):
    """ngspice noise names of the devices in the header groups."""
    names = [f"{name[0]}.xbias.{name}" for name in subckt_devices(netlist_text, "dco_bias")]
    names += [f"{name[0]}.xdco.{name}" for name in subckt_devices(netlist_text, "dco")]
    chosen = [name for name in names if any(pattern.match(name) for pattern in GROUPS.values())]
    if not any(GROUPS["dac"].match(name) for name in chosen) or not any(GROUPS["bias"].match(name) for name in chosen):
        raise BenchError("the netlist lacks the DCO's bias or fine DAC devices")
    return chosen


def dac_fingers():
    """Fine DAC fingers: 15 units of 16 LSB, then binary fingers of 1, 2, 4 and 8 LSB."""
    return [f"nu{unit}" for unit in range(1, 16)] + [f"nl{bit}" for bit in range(4)]


def lsb_current(finger_currents, fine):
    """Header current per fine LSB at a held ring supply, from the fingers that the code turns on."""
    currents = [abs(value) for value in finger_currents]
    if len(currents) != 19 or not all(np.isfinite(currents)):
        raise BenchError("19 finger currents are needed")
    if not 1 <= fine <= 255:
        raise BenchError(f"fine code {fine} turns on no finger")
    units = fine >> 4
    total = sum(currents[:units]) + sum(currents[15 + bit] for bit in range(4) if (fine >> bit) & 1)
    return total / fine


# Readers

def read_ascii_raw(path):
    """Names and values (points by variables) of an ngspice ASCII raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1] for index in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: not an ASCII raw file ({error})") from None
    if points < 2 or names[0] != "time":
        raise BenchError(f"{path}: no transient in the raw file")
    return names, values


def bias_points(names, values, period, count=BIAS_POINTS):
    """States at count even phases of one cycle, starting at a rising edge of the reference node."""
    index = {name: position for position, name in enumerate(names)}
    if REFERENCE_NODE not in index:
        raise BenchError(f"the snapshot lacks {REFERENCE_NODE}")
    time = values[:, 0]
    node = values[:, index[REFERENCE_NODE]]
    edges = waves.crossings(time, node, 0.5 * (node.max() + node.min()), "rise")
    edges = edges[edges + period <= time[-1]]
    if edges.size == 0:
        raise BenchError("no full cycle after a rising edge in the snapshot")
    states = []
    for point in range(count):
        at = edges[0] + period * point / count
        row = [float(np.interp(at, time, values[:, column])) for column in range(values.shape[1])]
        states.append({name: row[position] for name, position in index.items() if name.startswith("v(")})
    return states


def read_spectra(path, columns):
    """Frequency and the named columns of a wrdata file of a noise plot."""
    frequency, data = ngspice.read_wrdata(path, columns)
    if np.any(data[columns[0]] < 0):
        raise BenchError(f"{path}: a negative noise density")
    return frequency, data


# Runs

def run_parallel(jobs, workers=2, beside=None):
    """Run (deck, workdir, name) jobs, and beside (a call that runs one ngspice) if given, at most workers
    ngspice runs at once; the logs, then the result of beside."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        other = pool.submit(beside) if beside is not None else None
        futures = [pool.submit(ngspice.run, deck, workdir, name) for deck, workdir, name in jobs]
        logs = [future.result() for future in futures]
        return logs, (other.result() if other is not None else None)


def measure(settings, netlist_text, workdir, code, frequency_hz, workers=2, beside=None):
    """ISF of the three ring nodes, their noise at the cycle's bias points, and the header noise current.

    beside, a call that runs one ngspice deck of its own, shares the pool of the two transients; its result
    is returned under "beside".
    """
    workdir = pathlib.Path(workdir).resolve()
    period = 1.0 / frequency_hz
    kicks = kick_plan(frequency_hz)
    stop = kicks[-1][0] + (KICK_SETTLE_PERIODS + 6) * period
    snapshot_start = FIRST_KICK_S - 2.5 * period

    # transients: kicks, and a free-running snapshot of one cycle
    runs = {}
    for name in ("isf", "snapshot"):
        folder, netlist_path, kit_path = dco.write_inputs(netlist_text, workdir / name, name)
        runs[name] = (folder, netlist_path, kit_path)
    print(f"dco noise: {len(kicks)} kicks of {KICK_CHARGE_C * 1e15:g} fC at {code}, and a snapshot of one cycle",
          flush=True)
    jobs = [
        (isf_deck(settings, *runs["isf"][1:], code, kicks, stop), runs["isf"][0], "isf"),
        (snapshot_deck(settings, *runs["snapshot"][1:], code, snapshot_start, FIRST_KICK_S), runs["snapshot"][0],
         "snapshot"),
    ]
    _, other = run_parallel(jobs, workers, beside)

    # ISF from the edges of the reference node
    saves = [f"v(xdco.{node})" for node in RING] + ["v(clk)"]
    time, columns = ngspice.read_wrdata(runs["isf"][0] / "isf.dat", saves)
    if time[-1] < 0.999 * stop:
        raise BenchError(f"isf: transient stopped at {time[-1]:.4g} s")
    reference = columns[REFERENCE_NODE]
    late = time > dco.START_S
    edges = waves.crossings(time, reference, float(np.mean(reference[late])), "rise")
    edges = edges[edges > dco.START_S]
    shifts = kick_shifts(edges, kicks, period)
    measured_period = float(np.median([item["period_s"] for item in shifts]))
    table = isf_table(shifts)

    # noise at each bias point; the first also gives the header current noise
    names, values = read_ascii_raw(runs["snapshot"][0] / "snapshot.raw")
    states = bias_points(names, values, measured_period)
    print(f"dco noise: .noise at {len(states)} bias points of the cycle", flush=True)
    jobs = []
    folders = []
    for point, state in enumerate(states):
        folder, netlist_path, kit_path = dco.write_inputs(netlist_text, workdir / f"point{point}", "point")
        folders.append(folder)
        jobs.append((noise_deck(settings, netlist_path, kit_path, code, state, header=point == 0), folder, "noise"))
    logs, _ = run_parallel(jobs, workers)

    # ring node spectra: each node's devices, and the flicker of each stage's two devices
    attributed = ring_devices(runs["isf"][1].read_text())
    ring = {node: {"total": [], "flicker_n": [], "flicker_p": []} for node in RING}
    frequency = None
    shares = []
    for folder in folders:
        flicker = [f"onoise_n.xdco.nr{kind}{number}_1overf" for number in (1, 2, 3) for kind in "np"]
        names = ["onoise_spectrum"] + flicker + [f"onoise_{name}" for node in RING for name in attributed[node]]
        frequency, data = read_spectra(folder / "ring.dat", names)
        covered = np.zeros_like(frequency)
        for number, node in enumerate(RING, start=1):
            total = sum(data[f"onoise_{name}"] for name in attributed[node])
            covered += total
            ring[node]["total"].append(total.tolist())
            ring[node]["flicker_n"].append(data[f"onoise_n.xdco.nrn{number}_1overf"].tolist())
            ring[node]["flicker_p"].append(data[f"onoise_n.xdco.nrp{number}_1overf"].tolist())
        shares.append(float(np.min(covered / data["onoise_spectrum"])))
    print(f"dco noise: the ring devices carry at least {100 * min(shares):.1f}% of the ring node noise", flush=True)

    # header current noise by group, and the current of one LSB
    header_names = header_devices(runs["isf"][1].read_text())
    columns_names = ["onoise_spectrum"] + [f"onoise_{name}" for name in header_names]
    header_frequency, data = read_spectra(folders[0] / "header.dat", columns_names)
    groups = {group: np.zeros_like(header_frequency) for group in GROUPS}
    for name in header_names:
        for group, pattern in GROUPS.items():
            if pattern.match(name):
                groups[group] += data[f"onoise_{name}"]
    found = ngspice.figures(logs[0])
    try:
        fingers = [found[f"finger{index}"] for index in range(len(dac_fingers()))]
    except KeyError as missing:
        raise BenchError(f"finger current {missing} not printed") from None
    return {
        "code": list(code),
        "frequency_hz": 1.0 / measured_period,
        "kick_charge_c": KICK_CHARGE_C,
        "kicks": shifts,
        "isf": table,
        "noise_frequency_hz": frequency.tolist(),
        "ring_a2_per_hz": ring,
        "header_frequency_hz": header_frequency.tolist(),
        "header_a2_per_hz": {group: value.tolist() for group, value in groups.items()},
        "header_total_a2_per_hz": data["onoise_spectrum"].tolist(),
        "lsb_current_a": lsb_current(fingers, code[2]),
        "ring_share": min(shares),
        "beside": other,
    }


def main():
    """Stand-alone run at the signoff corner: the lock code nearest 5.75 GHz, then the noise."""
    settings = ngspice.bench_corner()
    started = clock.time()
    netlist = settings["netlist"].read_text()
    workdir = settings["dir"]
    target = dco.TARGET_HIGH_HZ
    check_band = 63 - dco.RANGE_MARGIN_BANDS
    print("dco noise: range choice", flush=True)
    checks = [(rng, check_band, 128) for rng in range(4)]
    rng = dco.choose_range(dco.frequencies(settings, netlist, workdir / "range", checks, [5.0e9] * 4, "range"))
    fine = [(rng, 63, 0), (rng, 63, 255)]
    low, high = dco.frequencies(settings, netlist, workdir / "top", fine, [target] * 2, "top")
    if not low < target < high:
        print(f"dco noise: band 63 spans {low / 1e9:.3f} to {high / 1e9:.3f} GHz, not 5.75 GHz; using its middle",
              flush=True)
    code_fine = int(np.clip(round(255 * (target - low) / (high - low)), 16, 239))
    kdco = (high - low) / 255
    result = measure(settings, netlist, workdir / "noise", (rng, 63, code_fine), low + kdco * code_fine)
    result["kdco_hz"] = kdco
    budget = noise.dco_phase_noise(result)
    (workdir / "dco_noise.json").write_text(json.dumps(dict(result, budget=budget.summary()), indent=1))
    print(f"dco noise: free-running phase noise by source, {noise.ESTIMATE}", flush=True)
    for name, value in budget.summary().items():
        print(f"{name} = {value:.6g}")
    print(f"wall_min = {(clock.time() - started) / 60:.2f}")
    print(f"cpu_min = {ngspice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dco.BenchError, ngspice.SimulationError, waves.MeasurementError, noise.NoiseError) as error:
        print(f"dco noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
