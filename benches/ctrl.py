#!/usr/bin/env python3
"""Control-logic review cases in Icarus"""

import os
import pathlib
import re
import resource
import sys
import tempfile

from icarus import ToolError, run

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "rtl"
TOP = "tb_ctrl"

# Case, then the figures that it prints, as printed by the bench
CASES = {
    "drift": ["lock_drops", "peak_error"],
    "drift_ramp": ["relock_cycles", "failed_entries", "searches"],
    "move_residual": ["losses", "peak_error", "settle_cycles"],
    "move_short": ["moves", "settle_cycles"],
    "research_fail": ["searches", "fine_from_last_lock", "band_from_last_lock"],
    "ref_loss": ["clear_ns", "lock_rises"],
    "startup": ["rail_margin"],
}


class CtrlError(ToolError):
    pass


def parse(case, text, names):
    """Figures of one case, and its failed-check count, from the testbench's output."""
    figures = {}
    for name in names:
        pattern = rf"^{re.escape(case)}\.{name} = (-?\d+(?:\.\d+)?)$"
        matches = re.findall(pattern, text, re.MULTILINE)
        if len(matches) != 1:
            raise CtrlError(f"{len(matches)} lines of {case}.{name} in the testbench's output")
        figures[name] = float(matches[0])

    verdicts = re.findall(rf"^(PASS {re.escape(case)}|FAIL {re.escape(case)}(?: \((\d+) checks\))?)$",
                          text, re.MULTILINE)
    if len(verdicts) != 1:
        raise CtrlError(f"{len(verdicts)} verdicts for {case} in the testbench's output")
    verdict, count = verdicts[0]
    if verdict.startswith("PASS"):
        failures = 0
    elif count:
        failures = int(count)
    else:
        raise CtrlError(f"{case} stopped before its checks ended")
    return figures, failures


def cases(folder):
    folder = pathlib.Path(folder)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise CtrlError("no RTL in rtl/")

    # Compile the closed-loop testbench with its plant
    image = folder / f"{TOP}.vvp"
    sources = [BENCH / "plant.sv", BENCH / "tb_ctrl.sv", *rtl]
    run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, sources)], folder, "iverilog")

    # Run each case and collect its figures
    figures = {}
    failures = 0
    for case, names in CASES.items():
        output = run(["vvp", "-n", str(image), f"+case={case}"], folder, case)
        values, failed = parse(case, output, names)
        print(f"{case}: {failed} failed checks", file=sys.stderr, flush=True)
        failures += failed
        for name, value in values.items():
            figures[f"{case}_{name}"] = value
    figures["failures"] = failures
    return figures


def cpu_minutes():
    """CPU time of the finished Icarus runs, in minutes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60.0


def main():
    work = os.environ.get("SIGNOFF_DIR")
    try:
        if work:
            pathlib.Path(work).mkdir(parents=True, exist_ok=True)
            figures = cases(work)
        else:
            with tempfile.TemporaryDirectory(prefix="ctrl_") as folder:
                figures = cases(folder)
    except ToolError as error:
        print(f"ctrl: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
