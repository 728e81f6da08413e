"""Tests of the logic power record and the flow bench's check of it"""

import json
import math
import subprocess

import pytest

import flow
import logic_power

POWER = """== power typical
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           3.000000e-04 5.000000e-05 1.000000e-06 3.510000e-04  17.4%
Combinational        9.000000e-04 7.600000e-04 9.000000e-06 1.669000e-03  82.6%
------------------------------------------------------------------------
Total                1.200000e-03 8.100000e-04 1.000000e-05 2.020000e-03 100.0%
                            59.4%        40.1%         0.5%
"""


def flow_run(folder, report=POWER):
    reports = folder / "reports" / flow.DESIGN
    reports.mkdir(parents=True)
    (reports / "7_power.rpt").write_text(report)
    return folder


def good_record(**changes):
    record = {"logic_power_mw": 2.02, "run": "flow bench of a test run", "written_by": "a test"}
    record.update(changes)
    return record


def write(path, record):
    path.write_text(json.dumps(record))
    return path


def test_record_written_from_a_flow_run_reads_back(tmp_path):
    print("record from a flow work folder")
    run = flow_run(tmp_path / "flow")
    out = tmp_path / "logic_power.json"
    assert logic_power.main([str(run), "--label", "test run", "--out", str(out)]) == 0
    record = logic_power.read_record(out)
    assert record["logic_power_mw"] == pytest.approx(2.02)
    assert record["run"] == "test run"
    assert "make logic-power" in record["written_by"]
    assert record["report"].endswith("7_power.rpt")


def test_record_found_inside_a_signoff_run(tmp_path):
    print("record from a signoff run folder")
    flow_run(tmp_path / "run" / "spec" / "flow" / "tt")
    out = tmp_path / "logic_power.json"
    assert logic_power.main([str(tmp_path / "run"), "--out", str(out)]) == 0
    assert logic_power.read_record(out)["run"].endswith("spec/flow/tt")


def test_record_not_written_without_a_readable_report(tmp_path):
    print("no record from a missing or garbled report")
    out = tmp_path / "logic_power.json"
    assert logic_power.main([str(tmp_path / "empty"), "--out", str(out)]) == 1
    assert not out.exists()
    run = flow_run(tmp_path / "flow", POWER.replace("2.020000e-03 100.0%", "4.040000e-03 100.0%"))
    assert logic_power.main([str(run), "--out", str(out)]) == 1
    assert not out.exists()


def test_committed_record_reads():
    print("committed record")
    record = logic_power.read_record()
    assert record["logic_power_mw"] > 0
    assert "make logic-power" in record["written_by"]


def test_missing_or_garbled_record_fails(tmp_path):
    print("bad records")
    with pytest.raises(logic_power.RecordError, match="no logic power record"):
        logic_power.read_record(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"logic_power_mw": 2.02,')
    with pytest.raises(logic_power.RecordError, match="not JSON"):
        logic_power.read_record(garbled)
    with pytest.raises(logic_power.RecordError, match="no object"):
        logic_power.read_record(write(tmp_path / "list.json", [2.02]))
    for field in logic_power.FIELDS:
        record = good_record()
        del record[field]
        with pytest.raises(logic_power.RecordError, match=field):
            logic_power.read_record(write(tmp_path / f"without_{field}.json", record))
    for value in ("2.02", 0, -2.02, True, None, math.nan, math.inf):
        with pytest.raises(logic_power.RecordError, match="logic_power_mw"):
            logic_power.read_record(write(tmp_path / "value.json", good_record(logic_power_mw=value)))
    with pytest.raises(logic_power.RecordError, match="run"):
        logic_power.read_record(write(tmp_path / "run.json", good_record(run=" ")))


def test_record_error_known_answer_and_factor_of_two():
    print("record against the flow")
    assert logic_power.error_pct(2.02, 2.02) == 0.0
    assert logic_power.error_pct(2.06, 2.0) == pytest.approx(3.0)
    assert logic_power.error_pct(1.94, 2.0) == pytest.approx(3.0)
    assert logic_power.error_pct(4.04, 2.02) == pytest.approx(100.0)
    assert logic_power.error_pct(2.02e-3, 2.02) == pytest.approx(99.9)
    with pytest.raises(logic_power.RecordError):
        logic_power.error_pct(2.02, 0.0)
    with pytest.raises(logic_power.RecordError):
        logic_power.error_pct(2.02, math.nan)
    with pytest.raises(logic_power.RecordError):
        logic_power.error_pct(2.02, math.inf)


def finished_flow(tmp_path, monkeypatch, record):
    """A finished flow run in tmp_path whose script is not run again, with the given record."""
    work = tmp_path / "work"
    reports = work / "reports" / flow.DESIGN
    logs = work / "logs" / flow.DESIGN
    results = work / "results" / flow.DESIGN
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        (results / name).write_text("x")
    timing = ""
    for corner in flow.CORNERS:
        for check in ("setup", "hold"):
            timing += f"== {check} {corner}\nGroup Slack\n-----------\nclk_ref 100.00\n\n"
    (reports / "7_timing.rpt").write_text(timing + "== constraint checks\n")
    (reports / "7_power.rpt").write_text(POWER)
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    (logs / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count__stdcell": 15454,
        "finish__design__instance__area__stdcell": 1840.0,
        "finish__design__die__area": 4346.0,
    }))
    path = tmp_path / "logic_power.json"
    if record is not None:
        write(path, record)
    monkeypatch.setattr(logic_power, "RECORD", path)
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0))


def test_flow_bench_prints_the_record_beside_its_estimate(tmp_path, monkeypatch, capsys):
    print("flow bench with a record 1% high")
    finished_flow(tmp_path, monkeypatch, good_record(logic_power_mw=2.0402))
    assert flow.main() == 0
    out = capsys.readouterr().out
    assert "logic_power_mw = 2.02\n" in out
    assert "logic_power_record_mw = 2.0402\n" in out
    assert "logic_power_record_error_pct = 1.000\n" in out


def test_flow_bench_fails_on_a_stale_factor_or_missing_record(tmp_path, monkeypatch, capsys):
    print("flow bench with a doubled record, then none")
    finished_flow(tmp_path, monkeypatch, good_record(logic_power_mw=4.04))
    assert flow.main() == 0
    assert "logic_power_record_error_pct = 100.000\n" in capsys.readouterr().out
    logic_power.RECORD.unlink()
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert "logic_power_record_error_pct" not in captured.out
    assert "no logic power record" in captured.err
