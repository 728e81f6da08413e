#!/usr/bin/env python3
"""Reset test of the control logic in Icarus"""

import os
import pathlib
import re
import sys
import tempfile

from icarus import ToolError, run

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "rtl" / "tb_reset.sv"
TOP = "tb_reset"


class ResetError(ToolError):
    pass


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise ResetError("no RTL in rtl/")
    return rtl


def only_line(text, pattern, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise ResetError(f"{len(matches)} lines of {what} in the reset test's output")
    return matches[0]


def parse(text):
    """Unknown outputs and checked edges from the reset test's output."""
    unknown = int(only_line(text, r"^reset\.unknown_outputs = (\d+)$", "unknown outputs"))
    checked = int(only_line(text, r"^reset\.checked_edges = (\d+)$", "checked edges"))
    verdict = only_line(text, r"^(PASS|FAIL) reset$", "verdict")

    # A failing verdict with no unknown output means the test stopped short
    if verdict == "FAIL" and unknown == 0:
        raise ResetError(f"reset test failed with no unknown output after {checked} edges")
    return unknown, checked


def reset_test(folder, testbench=TESTBENCH):
    folder = pathlib.Path(folder)
    if not pathlib.Path(testbench).is_file():
        raise ResetError(f"no testbench {testbench}")

    # Compile the testbench with the logic, then run it
    image = folder / f"{TOP}.vvp"
    run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(testbench), *map(str, sources())],
        folder, "iverilog")
    output = run(["vvp", "-n", str(image)], folder, "vvp")
    return parse(output)


def main():
    work = os.environ.get("SIGNOFF_DIR")
    try:
        if work:
            pathlib.Path(work).mkdir(parents=True, exist_ok=True)
            unknown, checked = reset_test(work)
        else:
            with tempfile.TemporaryDirectory(prefix="reset_") as folder:
                unknown, checked = reset_test(folder)
    except ToolError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    print(f"checked_edges = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
