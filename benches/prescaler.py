"""Prescaler speed bench"""

import sys

import numpy as np

import divider_common as common
import ngspice
import waves

FREQUENCY = 6.9e9
PERIODS = 10
SETTLE_PERIODS = 2
SWEEP = [6.9e9, 9.0e9, 12.0e9, 15.0e9, 18.0e9, 21.0e9, 24.0e9, 27.0e9, 30.0e9]
START = 0.3e-9
HOLD = 0.6e-9
VECTORS = ["clk", "q", "mc", "sync"]

# counter flip-flop clock inputs on q, summed from the swallow counter and the P counter
LOAD_NMOS_FINS = 26
LOAD_PMOS_FINS = 18


def junctions(fins):
    return (f"asej={{{fins}*fin_area}} adej={{{fins}*fin_area}} "
            f"psej={{{fins}*fin_perimeter}} pdej={{{fins}*fin_perimeter}}")


def phases(frequencies):
    """Clock segments and mc levels: at each frequency, PERIODS outputs with mc low, then with mc high."""
    segments = []
    windows = []
    time = START + HOLD
    segments.append((frequencies[0], HOLD))
    for frequency in frequencies:
        for ratio, level in ((4, 0), (5, 1)):
            duration = (PERIODS + SETTLE_PERIODS) * ratio / frequency
            segments.append((frequency, duration))
            windows.append((frequency, ratio, level, time, time + duration))
            time += duration
    return segments, windows


def deck(title, netlist, corner, frequencies):
    vdd = corner["vdd"]
    segments, windows = phases(frequencies)
    rises, end = common.clock_edges(segments, START)
    stop = end + 0.2e-9
    mc_changes = [(start, level) for _, _, level, start, _ in windows]
    kit = ngspice.kit_cells(["INVx1_ASAP7_75t_R", "INVx3_ASAP7_75t_R"], netlist.read_text())
    # the kit inverters in front of mc and sync invert, so their sources carry the inverse
    text = f"""{title}
* include
.include {corner['header']}
.include {netlist}
{kit}
* options
.options method=trap

* sources
vdd vdd 0 pwl(0 0 100p {vdd})
vck clock 0 {common.clock_pwl(rises, stop, vdd)}
xck1 0 vdd clock clockn INVx1_ASAP7_75t_R
xck2 0 vdd clockn clk INVx3_ASAP7_75t_R
vmc mcsource 0 {common.step_pwl([(t - 0.1e-9, 1 - level) for t, level in mc_changes], vdd, 1)}
xmc 0 vdd mcsource mc INVx1_ASAP7_75t_R
vsy syncsource 0 {common.step_pwl([(START + HOLD / 2, 1)], vdd, 0)}
xsy 0 vdd syncsource sync INVx1_ASAP7_75t_R

* device under test, loaded by the counters' clock inputs
xdut clk mc sync q vdd 0 prescaler45
nload1 0 q 0 0 nmos_rvt l=20n nfin={LOAD_NMOS_FINS} {junctions(LOAD_NMOS_FINS)}
nload2 vdd q vdd vdd pmos_rvt l=20n nfin={LOAD_PMOS_FINS} {junctions(LOAD_PMOS_FINS)}
cload q 0 {{4*cwire}}

* control
.tran {common.MAX_STEP} {stop:.6g} uic
.control
run
wrdata prescaler.dat {" ".join(f"v({name})" for name in VECTORS)}
.endc
.end
"""
    return text, windows, stop


def measure(path, vdd, windows, stop, strict=True):
    """Input edges per output period in each window, the period farthest from the ratio, as (frequency, expected,
    measured).

    With strict off, a window with too few output periods reads as nan, a miss, instead of failing the run."""
    time, columns = ngspice.read_wrdata(path, VECTORS)
    common.check_finished(time, stop)
    clock = waves.crossings(time, columns["clk"], vdd / 2, "rise")
    output = waves.crossings(time, columns["q"], vdd / 2, "rise")
    results = []
    for frequency, ratio, _, start, end in windows:
        settled = start + SETTLE_PERIODS * ratio / frequency
        try:
            counts = common.period_counts(clock, output, settled, end)
            if counts.size < PERIODS - 2:
                raise common.BenchError(f"only {counts.size} output periods at {frequency / 1e9:.2f} GHz")
            value = common.worst_count(counts, ratio)
        except common.BenchError:
            if strict:
                raise
            value = float("nan")
        results.append((frequency, ratio, value))
    return results


def fmax(results):
    """Highest swept frequency up to which every ratio holds exactly."""
    best = None
    for frequency in sorted({result[0] for result in results}):
        good = all(abs(value - ratio) < 1e-3 for f, ratio, value in results if f == frequency)
        if not good:
            break
        best = frequency
    return best


def simulate(corner, name, netlist, frequencies, strict=True):
    text, windows, stop = deck(f"prescaler {name}", netlist, corner, frequencies)
    workdir = corner["dir"] / name
    common.run_deck(text, workdir, name)
    return measure(workdir / "prescaler.dat", corner["vdd"], windows, stop, strict)


def main():
    corner = ngspice.bench_corner()
    source = corner["netlist"].read_text()
    print(f"prescaler bench at {corner['name']}, {corner['temp']:g} C, {corner['mcruns']} seeds", flush=True)

    # draw each mismatch sample at 6.9 GHz
    div4 = []
    div5 = []
    for seed in range(1, corner["mcruns"] + 1):
        text, count = ngspice.with_mismatch(source, corner["sigvt"], seed)
        netlist = corner["dir"] / f"cells_seed{seed}.spice"
        netlist.write_text(text)
        results = simulate(corner, f"seed{seed}", netlist, [FREQUENCY])
        ratios = {ratio: value for _, ratio, value in results}
        div4.append(ratios[4])
        div5.append(ratios[5])
        print(f"seed {seed}: {count} devices, divide by {ratios[4]:.4f} and {ratios[5]:.4f}", flush=True)

    # sweep the nominal netlist upward for the speed margin
    sweep = simulate(corner, "sweep", corner["netlist"], SWEEP, strict=False)
    for frequency, ratio, value in sweep:
        print(f"sweep {frequency / 1e9:.1f} GHz, mc for {ratio}: {value:.4f}", flush=True)
    highest = fmax(sweep)

    print(f"div4 = {common.worst_by_distance(div4, 4)[0]:.6g}")
    print(f"div5 = {common.worst_by_distance(div5, 5)[0]:.6g}")

    # A sweep that fails at its lowest step has no highest frequency to give. The run still stands, because the
    # ratio rows judge the same failure at 6.9 GHz.
    if highest is None:
        print("no swept frequency divides correctly, so fmax_ghz is not given", flush=True)
    else:
        print(f"fmax_ghz = {highest / 1e9:.6g}")
    print(f"cpu_minutes = {common.cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
