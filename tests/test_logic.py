"""Tests of the logic bench's result handling"""

import json
import os
import shutil
import subprocess
import sys

import pytest

import logic

ROOT = logic.ROOT


def record(case, failed=(), figures=None, port=True):
    figures = {"port_mismatches": 0, **(figures or {})}
    return {"case": case, "passed": ["a"], "failed": list(failed), "figures": figures, "port": port}


def write(path, records):
    path.write_text("".join(json.dumps(item) + "\n" for item in records))
    return path


def test_results_come_back_in_case_order(tmp_path):
    path = write(tmp_path / "r.jsonl", [record("hops"), record("startup", ["x"])])
    records = logic.read_results(path, ["startup", "hops"])
    assert [item["case"] for item in records] == ["startup", "hops"]


@pytest.mark.parametrize("lines", [
    ['{"case": "startup"'],
    ['{"case": "startup", "passed": [], "failed": []}'],
    ['{"case": "startup", "passed": [], "failed": 3, "figures": {}}'],
    [json.dumps(record("startup")), json.dumps(record("startup"))],
    [json.dumps(record("startup")), json.dumps(record("elsewhere"))],
    [json.dumps(record("startup"))],
    [],
])
def test_garbled_or_short_results_fail(tmp_path, lines):
    path = tmp_path / "r.jsonl"
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(logic.LogicError):
        logic.read_results(path, ["startup", "hops"])


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_results(tmp_path / "none.jsonl", ["startup"])


def test_failures_add_up_over_cases():
    records = [record("startup", ["a", "b"], {"lock_cycles_max": 4472}), record("hops", ["c"], {"peak_error": 3})]
    lines = dict(logic.figures(records))
    assert lines == {"startup_port_mismatches": 0, "startup_lock_cycles_max": 4472, "startup_failures": 2,
                     "hops_port_mismatches": 0, "hops_peak_error": 3, "hops_failures": 1, "cases": 2,
                     "port_mismatches": 0, "failures": 3}


def test_port_mismatches_are_summed_when_the_port_is_built():
    records = [record("startup", ["x"], {"port_mismatches": 7}), record("hops")]
    lines = dict(logic.figures(records))
    assert lines["port_mismatches"] == 7
    assert lines["startup_failures"] == 8
    assert lines["hops_failures"] == 0
    assert lines["failures"] == 8


def test_case_without_the_port_fails():
    with pytest.raises(logic.LogicError):
        logic.figures([record("startup", port=False)])
    bare = record("startup")
    del bare["figures"]["port_mismatches"]
    with pytest.raises(logic.LogicError):
        logic.figures([bare])


@pytest.mark.parametrize("value", ["4", None, True, [1]])
def test_figure_that_is_not_a_number_fails(value):
    with pytest.raises(logic.LogicError):
        logic.figures([record("startup", figures={"lock_cycles_max": value})])


def bench(arguments, **environment):
    return subprocess.run([sys.executable, "benches/logic.py", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, **environment))


def test_one_case_prints_its_figures(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    result = bench(["ref_loss"], HOME=str(home), SIGNOFF_DIR=str(tmp_path / "work"))
    print(result.stderr)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    expected = ["ref_loss_clear_ns", "ref_loss_lock_rises", "ref_loss_relock_cycles"]
    assert names[:3] == expected
    assert names[-2:] == ["failures", "cpu_min"]
    assert "cases = 1" in result.stdout.splitlines()
    assert not list(home.iterdir())


def test_range_cases_refuse_bad_writes_in_lock(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    result = bench(["loop_ranges", "index_ranges"], HOME=str(home), SIGNOFF_DIR=str(tmp_path / "work"))
    print(result.stderr)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["cases"] == "2"
    assert lines["failures"] == "0"
    assert lines["loop_ranges_refused_writes"] == "12"
    assert lines["index_ranges_refused_writes"] == "5"
    assert lines["loop_ranges_lock_drops"] == lines["index_ranges_lock_drops"] == "0"


def test_bench_fails_without_its_tools(tmp_path):
    result = bench(["ref_loss"], PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "work"))
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "iverilog" in result.stderr


def test_bench_fails_on_an_unknown_case(tmp_path):
    result = bench(["nocase"], SIGNOFF_DIR=str(tmp_path / "work"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_bench_fails_without_its_cases(tmp_path):
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "logic.py", copy / "benches")
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    result = subprocess.run([sys.executable, "benches/logic.py", "ref_loss"], cwd=copy, capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work")))
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "tests/logic" in result.stderr


def test_bench_fails_without_the_port(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "model", "tests/logic"):
        shutil.copytree(ROOT / folder, copy / folder)
    (copy / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "logic.py", copy / "benches")
    (copy / "model" / "ctrl_port.py").unlink()
    result = subprocess.run([sys.executable, "benches/logic.py", "ref_loss"], cwd=copy, capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work")))
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "ctrl_port" in result.stderr
