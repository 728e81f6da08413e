"""Tests of the crossing runs' table"""

import pytest

import crossings

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
NAMES = {"TDC span before normalisation": ("tdc_span", "tdc.span_ps")}


def test_judge_against_both_ends():
    print("budget judgement at each end")
    assert crossings.judge(3.0, None, 4.5) == "met"
    assert crossings.judge(9.0, None, 4.5) == "MISSED"
    assert crossings.judge(45.5, 45.0, 55.0) == "met"
    assert crossings.judge(44.0, 45.0, 55.0) == "MISSED"
    assert crossings.judge(56.0, 45.0, 55.0) == "MISSED"
    assert crossings.judge(1.0, None, None) == "measured"


def test_rows_keep_the_signoff_status(tmp_path):
    print("rows of a signoff table")
    path = tmp_path / "table.md"
    path.write_text(HEADER
                    + "| TDC span before normalisation | at least 150 | 120.5 | ps | fast | 120.5 | 120.5 | missed on the schematic |\n"
                    + "| Something else | at most 2 | 1 |  | fast | 1 | 1 | met on the schematic |\n")
    rows = crossings.signoff_rows(path, NAMES)
    assert rows[0] == ("tdc_span", "120.5 ps", "at least 150", "missed on the schematic")
    assert rows[1] == ("Something else", "1", "at most 2", "met on the schematic")
    assert crossings.failed({"status": rows[0][3]})
    assert not crossings.failed({"status": rows[1][3]})


def test_missing_or_garbled_table_fails(tmp_path):
    print("missing, empty and garbled tables")
    with pytest.raises(crossings.CrossingError):
        crossings.signoff_rows(tmp_path / "table.md", NAMES)
    path = tmp_path / "table.md"
    path.write_text(HEADER)
    with pytest.raises(crossings.CrossingError):
        crossings.signoff_rows(path, NAMES)
    path.write_text(HEADER + "| TDC span | 150 | garbled |\n")
    with pytest.raises(crossings.CrossingError):
        crossings.signoff_rows(path, NAMES)


def test_not_measured_and_not_run_are_told_apart():
    print("statuses that count as misses")
    assert crossings.failed({"status": "not measured"})
    assert crossings.failed({"status": "MISSED"})
    assert not crossings.failed({"status": "not run: the bench runs the 6.9 GHz cases at the slow corner only"})
