"""Blocks at the crossings of process, supply, temperature and passives"""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import bias_startup
import dco
import dco_corner
import dco_outbuf
import divider
import ngspice
import waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/sustileclock.toml"
OUT = pathlib.Path("build/crossings")
SEED_RUNS = 1
CWIRE = 1.5e-16


class CrossingError(RuntimeError):
    pass


# Crossings as (signoff corner, vdd, temp, rscale and cscale)
CROSSINGS = {
    "slow-cold": ("slow", 0.665, -40, 1.2),
    "fast-hot-low": ("fast", 0.665, 125, 0.8),
    "slow-passives-low": ("slow", 0.665, 125, 0.8),
    "fast-passives-high": ("fast", 0.735, -40, 1.2),
    # The DCO's fmax falls from cold to hot at the fast corner, so this end is run as well.
    "fast-passives-high-hot": ("fast", 0.735, 125, 1.2),
}
PROCESS_CROSSINGS = ("slow-cold", "fast-hot-low")

# Blocks: the signoff bench or own check, and the crossings that bear on it.
# The prescaler, divider and TDC hold no resistor or capacitor scaled by rscale or cscale, so the passive
# crossings equal the slow and fast corners that CI runs.
BLOCKS = {
    "prescaler": ("bench", "prescaler", PROCESS_CROSSINGS),
    "divider": ("bench", "divider", PROCESS_CROSSINGS),
    "tdc": ("bench", "tdc", PROCESS_CROSSINGS),
    "dco": ("bench", "dco", tuple(CROSSINGS)),
    "divider-top": ("check", "divider", ("fast-hot-low", "slow-passives-low")),
    "bias": ("check", "bias_startup", tuple(CROSSINGS)),
    "outbuf": ("check", "dco_outbuf", tuple(CROSSINGS)),
}

# Bench figures without a row that the table shows, with the project's own budget where it has one
EXTRA_FIGURES = {
    "prescaler": {"fmax_ghz": (None, None)},
    "divider": {"mc_settle_ps": (None, 290.0), "realign_early_steps": (None, None), "realign_late_steps": (None, None),
                "realign_saturated": (None, None), "tdc_step_ps": (None, None)},
    "tdc": {"step_ps": (None, None), "step_max_ps": (None, None), "dnl_lsb": (None, None),
            "word_failures": (None, 0.0)},
    "dco": {"top_step_pct": (None, 4.5), "kdco_mhz": (None, None), "dnl_lsb": (None, None),
            "power_mw": (None, None), "range": (None, None)},
}

# The search tries band 63, so the whole divider must divide at the DCO's highest frequency of each crossing.
# The inputs lie 10% above the dco bench's fmax there (7.27 GHz at fast-hot-low, 6.97 GHz at slow-passives-low,
# mismatch seed 1), because the output buffer check's nominal ring ran 5% faster than seed 1. Each case takes the
# seed 1 netlist and header of the divider's run at the same process and supply, since the divider holds no passives.
TOP_INPUTS = {"fast-hot-low": ("fast-hot-low", 8.0e9), "slow-passives-low": ("slow-cold", 7.7e9)}
TOP_DIVISORS = (12, 23)

# Figures that a bench gives only at some corners, by design of the bench
NOT_AT = {("divider", "divider_6g9", "fast"): "the bench runs the 6.9 GHz cases at the slow corner only"}


def commit():
    """Commit of the worktree, marked when files under cells/, benches/ or checks/ differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise CrossingError("git rev-parse failed")
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "checks"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with local changes" if dirty else "")


def child_cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def limits_text(low, high):
    words = [f"at least {low:g}" if low is not None else "", f"at most {high:g}" if high is not None else ""]
    return ", ".join(word for word in words if word) or "no limit"


def judge(value, low, high):
    if low is None and high is None:
        return "measured"
    inside = (low is None or value >= low) and (high is None or value <= high)
    return "met" if inside else "MISSED"


def row_names():
    """Row name of each row's about text, from the configuration and the limits it includes."""
    names = {}
    for path in ("signoff/sustileclock.limits.toml", CONFIG):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            names[row.get("about", row["name"])] = (row["name"], row.get("figure", ""))
    return names


# Signoff benches

def sim_command(bench, crossing, out):
    corner, vdd, temp, scale = CROSSINGS[crossing]
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"vdd={vdd}", "--at", f"temp={temp}",
            "--at", f"rscale={scale}", "--at", f"cscale={scale}", "--at", f"mcruns={SEED_RUNS}",
            "-j", "1", "--out", str(out)]


def signoff_rows(table_path, names):
    """Rows of the table that signoff wrote for one run, as (row, value, limit, status)."""
    if not table_path.is_file():
        raise CrossingError(f"signoff wrote no {table_path}")
    rows = []
    for line in table_path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise CrossingError(f"{table_path}: unread line {line}")
        about, limit, worst, unit, _, _, _, status = cells
        name = names.get(about, (about, ""))[0]
        rows.append((name, f"{worst} {unit}".strip() or "none", limit, status))
    if not rows:
        raise CrossingError(f"{table_path} holds no row")
    return rows


def bench_log(out, bench):
    logs = sorted((out / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        raise CrossingError(f"{len(logs)} command logs under {out / 'spec' / bench}")
    return logs[0]


def run_bench(block, bench, crossing):
    out = OUT / f"{block}-{crossing}"
    command = sim_command(bench, crossing, out)
    print(" ".join(command), flush=True)
    before = child_cpu_seconds()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    cpu = (child_cpu_seconds() - before) / 60
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    print(result.stdout, end="", flush=True)

    entries = []
    corner = CROSSINGS[crossing][0]
    for name, value, limit, status in signoff_rows(out / "spec" / "table.md", row_names()):
        reason = NOT_AT.get((block, name, corner))
        if reason and status == "not measured":
            status = "not run: " + reason
        entries.append({"figure": name, "value": value, "limit": limit, "status": status, "source": "row"})
    log = bench_log(out, bench)
    figures = ngspice.figures(log.read_text())
    for name, (low, high) in EXTRA_FIGURES.get(block, {}).items():
        if name not in figures:
            entries.append({"figure": name, "value": "none", "limit": limits_text(low, high),
                            "status": "not measured", "source": "bench"})
            continue
        entries.append({"figure": name, "value": f"{figures[name]:.5g}", "limit": limits_text(low, high),
                        "status": judge(figures[name], low, high), "source": "bench"})
    return entries, cpu, str(out)


# Own checks, with the corner header written here

def check_settings(crossing, workdir):
    """Corner settings of a crossing in the form of checks/dco_corner.py, with the crossing's passives."""
    corner, vdd, temp, scale = CROSSINGS[crossing]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CrossingError("PDK_ROOT is not set")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(
        f"* {crossing}\n"
        f".include {pdk_root}/asap7/models/ngspice/7nm_{dco_corner.PROCESSES[corner]['model']}.pm\n"
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
        f".param rscale={scale}\n"
        f".param cscale={scale}\n"
        f".param cwire={CWIRE}\n"
    )
    return {"name": corner, "process": corner, "vdd": vdd, "temp": temp, "dir": workdir, "header": header,
            "rscale": scale, "cscale": scale, "cwire": CWIRE}


def run_bias(crossing):
    entries = []
    for ramp in bias_startup.RAMPS_S:
        workdir = OUT / f"bias-{crossing}" / f"ramp{ramp * 1e9:g}ns"
        settings = check_settings(crossing, workdir)
        label = f"start-up, {ramp * 1e9:g} ns ramp"
        try:
            started, ibias, startup, frequency = bias_startup.check(settings, ramp, workdir)
        except (ngspice.SimulationError, waves.MeasurementError) as error:
            print(f"{crossing} {label}: {error}", flush=True)
            entries.append({"figure": label, "value": str(error), "limit": "starts", "status": "MISSED",
                            "source": "check"})
            continue
        value = f"{ibias:.3f} V, {startup * 1e3:.0f} mV, {frequency / 1e9:.2f} GHz"
        print(f"{crossing} {label}: ibias, start-up node and clk {value}", flush=True)
        entries.append({"figure": f"{label} (ibias, start-up node, clk)", "value": value, "limit": "starts",
                        "status": "met" if started else "MISSED", "source": "check"})
    return entries


def run_outbuf(crossing):
    entries = []
    low, high = 45.0, 55.0
    for band in dco_outbuf.BANDS:
        workdir = OUT / f"outbuf-{crossing}" / f"band{band}"
        settings = check_settings(crossing, workdir)
        try:
            frequency, duty, power = dco_outbuf.measure(settings, band, 1, workdir)
        except (dco.BenchError, ngspice.SimulationError, waves.MeasurementError) as error:
            print(f"{crossing} band {band}: {error}", flush=True)
            entries.append({"figure": f"duty_pct, band {band}", "value": str(error),
                            "limit": limits_text(low, high), "status": "MISSED", "source": "check"})
            continue
        print(f"{crossing} band {band}: {frequency / 1e9:.3f} GHz, duty {100 * duty:.2f}%, "
              f"{power * 1e3:.3f} mW", flush=True)
        entries.append({"figure": f"duty_pct, band {band}", "value": f"{100 * duty:.2f} at {frequency / 1e9:.2f} GHz",
                        "limit": limits_text(low, high), "status": judge(100 * duty, low, high), "source": "check"})
        entries.append({"figure": f"power_mw, band {band}", "value": f"{power * 1e3:.3f}", "limit": "no limit",
                        "status": "measured", "source": "check"})
    return entries


def limit_of(name):
    for row in tomllib.loads((ROOT / "signoff/sustileclock.limits.toml").read_text())["spec"]:
        if row["name"] == name:
            return row.get("min"), row.get("max")
    raise CrossingError(f"no row {name} in the limits")


def run_divider_top(crossing):
    source, frequency = TOP_INPUTS[crossing]
    _, vdd, temp, scale = CROSSINGS[crossing]
    folders = sorted((OUT / f"divider-{source}" / "spec" / "divider").glob("*/cells_seed1.spice"))
    if len(folders) != 1:
        raise CrossingError(f"run make crossings-divider first: {len(folders)} seed 1 netlists of divider-{source}")
    netlist = folders[0].resolve()
    header = netlist.parent / "header.spice"
    text = header.read_text()
    if f".param vdd={vdd}" not in text:
        raise CrossingError(f"{header} is not at {vdd} V")
    workdir = (OUT / f"divider-top-{crossing}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    own = workdir / "header.spice"
    lines = [f"* {crossing}, from the header of divider-{source}"] + text.splitlines()[1:]
    for key, value in ((".temp ", temp), (".param rscale=", scale), (".param cscale=", scale)):
        lines = [f"{key}{value}" if line.startswith(key) else line for line in lines]
    own.write_text("\n".join(lines) + "\n")
    corner = {"dir": workdir, "header": own, "vdd": vdd}
    cases = [(divisor, frequency, 1) for divisor in TOP_DIVISORS]
    low, high = limit_of("divider_6g9")
    try:
        results, settle, _ = divider.simulate(corner, "top", netlist, cases)
    except (divider.common.BenchError, waves.MeasurementError) as error:
        print(f"{crossing}: {error}", flush=True)
        return [{"figure": "ratio_err_top, N = 12 and 23", "value": f"{error} at {frequency / 1e9:g} GHz",
                 "limit": limits_text(low, high), "status": "MISSED", "source": "check"}]
    error = max(abs(ratio - segment.divisor) for segment, ratio, _ in results)
    print(f"{crossing}: N = {', '.join(str(segment.divisor) for segment, _, _ in results)} at "
          f"{frequency / 1e9:g} GHz, ratio error {error:g}, modulus settles in {settle * 1e12:.1f} ps", flush=True)
    budget = 2 / frequency * 1e12
    return [
        {"figure": "ratio_err_top, N = 12 and 23", "value": f"{error:g} at {frequency / 1e9:g} GHz",
         "limit": limits_text(low, high), "status": judge(error, low, high), "source": "check"},
        {"figure": "mc_settle_top_ps", "value": f"{settle * 1e12:.1f} of {budget:.0f}",
         "limit": "two input periods", "status": judge(settle * 1e12, None, budget), "source": "check"},
    ]


def run_check(block, crossing):
    before = child_cpu_seconds() + time.process_time()
    runs = {"bias": run_bias, "outbuf": run_outbuf, "divider-top": run_divider_top}
    entries = runs[block](crossing)
    cpu = (child_cpu_seconds() + time.process_time() - before) / 60
    return entries, cpu, str(OUT / f"{block}-{crossing}")


# Block runs and the table

def run_block(block, crossings):
    kind, name, allowed = BLOCKS[block]
    crossings = crossings or list(allowed)
    unknown = [crossing for crossing in crossings if crossing not in allowed]
    if unknown:
        raise CrossingError(f"{block} has no crossing {', '.join(unknown)}; it has {', '.join(allowed)}")
    (OUT / f"{block}.json").unlink(missing_ok=True)
    seeded = kind == "bench" or block == "divider-top"
    record = {"block": block, "commit": commit(), "netlist": "schematic",
              "seed": "mismatch seed 1" if seeded else "nominal devices", "runs": []}
    for crossing in crossings:
        print(f"{block} at {crossing}", flush=True)
        if kind == "bench":
            entries, cpu, folder = run_bench(block, name, crossing)
        else:
            entries, cpu, folder = run_check(block, crossing)
        record["runs"].append({"crossing": crossing, "cpu_min": round(cpu, 2), "folder": folder, "entries": entries})
        print(f"{block} at {crossing}: {cpu:.2f} CPU-minutes", flush=True)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{block}.json").write_text(json.dumps(record, indent=1))
    return record


def failed(entry):
    return not (entry["status"].startswith(("met", "measured", "not run:")))


def short_status(status):
    """The status word that a table cell shows: signoff's words less their netlist, misses in bold."""
    word = status.split(" on the ")[0]
    if word.startswith("not run:"):
        return "not run"
    return f"**{word.lower()}**" if failed({"status": status}) else word


def table():
    """Markdown tables of every block record under build/crossings, one a block, and the count of misses."""
    records = []
    for block in BLOCKS:
        path = OUT / f"{block}.json"
        if not path.is_file():
            raise CrossingError(f"no record of {block}: run make crossings-{block}")
        records.append(json.loads(path.read_text()))
    lines = ["Written by checks/crossings.py from the runs under build/crossings.", ""]
    misses = 0
    notes = []
    for record in records:
        crossings = [run["crossing"] for run in record["runs"]]
        figures = {}
        for run in record["runs"]:
            for entry in run["entries"]:
                misses += failed(entry)
                row = figures.setdefault(entry["figure"], {"limit": entry["limit"]})
                word = short_status(entry["status"])
                row[run["crossing"]] = entry["value"] if word == "measured" else f"{entry['value']}, {word}"
                if entry["status"].startswith("not run:"):
                    reason = entry["status"].removeprefix("not run: ")
                    notes.append(f"{entry['figure']} of the {record['block']} at {run['crossing']} was not run, "
                                 f"because {reason}.")
        lines += [f"### {record['block']}", "",
                  f"Commit {record['commit']}, {record['netlist']}, {record['seed']}.", "",
                  "| Figure | Limit | " + " | ".join(crossings) + " |", "|---" * (len(crossings) + 2) + "|"]
        for name, row in figures.items():
            cells = [row.get(crossing, "none") for crossing in crossings]
            lines.append(f"| {name} | {row['limit']} | " + " | ".join(cells) + " |")
        cpu = " | ".join(f"{run['cpu_min']:.2f}" for run in record["runs"])
        lines += [f"| CPU (min) | | {cpu} |", ""]
    lines += [f"- {note}" for note in notes]
    return "\n".join(lines).rstrip() + "\n", misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", choices=[*BLOCKS, "table"])
    parser.add_argument("crossings", nargs="*", metavar="CROSSING")
    args = parser.parse_args()
    os.chdir(ROOT)
    if args.block == "table":
        text, misses = table()
        (OUT / "table.md").write_text(text)
        print(text, end="")
        print(f"crossing_misses = {misses}")
        return 1 if misses else 0
    record = run_block(args.block, args.crossings)
    misses = sum(failed(entry) for run in record["runs"] for entry in run["entries"])
    print(f"{args.block}: {misses} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
