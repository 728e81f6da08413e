#!/usr/bin/env python3
"""Synthesis timing of the control logic"""

import os
import pathlib
import re
import subprocess
import sys
import time

import flow
from flow import FlowError

CONFIG = flow.ROOT / "flow" / "config.mk"
SCRIPT = flow.ROOT / "flow" / "synth_timing.tcl"
REPORT = "1_timing.rpt"
CLOCKS = ("clk_ref", "clk_div")

# OpenSTA's group of recovery and removal checks. At synthesis rst_n is one unbuffered net into
# every register, which the flow buffers before placement, so its recovery slack is not judged here.
RECOVERY_GROUP = "asynchronous"


def setup(text):
    """Worst setup slack (ps) over the clocks' path groups at each corner, and over both, from the
    synthesis timing report, with the recovery slack and the lines of the constraint checks."""
    titles = [f"setup {corner}" for corner in flow.CORNERS]
    found = flow.sections(text, titles + ["constraint checks", "cells"])
    figures = {}
    for corner in flow.CORNERS:
        slacks = flow.group_slacks(found[f"setup {corner}"])
        missing = [clock for clock in CLOCKS if clock not in slacks]
        if missing:
            raise FlowError(f"the setup table at {corner} has no group " + ", ".join(missing))
        clocked = {group: slack for group, slack in slacks.items() if group != RECOVERY_GROUP}
        figures[f"setup_{corner}"] = min(clocked.values())
        figures[f"setup_{corner}_group"] = min(clocked, key=clocked.get)
        figures[f"recovery_{corner}"] = slacks.get(RECOVERY_GROUP)
    figures["setup"] = min(figures[f"setup_{corner}"] for corner in flow.CORNERS)
    figures["check_lines"] = sum(1 for line in found["constraint checks"].splitlines() if line.strip())
    return figures


CELL_LINE = re.compile(r"^(cells|area_um2) ([0-9]+(?:\.[0-9]+)?)$")


def cells(text):
    """Cell count and cell area (um2) of the synthesised netlist, from the report's cells section."""
    body = flow.sections(text, ["cells"])["cells"]
    values = {}
    for line in (line.strip() for line in body.splitlines()):
        if not line:
            continue
        match = CELL_LINE.match(line)
        if not match:
            raise FlowError(f"unread line in the cell count: {line}")
        if match.group(1) in values:
            raise FlowError(f"{match.group(1)} appears twice in the cell count")
        values[match.group(1)] = match.group(2)
    for name in ("cells", "area_um2"):
        if name not in values:
            raise FlowError(f"the cell count lacks {name}")
    count = int(values["cells"])
    area = float(values["area_um2"])
    if count <= 0 or area <= 0:
        raise FlowError(f"the netlist holds {count} cells of {area} um2")
    return count, area


def figures(work):
    """Figures of a finished synthesis timing run in work."""
    work = pathlib.Path(work)
    results = work / "results" / flow.DESIGN
    if not (results / "1_synth.odb").is_file():
        raise FlowError("the synthesis left no 1_synth.odb")
    text = flow.read(work / "reports" / flow.DESIGN / REPORT)
    slack = setup(text)
    count, area = cells(text)
    return {
        "setup_slack_ns": slack["setup"] / 1000.0,
        "setup_slack_slow_ns": slack["setup_slow"] / 1000.0,
        "setup_slack_fast_ns": slack["setup_fast"] / 1000.0,
        "cells": count,
        "area_um2": area,
        "constraint_warnings": slack["check_lines"],
    }, slack


def run(label, log, command, env):
    started = time.monotonic()
    print(f"synth: {label}", flush=True)
    with open(log, "w") as file:
        result = subprocess.run(command, cwd=flow.ROOT, env=env, stdout=file, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{label} exited with {result.returncode}, see {log}")
    print(f"synth: {label} done in {(time.monotonic() - started) / 60.0:.1f} min", flush=True)


def main():
    work = os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not work:
        print("synth: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        print("synth: FLOW_HOME does not hold the OpenROAD flow", file=sys.stderr)
        return 1
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # Run on one thread. Yosys's ABC hangs where TERM is unset and TMPDIR is long.
    env = dict(os.environ, OMP_NUM_THREADS="1", TMPDIR="/tmp")
    if env.get("TERM", "dumb") in ("", "dumb"):
        env["TERM"] = "xterm"
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            "NUM_CORES=1"]

    # Clear an earlier report, since the flow's run target returns the status of its log's tee
    report = work / "reports" / flow.DESIGN / REPORT
    report.unlink(missing_ok=True)

    try:
        run("synthesis", work / "synth.log", make + ["synth"], env)
        run("timing at slow and fast", work / "timing.log",
            make + ["run", f"RUN_SCRIPT={SCRIPT}", "RUN_LOG_NAME_STEM=1_timing"], env)
        values, slack = figures(work)
    except FlowError as error:
        print(f"synth: {error}", file=sys.stderr)
        return 1

    for corner in flow.CORNERS:
        print(f"worst setup at {corner}: {slack[f'setup_{corner}']:.1f} ps in group "
              f"{slack[f'setup_{corner}_group']}")
        recovery = slack[f"recovery_{corner}"]
        if recovery is not None:
            print(f"recovery at {corner}: {recovery:.1f} ps through the unbuffered reset net, not judged")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_min = {flow.cpu_minutes():.2f}")
    print(f"wall_min = {(time.monotonic() - started) / 60.0:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
