#!/usr/bin/env python3
"""Control logic through the OpenROAD flow: slack, route violations and power"""

import json
import os
import pathlib
import re
import subprocess
import sys
import time

import logic_power

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "flow.tcl"
DESIGN = pathlib.PurePosixPath("asap7", "sustileclock_ctrl", "base")
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    pass


SECTION = re.compile(r"^== (.+)$", re.MULTILINE)


def sections(text, required):
    """Bodies of a report's '== title' sections; every title in required must be there once."""
    parts = SECTION.split(text)
    found = {}
    for title, body in zip(parts[1::2], parts[2::2]):
        if title in found:
            raise FlowError(f"section '{title}' appears twice")
        found[title] = body
    missing = [title for title in required if title not in found]
    if missing:
        raise FlowError("report lacks section " + ", ".join(f"'{title}'" for title in missing))
    return found


SLACK_ROW = re.compile(r"^(\S+)\s+(-?[0-9]+(?:\.[0-9]+)?)$")


def group_slacks(body):
    """Slack of each path group (ps) from a 'report_checks -format slack_only' table."""
    lines = [line.strip() for line in body.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise FlowError("no slack table under its heading")
    slacks = {}
    for line in lines[2:]:
        match = SLACK_ROW.match(line)
        if not match:
            raise FlowError(f"unread line in a slack table: {line}")
        slacks[match.group(1)] = float(match.group(2))
    return slacks


def timing(text):
    """Worst setup and hold slack (ps) at each corner, and over both, from the timing report, with the
    number of lines that the constraint checks printed."""
    titles = [f"{check} {corner}" for corner in CORNERS for check in ("setup", "hold")]
    found = sections(text, titles + ["constraint checks"])
    figures = {}
    for title in titles:
        slacks = group_slacks(found[title])
        check, corner = title.split()
        figures[f"{check}_{corner}"] = min(slacks.values())
        figures[f"{check}_{corner}_group"] = min(slacks, key=slacks.get)
    for check in ("setup", "hold"):
        figures[check] = min(figures[f"{check}_{corner}"] for corner in CORNERS)
    figures["check_lines"] = sum(1 for line in found["constraint checks"].splitlines() if line.strip())
    return figures


VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def route_violations(log_text):
    """Violations left by the detailed router: the count after its last iteration."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    return int(counts[-1])


POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100(?:\.0+)?%\s*$", re.MULTILINE)


def total_power(text):
    """Total power (W) of the report_power table under the typical section."""
    body = sections(text, ["power typical"])["power typical"]
    matches = POWER_TOTAL.findall(body)
    if len(matches) != 1:
        raise FlowError(f"{len(matches)} total lines in the power report")
    internal, switching, leakage, total = (float(value) for value in matches[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError("the power report's total is not the sum of its parts")
    return total


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"the flow's metrics lack {key}")
    return metrics[key]


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def figures(work):
    """Figures of a finished flow run in work."""
    work = pathlib.Path(work)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    results = work / "results" / DESIGN
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    slack = timing(read(reports / "7_timing.rpt"))
    violations = route_violations(read(logs / "5_2_route.log"))
    power = total_power(read(reports / "7_power.rpt"))
    finish = json.loads(read(logs / "6_report.json"))
    return {
        "setup_slack_ns": slack["setup"] / 1000.0,
        "hold_slack_ns": slack["hold"] / 1000.0,
        "setup_slack_slow_ns": slack["setup_slow"] / 1000.0,
        "setup_slack_fast_ns": slack["setup_fast"] / 1000.0,
        "hold_slack_slow_ns": slack["hold_slow"] / 1000.0,
        "hold_slack_fast_ns": slack["hold_fast"] / 1000.0,
        "route_violations": violations,
        "constraint_warnings": slack["check_lines"],
        "logic_power_mw": power * 1e3,
        "cells": int(metric(finish, "finish__design__instance__count__stdcell")),
        "area_um2": float(metric(finish, "finish__design__instance__area__stdcell")),
        "die_area_um2": float(metric(finish, "finish__design__die__area")),
    }, slack


def cpu_minutes():
    children = os.times()
    return (children.children_user + children.children_system + children.user + children.system) / 60.0


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    started = time.monotonic()
    result = subprocess.run(["tclsh", str(SCRIPT), work], cwd=ROOT)
    if result.returncode != 0:
        print(f"flow: the flow script exited with {result.returncode}", file=sys.stderr)
        return 1
    try:
        values, slack = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for check in ("setup", "hold"):
        for corner in CORNERS:
            print(f"worst {check} at {corner}: {slack[f'{check}_{corner}']:.1f} ps in group "
                  f"{slack[f'{check}_{corner}_group']}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    print(f"wall_min = {(time.monotonic() - started) / 60.0:.2f}")

    # Compare the record that the loop bench adds to the power row
    try:
        record = logic_power.read_record()
        difference = logic_power.error_pct(record["logic_power_mw"], values["logic_power_mw"])
    except logic_power.RecordError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"logic power record: {record['logic_power_mw']} mW from {record['run']}")
    print(f"logic_power_record_mw = {record['logic_power_mw']:.6g}")
    print(f"logic_power_record_error_pct = {difference:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
