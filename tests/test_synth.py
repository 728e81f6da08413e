"""Tests of the synthesis timing bench's report readers"""

import pytest

import flow
import synth

# Head of the report from the clean-tree run of the synth bench
REPORT = """== setup slow
Group                                  Slack
--------------------------------------------
asynchronous                         -2439.12
clk_div                               962.83
clk_ref                               114.50

== setup fast
Group                                  Slack
--------------------------------------------
asynchronous                         -375.17
clk_div                              1104.27
clk_ref                               753.34

== constraint checks
== cells
cells 13539
area_um2 1725.7034
== worst setup path slow
Startpoint: rst_n (input port clocked by clk_ref)
"""


def finished_run(tmp_path, report=REPORT):
    reports = tmp_path / "reports" / flow.DESIGN
    results = tmp_path / "results" / flow.DESIGN
    reports.mkdir(parents=True)
    results.mkdir(parents=True)
    (results / "1_synth.odb").write_text("x")
    (reports / synth.REPORT).write_text(report)
    return reports, results


def test_known_report_read_in_ns(tmp_path):
    print("known report")
    finished_run(tmp_path)
    values, slack = synth.figures(tmp_path)
    assert values["setup_slack_ns"] == pytest.approx(0.1145)
    assert values["setup_slack_slow_ns"] == pytest.approx(0.1145)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.75334)
    assert values["cells"] == 13539
    assert values["area_um2"] == pytest.approx(1725.7034)
    assert values["constraint_warnings"] == 0
    assert slack["setup_slow_group"] == "clk_ref"
    assert slack["recovery_slow"] == -2439.12


def test_recovery_group_left_out_of_the_setup_figure():
    print("recovery left out")
    figures = synth.setup(REPORT)
    assert figures["setup"] == 114.50
    assert figures["recovery_fast"] == -375.17


def test_worst_clock_taken_over_both_corners_with_its_sign():
    print("worst over corners")
    fast_worse = REPORT.replace("1104.27", "-1244.66")
    figures = synth.setup(fast_worse)
    assert figures["setup"] == -1244.66
    assert figures["setup_fast_group"] == "clk_div"
    assert figures["setup_slow"] == 114.50


def test_ps_read_as_ps_not_halved_or_doubled(tmp_path):
    print("units")
    finished_run(tmp_path, REPORT.replace("114.50", "228.00"))
    values, _ = synth.figures(tmp_path)
    assert values["setup_slack_ns"] == pytest.approx(0.228)
    assert values["setup_slack_ns"] != pytest.approx(0.114)


def test_missing_clock_group_fails():
    print("missing clock group")
    with pytest.raises(flow.FlowError, match="clk_div"):
        synth.setup(REPORT.replace("clk_div                               962.83\n", ""))


def test_missing_section_fails():
    print("missing sections")
    with pytest.raises(flow.FlowError, match="setup fast"):
        synth.setup(REPORT.replace("== setup fast", "== hold fast"))
    with pytest.raises(flow.FlowError, match="cells"):
        synth.cells(REPORT.split("== cells")[0])
    with pytest.raises(flow.FlowError, match="constraint checks"):
        synth.setup(REPORT.replace("== constraint checks\n", ""))


def test_garbled_lines_fail():
    print("garbled lines")
    with pytest.raises(flow.FlowError, match="unread"):
        synth.setup(REPORT.replace("114.50", "114,50"))
    with pytest.raises(flow.FlowError, match="unread"):
        synth.cells(REPORT.replace("cells 13539", "cells 1.35e4"))
    with pytest.raises(flow.FlowError, match="area_um2"):
        synth.cells(REPORT.replace("area_um2 1725.7034\n", ""))
    with pytest.raises(flow.FlowError, match="twice"):
        synth.cells(REPORT.replace("cells 13539\n", "cells 13539\ncells 13540\n"))
    with pytest.raises(flow.FlowError, match="0 cells"):
        synth.cells(REPORT.replace("cells 13539", "cells 0"))


def test_missing_report_or_netlist_fails(tmp_path):
    print("missing files")
    reports, results = finished_run(tmp_path)
    (reports / synth.REPORT).unlink()
    with pytest.raises(flow.FlowError, match=synth.REPORT):
        synth.figures(tmp_path)
    (reports / synth.REPORT).write_text(REPORT)
    (results / "1_synth.odb").unlink()
    with pytest.raises(flow.FlowError, match="1_synth.odb"):
        synth.figures(tmp_path)
