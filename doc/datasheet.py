#!/usr/bin/env python3
"""Results tables of the datasheet, from the folder of a signoff run"""

import argparse
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.md"
CONFIGS = (ROOT / "signoff" / "sustileclock.limits.toml", ROOT / "signoff" / "sustileclock.toml")

# What each bench simulates, and from what
RUNS = {
    "settle": ("whole loop on transistors at N = 12", "schematic"),
    "settle.agree": ("whole loop on transistors at N = 12, against the model on the same step", "schematic and model"),
    "loop.bh": ("settling run, behavioural DCO and divider fitted at the corner", "schematic-fitted model"),
    "loop.cyc": ("ten reference cycles on transistors at N = 23", "schematic"),
    "loop.cyc_power": ("ten reference cycles on transistors at N = 23, with the logic's recorded flow estimate",
                       "schematic and routed logic"),
    "loop.cyc_agree": ("ten reference cycles on transistors at N = 23, against the model", "schematic and model"),
    "flow": ("control logic through the OpenROAD flow", "routed logic"),
    "synth": ("control logic through the flow's synthesis, ideal clocks and no wires", "synthesised logic"),
    "dco": ("DCO with bias and output buffer, 8 seeds", "schematic"),
    "range_hold": ("DCO at the box's four corners, 8 seeds", "schematic"),
    "prescaler": ("prescaler at 6.9 GHz, 8 seeds", "schematic"),
    "divider": ("whole divider, every N, 8 seeds", "schematic"),
    "tdc": ("TDC with drivers and loads, 8 seeds", "schematic"),
    "model": ("loop model fitted to the corner's block runs", "model"),
    "logic": ("control logic in Icarus around the model's plant", "RTL"),
    "ctrl": ("control logic in Icarus around the testbench's plant", "RTL"),
    "reset": ("reset test in Icarus", "RTL"),
}


class DatasheetError(RuntimeError):
    pass


def spec_rows(paths=CONFIGS):
    """The configuration's [[spec]] rows in their order, each with its bench."""
    rows = []
    for path in paths:
        rows += tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
    if not rows:
        raise DatasheetError("no [[spec]] rows in the configuration")
    return rows


def run_of(figure):
    """The longest key of RUNS that the figure's name begins with, else its bench."""
    bench, _, name = figure.partition(".")
    words = name.split("_")
    keys = [f"{bench}." + "_".join(words[:count]) for count in range(len(words), 0, -1)] + [bench]
    for key in keys:
        if key in RUNS:
            return key, RUNS[key]
    raise DatasheetError(f"no run described for {figure}")


def table_rows(text):
    """Rows of signoff's spec/table.md, by their 'about' text."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst | Unit | Where |"):
        raise DatasheetError("spec/table.md has no table of rows")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"unread row of spec/table.md: {line}")
        about, limit, worst, unit, where, _, _, status = cells
        if about in rows:
            raise DatasheetError(f"two rows of spec/table.md read '{about}'")
        rows[about] = {"limit": limit, "worst": worst, "unit": unit, "where": where, "status": status}
    return rows


def rows_table(run):
    measured = table_rows((run / "spec" / "table.md").read_text())
    lines = ["| Row | Limit | Figure | Where | Status | Run | From |", "|---|---|---|---|---|---|---|"]
    for row in spec_rows():
        about = row.get("about", row["name"])
        if about not in measured:
            raise DatasheetError(f"row {row['name']} is not in the run's spec/table.md")
        found = measured[about]
        key, (what, source) = run_of(row["figure"])
        figure = f"{found['worst']} {found['unit']}".strip() or "none"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {found['limit']} | {figure} | {found['where'] or 'none'} | {found['status']} "
                     f"| `{key.split('.')[0]}`, {what} | {source} |")
    return "\n".join(lines)


# The benches print their CPU under one of these names
CPU = re.compile(r"^(cpu_min|cpu_minutes|cpu_s) = ([0-9.]+)\s*$", re.MULTILINE)


def cpu_minutes(text):
    """The last CPU figure that a bench's log prints, in minutes, or None."""
    found = CPU.findall(text)
    if not found:
        return None
    name, value = found[-1]
    return float(value) / 60.0 if name == "cpu_s" else float(value)


def cpu_table(run):
    lines = ["| Bench | Runs | CPU a run (min) | CPU in all (min) |", "|---|---|---|---|"]
    total = 0.0
    spec = run / "spec"
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise DatasheetError(f"no bench folders in {spec}")
    for bench in benches:
        logs = sorted(bench.glob("*/command.log"))
        if not logs:
            raise DatasheetError(f"{bench} holds no run")
        minutes = [cpu_minutes(log.read_text()) for log in logs]
        if None in minutes:
            lines.append(f"| {bench.name} | {len(logs)} | not printed by the bench | |")
            continue
        total += sum(minutes)
        spread = f"{min(minutes):.1f}" if len(minutes) == 1 else f"{min(minutes):.1f} to {max(minutes):.1f}"
        lines.append(f"| {bench.name} | {len(minutes)} | {spread} | {sum(minutes):.1f} |")
    lines.append(f"| all | | | {total:.1f} |")
    return "\n".join(lines)


# Parts of the power row, as the loop bench prints them
POWER_PARTS = (
    ("cyc_analog_power_mw", "Analog blocks on vdd (DCO with its decoder, bias, output buffer, divider, TDC) with"
     " the straps' loss", "schematic"),
    ("cyc_drivers_power_mw", "22 port drivers and 2 reference buffers, from the logic's supply", "schematic"),
    ("cyc_logic_power_mw", "Control logic, vectorless estimate at the TT Liberty", "routed logic"),
    ("cyc_power_mw", "Whole IP, the power row", "schematic and routed logic"),
)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)
LOGIC_RECORD = re.compile(r"^logic power: \S+ mW from (.+)$", re.MULTILINE)


def bench_figures(text):
    """The figures that a bench's log prints as 'name = value', the last of each."""
    return dict(FIGURE.findall(text))


def power_table(run):
    """The power row and its parts from the loop bench's log at tt."""
    log = run / "spec" / "loop" / "tt" / "command.log"
    if not log.is_file():
        raise DatasheetError(f"{run} holds no loop run at tt")
    text = log.read_text()
    figures = bench_figures(text)
    missing = [name for name, _, _ in POWER_PARTS if name not in figures]
    if missing:
        raise DatasheetError("the loop run at tt prints no " + ", ".join(missing))
    records = LOGIC_RECORD.findall(text)
    if len(records) != 1:
        raise DatasheetError(f"the loop run at tt names {len(records)} logic power records")
    lines = ["| Part | Power | From |", "|---|---|---|"]
    for name, what, source in POWER_PARTS:
        if name == "cyc_logic_power_mw":
            source = f"{source}, recorded from the {records[0]}"
        lines.append(f"| {what} | {figures[name]} mW | {source} |")
    return "\n".join(lines)


TABLES = {"rows": rows_table, "cpu": cpu_table, "power": power_table}


def replace_block(text, name, body, source):
    begin = f"<!-- generated {name}: begin -->"
    end = f"<!-- generated {name}: end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"the datasheet needs one '{begin}' and one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    note = f"Generated by doc/datasheet.py from {source}."
    return f"{head}{begin}\n{note}\n\n{body}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/sustileclock", help="folder of a signoff run")
    parser.add_argument("--label", help="how the run is named in the datasheet")
    parser.add_argument("--only", nargs="+", choices=sorted(TABLES), default=sorted(TABLES),
                        help="tables to write, for a run that holds only some benches")
    arguments = parser.parse_args(argv)
    run = pathlib.Path(arguments.run)
    label = arguments.label or str(run)
    try:
        if "rows" in arguments.only and not (run / "spec" / "table.md").is_file():
            raise DatasheetError(f"{run} holds no spec/table.md")
        text = DATASHEET.read_text()
        for name in arguments.only:
            print(f"datasheet: {name} table from {run}", flush=True)
            text = replace_block(text, name, TABLES[name](run), label)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    print(f"wrote the {', '.join(arguments.only)} tables of {DATASHEET} from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
