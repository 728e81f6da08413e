#!/usr/bin/env python3
"""Logic bench: the control logic in Icarus around the model's plant"""

import json
import os
import pathlib
import resource
import shutil
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES_FOLDER = ROOT / "tests" / "logic"
TOP = "sustileclock_ctrl"

# Cases in the order that the cocotb module runs them
CASES = [
    "startup",
    "hops",
    "hops_random",
    "ref_loss",
    "temperature_ramp",
    "supply_ramp",
    "drift",
    "unreachable_high",
    "unreachable_low",
    "band_gap",
    "late_release",
    "manual",
    "register_writes",
    "reset_in_search",
    "tdc_offset",
    "loop_ranges",
    "index_ranges",
]


class LogicError(RuntimeError):
    pass


def read_results(path, names):
    """Records of every case from the results file, exactly one each, in the order of names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogicError("the cases wrote no results")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            name = record["case"]
            passed, failed, figures = record["passed"], record["failed"], record["figures"]
        except (ValueError, KeyError, TypeError) as error:
            raise LogicError(f"line {number} of the results is garbled: {error}") from error
        if not isinstance(passed, list) or not isinstance(failed, list) or not isinstance(figures, dict):
            raise LogicError(f"line {number} of the results is garbled")
        if name in records:
            raise LogicError(f"case {name} reported twice")
        if name not in names:
            raise LogicError(f"unknown case {name} in the results")
        records[name] = record
    missing = [name for name in names if name not in records]
    if missing:
        raise LogicError(f"no result from case {', '.join(missing)}")
    return [records[name] for name in names]


def figures(records):
    """Figures that the bench prints, name and value, from the case records."""
    lines = []
    failures = 0
    mismatches = 0
    for record in records:
        name = record["case"]
        if not record.get("port") or "port_mismatches" not in record["figures"]:
            raise LogicError(f"case {name} ran without the port")
        for figure, value in record["figures"].items():
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise LogicError(f"figure {name}.{figure} is not a number")
            lines.append((f"{name}_{figure}", value))
        # Count each period in which the port and the RTL differ as a failure
        differ = record["figures"].get("port_mismatches", 0)
        lines.append((f"{name}_failures", len(record["failed"]) + differ))
        failures += len(record["failed"]) + differ
        mismatches += differ
    lines.append(("cases", len(records)))
    lines.append(("port_mismatches", mismatches))
    lines.append(("failures", failures))
    return lines


def simulate(folder, names):
    """Build the logic with cocotb's runner and run every case; returns the results file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LogicError("no RTL in rtl/")
    for path in (CASES_FOLDER / "harness.py", CASES_FOLDER / "cases.py", ROOT / "model" / "plant.py",
                 ROOT / "model" / "ctrl_port.py"):
        if not path.is_file():
            raise LogicError(f"{path.relative_to(ROOT)} is missing")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicError(f"cocotb is not installed: {error}") from error

    # Put the cases and the model where the simulator's Python finds them
    sys.path[:0] = [str(CASES_FOLDER), str(ROOT / "model")]
    results = folder / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    print(f"logic: compiling {len(sources)} RTL files", file=sys.stderr, flush=True)
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "build", build_args=["-g2012"],
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except Exception as error:
        raise LogicError(f"the build failed, see {folder / 'build.log'}: {error}") from error
    print(f"logic: running {len(names)} cases, log in {folder / 'cases.log'}", file=sys.stderr, flush=True)
    environment = {"LOGIC_RESULTS": str(results), "PYTHONDONTWRITEBYTECODE": "1"}
    try:
        runner.test(test_module="cases", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                    build_dir=folder / "build", test_dir=folder, extra_env=environment,
                    log_file=folder / "cases.log", results_xml=str(folder / "results.xml"),
                    testcase=None if names == CASES else names)
    except Exception as error:
        raise LogicError(f"the simulation failed, see {folder / 'cases.log'}: {error}") from error
    return results


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def bench(folder, names):
    results = simulate(folder, names)
    records = read_results(results, names)
    for record in records:
        differ = record["figures"].get("port_mismatches", 0)
        verdict = "FAIL" if record["failed"] or differ else "PASS"
        print(f"logic: {record['case']}: {verdict}, {len(record['failed'])} of "
              f"{len(record['failed']) + len(record['passed'])} checks failed, "
              f"port differs in {differ} periods", file=sys.stderr)
        for message in record["failed"]:
            print(f"logic:   failed: {message}", file=sys.stderr)
    return figures(records)


def main(arguments):
    names = arguments or CASES
    unknown = [name for name in names if name not in CASES]
    if unknown:
        print(f"logic: no case {', '.join(unknown)}", file=sys.stderr)
        return 1
    work = os.environ.get("SIGNOFF_DIR")
    try:
        if work:
            folder = pathlib.Path(work).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            lines = bench(folder, names)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as temporary:
                lines = bench(pathlib.Path(temporary), names)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:g}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
