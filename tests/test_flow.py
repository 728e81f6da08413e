"""Tests of the flow bench's report readers"""

import json

import pytest

import flow


def slack_table(*rows):
    lines = ["Group                                  Slack", "-" * 44]
    lines += [f"{group:<34}{slack:>10.2f}" for group, slack in rows]
    return "\n".join(lines) + "\n\n"


def timing_report(setup_slow, setup_fast, hold_slow, hold_fast):
    parts = []
    for corner, setup, hold in (("slow", setup_slow, hold_slow), ("fast", setup_fast, hold_fast)):
        parts.append(f"== setup {corner}\n" + slack_table(("asynchronous", 700.0), ("clk_ref", setup)))
        parts.append(f"== hold {corner}\n" + slack_table(("clk_div", 40.0), ("clk_ref", hold)))
    parts.append("== constraint checks\n")
    return "".join(parts)


POWER = """== power typical
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.000000e-04 4.000000e-05 2.000000e-07 2.402000e-04   8.0%
Combinational        1.400000e-03 1.300000e-03 1.400000e-06 2.701400e-03  81.6%
------------------------------------------------------------------------
Total                1.600000e-03 1.340000e-03 1.600000e-06 2.941600e-03 100.0%
                            55.3%        44.6%         0.0%
"""


def test_slack_table_read_by_group():
    print("slack table")
    slacks = flow.group_slacks(slack_table(("asynchronous", 746.42), ("clk_ref", -401.57)))
    assert slacks == {"asynchronous": 746.42, "clk_ref": -401.57}


def test_slack_table_garbled_or_empty_fails():
    with pytest.raises(flow.FlowError):
        flow.group_slacks("Group Slack\n----\nclk_ref  ten\n")
    with pytest.raises(flow.FlowError):
        flow.group_slacks("Group Slack\n" + "-" * 10 + "\n")
    with pytest.raises(flow.FlowError):
        flow.group_slacks("clk_ref 20.0\n")


def test_worst_slack_taken_over_groups_and_corners_in_either_order():
    print("worst over corners")
    slow_worse = flow.timing(timing_report(120.0, 340.0, 30.0, 20.0))
    fast_worse = flow.timing(timing_report(340.0, 120.0, 20.0, 30.0))
    assert slow_worse["setup"] == fast_worse["setup"] == 120.0
    assert slow_worse["hold"] == fast_worse["hold"] == 20.0
    assert slow_worse["setup_slow"] == 120.0 and fast_worse["setup_fast"] == 120.0
    assert slow_worse["hold_fast"] == 20.0 and fast_worse["hold_slow"] == 20.0
    assert slow_worse["setup_slow_group"] == "clk_ref"
    assert slow_worse["check_lines"] == 0


def test_constraint_warnings_counted():
    report = timing_report(120.0, 340.0, 30.0, 20.0).replace(
        "== constraint checks\n", "== constraint checks\nWarning: There are 2 unconstrained endpoints.\n  a/D\n  b/D\n")
    assert flow.timing(report)["check_lines"] == 3


def test_negative_slack_kept_with_its_sign():
    figures = flow.timing(timing_report(-3991.5, 150.0, 20.0, 20.0))
    assert figures["setup"] == -3991.5


def test_timing_report_missing_or_repeated_section_fails():
    report = timing_report(120.0, 340.0, 30.0, 20.0)
    with pytest.raises(flow.FlowError, match="hold fast"):
        flow.timing(report.split("== hold fast")[0] + "== constraint checks\n")
    with pytest.raises(flow.FlowError, match="constraint checks"):
        flow.timing(report.split("== constraint checks")[0])
    with pytest.raises(flow.FlowError, match="twice"):
        flow.timing(report + "== setup slow\n" + slack_table(("clk_ref", 1.0)))


def test_route_violations_from_the_last_iteration():
    log = "\n".join([
        "[INFO DRT-0194] Start detail routing.",
        "[INFO DRT-0199]   Number of violations = 1742.",
        "[INFO DRT-0199]   Number of violations = 12.",
        "[INFO DRT-0199]   Number of violations = 0.",
        "[INFO DRT-0198] Complete detail routing.",
    ])
    assert flow.route_violations(log) == 0
    assert flow.route_violations(log.replace("= 0.", "= 3.")) == 3


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0194] Start detail routing.\n")


def test_power_total_read_in_watts():
    assert flow.total_power(POWER) == pytest.approx(2.9416e-3)


def test_power_total_that_is_not_its_sum_or_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.total_power(POWER.replace("2.941600e-03 100.0%", "5.941600e-03 100.0%"))
    with pytest.raises(flow.FlowError):
        flow.total_power(POWER.replace("Total  ", "Sum    "))
    with pytest.raises(flow.FlowError):
        flow.total_power(POWER.replace("== power typical", "== power slow"))


def finished_run(tmp_path, violations=0):
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    results = tmp_path / "results" / flow.DESIGN
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        (results / name).write_text("x")
    (reports / "7_timing.rpt").write_text(timing_report(-10.0, 300.0, 25.0, 21.0))
    (reports / "7_power.rpt").write_text(POWER)
    (logs / "5_2_route.log").write_text(f"[INFO DRT-0199]   Number of violations = {violations}.\n")
    (logs / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count__stdcell": 13000,
        "finish__design__instance__area__stdcell": 1600.5,
        "finish__design__die__area": 3600.0,
    }))
    return reports, logs, results


def test_figures_of_a_finished_run_in_ns(tmp_path):
    finished_run(tmp_path, violations=2)
    values, _ = flow.figures(tmp_path)
    assert values["setup_slack_ns"] == pytest.approx(-0.010)
    assert values["hold_slack_ns"] == pytest.approx(0.021)
    assert values["route_violations"] == 2
    assert values["logic_power_mw"] == pytest.approx(2.9416)
    assert values["cells"] == 13000


def test_figures_fail_without_a_report_a_layout_or_a_metric(tmp_path):
    reports, logs, results = finished_run(tmp_path)
    (reports / "7_power.rpt").unlink()
    with pytest.raises(flow.FlowError, match="7_power"):
        flow.figures(tmp_path)
    (reports / "7_power.rpt").write_text(POWER)
    (results / "6_final.gds").unlink()
    with pytest.raises(flow.FlowError, match="6_final.gds"):
        flow.figures(tmp_path)
    (results / "6_final.gds").write_text("x")
    (logs / "6_report.json").write_text("{}")
    with pytest.raises(flow.FlowError, match="metrics"):
        flow.figures(tmp_path)
