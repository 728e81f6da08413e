"""Compile and run the control-logic testbenches in Icarus."""

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl"
CASES = [
    "preset_lock",
    "startup",
    "hop",
    "bad_request",
    "drift",
    "ref_loss",
    "unreachable_high",
    "unreachable_low",
    "band_gap",
    "manual",
]


def compile_bench(folder, top, sources):
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [str(source) for source in sources] + [str(source) for source in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def run(image, *arguments):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def closed_loop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")
    return compile_bench(folder, "tb_ctrl", [BENCH / "plant.sv", BENCH / "tb_ctrl.sv"])


@pytest.mark.parametrize("case", CASES)
def test_case(closed_loop, case):
    output = run(closed_loop, f"+case={case}")
    assert f"PASS {case}" in output.splitlines()
    assert "FAIL" not in output


def test_unknown_case_fails(closed_loop):
    output = run(closed_loop, "+case=nocase")
    assert "FAIL nocase" in output
    assert "PASS" not in output


def test_reset_leaves_no_unknown_output(tmp_path):
    image = compile_bench(tmp_path, "tb_reset", [BENCH / "tb_reset.sv"])
    output = run(image)
    assert "reset.unknown_outputs = 0" in output.splitlines()
    assert "PASS reset" in output.splitlines()
