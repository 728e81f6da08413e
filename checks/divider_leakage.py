"""Counter retention at the leakiest corner"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import divider
import divider_common as common
import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["prescaler45", "swallow", "pcounter"]
VDD = 0.735
TEMP = 125
LONG_HOLD = 40e-9

# counter outputs, reloaded with the same state on every q edge of a hold
HELD_NODES = ["xpct.j0", "xpct.j1n", "xpct.j2", "xpct.divn", "xswa.sc0", "xswa.sc1"]


def corner(workdir):
    """The fast corner at 125 C, written as signoff would give it to a bench."""
    workdir.mkdir(parents=True, exist_ok=True)
    models = pathlib.Path(os.environ["PDK_ROOT"], "asap7/models/ngspice/7nm_FF.pm")
    header = workdir / "header.spice"
    header.write_text(f"* fast temp={TEMP}\n.include {models}\n.temp {TEMP}\n.param vdd={VDD}\n"
                      ".param rscale=0.8\n.param cscale=0.8\n.param cwire=1.5e-16\n")
    cells = "\n".join((ROOT / f"cells/{name}.sp").read_text() for name in CELLS)
    netlist = workdir / "cells.spice"
    netlist.write_text(ngspice.kit_cells(["INVx1_ASAP7_75t_R"], "") + cells)
    return {"name": "fast", "vdd": VDD, "temp": TEMP, "dir": workdir, "header": header, "netlist": netlist}


def hold_levels(time, columns, start, stop, vdd):
    """Largest change of any held node over [start, stop], and the smallest distance left to vdd / 2."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise common.BenchError("hold window holds no samples")
    change = 0.0
    margin = vdd
    worst = None
    for name, values in columns.items():
        held = values[window]
        change = max(change, float(abs(held[-1] - held[0])))
        left = float(np.min(np.abs(held - vdd / 2)))
        if left < margin:
            margin, worst = left, name
    return change, margin, worst


def main():
    workdir = pathlib.Path(os.environ.get("DIVIDER_WORK", ROOT / "build/divider/counter_leakage"))
    settings = corner(workdir)
    period = 1 / 3.0e9
    long_hold = int(round(LONG_HOLD / period))
    cases = [(12, 3.0e9, 3), (12, 3.0e9, 3, long_hold), (15, 3.0e9, 3), (15, 3.0e9, 3, long_hold)]
    print(f"counter retention at fast, {TEMP} C, {VDD} V, 3.0 GHz input, holds of "
          f"{divider.HOLD_PERIODS * period * 1e9:.1f} and {long_hold * period * 1e9:.1f} ns", flush=True)
    results, _, (time, columns) = divider.simulate(settings, "leakage", settings["netlist"], cases, HELD_NODES,
                                                   resume=False)
    failures = 0
    worst_change = 0.0
    worst_margin = VDD
    for index, (segment, ratio, _) in enumerate(results):
        # the divider input is 3 GHz for every case, so no ref edge: offset from the release instead
        print(f"N = {segment.divisor}, hold {(segment.reference - segment.start) * 1e9:.1f} ns: "
              f"ratio {ratio:.4f}", flush=True)
        failures += abs(ratio - segment.divisor) > 1e-3
        if index % 2 == 1:
            held = {name: columns[name] for name in HELD_NODES}
            change, margin, node = hold_levels(time, held, segment.start + 3e-9, segment.release, VDD)
            worst_change = max(worst_change, change)
            worst_margin = min(worst_margin, margin)
            print(f"  held nodes moved by up to {change * 1e3:.1f} mV; closest to vdd/2: {node}, "
                  f"{margin * 1e3:.0f} mV away", flush=True)
    divided = common.waves.crossings(time, columns["div"], VDD / 2, "rise")
    for short, long in ((results[0][0], results[1][0]), (results[2][0], results[3][0])):
        first_short = divider.first_after(divided, short.release) - short.release
        first_long = divider.first_after(divided, long.release) - long.release
        shift = (first_long - first_short) * 1e12
        print(f"N = {short.divisor}: first div edge {first_short * 1e9:.4f} ns after release, "
              f"{shift:+.1f} ps after the long hold", flush=True)
        failures += abs(shift) > period * 1e12 / 2
    print(f"counter_leakage_failures = {failures}")
    print(f"counter_hold_change_mv = {worst_change * 1e3:.4g}")
    print(f"counter_hold_margin_mv = {worst_margin * 1e3:.4g}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
