#!/usr/bin/env python3
"""Recorded power of the control logic"""

import argparse
import json
import math
import pathlib
import sys

import flow

ROOT = pathlib.Path(__file__).resolve().parents[1]
RECORD = ROOT / "flow" / "logic_power.json"
FIELDS = ("logic_power_mw", "run", "written_by")
CONDITIONS = "TT Liberty, 0.70 V, 250 MHz clock, vectorless: every data input toggles once in ten cycles"


class RecordError(RuntimeError):
    pass


def read_record(path=None):
    """The record as a dict, with a positive, finite logic_power_mw and the run and writer named."""
    path = pathlib.Path(path or RECORD)
    if not path.is_file():
        raise RecordError(f"no logic power record at {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON: {error}") from error
    if not isinstance(record, dict):
        raise RecordError(f"{path} holds no object")
    missing = [field for field in FIELDS if field not in record]
    if missing:
        raise RecordError(f"{path} lacks " + ", ".join(missing))
    power = record["logic_power_mw"]
    if isinstance(power, bool) or not isinstance(power, (int, float)) or not math.isfinite(power) or power <= 0:
        raise RecordError(f"{path} gives logic_power_mw as {power!r}")
    for field in ("run", "written_by"):
        if not isinstance(record[field], str) or not record[field].strip():
            raise RecordError(f"{path} gives no {field}")
    return record


def flow_folder(folder):
    """The flow's work folder: folder itself, or the flow bench's folder inside a signoff run."""
    folder = pathlib.Path(folder)
    inside = folder / "spec" / "flow" / "tt"
    return inside if (inside / "reports").is_dir() else folder


def report_path(folder):
    return flow_folder(folder) / "reports" / flow.DESIGN / "7_power.rpt"


def measured_mw(folder):
    """Total logic power (mW) of a finished flow run, by the flow bench's own reader."""
    try:
        return flow.total_power(flow.read(report_path(folder))) * 1e3
    except flow.FlowError as error:
        raise RecordError(str(error)) from error


def error_pct(recorded_mw, measured):
    """Distance of the recorded figure from the flow's, in percent of the flow's."""
    if not (math.isfinite(measured) and measured > 0):
        raise RecordError(f"the flow's logic power is {measured!r} mW")
    return abs(recorded_mw - measured) / measured * 100.0


def record_text(power_mw, run, report):
    report = pathlib.Path(report).resolve()
    if report.is_relative_to(ROOT):
        report = report.relative_to(ROOT)
    record = {
        "logic_power_mw": round(power_mw, 4),
        "run": run,
        "report": str(report),
        "conditions": CONDITIONS,
        "written_by": "benches/logic_power.py (make logic-power RUN=<flow run folder>) from the report above",
    }
    return json.dumps(record, indent=1) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a flow work folder, or a signoff run folder that holds the flow bench's")
    parser.add_argument("--label", help="how the run is named in the record")
    parser.add_argument("--out", help="record to write, by default the committed one")
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out or RECORD)
    report = report_path(arguments.run)
    print(f"logic power: reading {report}", flush=True)
    try:
        power = measured_mw(arguments.run)
        text = record_text(power, arguments.label or str(flow_folder(arguments.run)), report)

        # Write the record, then read it back as the loop bench will
        out.write_text(text)
        read_record(out)
    except (RecordError, OSError) as error:
        print(f"logic power: {error}", file=sys.stderr)
        return 1
    print(f"logic power: {power:.4f} mW written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
