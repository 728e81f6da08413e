import numpy as np
import pytest

import divider_common as common
import ngspice
import prescaler


def divided_waves(frequency, ratio, stop, points_per_period=40):
    """Clock and an output that rises on every ratio-th clock rise."""
    time = np.linspace(0.0, stop, int(stop * frequency * points_per_period) + 1)
    phase = time * frequency
    clock = np.where(phase % 1.0 < 0.5, 0.7, 0.0)
    output = np.where((phase / ratio) % 1.0 < 0.4, 0.7, 0.0)
    return time, clock, output


def test_period_counts_of_divide_by_five():
    time, clock, output = divided_waves(6.9e9, 5, 10e-9)
    rises = common.waves.crossings(time, clock, 0.35)
    outs = common.waves.crossings(time, output, 0.35)
    counts = common.period_counts(rises, outs, 1e-9, 9e-9)
    assert counts.size >= 8
    assert set(counts.tolist()) == {5}


def test_period_counts_tell_four_from_five():
    time, clock, output = divided_waves(6.9e9, 4, 10e-9)
    rises = common.waves.crossings(time, clock, 0.35)
    outs = common.waves.crossings(time, output, 0.35)
    assert common.worst_count(common.period_counts(rises, outs, 1e-9, 9e-9), 4) == 4


def test_worst_count_sees_alternating_three_and_five():
    # a mean of these periods reads exactly 4
    rises = np.arange(100) * 1e-10
    outs = np.array([0, 3, 8, 11, 16]) * 1e-10
    counts = common.period_counts(rises, outs, 0.0, 2e-9)
    assert counts.tolist() == [3, 5, 3, 5]
    assert common.worst_count(counts, 4) in (3, 5)
    assert common.worst_count([4, 4, 6, 4], 4) == 6
    assert common.worst_count([6, 4, 4, 4], 4) == 6
    assert common.worst_count([5, 5, 3], 5) == 3
    assert common.worst_count([3, 5, 5], 5) == 3


def test_period_counts_need_two_output_edges():
    with pytest.raises(common.BenchError):
        common.period_counts(np.arange(50) * 1e-10, np.array([1e-9]), 0.0, 5e-9)
    with pytest.raises(common.BenchError):
        common.worst_count([], 4)


def test_worst_by_distance_in_both_orders():
    assert common.worst_by_distance([4.0, 3.8, 4.1], 4)[0] == pytest.approx(3.8)
    assert common.worst_by_distance([4.1, 4.0, 3.8], 4)[0] == pytest.approx(3.8)
    assert common.worst_by_distance([5.0, 5.25], 5)[0] == pytest.approx(5.25)
    assert common.worst_by_distance([5.25, 5.0], 5)[0] == pytest.approx(5.25)


def test_worst_by_distance_rejects_nothing_or_nan():
    with pytest.raises(common.BenchError):
        common.worst_by_distance([], 4)
    with pytest.raises(common.BenchError):
        common.worst_by_distance([4.0, float("nan")], 4)


def test_fmax_stops_at_first_failure():
    results = [
        (6.9e9, 4, 4.0), (6.9e9, 5, 5.0),
        (8e9, 4, 4.0), (8e9, 5, 5.0),
        (9e9, 4, 4.0), (9e9, 5, 4.5),
        (10e9, 4, 4.0), (10e9, 5, 5.0),
    ]
    assert prescaler.fmax(results) == pytest.approx(8e9)


def test_fmax_none_when_lowest_fails():
    assert prescaler.fmax([(6.9e9, 4, 3.0), (6.9e9, 5, 5.0)]) is None


def test_phases_alternate_mc_and_cover_periods():
    segments, windows = prescaler.phases([6.9e9])
    assert [window[1:3] for window in windows] == [(4, 0), (5, 1)]
    low, high = windows
    assert low[4] == pytest.approx(high[3])
    assert (high[4] - high[3]) * 6.9e9 == pytest.approx(5 * (prescaler.PERIODS + prescaler.SETTLE_PERIODS))


def write_wrdata(path, time, columns):
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)


def test_measure_reads_a_prescaler_run(tmp_path):
    frequency = 6.9e9
    segments, windows = prescaler.phases([frequency])
    stop = windows[-1][4] + 0.2e-9
    time = np.linspace(0.0, stop, 40000)
    phase = time * frequency
    clock = np.where(phase % 1.0 < 0.5, 0.665, 0.0)
    # divide by 4 in the first window, by 5 after it
    switch = windows[1][3]
    count = np.where(time < switch, phase / 4, switch * frequency / 4 + (phase - switch * frequency) / 5)
    output = np.where(count % 1.0 < 0.4, 0.665, 0.0)
    zeros = np.zeros_like(time)
    write_wrdata(tmp_path / "p.dat", time, [clock, output, zeros, zeros])
    results = prescaler.measure(tmp_path / "p.dat", 0.665, windows, stop)
    assert [round(value, 3) for _, _, value in results] == [4.0, 5.0]


def test_measure_holds_the_worst_period(tmp_path):
    frequency = 6.9e9
    segments, windows = prescaler.phases([frequency])
    stop = windows[-1][4] + 0.2e-9
    time = np.linspace(0.0, stop, 40000)
    phase = time * frequency
    clock = np.where(phase % 1.0 < 0.5, 0.665, 0.0)
    # periods of 3 and 5 clocks in turn, a mean of 4, in both windows
    output = np.where(np.isin(np.floor(phase).astype(int) % 8, [0, 3]), 0.665, 0.0)
    zeros = np.zeros_like(time)
    write_wrdata(tmp_path / "p.dat", time, [clock, output, zeros, zeros])
    results = prescaler.measure(tmp_path / "p.dat", 0.665, windows, stop)
    assert results[0][2] in (3, 5)
    assert results[1][2] == 3
    assert prescaler.fmax(results) is None


def test_measure_fails_on_a_short_run(tmp_path):
    segments, windows = prescaler.phases([6.9e9])
    stop = windows[-1][4] + 0.2e-9
    time = np.linspace(0.0, stop / 2, 1000)
    zeros = np.zeros_like(time)
    write_wrdata(tmp_path / "p.dat", time, [zeros, zeros, zeros, zeros])
    with pytest.raises(common.BenchError):
        prescaler.measure(tmp_path / "p.dat", 0.665, windows, stop)


def test_measure_fails_on_garbled_file(tmp_path):
    (tmp_path / "p.dat").write_text("1 2 3\n4 5 6\n")
    segments, windows = prescaler.phases([6.9e9])
    with pytest.raises((ngspice.SimulationError, ValueError)):
        prescaler.measure(tmp_path / "p.dat", 0.665, windows, 1e-9)


def test_cycles_to_legal_finds_the_cycle():
    import prescaler_states as states

    trace = [(0, 1, 0), (0, 0, 1), (1, 0, 0), (1, 1, 0), (0, 1, 1), (0, 0, 1), (1, 0, 0), (1, 1, 0)]
    assert states.cycles_to_legal(trace, states.CYCLE4) == 1
    assert states.cycles_to_legal(trace[1:], states.CYCLE4) == 0


def test_cycles_to_legal_rejects_the_wrong_modulus():
    import prescaler_states as states

    trace = [(1, 0, 0), (1, 1, 0), (0, 1, 1), (0, 0, 1), (1, 0, 0), (1, 1, 0), (0, 1, 1), (0, 0, 1)]
    assert states.cycles_to_legal(trace, states.CYCLE5) is None
    stuck = [(1, 0, 1)] * 8
    assert states.cycles_to_legal(stuck, states.CYCLE4) is None


def test_cycles_to_hold():
    import prescaler_states as states

    assert states.cycles_to_hold([(1, 1, 0), (0, 0, 1), (0, 0, 1), (0, 0, 1)]) == 1
    assert states.cycles_to_hold([(1, 0, 0), (1, 1, 0), (0, 0, 1), (0, 0, 1), (0, 0, 1)]) == 2
    assert states.cycles_to_hold([(0, 1, 1), (0, 0, 1), (0, 1, 1), (0, 0, 1)]) is None


def test_sampled_states_reads_levels_at_falling_edges():
    import prescaler_states as states

    time = np.linspace(0.0, 1e-9, 10001)
    clk = np.where((time > 0.2e-9) & ((time - 0.2e-9) % 0.2e-9 < 0.1e-9), 0.7, 0.0)
    a = np.where(time > 0.25e-9, 0.7, 0.0)
    b = np.zeros_like(time)
    c = np.where(time > 0.45e-9, 0.7, 0.0)
    read = states.sampled_states(time, clk, a, b, c)
    assert read[:3] == [(0, 0, 0), (1, 0, 0), (1, 0, 1)]


def test_sampled_states_skip_a_glitch_at_the_start():
    import prescaler_states as states

    time = np.linspace(0.0, 1e-9, 10001)
    clk = np.where((time > 0.2e-9) & ((time - 0.2e-9) % 0.2e-9 < 0.1e-9), 0.7, 0.0)
    clk[(time > 3e-12) & (time < 4e-12)] = 0.7
    a = np.where(time > 0.25e-9, 0.7, 0.0)
    b = np.zeros_like(time)
    c = np.where(time > 0.45e-9, 0.7, 0.0)
    read = states.sampled_states(time, clk, a, b, c)
    assert read[:3] == [(0, 0, 0), (1, 0, 0), (1, 0, 1)]


def test_sampled_states_needs_a_clock():
    import prescaler_states as states

    time = np.linspace(0.0, 1e-9, 101)
    flat = np.zeros_like(time)
    with pytest.raises(common.BenchError):
        states.sampled_states(time, flat, flat, flat, flat)


def test_measure_marks_a_missing_window_as_a_miss(tmp_path):
    segments, windows = prescaler.phases([6.9e9])
    stop = windows[-1][4] + 0.2e-9
    time = np.linspace(0.0, stop, 20000)
    clock = np.where((time * 6.9e9) % 1.0 < 0.5, 0.665, 0.0)
    zeros = np.zeros_like(time)
    write_wrdata(tmp_path / "p.dat", time, [clock, zeros, zeros, zeros])
    results = prescaler.measure(tmp_path / "p.dat", 0.665, windows, stop, strict=False)
    assert all(np.isnan(value) for _, _, value in results)
    assert prescaler.fmax(results) is None
