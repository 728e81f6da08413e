#!/usr/bin/env python3
"""TDC word against lag over the whole span"""

import argparse
import concurrent.futures
import contextlib
import hashlib
import json
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "checks"))
import ngspice  # noqa: E402
import tdc  # noqa: E402
import tdc_capture  # noqa: E402

CORNERS = {
    "tt": {"process": "TT", "vdd": 0.70, "rscale": 1.0, "cscale": 1.0},
    "slow": {"process": "SS", "vdd": 0.665, "rscale": 1.2, "cscale": 1.2},
    "fast": {"process": "FF", "vdd": 0.735, "rscale": 0.8, "cscale": 0.8},
}
TEMPS = (-40, 125)
SEEDS = tuple(range(1, 9))
SIGVT = 0.015
POINTS_PER_TAP = 4
# Nominal mean tap delays (ps) of the bench runs, used only to place the lags
STEP_PS = {("tt", -40): 6.7, ("tt", 125): 8.0, ("slow", -40): 8.4, ("slow", 125): 9.9,
           ("fast", -40): 5.6, ("fast", 125): 6.6}
ZERO_TAPS = 3
# Sources and settings whose change makes a recorded row stale
SOURCES = ("cells/tdc.sp", "benches/tdc.py", "benches/ngspice.py", "benches/waves.py", "checks/tdc_capture.py")
RECORD = ROOT / "doc" / "notes" / "tdc_sweep_rows.json"


def settings_for(corner, temp, workdir):
    values = CORNERS[corner]
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text("\n".join([
        f"* {corner} temp={temp}",
        f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_{values['process']}.pm",
        f".temp {temp}",
        f".param vdd={values['vdd']} rscale={values['rscale']} cscale={values['cscale']} cwire=0.15e-15",
        "",
    ]))
    netlist = workdir / "cells.spice"
    netlist.write_text(tdc_capture.kit_inverter() + "\n" + (ROOT / "cells" / "tdc.sp").read_text())
    return {"header": header, "netlist": netlist, "dir": workdir, "sigvt": SIGVT, "vdd": values["vdd"]}


def row_key(corner, temp, seed):
    """Digest of the sources and of every setting that one run depends on."""
    digest = hashlib.sha256()
    for name in SOURCES:
        digest.update(name.encode() + b"\0" + (ROOT / name).read_bytes())
    settings = [CORNERS[corner], temp, seed, SIGVT, POINTS_PER_TAP, STEP_PS[(corner, temp)], ZERO_TAPS]
    digest.update(json.dumps(settings, sort_keys=True).encode())
    return digest.hexdigest()


def run(corner, temp, seed, scratch):
    """One seed's quarter-tap sweep from three taps of div lead to one tap past the span."""
    row = measure_row(corner, temp, seed, scratch)
    row["key"] = row_key(corner, temp, seed)
    return row


def load_record(path=RECORD):
    if not path.is_file():
        return {}
    return json.loads(path.read_text())["rows"]


def save_record(rows, path=RECORD):
    """Write every finished row, so that a sweep stopped part way on is finished by the next one."""
    path.write_text(json.dumps({
        "generator": "checks/tdc_sweep.py (make tdc-sweep); one row a corner, temperature and seed, each with "
                     "the digest of the sources and settings it was simulated from",
        "rows": dict(sorted(rows.items())),
    }, indent=1) + "\n")


def job_name(corner, temp, seed):
    return f"{corner} {temp} {seed}"


def stored_points(settings, seed, lags, folder):
    """Points of a finished transient of the same netlist and deck in folder, or None.

    A change of the measurement alone then costs a reading of the kept waveforms, not a new transient
    of about half an hour.
    """
    workdir = settings["dir"] / folder
    paths = {name: workdir / name for name in ("netlist.sp", "tdc.sp", "tdc.log", "tdc.dat")}
    if not all(path.is_file() for path in paths.values()):
        return None
    mismatched, _ = ngspice.with_mismatch(settings["netlist"].read_text(), settings["sigvt"], seed)
    if paths["netlist.sp"].read_text() != mismatched:
        return None
    planned = tdc.sweep_lags(lags)
    kept = paths["tdc.sp"].read_text()
    for max_step in tdc.MAX_STEPS:
        body, probes, vdd = tdc.deck(settings, paths["netlist.sp"], planned, max_step)
        if body == kept:
            break
    else:
        return None

    # Refuse a transient that failed or stopped early
    try:
        ngspice.check_log(paths["tdc.log"].read_text(errors="replace"), 0, paths["tdc.log"])
    except ngspice.SimulationError:
        return None
    names = [probe[2:-1] if probe.startswith("v(") else probe for probe in probes]
    time, columns = ngspice.read_wrdata(paths["tdc.dat"], names)
    if time[-1] < 0.999 * tdc.stop_time(planned):
        return None
    print(f"tdc sweep: seed {seed} read from the kept transient in {workdir}", flush=True)
    return tdc.sweep_points(time, columns, vdd, planned)


def measure_row(corner, temp, seed, scratch):
    started = time.time()
    settings = settings_for(corner, temp, scratch / f"{corner}_{temp}")
    step = STEP_PS[(corner, temp)] * 1e-12
    spacing = step / POINTS_PER_TAP
    lags = list(np.arange(-ZERO_TAPS * step, (tdc.BITS + 1) * step, spacing))
    row = {"corner": corner, "temp": temp, "seed": seed}
    try:
        # Keep the simulator's progress out of the table
        with contextlib.redirect_stdout(sys.stderr):
            points = stored_points(settings, seed, lags, f"seed{seed}")
            row["transient"] = "kept" if points is not None else "run"
            if points is None:
                points = tdc.sweep(settings, seed, lags, folder=f"seed{seed}")
        curve = tdc.transfer([point for point in points if point["ones"] < tdc.BITS] or points)
        row.update({
            "widest_bin_ps": curve["widest_bin_s"] * 1e12, "mean_bin_ps": curve["mean_bin_s"] * 1e12,
            "missing": len(curve["missing_codes"]), "zero_jump": curve["zero_jump_codes"],
            "zero_ones": max(curve["zero_ones_div"], curve["zero_ones_ref"]),
            "flip_ps": curve["sign_flip_s"] * 1e12, "reversals": len(curve["reversals"]),
            "saturated_ps": min([point["lag"] for point in points if point["ones"] == tdc.BITS and point["sign"]],
                                default=float("nan")) * 1e12,
            "failure": "",
        })
    except (tdc.BenchError, ngspice.SimulationError) as error:
        row["failure"] = str(error).replace("|", "/")
    row["cpu_min"] = (time.time() - started) / 60
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--temps", default=",".join(str(temp) for temp in TEMPS))
    parser.add_argument("--seeds", default=",".join(str(seed) for seed in SEEDS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--scratch", default="build/tdc-sweep")
    arguments = parser.parse_args()
    # Seed by seed, so that a run stopped early has covered every corner and temperature alike
    jobs = [(corner, int(temp), int(seed)) for seed in arguments.seeds.split(",")
            for corner in arguments.corners.split(",") for temp in arguments.temps.split(",")]
    scratch = pathlib.Path(arguments.scratch).resolve()
    print(f"tdc sweep: {len(jobs)} runs, {arguments.jobs} at a time", file=sys.stderr, flush=True)
    print("| Corner | Temp (C) | Seed | Widest bin (ps) | Mean bin (ps) | Missing codes | Zero jump | Zero ones |"
          " Sign flip (ps) | Reversals | Saturated from (ps) | Wall (min) | Transient | Earlier run | Failure |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    failed = False
    record = load_record()
    rows = {}
    todo = []
    for job in jobs:
        saved = record.get(job_name(*job))
        if saved is not None and saved.get("key") == row_key(*job):
            rows[job] = dict(saved, reused=True)
        else:
            todo.append(job)
    print(f"tdc sweep: {len(jobs) - len(todo)} rows recorded from an earlier run, {len(todo)} to simulate",
          file=sys.stderr, flush=True)
    with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
        futures = {pool.submit(run, *job, scratch): job for job in todo}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            rows[job] = dict(future.result(), reused=False)
            record[job_name(*job)] = {key: value for key, value in rows[job].items() if key != "reused"}
            save_record(record)
            print(f"tdc sweep: {job_name(*job)} done, {len(rows)} of {len(jobs)}", file=sys.stderr, flush=True)
    for job in jobs:
        row = rows[job]
        earlier = "yes" if row["reused"] else ""
        if row["failure"]:
            failed = True
            print(f"| {row['corner']} | {row['temp']} | {row['seed']} | | | | | | | | | {row['cpu_min']:.1f} |"
                  f" {row.get('transient', 'run')} | {earlier} | {row['failure']} |", flush=True)
            continue
        print(f"| {row['corner']} | {row['temp']} | {row['seed']} | {row['widest_bin_ps']:.2f} |"
              f" {row['mean_bin_ps']:.2f} | {row['missing']} | {row['zero_jump']} | {row['zero_ones']} |"
              f" {row['flip_ps']:+.2f} | {row['reversals']} | {row['saturated_ps']:.1f} | {row['cpu_min']:.1f} |"
              f" {row.get('transient', 'run')} | {earlier} | |", flush=True)
    reused = sum(row["reused"] for row in rows.values())
    print()
    kept = sum(row.get("transient") == "kept" and not row["reused"] for row in rows.values())
    print(f"{reused} of {len(jobs)} rows were taken from the record of an earlier run of the same sources and"
          f" settings ({RECORD.name} beside this table, Earlier run). Of the rest, {kept} were measured in this"
          f" run from the kept waveforms of an earlier transient of the same netlist and deck (Transient kept),"
          f" and the others were simulated in this run (Transient run). Wall is the time of the row's own run.")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
