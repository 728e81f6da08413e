"""Prescaler speed in fine steps"""

import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import divider_common as common
import ngspice
import prescaler

FINE_STEP = 0.25e9
LOG = "fine.log"


def next_step(coarse):
    """The bench's sweep step above its highest working frequency."""
    above = [frequency for frequency in prescaler.SWEEP if frequency > coarse * (1 + 1e-9)]
    if above:
        return above[0]
    return coarse + (prescaler.SWEEP[-1] - prescaler.SWEEP[-2])


def fine_grid(coarse):
    """6.9 GHz, then from the bench's highest frequency up to its next step in FINE_STEP."""
    count = int(round((next_step(coarse) - coarse) / FINE_STEP))
    return [prescaler.FREQUENCY, *(coarse + FINE_STEP * np.arange(count + 1))]


def point_corner(point, out):
    """The corner of a prescaler run folder in the form that the bench's simulate() takes."""
    header = point / "header.spice"
    netlist = point / "cells_junctions.spice"
    for path in (header, netlist, point / "command.log"):
        if not path.is_file():
            raise common.BenchError(f"missing {path}")
    vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$", header.read_text())
    if not vdd:
        raise common.BenchError(f"{header}: no vdd")
    return {"dir": out, "header": header.resolve(), "vdd": float(vdd.group(1))}, netlist.resolve()


def refine(point, out):
    """Highest input frequency of the nominal netlist in FINE_STEP steps above the bench's own, in Hz."""
    coarse = ngspice.figures((point / "command.log").read_text(errors="replace")).get("fmax_ghz")
    if coarse is None:
        raise common.BenchError(f"{point}: the bench gave no fmax_ghz to start from")
    corner, netlist = point_corner(point, out)
    grid = fine_grid(coarse * 1e9)
    results = prescaler.simulate(corner, "fine", netlist, grid, strict=False)
    for frequency, ratio, value in results:
        print(f"{point.name}: {frequency / 1e9:.2f} GHz, mc for {ratio}: {value:.4f}", flush=True)
    return prescaler.fmax(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Refine the prescaler bench's highest input frequency")
    parser.add_argument("runs", type=pathlib.Path, help="signoff out folder of a prescaler run, or a set of them")
    parser.add_argument("--corner", default="slow", help="corner whose runs are refined")
    args = parser.parse_args(argv)

    folder = args.runs / "prescaler" / "spec" / "prescaler"
    if not folder.is_dir():
        folder = args.runs / "spec" / "prescaler"
    points = sorted(path for path in folder.glob(f"{args.corner}_*") if path.is_dir())
    if not points:
        print(f"no {args.corner} runs of the prescaler under {args.runs}", flush=True)
        return 1

    # refine each run into a folder beside the set, since signoff empties its own on a rerun
    failed = 0
    for point in points:
        out = (args.runs / "prescaler.fine" / point.name).resolve()
        out.mkdir(parents=True, exist_ok=True)
        started = common.cpu_minutes()
        try:
            highest = refine(point, out)
        except (common.BenchError, ngspice.SimulationError) as error:
            (out / LOG).write_text(f"refinement failed: {error}\n")
            print(f"{point.name}: refinement failed: {error}", flush=True)
            failed += 1
            continue
        lines = [f"cpu_fine_minutes = {common.cpu_minutes() - started:.4g}"]
        if highest is None:
            lines.insert(0, "no step of the fine sweep divides correctly, so fmax_fine_ghz is not given")
        else:
            lines.insert(0, f"fmax_fine_ghz = {highest / 1e9:.6g}")
        (out / LOG).write_text("\n".join(lines) + "\n")
        print(f"{point.name}: " + ", ".join(lines), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
