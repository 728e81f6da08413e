"""Compile and run the control-logic testbenches in Icarus."""

import os
import pathlib
import subprocess
import sys

import pytest

import ctrl
import reset

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl"
CASES = [
    "preset_lock",
    "gain_high",
    "gain_low",
    "startup",
    "hop",
    "bad_request",
    "drift",
    "research_retry",
    "ref_loss",
    "unreachable_high",
    "unreachable_low",
    "band_gap",
    "manual",
]

# Misses, kept in. Strict, so a case that starts to pass is reported
MISSES = {
    "gain_high_offset": "3 codes off at G = 0.45, lock after 160 and 177 cycles, not within 80",
    "gain_low_offset": "3 codes off at G = 0.2, lock after 104 and 148 cycles, not within 80",
}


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


@pytest.mark.parametrize(
    "case",
    CASES + [pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=reason))
             for case, reason in MISSES.items()],
)
def test_case(closed_loop, case):
    output = run(closed_loop, f"+case={case}")
    assert f"PASS {case}" in output.splitlines()
    assert "FAIL" not in output


def test_drift_ramp_relocks_with_no_failed_entry(closed_loop):
    output = run(closed_loop, "+case=drift_ramp")
    figures, failures = ctrl.parse("drift_ramp", output,
                                   ["relock_cycles", "failed_entries", "band_moves", "searches"])
    assert failures == 0
    assert 0 < figures["relock_cycles"] <= 750
    assert figures["failed_entries"] == 0
    assert figures["band_moves"] >= 2
    assert figures["searches"] == 0


def test_move_residual_keeps_lock(closed_loop):
    output = run(closed_loop, "+case=move_residual")
    figures, failures = ctrl.parse("move_residual", output,
                                   ["losses", "peak_error", "settle_cycles", "moves"])
    assert failures == 0
    assert figures["losses"] == 0
    assert figures["moves"] == 1
    assert 6 < figures["peak_error"] <= 30
    assert 0 < figures["settle_cycles"] <= 256


def test_move_short_moves_once(closed_loop):
    output = run(closed_loop, "+case=move_short")
    figures, failures = ctrl.parse("move_short", output, ["moves", "settle_cycles"])
    assert failures == 0
    assert figures["moves"] == 1
    assert 0 < figures["settle_cycles"] <= 400


def test_research_fail_holds_last_locked_codes(closed_loop):
    output = run(closed_loop, "+case=research_fail")
    figures, failures = ctrl.parse("research_fail", output,
                                   ["searches", "fine_from_last_lock", "band_from_last_lock"])
    assert failures == 0
    assert figures["searches"] == 2
    assert figures["band_from_last_lock"] == 0
    assert figures["fine_from_last_lock"] <= 1


def test_late_release_decided_by_drift(closed_loop):
    output = run(closed_loop, "+case=late_release")
    figures, failures = ctrl.parse("late_release", output, ["windows", "wrong_verdicts"])
    assert failures == 0
    assert figures["windows"] >= 5
    assert figures["wrong_verdicts"] == 0


def test_unknown_case_fails(closed_loop):
    output = run(closed_loop, "+case=nocase")
    assert "FAIL nocase" in output
    assert "PASS" not in output


def test_reset_leaves_no_unknown_output(tmp_path):
    image = compile_bench(tmp_path, "tb_reset", [BENCH / "tb_reset.sv"])
    output = run(image)
    assert "reset.unknown_outputs = 0" in output.splitlines()
    assert "PASS reset" in output.splitlines()


def test_normalise_test_codes_stay_in_range(tmp_path):
    image = compile_bench(tmp_path, "tb_normalise", [BENCH / "tb_normalise.sv"])
    output = run(image)
    assert "PASS normalise" in output.splitlines()
    assert "FAIL" not in output


def test_reset_bench_prints_its_figure():
    result = subprocess.run([sys.executable, "benches/reset.py"], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 0
    assert "unknown_outputs = 0" in result.stdout.splitlines()


def test_reset_bench_fails_without_its_tools(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run([sys.executable, "benches/reset.py"], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_reset_test_missing_testbench_fails(tmp_path):
    with pytest.raises(reset.ResetError):
        reset.reset_test(tmp_path, tmp_path / "none.sv")


def test_reset_parse_reads_counts():
    text = "reset asserted\nreset.unknown_outputs = 230\nreset.checked_edges = 4917\nFAIL reset\n"
    assert reset.parse(text) == (230, 4917)
    text = "reset.unknown_outputs = 0\nreset.checked_edges = 4001\nPASS reset\n"
    assert reset.parse(text) == (0, 4001)


@pytest.mark.parametrize("text", [
    "",
    "reset.checked_edges = 4917\nPASS reset\n",
    "reset.unknown_outputs = x\nreset.checked_edges = 4917\nPASS reset\n",
    "reset.unknown_outputs = 0\nreset.unknown_outputs = 0\nreset.checked_edges = 4917\nPASS reset\n",
    "reset.unknown_outputs = 0\nreset.checked_edges = 4917\n",
    "reset.unknown_outputs = 0\nreset.checked_edges = 12\nFAIL reset\n",
])
def test_reset_parse_garbled_output_fails(text):
    with pytest.raises(reset.ResetError):
        reset.parse(text)
