"""Doubled wire loads"""

import argparse
import math
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/sustileclock.toml"
RUNS = ROOT / "build/wireload"

# figures of each block as (printed name, label, unit, scale); the CPU line is each bench's own
FIGURES = {
    "prescaler": [
        ("fmax_ghz", "fmax, 3 GHz sweep", "GHz", 1.0),
        ("fmax_fine_ghz", "fmax, 0.25 GHz steps", "GHz", 1.0),
        ("div4", "div4", "", 1.0),
        ("div5", "div5", "", 1.0),
        ("cpu_minutes", "CPU", "min", 1.0),
        ("cpu_fine_minutes", "CPU of the steps", "min", 1.0),
    ],
    "divider": [
        ("ratio_err", "ratio error", "", 1.0),
        ("ratio_err_6g9", "ratio error at 6.9 GHz", "", 1.0),
        ("realign_early_steps", "window, early end", "steps", 1.0),
        ("realign_late_steps", "window, late end", "steps", 1.0),
        ("realign_saturated", "ends saturated", "", 1.0),
        ("cpu_minutes", "CPU", "min", 1.0),
    ],
    "dco": [
        ("fmin_ghz", "fmin", "GHz", 1.0),
        ("fmax_ghz", "fmax", "GHz", 1.0),
        ("overlap_pct", "overlap", "%", 1.0),
        ("top_step_pct", "top step", "%", 1.0),
        ("fine_range_steps", "fine range", "steps", 1.0),
        ("range", "range", "", 1.0),
        ("cpu_min", "CPU", "min", 1.0),
    ],
    "tdc": [
        ("step_ps", "step", "ps", 1.0),
        ("span_ps", "span", "ps", 1.0),
        ("cpu_s", "CPU", "min", 1.0 / 60.0),
    ],
}

# figures that only some corners print
OPTIONAL = {
    ("divider", "ratio_err_6g9"): ("slow",),
    ("prescaler", "fmax_fine_ghz"): ("slow",),
    ("prescaler", "cpu_fine_minutes"): ("slow",),
}


# a bench that stops prints a traceback or its own failure line; the TDC bench lists its failed checks
FAILURE = re.compile(r"^Traceback|^\w*(Error|Exception)\b|bench failed|^failure:")


class WireloadError(RuntimeError):
    pass


def limits(config=CONFIG):
    """Rows of the configuration and the files it includes, by figure, as lists of (name, min, max, corners)."""
    rows = {}
    pending = [pathlib.Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        for row in data.get("spec", []):
            if row.get("stretch"):
                continue
            rows.setdefault(row["figure"], []).append(
                (row["name"], row.get("min"), row.get("max"), tuple(row.get("corners", ()))))
    return rows


def corner_wires(config=CONFIG):
    """Wire load of each corner of the configuration, in F."""
    wires = {}
    pending = [pathlib.Path(config)]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        for corner in data.get("corner", []):
            wires[corner["name"]] = float(corner["params"]["cwire"])
    if not wires:
        raise WireloadError(f"{config} names no corner")
    return wires


def bench_cells(block, config=CONFIG):
    """Own cells that a bench of the configuration lists."""
    data = tomllib.loads(pathlib.Path(config).read_text())
    own = set(data["library"]["cells"])
    for bench in data.get("bench", []):
        if bench["name"] == block:
            return [cell for cell in bench["cell"] if cell in own]
    raise WireloadError(f"no bench {block} in {config}")


def read_point(folder):
    """Corner name, temperature and wire load of one run folder, from the header that signoff wrote there."""
    header = folder / "header.spice"
    if not header.is_file():
        raise WireloadError(f"missing {header}")
    lines = header.read_text().splitlines()
    title = re.match(r"^\*\s+(\w+)\b", lines[0]) if lines else None
    temp = re.search(r"(?m)^\.temp\s+(\S+)\s*$", header.read_text())
    cwire = re.search(r"(?m)^\.param\s+cwire\s*=\s*(\S+)\s*$", header.read_text())
    if not (title and temp and cwire):
        raise WireloadError(f"{header}: no corner, .temp or cwire line")
    return title.group(1), float(temp.group(1)), float(cwire.group(1))


def header_reached(folder):
    """True when a deck of the bench in this run folder includes the folder's header."""
    wanted = f".include {(folder / 'header.spice').resolve()}"
    for deck in folder.rglob("*.sp"):
        if wanted in deck.read_text(errors="replace"):
            return True
    return False


def read_commit(path):
    """Commit of a run set and 'local changes' where cells, benches or signoff differed from it."""
    if not path.is_file():
        return "unknown"
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not re.fullmatch(r"[0-9a-f]{40}", lines[0].strip()):
        raise WireloadError(f"{path}: no commit on its first line")
    return lines[0][:7] + (" with local changes" if len(lines) > 1 else "")


def signoff_exit(path):
    """Exit code of signoff sim from the log that the make target keeps, or None."""
    if not path.is_file():
        return None
    codes = re.findall(r"(?m)^signoff exit (\d+)\s*$", path.read_text(errors="replace"))
    return int(codes[-1]) if codes else None


def read_set(root, block, cwire=None, wires=None):
    """Figures of every run of a block in one set, by (corner, temp).

    cwire is the wire load that every run must have used; None takes each corner's own from wires.
    """
    # one signoff out folder for each block, or one whole run's folder
    folder = root / block / "spec" / block
    if not folder.is_dir():
        folder = root / "spec" / block
    points = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not points:
        raise WireloadError(f"no runs of {block} in {root / block}")
    runs = {}
    for point in points:
        corner, temp, used = read_point(point)
        expected = cwire if cwire is not None else wires[corner]
        if not math.isclose(used, expected, rel_tol=1e-6):
            raise WireloadError(f"{point}: cwire {used:g} in the header, {expected:g} wanted")
        if not header_reached(point):
            raise WireloadError(f"{point}: no deck of the bench includes its header")
        log = point / "command.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        found = ngspice.figures(text)

        # take the fine steps of checks/prescaler_fmax.py where they were run
        fine = root / f"{block}.fine" / point.name / "fine.log"
        if fine.is_file():
            found |= ngspice.figures(fine.read_text(errors="replace"))
        errors = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
        errors = [error for error in errors if error.startswith("failure:")] or errors
        cells = point / "cells.spice"
        runs[(corner, temp)] = {"figures": found, "error": "; ".join(errors[-2:]), "cwire": used,
                                "cells": cells.read_text() if cells.is_file() else ""}
    return runs


def missed(block, name, corner, value, rows):
    """Rows of a figure that hold at the corner and that the value misses; a missing value misses them all."""
    names = []
    for row, low, high, corners in rows.get(f"{block}.{name}", []):
        if corners and corner not in corners:
            continue
        if value is None or (low is not None and value < low) or (high is not None and value > high):
            names.append(row)
    return names


def judged(block, corner, rows):
    """True when some row of the block holds at the corner."""
    return any(not corners or corner in corners
               for figure, entries in rows.items() if figure.startswith(f"{block}.")
               for _, _, _, corners in entries)


def number(value):
    return "none" if value is None else f"{value:.4g}"


def table(block, base, doubled, rows, cwire):
    """Markdown lines of one block, each cell 0.15 fF / doubled, and the count of figures that a run did not give."""
    missing = 0
    titles = [f"{label} ({unit})" if unit else label for _, label, unit, _ in FIGURES[block]]
    lines = [
        "| Corner | Temp (C) | " + " | ".join(titles) + " | Rows missed |",
        "|---|---|" + "---|" * len(titles) + "---|",
    ]
    order = {"tt": 0, "slow": 1, "fast": 2}
    for corner, temp in sorted(set(base) | set(doubled), key=lambda point: (order.get(point[0], 9), point[1])):
        cells = []
        misses = [[], []]
        for name, _, _, scale in FIGURES[block]:
            if corner not in OPTIONAL.get((block, name), (corner,)):
                cells.append("")
                continue
            values = []
            for index, runs in enumerate((base, doubled)):
                run = runs.get((corner, temp))
                value = run["figures"].get(name) if run else None
                if value is None:
                    missing += 1
                else:
                    value *= scale
                values.append(value)
                misses[index] += missed(block, name, corner, value, rows)
            cells.append(f"{number(values[0])} / {number(values[1])}")
        verdicts = ""
        if judged(block, corner, rows):
            verdicts = " / ".join(", ".join(names) or "none" for names in misses)
        lines.append(f"| {corner} | {temp:g} | " + " | ".join(cells) + f" | {verdicts} |")
    return lines, missing


def failures(block, runs, label):
    return [f"- {block} {label} at {corner}, {temp:g} C: {run['error']}"
            for (corner, temp), run in sorted(runs.items()) if run["error"]]


def shown(path):
    """A path from the project's root where it lies inside it."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the block benches at 0.15 fF and doubled wire loads")
    parser.add_argument("blocks", nargs="+", choices=sorted(FIGURES))
    parser.add_argument("--cwire", type=float, default=3e-16)
    parser.add_argument("--base", type=pathlib.Path, default=RUNS / "base",
                        help="folder of the 0.15 fF runs, one signoff out folder for each block")
    parser.add_argument("--doubled", type=pathlib.Path, default=RUNS / "doubled")
    parser.add_argument("--out", type=pathlib.Path, default=RUNS / "table.md")
    args = parser.parse_args(argv)

    rows = limits()
    wires = corner_wires()
    lines = [f"Made by checks/wireload.py from {shown(args.base)} and {shown(args.doubled)}.", ""]
    broken = []
    for block in args.blocks:
        print(f"reading {block} runs", flush=True)
        sets = {}
        for label, root, cwire in (("0.15 fF", args.base, None), ("doubled", args.doubled, args.cwire)):
            try:
                sets[label] = read_set(root, block, cwire, wires)
            except WireloadError as error:
                print(f"{block} {label}: {error}", flush=True)
                broken.append(f"- {block} {label}: {error}")
                sets[label] = {}
        netlists = {run["cells"] for runs in sets.values() for run in runs.values()}
        if len(netlists) > 1 or "" in netlists:
            broken.append(f"- {block}: the runs did not all simulate one and the same cells.spice")
        commits = [read_commit(root / f"{block}.commit") for root in (args.base, args.doubled)]
        exits = [signoff_exit(root / f"{block}.log") for root in (args.base, args.doubled)]
        exits = ["unknown" if code is None else code for code in exits]
        cells = ", ".join(bench_cells(block))
        lines.append(f"### {block}")
        lines.append("")
        lines.append(f"Schematic of {cells}. Commit {commits[0]} at 0.15 fF and {commits[1]} at "
                     f"{args.cwire * 1e15:.2g} fF; signoff sim exit {exits[0]} and {exits[1]}. "
                     f"Each cell gives 0.15 fF / {args.cwire * 1e15:.2g} fF.")
        lines.append("")
        body, missing = table(block, sets["0.15 fF"], sets["doubled"], rows, args.cwire)
        lines += body
        lines.append("")
        for label, runs in sets.items():
            broken += failures(block, runs, label)
        if missing:
            broken.append(f"- {block}: {missing} figures missing")
    if broken:
        lines += ["Runs that failed or gave no figure:", "", *broken, ""]
    text = "\n".join(lines)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text)
    print(f"table written to {args.out}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
