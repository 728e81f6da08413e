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


def uniform_delays(first=60e-12, step=5e-12):
    return first + step * np.arange(40)


def test_sampling_offset_is_the_middle_of_the_word_bounds():
    # 13 ones at 90 ps: tap 12 (120 ps) passed, tap 13 (125 ps) not, so the offset lies in [30, 35) ps
    assert divider.sampling_offset(90e-12, 13, uniform_delays()) == pytest.approx(32.5e-12)
    assert divider.sampling_offset(90e-12, 14, uniform_delays()) == pytest.approx(37.5e-12)


def test_sampling_offset_needs_an_unsaturated_word():
    with pytest.raises(common.BenchError):
        divider.sampling_offset(90e-12, 0, uniform_delays())
    with pytest.raises(common.BenchError):
        divider.sampling_offset(500e-12, 40, uniform_delays())


def test_tdc_code_counts_taps_within_lag_and_offset():
    delays = uniform_delays()
    # 50 + 40 = 90 ps reaches taps 0 to 6: 7 ones, ref led
    assert divider.tdc_code(50e-12, 40e-12, delays) == -13
    # 156 + 40 = 196 ps reaches taps 0 to 27
    assert divider.tdc_code(156e-12, 40e-12, delays) == 8
    # lock: 117 + 40 = 157 ps reaches taps 0 to 19, 20 ones
    assert divider.tdc_code(117e-12, 40e-12, delays) == 0
    # a step twice as long halves the count
    assert divider.tdc_code(156e-12, 40e-12, uniform_delays(step=10e-12)) == -6


def test_tdc_code_when_div_led():
    assert divider.tdc_code(-50e-12, 40e-12, uniform_delays()) == -27
    assert divider.tdc_code(-400e-12, 40e-12, uniform_delays()) == -60


def test_tdc_code_rejects_garbled_input():
    with pytest.raises(common.BenchError):
        divider.tdc_code(50e-12, 40e-12, uniform_delays()[:39])
    with pytest.raises(common.BenchError):
        divider.tdc_code(50e-12, 40e-12, uniform_delays()[::-1])
    with pytest.raises(common.BenchError):
        divider.tdc_code(float("nan"), 40e-12, uniform_delays())
    with pytest.raises(common.BenchError):
        divider.tdc_code(50e-12, float("nan"), uniform_delays())


def test_realign_codes_agree_with_the_measured_word():
    delays = uniform_delays()
    offset = divider.sampling_offset(90e-12, 13, delays)
    transfer = {"lag": 90e-12, "offset": offset, "delays": delays}
    codes = divider.realign_codes({12: 90e-12, 13: 96e-12, 14: 84e-12}, transfer)
    assert codes == {12: -7, 13: -6, 14: -8}


def test_realign_codes_refuse_the_other_side_of_ref():
    transfer = {"lag": 90e-12, "offset": 32.5e-12, "delays": uniform_delays()}
    with pytest.raises(common.BenchError):
        divider.realign_codes({12: 90e-12, 13: -5e-12}, transfer)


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
    assert ratio == 18


def test_measure_segment_holds_one_long_period_in_either_place():
    segment = divider.Segment(20, 20 * 250e6, 3, 0.3e-9)
    for late in (1, 2):
        clock, divided = ideal_divider(20, 20 * 250e6, segment.reference, 0.0, 3, segment.end + 1e-9)
        divided[late:] += 1 / (20 * 250e6)
        divided[late + 1:] -= 1 / (20 * 250e6)
        ratio, _, _ = divider.measure_segment(segment, clock, divided, None)
        assert ratio in (19, 21)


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
    assert sorted(case[0] for case in cases if len(case) == 3) == list(range(12, 24))
    assert [case for case in cases if len(case) > 3] == [(12, 3e9, 1, divider.HOLD_PERIODS, divider.LATE_SHIFT)]
    slow = divider.cases_for(1, "slow")
    assert [case for case in slow if case[1] == divider.FAST_INPUT] == [(12, 6.9e9, 1), (23, 6.9e9, 1)]
    assert divider.cases_for(3, "slow") == [(23, divider.FAST_INPUT, 1)]
    assert divider.cases_for(3, "fast") == [(23, 23 * divider.REFERENCE, 1)]


def test_extended_code_counts_past_the_chain():
    delays = uniform_delays()
    step = 5e-12
    # 13 ones at 50 ps, as tdc_code reads it
    assert divider.extended_code(50e-12, 40e-12, delays, step) == divider.tdc_code(50e-12, 40e-12, delays)
    last = delays[-1]
    assert divider.extended_code(last - 40e-12 + 11e-12, 40e-12, delays, step) == 22
    assert divider.extended_code(last - 40e-12 + 4e-12, 40e-12, delays, step) == 20
    assert divider.extended_code(-(last - 40e-12 + 11e-12), 40e-12, delays, step) == -62
    with pytest.raises(common.BenchError):
        divider.extended_code(50e-12, 40e-12, delays, 0.0)


def test_window_codes_span_one_period():
    delays = uniform_delays()
    transfer = {"offset": 40e-12, "delays": delays, "step": 5e-12}
    early, late = divider.window_codes(80e-12, 12, transfer)
    # one period at 3 GHz is 333 ps, so the ends lie 166.7 ps either side
    assert late == 20 + int(np.floor((80e-12 + 166.667e-12 + 40e-12 - delays[-1]) / 5e-12))
    assert early == divider.tdc_code(80e-12 - 166.667e-12, 40e-12, delays)
    assert early < 0 < late
    assert divider.saturated(late) and not divider.saturated(divider.tdc_code(80e-12, 40e-12, delays))
    assert divider.saturated(-60) and divider.saturated(20) and not divider.saturated(19)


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


STANDARD_DECK = "title\n.options method=trap\n.tran 3p 10n uic\n"
CHARGE_DECK = "title\n.options {}\n.tran {} 10n uic\n".format(*common.CHARGE_ATTEMPTS[0])


def test_run_deck_retries_only_on_time_step(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, workdir, name):
        calls.append(text)
        if len(calls) == 1:
            (tmp_path / "x.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
            raise common.ngspice.SimulationError("x.log: ngspice exited with 1")
        return "log"

    monkeypatch.setattr(common.ngspice, "run", fake_run)
    common.run_deck(STANDARD_DECK, tmp_path, "x")
    assert len(calls) == 2
    assert ".tran 3p " in calls[0] and ".tran 2.5p " in calls[1]
    assert ".options method=trap\n" in calls[1]


def test_run_deck_changes_options_with_the_step(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, workdir, name):
        calls.append(text)
        if len(calls) < 3:
            raise common.ngspice.SimulationError("x.log: Timestep too small; time = 1e-9")
        return "log"

    monkeypatch.setattr(common.ngspice, "run", fake_run)
    common.run_deck(CHARGE_DECK, tmp_path, "x", common.CHARGE_ATTEMPTS)
    for call, (options, step) in zip(calls, common.CHARGE_ATTEMPTS):
        assert f".options {options}\n.tran {step} " in call
    assert len({call.split(".tran")[0] for call in calls}) == 3


def test_run_deck_repeats_a_silent_early_stop(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(common.ngspice, "run", lambda text, workdir, name: calls.append(text) or "log")
    reached = iter([False, True])
    common.run_deck(CHARGE_DECK, tmp_path, "x", common.CHARGE_ATTEMPTS, lambda: next(reached))
    assert len(calls) == 2 and f".options {common.CHARGE_ATTEMPTS[1][0]}\n" in calls[1]
    with pytest.raises(common.BenchError):
        common.run_deck(CHARGE_DECK, tmp_path, "x", common.CHARGE_ATTEMPTS, lambda: False)


def test_run_deck_gives_up(monkeypatch, tmp_path):
    calls = []

    def always(text, workdir, name):
        calls.append(text)
        raise common.ngspice.SimulationError("Timestep too small")

    monkeypatch.setattr(common.ngspice, "run", always)
    with pytest.raises(common.BenchError):
        common.run_deck(STANDARD_DECK, tmp_path, "x")
    assert len(calls) == len(common.STEP_ATTEMPTS)


def fake_parts(stall_after):
    """A run_part that finishes every case except when a stall is planned after so many cases of a part."""
    calls = []

    def run_part(corner, name, netlist, cases, setting, extra=(), initial=None):
        calls.append((name, [case[0] for case in cases], setting))
        keep = stall_after.pop(0) if stall_after else len(cases)
        stalled = keep < len(cases)
        results = [(divider.Segment(case[0], case[1], case[2], 0.3e-9), float(case[0]), 50e-12)
                   for case in cases[:keep]]
        return results, (20e-12 + len(calls) * 1e-12 if results else None), ("time", "columns"), stalled

    return run_part, calls


def test_simulate_runs_only_the_unfinished_cases_again(monkeypatch):
    run_part, calls = fake_parts([2])
    monkeypatch.setattr(divider, "run_part", run_part)
    cases = [(n, n * 250e6, 1) for n in (12, 13, 14, 15)]
    results, settle, _ = divider.simulate({}, "seed1", None, cases)
    assert [result[0].divisor for result in results] == [12, 13, 14, 15]
    assert calls[0][1] == [12, 13, 14, 15] and calls[1][1] == [14, 15]
    assert calls[0][0] == "seed1" and calls[1][0] == "seed1_retry1"
    assert calls[1][2] == common.CHARGE_ATTEMPTS[1]
    assert settle == pytest.approx(22e-12)


def test_simulate_without_resume_runs_every_case_again(monkeypatch):
    run_part, calls = fake_parts([2])
    monkeypatch.setattr(divider, "run_part", run_part)
    cases = [(n, n * 250e6, 1) for n in (12, 13, 14)]
    results, _, _ = divider.simulate({}, "leakage", None, cases, resume=False)
    assert [result[0].divisor for result in results] == [12, 13, 14]
    assert calls[1][1] == [12, 13, 14]


def test_simulate_fails_when_every_setting_stalls(monkeypatch):
    run_part, calls = fake_parts([0, 0, 0])
    monkeypatch.setattr(divider, "run_part", run_part)
    with pytest.raises(common.BenchError):
        divider.simulate({}, "seed2", None, [(23, 23 * 250e6, 1)])
    assert len(calls) == len(common.CHARGE_ATTEMPTS)


def test_run_deck_does_not_retry_other_errors(monkeypatch, tmp_path):
    calls = []

    def broken(text, workdir, name):
        calls.append(text)
        raise common.ngspice.SimulationError("unknown subckt")

    monkeypatch.setattr(common.ngspice, "run", broken)
    with pytest.raises(common.ngspice.SimulationError):
        common.run_deck(STANDARD_DECK, tmp_path, "x")
    assert len(calls) == 1
    with pytest.raises(common.BenchError):
        common.run_deck("title\n.options method=trap\n.tran 1p 10n\n", tmp_path, "x")
    with pytest.raises(common.BenchError):
        common.run_deck("title\n.tran 3p 10n uic\n", tmp_path, "x")


def test_reached_reads_the_last_row(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0.0 0.0\n 5e-09 0.7\n 1e-08 0.7\n")
    assert common.reached(path, 10e-9)
    assert not common.reached(path, 20e-9)
    path.write_text("")
    assert not common.reached(path, 10e-9)
    path.write_text(" 0.0 0.0\n garbled\n")
    assert not common.reached(path, 10e-9)
    assert not common.reached(tmp_path / "missing.dat", 10e-9)


def test_deck_carries_the_first_charge_setting(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    corner = {"vdd": 0.7, "header": tmp_path / "header.spice"}
    segments, _ = divider.plan([(12, 3e9, 1)])
    text, stop, probes = divider.deck("divider test", netlist, corner, segments, ["xpct.j0"])
    options, step = common.CHARGE_ATTEMPTS[0]
    assert f".options {options}\n" in text and f".tran {step} " in text
    assert " tdc\n" not in text.lower()
    assert text.count("INVx1_ASAP7_75t_R\n") >= 2 and "xdl2 0 vdd div " in text
    assert probes[-1] == "xpct.j0" and "v(xpct.j0)" in text
    assert stop > segments[-1].end


def pwl_points(text, source):
    """(time, value) points of a PWL source line of a deck."""
    line = next(line for line in text.splitlines() if line.startswith(f"{source} "))
    values = [float(value) for value in line[line.index("pwl(") + 4:-1].split()]
    return list(zip(values[::2], values[1::2]))


def test_deck_drives_the_ports_through_kit_drivers(tmp_path):
    import loop

    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    corner = {"vdd": 0.7, "header": tmp_path / "header.spice"}
    segments, _ = divider.plan([(13, 3.25e9, 1)])
    text, _, _ = divider.deck("divider test", netlist, corner, segments)
    lines = text.splitlines()
    for line in loop.port_drivers(loop.DIVIDER_PORTS):
        assert line in lines
    for port in loop.DIVIDER_PORTS.split():
        assert f"xdrive{port} 0 vlogic {port}_b {port} INVx1_ASAP7_75t_R" in lines
        assert f"cwire{port} {port} 0 {{cwire}}" in lines
        assert not [line for line in lines if line.startswith("v") and line.split()[1:2] == [port]]
    assert "vlogic vlogic 0 0.7" in lines


def test_port_sources_carry_the_inverted_levels(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    corner = {"vdd": 0.7, "header": tmp_path / "header.spice"}
    segments, _ = divider.plan([(13, 3.25e9, 1)])
    text, _, _ = divider.deck("divider test", netlist, corner, segments)
    # N = 13: P = 3 (011), S = 1 (01)
    for source, level in (("vp2", 1), ("vp1", 0), ("vp0", 0), ("vs1", 1), ("vs0", 0)):
        assert pwl_points(text, source)[-1][1] == pytest.approx(0.7 * level)
    sync = pwl_points(text, "vsync")
    assert sync[0][1] == 0.0 and sync[-1][1] == pytest.approx(0.7)


def test_sync_source_leads_the_release_by_the_driver_delay(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    corner = {"vdd": 0.7, "header": tmp_path / "header.spice"}
    segments, _ = divider.plan([(12, 3e9, 1), (12, 3e9, 1, divider.HOLD_PERIODS, divider.LATE_SHIFT)])
    text, _, _ = divider.deck("divider test", netlist, corner, segments)
    rises = [start for (start, low), (_, high) in zip(pwl_points(text, "vsync"), pwl_points(text, "vsync")[1:])
             if low == 0.0 and high > 0.0]
    assert len(rises) == 2
    for rise, segment in zip(rises, segments):
        assert rise == pytest.approx(segment.release - divider.DRIVER_DELAY, abs=0.05e-12)
        assert segment.release - segment.reference == pytest.approx(divider.SYNC_DELAY)


def test_powerup_levels_hold_the_ports():
    levels = divider.powerup_levels("illegal", 22)
    assert {port: levels[port] for port in ("p2", "p1", "p0", "s1", "s0", "sync")} == {
        "p2": 1, "p1": 0, "p0": 1, "s1": 1, "s0": 0, "sync": 1}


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


def pulses(time, rises, width, vdd=0.7):
    level = np.zeros_like(time)
    for rise in rises:
        level[(time >= rise) & (time < rise + width)] = vdd
    return level


def test_run_part_keeps_the_segments_finished_before_a_stall(monkeypatch, tmp_path):
    cases = [(12, 3e9, 1), (13, 3.25e9, 1)]
    segments, _ = divider.plan(cases)
    first = segments[0]
    time = np.arange(0.0, first.end + 0.5e-9, 1e-12)
    clock = np.arange(divider.START, time[-1], 1 / 3e9)
    divided = first.reference + 4e-9 + 55e-12 + np.array([0.0, 4e-9])
    q = np.arange(first.release, time[-1], 4 / 3e9)
    columns = {name: np.zeros_like(time) for name in divider.VECTORS}
    columns["clk"] = pulses(time, clock, 0.5 / 3e9)
    columns["div"] = pulses(time, divided, 0.3e-9)
    columns["ref"] = pulses(time, [first.reference, first.reference + 4e-9], 0.2e-9)
    columns["q"] = pulses(time, q, 2 / 3e9)
    columns["mc"] = 0.7 - pulses(time, q + 25e-12, 1 / 3e9)
    monkeypatch.setattr(common, "run_once", lambda *args, **kwargs: False)
    monkeypatch.setattr(divider.ngspice, "kit_cells", lambda names, text: "")
    monkeypatch.setattr(divider.ngspice, "read_wrdata", lambda path, names: (time, columns))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    corner = {"vdd": 0.7, "header": tmp_path / "header.spice", "dir": tmp_path}
    results, settle, _, stalled = divider.run_part(corner, "seed1", netlist, cases, common.CHARGE_ATTEMPTS[0])
    assert stalled
    assert [result[0].divisor for result in results] == [12]
    assert results[0][1] == pytest.approx(12.0)
    assert results[0][2] == pytest.approx(55e-12, abs=1e-12)
    assert settle == pytest.approx(25e-12, abs=2e-12)


def test_powerup_levels_with_q_low():
    levels = divider.powerup_levels("forcing", 23)
    assert (levels["xpct.s1"], levels["xpct.hn"], levels["xpct.h"], levels["xpct.h3n"]) == (1, 1, 0, 0)
    assert (levels["xpre.a"], levels["xpre.bn"], levels["xpre.b"], levels["xpre.c"], levels["q"]) == (0, 1, 0, 1, 0)
    # counters hold their outputs with the second stages precharged
    assert (levels["xpct.j0"], levels["xpct.ya"], levels["xpct.na4"]) == (1, 1, 0)
    assert "xpct.xa" not in levels
    # S = 3 starts the swallow count at 0
    assert (levels["xswa.sc1"], levels["xswa.sc0"], levels["xswa.sc1n"]) == (0, 0, 1)


def test_powerup_levels_with_q_high():
    levels = divider.powerup_levels("synchronised", 12)
    assert (levels["xpct.hn"], levels["xpct.h"], levels["xpct.h3n"], levels["xpct.ys3"]) == (0, 1, 0, 1)
    assert levels["q"] == 1
    assert (levels["xpct.j0"], levels["xpct.ya"], levels["xpct.xa"], levels["xpct.na4"]) == (1, 0, 1, 1)
    assert (levels["xpct.j1n"], levels["xpct.yb"]) == (0, 1)
    # S = 0 starts the swallow count at 3
    assert (levels["xswa.sc1"], levels["xswa.sc0"]) == (1, 1)


def test_powerup_levels_reject_an_unknown_state():
    with pytest.raises(common.BenchError):
        divider.powerup_levels("nowhere", 12)
    with pytest.raises(common.BenchError):
        divider.powerup_levels("forcing", 24)


def test_initial_conditions_lines():
    text = divider.initial_conditions({"xpct.hn": 1, "q": 0, "xpre.a": 1}, 0.7, per_line=2)
    lines = text.split("\n")
    assert len(lines) == 2 and all(line.startswith(".ic ") for line in lines)
    assert "v(xpct.hn)=0.7" in text and "v(q)=0" in text
    with pytest.raises(common.BenchError):
        divider.initial_conditions({}, 0.7)
    with pytest.raises(common.BenchError):
        divider.initial_conditions({"q": 2}, 0.7)
