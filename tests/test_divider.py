import numpy as np
import pytest

import divider
import divider_common as common


def test_settings_split_n():
    assert divider.settings(12) == (3, 0)
    assert divider.settings(15) == (3, 3)
    assert divider.settings(22) == (5, 2)
    assert divider.settings(23) == (5, 3)


def test_settings_reject_n_outside_range():
    with pytest.raises(common.BenchError):
        divider.settings(11)
    with pytest.raises(common.BenchError):
        divider.settings(24)


def test_realign_steps_at_lock_and_either_side():
    assert divider.realign_steps(120e-12, 6e-12) == pytest.approx(0.0)
    assert divider.realign_steps(0.0, 6e-12) == pytest.approx(-20.0)
    assert divider.realign_steps(180e-12, 6e-12) == pytest.approx(10.0)
    assert divider.realign_steps(-60e-12, 6e-12) == pytest.approx(-30.0)


def test_realign_steps_rejects_bad_step():
    with pytest.raises(common.BenchError):
        divider.realign_steps(50e-12, 0.0)


def tdc_columns(ones, sign, vdd=0.7, points=10):
    columns = {f"t{tap}": np.full(points, vdd if tap < ones else 0.0) for tap in range(divider.TDC_TAPS)}
    columns["sign"] = np.full(points, vdd if sign else 0.0)
    return np.linspace(0.0, 1e-9, points), columns


def test_tdc_code_follows_the_decode_rule():
    time, columns = tdc_columns(20, True)
    assert divider.tdc_code(columns, time, 0.5e-9, 0.7) == 0
    time, columns = tdc_columns(25, True)
    assert divider.tdc_code(columns, time, 0.5e-9, 0.7) == 5
    time, columns = tdc_columns(5, False)
    assert divider.tdc_code(columns, time, 0.5e-9, 0.7) == -25


def test_tdc_code_after_the_run_fails():
    time, columns = tdc_columns(20, True)
    with pytest.raises(common.BenchError):
        divider.tdc_code(columns, time, 2e-9, 0.7)


def test_tdc_present_only_with_its_subcircuit():
    assert divider.tdc_present(".subckt tdc ref div sync q0 vdd vss\n.ends\n")
    assert not divider.tdc_present(".subckt tdcx a b\n.ends\n* tdc\n")


def ideal_divider(divisor, frequency, release, offset, periods, stop):
    """Clock rises and div rises of a divider that releases with the given offset."""
    clock = np.arange(0.0, stop, 1.0 / frequency)
    first = release + divisor / frequency + offset
    divided = first + np.arange(periods + 2) * divisor / frequency
    return clock, divided[divided < stop]


def test_measure_segment_ratio_and_offset():
    segment = divider.Segment(17, 17 * 250e6, 2, 0.3e-9)
    clock, divided = ideal_divider(17, 17 * 250e6, segment.reference, 48e-12, 2, segment.end + 1e-9)
    reference = segment.reference + np.arange(4) * 4e-9
    ratio, first, offset = divider.measure_segment(segment, clock, divided, reference)
    assert ratio == pytest.approx(17.0)
    assert offset == pytest.approx(48e-12, abs=1e-15)


def test_measure_segment_sees_a_wrong_count():
    segment = divider.Segment(20, 20 * 250e6, 2, 0.3e-9)
    clock, divided = ideal_divider(20, 20 * 250e6, segment.reference, 0.0, 2, segment.end + 1e-9)
    divided[2:] -= 2 / (20 * 250e6)
    ratio, _, _ = divider.measure_segment(segment, clock, divided, None)
    assert ratio == pytest.approx(19.0)


def test_measure_segment_offset_sign_when_early():
    segment = divider.Segment(12, 12 * 250e6, 2, 0.3e-9)
    clock, divided = ideal_divider(12, 12 * 250e6, segment.reference, -100e-12, 2, segment.end + 1e-9)
    reference = segment.reference + np.arange(4) * 4e-9
    _, _, offset = divider.measure_segment(segment, clock, divided, reference)
    assert offset == pytest.approx(-100e-12, abs=1e-15)


def test_measure_segment_without_div_edges_fails():
    segment = divider.Segment(12, 12 * 250e6, 2, 0.3e-9)
    clock = np.arange(0.0, segment.end, 1 / 3e9)
    with pytest.raises(common.BenchError):
        divider.measure_segment(segment, clock, np.array([0.1e-9]), None)


def test_segments_follow_each_other():
    segments, end = divider.plan([(12, 3e9, 2), (23, 5.75e9, 1)])
    assert segments[1].start == pytest.approx(segments[0].end)
    assert end == pytest.approx(segments[1].end)
    assert segments[0].end - segments[0].reference > 3 * 4e-9
    assert segments[1].end - segments[1].reference > 2 * 4e-9


def test_modulus_settle_picks_longest_delay():
    time = np.linspace(0.0, 10e-9, 100001)
    q = np.zeros_like(time)
    mc = np.full_like(time, 0.7)
    for rise, fall in ((2e-9, 2.1e-9), (6e-9, 6.25e-9)):
        q[(time >= rise) & (time < rise + 0.5e-9)] = 0.7
        mc[(time >= fall) & (time < fall + 1e-9)] = 0.0
    settle = divider.modulus_settle(time, {"q": q, "mc": mc}, 0.7, 1e-9)
    assert settle == pytest.approx(0.25e-9, abs=1e-12)


def test_modulus_settle_without_mc_fall_fails():
    time = np.linspace(0.0, 10e-9, 1001)
    with pytest.raises(common.BenchError):
        divider.modulus_settle(time, {"q": np.zeros_like(time), "mc": np.zeros_like(time)}, 0.7, 0.0)


def test_cases_cover_every_n_on_seed_one():
    cases = divider.cases_for(1, "tt")
    assert sorted(case[0] for case in cases) == list(range(12, 24))
    slow = divider.cases_for(1, "slow")
    assert [case for case in slow if case[1] == divider.FAST_INPUT] == [(12, 6.9e9, 1), (23, 6.9e9, 1)]
    assert divider.cases_for(3, "slow") == [(23, divider.FAST_INPUT, 1)]
    assert divider.cases_for(3, "fast") == [(23, 23 * divider.REFERENCE, 1)]


def test_worst_magnitude_keeps_sign_in_both_orders():
    assert common.worst_magnitude([3.0, -7.5, 5.0]) == pytest.approx(-7.5)
    assert common.worst_magnitude([5.0, 3.0, -7.5]) == pytest.approx(-7.5)
    assert common.worst_magnitude([-2.0, 9.0]) == pytest.approx(9.0)
    with pytest.raises(common.BenchError):
        common.worst_magnitude([])


def test_clock_edges_and_pwl():
    rises, end = common.clock_edges([(4e9, 1e-9), (5e9, 1e-9)], 0.1e-9)
    assert rises.size == 9
    assert np.diff(rises)[0] == pytest.approx(250e-12)
    assert np.diff(rises)[-1] == pytest.approx(200e-12)
    assert end == pytest.approx(2.1e-9)
    text = common.clock_pwl(rises, 3e-9, 0.7)
    assert text.startswith("pwl(") and text.count(" ") == 2 * (1 + 4 * rises.size) - 1


def test_clock_pwl_rejects_overrun_and_crowding():
    with pytest.raises(common.BenchError):
        common.clock_pwl([0.1e-9, 0.2e-9], 0.2e-9, 0.7)
    with pytest.raises(common.BenchError):
        common.clock_pwl([0.1e-9, 0.11e-9], 1e-9, 0.7)


def test_step_pwl_levels():
    text = common.step_pwl([(1e-9, 1), (2e-9, 0)], 0.7, 0)
    values = [float(value) for value in text[4:-1].split()]
    assert values[1] == 0.0 and values[5] == pytest.approx(0.7) and values[-1] == 0.0


def test_check_finished():
    common.check_finished(np.linspace(0, 10e-9, 11), 10e-9)
    with pytest.raises(common.BenchError):
        common.check_finished(np.linspace(0, 5e-9, 11), 10e-9)


def test_run_deck_retries_only_on_time_step(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, workdir, name):
        calls.append(text)
        if len(calls) == 1:
            (tmp_path / "x.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
            raise common.ngspice.SimulationError("x.log: ngspice exited with 1")
        return "log"

    monkeypatch.setattr(common.ngspice, "run", fake_run)
    assert common.run_deck("title\n.tran 3p 10n uic\n", tmp_path, "x") == "log"
    assert ".tran 3p " in calls[0] and ".tran 2.5p " in calls[1]


def test_run_deck_gives_up(monkeypatch, tmp_path):
    def always(text, workdir, name):
        raise common.ngspice.SimulationError("Timestep too small")

    monkeypatch.setattr(common.ngspice, "run", always)
    with pytest.raises(common.ngspice.SimulationError):
        common.run_deck("title\n.tran 3p 10n uic\n", tmp_path, "x")


def test_run_deck_does_not_retry_other_errors(monkeypatch, tmp_path):
    calls = []

    def broken(text, workdir, name):
        calls.append(text)
        raise common.ngspice.SimulationError("unknown subckt")

    monkeypatch.setattr(common.ngspice, "run", broken)
    with pytest.raises(common.ngspice.SimulationError):
        common.run_deck("title\n.tran 3p 10n uic\n", tmp_path, "x")
    assert len(calls) == 1
    with pytest.raises(common.BenchError):
        common.run_deck("title\n.tran 1p 10n\n", tmp_path, "x")


def test_hold_levels_change_and_margin():
    import divider_leakage as leakage

    time = np.linspace(0.0, 10e-9, 101)
    columns = {
        "high": np.linspace(0.70, 0.60, 101),
        "low": np.linspace(0.00, 0.02, 101),
    }
    change, margin, node = leakage.hold_levels(time, columns, 1e-9, 9e-9, 0.7)
    assert change == pytest.approx(0.08, abs=1e-9)
    assert margin == pytest.approx(0.60 + 0.01 - 0.35, abs=0.011)
    assert node == "high"
    columns = {"low": columns["low"], "high": columns["high"]}
    assert leakage.hold_levels(time, columns, 1e-9, 9e-9, 0.7)[2] == "high"


def test_hold_levels_empty_window_fails():
    import divider_leakage as leakage

    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(common.BenchError):
        leakage.hold_levels(time, {"x": np.zeros_like(time)}, 2e-9, 3e-9, 0.7)
