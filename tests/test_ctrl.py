import os
import subprocess
import sys

import pytest

import ctrl

ROOT = ctrl.ROOT


def test_parse_reads_figures_and_pass():
    text = "case drift\n  ok: x\ndrift.lock_drops = 0\ndrift.peak_error = 4\nPASS drift\n"
    figures, failures = ctrl.parse("drift", text, ["lock_drops", "peak_error"])
    assert figures == {"lock_drops": 0.0, "peak_error": 4.0}
    assert failures == 0


def test_parse_counts_failed_checks():
    text = "ref_loss.clear_ns = 38.1\nref_loss.lock_rises = 2\nFAIL ref_loss (3 checks)\n"
    figures, failures = ctrl.parse("ref_loss", text, ["clear_ns", "lock_rises"])
    assert figures == {"clear_ns": pytest.approx(38.1), "lock_rises": 2.0}
    assert failures == 3


def test_parse_keeps_figures_of_other_cases_apart():
    text = "startup.rail_margin = 64\ndrift.rail_margin = 3\nPASS startup\n"
    figures, _ = ctrl.parse("startup", text, ["rail_margin"])
    assert figures == {"rail_margin": 64.0}


@pytest.mark.parametrize("text", [
    "",
    "PASS drift\n",
    "drift.lock_drops = 0\ndrift.peak_error = x\nPASS drift\n",
    "drift.lock_drops = 0\ndrift.lock_drops = 1\ndrift.peak_error = 4\nPASS drift\n",
    "drift.lock_drops = 0\ndrift.peak_error = 4\n",
    "drift.lock_drops = 0\ndrift.peak_error = 4\nPASS drift\nPASS drift\n",
    "drift.lock_drops = 0\ndrift.peak_error = 4\nFAIL drift (time limit)\n",
])
def test_parse_garbled_output_fails(text):
    with pytest.raises(ctrl.CtrlError):
        ctrl.parse("drift", text, ["lock_drops", "peak_error"])


def test_bench_prints_every_figure():
    result = subprocess.run([sys.executable, "benches/ctrl.py"], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["drift_lock_drops", "drift_peak_error",
                     "drift_ramp_relock_cycles", "drift_ramp_failed_entries", "drift_ramp_searches",
                     "move_residual_losses", "move_residual_peak_error", "move_residual_settle_cycles",
                     "move_short_moves", "move_short_settle_cycles",
                     "research_fail_searches", "research_fail_fine_from_last_lock",
                     "research_fail_band_from_last_lock",
                     "ref_loss_clear_ns", "ref_loss_lock_rises", "startup_rail_margin", "failures", "cpu_min"]
    assert "failures = 0" in lines
    assert 0.0 < float(lines[-1].split(" = ")[1]) < 5.0


def test_bench_fails_without_its_tools(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run([sys.executable, "benches/ctrl.py"], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert "failures" not in result.stdout
