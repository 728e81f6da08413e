import numpy as np
import pytest

import loop_measure


def test_bus_lsb_first():
    high = np.full(3, 0.7)
    low = np.zeros(3)
    assert list(loop_measure.bus_values([high, low, low], 0.35)) == [1, 1, 1]
    assert list(loop_measure.bus_values([low, low, high], 0.35)) == [4, 4, 4]


def test_signed_twos_complement():
    assert list(loop_measure.signed([0, 1, 127, 128, 255], 8)) == [0, 1, 127, -128, -1]


def test_signed_out_of_range_fails():
    with pytest.raises(loop_measure.LoopError):
        loop_measure.signed([256], 8)


def test_bus_garbled_fails():
    with pytest.raises(loop_measure.LoopError):
        loop_measure.bus_values([np.array([0.0, np.nan])], 0.35)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.bus_values([np.zeros(3), np.zeros(4)], 0.35)


def test_strobe_samples_read_after_each_toggle():
    time = np.arange(0, 100.0, 0.5)
    strobe = np.where((time // 10) % 2 == 1, 0.7, 0.0)
    values = (time // 10).astype(int)
    reads, read = loop_measure.strobe_samples(time, strobe, values, 0.35, 1.0)
    assert list(read[:4]) == [1, 2, 3, 4]
    assert reads[0] == pytest.approx(10.75, abs=0.5)


def test_strobe_that_never_toggles_fails():
    time = np.arange(0, 10.0, 1.0)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.strobe_samples(time, np.zeros(10), np.zeros(10), 0.35, 0.1)


def test_hold_steps_sees_sign_and_window():
    errors = [10, 8, -5, 1, -2, 0]
    assert loop_measure.hold_steps(errors, 3) == 2
    assert loop_measure.hold_steps(errors, 4) == 5
    assert loop_measure.hold_steps([-3, 1], 2) == 3
    assert loop_measure.hold_steps([1, -3], 2) == 3


def test_hold_steps_short_run_fails():
    with pytest.raises(loop_measure.LoopError):
        loop_measure.hold_steps([1, 2], 3)


def test_settled_cycle():
    assert loop_measure.settled_cycle([10, 5, 3, 2, 1, -2, 0], 2) == 3
    assert loop_measure.settled_cycle([0, 1, 3], 2) is None
    assert loop_measure.settled_cycle([0, 1], 2) == 0


def test_final_level():
    time = np.array([0.0, 1.0, 2.0])
    assert loop_measure.final_level(time, [0, 0.7, 0.7], 0.35, 2.0) == 1
    assert loop_measure.final_level(time, [0.7, 0.7, 0.0], 0.35, 2.0) == 0
    with pytest.raises(loop_measure.LoopError):
        loop_measure.final_level(time, [0, 0, 0], 0.35, 3.0)


def divider_run(counts, period=1 / 5.75e9):
    """DCO edges and the divider edges that close each listed count."""
    dco = np.arange(sum(counts) + 4) * period
    closing = np.concatenate(([0], np.cumsum(counts)))
    return dco, dco[closing] + 0.3 * period


def test_count_errors_per_period():
    dco, divider = divider_run([23, 23, 24, 23])
    assert list(loop_measure.count_errors(dco, divider, 23)) == [0, 0, 1, 0]


def test_worst_count_error_in_both_orders():
    dco, divider = divider_run([23, 22, 25, 23])
    assert loop_measure.worst_count_error(dco, divider, 23) == 2
    dco, divider = divider_run([23, 25, 22, 23])
    assert loop_measure.worst_count_error(dco, divider, 23) == 2
    dco, divider = divider_run([12, 12, 12])
    assert loop_measure.worst_count_error(dco, divider, 12) == 0
    assert loop_measure.worst_count_error(dco, divider, 6) == 6


def test_count_errors_garbled_fails():
    dco, divider = divider_run([23, 23])
    with pytest.raises(loop_measure.LoopError):
        loop_measure.count_errors(dco, divider[:1], 23)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.count_errors(dco[::-1], divider, 23)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.count_errors(dco[:10], divider, 23)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.count_errors(np.append(dco, np.nan), divider, 23)


def test_correction_sign():
    # a late divider (positive error) must raise the code
    assert loop_measure.correction_sign([5, 4, 3, 2], [102, 102, 101, 100], 100) == 1
    assert loop_measure.correction_sign([-5, -4], [98, 99], 100) == 1
    assert loop_measure.correction_sign([5, 4, 3], [98, 99, 100], 100) == 0
    assert loop_measure.correction_sign([5, -4], [102, 102], 100) == 0
    assert loop_measure.correction_sign([-4, 5], [102, 102], 100) == 0


def test_correction_sign_needs_judged_samples():
    with pytest.raises(loop_measure.LoopError):
        loop_measure.correction_sign([0, 0], [101, 99], 100)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.correction_sign([3, 4], [100, 100], 100)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.correction_sign([3, 4], [101], 100)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.correction_sign([3, np.nan], [101, 101], 100)


def modulated_edges(beta, modulation_hz=250e6, carrier_hz=5.75e9, count=2400):
    period = 1 / carrier_hz
    ideal = 1e-9 + np.arange(count) * period
    return ideal + beta * period / (2 * np.pi) * np.sin(2 * np.pi * modulation_hz * ideal)


def test_reference_spur_known_modulation():
    # beta = 0.1 rad gives sidebands of 0.05, -26.02 dBc
    spur = loop_measure.reference_spur_dbc(modulated_edges(0.1), 250e6, 2e-9, 10)
    assert spur == pytest.approx(20 * np.log10(0.05), abs=0.1)
    spur = loop_measure.reference_spur_dbc(modulated_edges(0.02), 250e6, 2e-9, 10)
    assert spur == pytest.approx(20 * np.log10(0.01), abs=0.1)


def test_reference_spur_ignores_other_tones_and_drift():
    edges = modulated_edges(0.1, modulation_hz=125e6) + modulated_edges(0.01) - modulated_edges(0.0)
    edges = edges + 3e-3 * (edges - edges[0])
    spur = loop_measure.reference_spur_dbc(edges, 250e6, 2e-9, 10)
    assert spur == pytest.approx(20 * np.log10(0.005), abs=0.3)


def test_reference_spur_garbled_fails():
    edges = modulated_edges(0.1)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.reference_spur_dbc(edges, 250e6, 2e-9, 1000)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.reference_spur_dbc(edges[::50], 250e6, 2e-9, 10)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.reference_spur_dbc(np.append(edges, np.nan), 250e6, 2e-9, 10)
    assert loop_measure.reference_spur_dbc(modulated_edges(0.0), 250e6, 2e-9, 10) < -100


def test_mean_power_of_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    current = np.array([-2e-3, -2e-3, -6e-3, -6e-3])
    voltage = np.full(4, 0.7)
    # from 0 to 4: 2 mA for 1, a ramp over 0.5, 6 mA for 2.5
    expected = 0.7 * (2e-3 * 1 + 4e-3 * 0.5 + 6e-3 * 2.5) / 4
    assert loop_measure.mean_power(time, voltage, current, 0.0, 4.0) == pytest.approx(expected)
    assert loop_measure.mean_power(time, voltage, current, 2.0, 4.0) == pytest.approx(0.7 * 6e-3)
    assert loop_measure.mean_power(time, voltage, -current, 2.0, 4.0) == pytest.approx(-0.7 * 6e-3)


def test_mean_power_garbled_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(loop_measure.LoopError):
        loop_measure.mean_power(time, [0.7] * 3, [-1e-3, np.nan, -1e-3], 0.0, 2.0)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.mean_power(time, [0.7] * 3, [-1e-3] * 2, 0.0, 2.0)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.mean_power(time, [0.7] * 3, [-1e-3] * 3, 0.0, 3.0)


def test_ip_power_adds_the_supplies_and_the_logic():
    print("IP power from its parts")
    power = loop_measure.ip_power_mw(2.08e-3, 12e-6, 2.02)
    assert power["analog_power_mw"] == pytest.approx(2.08)
    assert power["drivers_power_mw"] == pytest.approx(0.012)
    assert power["logic_power_mw"] == 2.02
    assert power["power_mw"] == pytest.approx(4.112)


def test_ip_power_follows_a_doubled_driver_current():
    print("doubled driver current")
    time = np.linspace(0.0, 40e-9, 401)
    voltage = np.full(time.shape, 0.7)
    analog = loop_measure.mean_power(time, voltage, np.full(time.shape, -3e-3), 0.0, 40e-9)
    drivers = np.where((time % 4e-9) < 1e-9, -40e-6, -2e-6)
    once = loop_measure.ip_power_mw(analog, loop_measure.mean_power(time, voltage, drivers, 0.0, 40e-9), 2.0)
    twice = loop_measure.ip_power_mw(analog, loop_measure.mean_power(time, voltage, 2 * drivers, 0.0, 40e-9), 2.0)
    assert twice["drivers_power_mw"] == pytest.approx(2 * once["drivers_power_mw"], rel=1e-9)
    assert twice["power_mw"] - once["power_mw"] == pytest.approx(once["drivers_power_mw"], rel=1e-9)
    assert once["analog_power_mw"] == pytest.approx(2.1)


def test_ip_power_without_a_part_fails():
    print("missing or garbled parts")
    for analog, drivers, logic in ((np.nan, 1e-5, 2.0), (2e-3, 0.0, 2.0), (2e-3, 1e-5, 0.0),
                                   (2e-3, -1e-5, 2.0), (2e-3, 1e-5, np.inf)):
        with pytest.raises(loop_measure.LoopError):
            loop_measure.ip_power_mw(analog, drivers, logic)


def test_agree_pct():
    # largest difference 1 step on a 10-step start
    assert loop_measure.agree_pct([10, 8, 6, 4], [10, 7, 6, 4]) == pytest.approx(10.0)
    assert loop_measure.agree_pct([10, 8, 6, 3], [10, 7, 6, 5]) == pytest.approx(20.0)
    assert loop_measure.agree_pct([10, 8, 6, 5], [10, 7, 6, 3]) == pytest.approx(20.0)
    assert loop_measure.agree_pct([-6, -4], [-6, 4]) == pytest.approx(8 / 6 * 100)
    assert loop_measure.agree_pct([5, 3], [10, 8]) == pytest.approx(50.0)


def test_agree_pct_garbled_fails():
    with pytest.raises(loop_measure.LoopError):
        loop_measure.agree_pct([10, 8, 6], [10, 8])
    with pytest.raises(loop_measure.LoopError):
        loop_measure.agree_pct([], [])
    with pytest.raises(loop_measure.LoopError):
        loop_measure.agree_pct([1, 2], [0, 2])
    with pytest.raises(loop_measure.LoopError):
        loop_measure.agree_pct([1, np.nan], [1, 2])


def test_divider_phases_from_nearest_edges():
    reference = np.arange(5) * 4e-9
    divider = reference + np.array([100e-12, 90e-12, -20e-12, 0.0, 60e-12])
    divider = np.concatenate(([-3.9e-9], divider, [20.1e-9]))
    phases = loop_measure.divider_phases(reference, divider, 4e-9)
    assert phases == pytest.approx([100e-12, 90e-12, -20e-12, 0.0, 60e-12], abs=1e-18)


def test_divider_phases_missing_edge_fails():
    reference = np.arange(4) * 4e-9
    divider = np.array([0.1e-9, 4.1e-9, 10.0e-9, 12.1e-9])
    with pytest.raises(loop_measure.LoopError):
        loop_measure.divider_phases(reference, divider, 4e-9)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.divider_phases(reference, [0.1e-9, 0.2e-9], 4e-9)


def test_regular_from_after_last_correction():
    edges = np.cumsum([0.0, 0.5e-9, 0.5e-9, 4e-9, 4.2e-9, 4e-9, 4e-9 - 150e-12, 4e-9, 4e-9, 4e-9])
    assert loop_measure.regular_from(edges, 4e-9, 2e-12) == 6
    assert loop_measure.regular_from(np.arange(5) * 4e-9, 4e-9, 2e-12) == 0
    with pytest.raises(loop_measure.LoopError):
        loop_measure.regular_from([0.0, 4e-9, 8.5e-9], 4e-9, 2e-12)


def test_word_of_error_inverts_the_decode():
    for ones in range(41):
        for sign in (0, 1):
            error = ones - 20 if sign else -ones - 20
            back = loop_measure.word_of_error(error)
            assert (back[0] - 20 if back[1] else -back[0] - 20) == error
    assert loop_measure.word_of_error(5) == (25, 1)
    assert loop_measure.word_of_error(-27) == (7, 0)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.word_of_error(21)


def test_lock_lag_from_code_edges():
    # two-code bins straddle zero, one-code bins have a zero bin
    assert loop_measure.lock_lag([(80e-12, -3, -1), (95e-12, -1, 1), (110e-12, 1, 3)]) == pytest.approx(95e-12)
    assert loop_measure.lock_lag([(80e-12, -2, -1), (88e-12, -1, 0), (96e-12, 0, 1)]) == pytest.approx(92e-12)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.lock_lag([(80e-12, 1, 3), (95e-12, 3, 5)])


def test_tap_lags_place_each_code_edge():
    step = 7e-12
    # made-up words of a chain whose taps turn every two taps, 13 steps of lead at 20 ones
    lags = np.arange(60e-12, 160e-12, step / 2)
    ones = [int(np.clip(2 * np.floor((lag - 3e-12) / (2 * step)) + 7, 0, 40)) for lag in lags]
    taps = loop_measure.tap_lags(list(zip(lags, ones)), step)
    assert taps.shape == (40,)
    assert np.all(np.diff(taps) > 0)
    model_ones = np.searchsorted(taps, lags, side="left")
    assert np.max(np.abs(model_ones - np.array(ones))) == 0
    assert taps[0] < 0


def test_tap_lags_garbled_fails():
    with pytest.raises(loop_measure.LoopError):
        loop_measure.tap_lags([(1e-12, 3)], 7e-12)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.tap_lags([(1e-12, 5), (2e-12, 4)], 7e-12)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.tap_lags([(1e-12, 5), (2e-12, 5)], 7e-12)


def test_phase_agree_pct():
    transistor = np.array([60e-12, 45e-12, 30e-12, 20e-12])
    model = np.array([60e-12, 48e-12, 36e-12, 22e-12])
    assert loop_measure.phase_agree_pct(model, transistor, 60e-12) == pytest.approx(10.0)
    assert loop_measure.phase_agree_pct(model, transistor, -60e-12) == pytest.approx(10.0)


def test_phase_agree_pct_garbled_fails():
    with pytest.raises(loop_measure.LoopError):
        loop_measure.phase_agree_pct([1e-12, 2e-12], [1e-12], 1e-12)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.phase_agree_pct([1e-12, np.nan], [1e-12, 2e-12], 1e-12)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.phase_agree_pct([1e-12, 2e-12], [1e-12, 2e-12], 0.0)


def test_words_by_edge_take_the_toggle_in_each_period():
    edges = np.arange(6) * 4e-9
    toggles = edges[:4] + 2e-9
    words = loop_measure.words_by_edge(toggles, [5, 4, 3, 2], edges)
    assert words == [5, 4, 3, 2, None]
    words = loop_measure.words_by_edge(toggles[1:], [4, 3, 2], edges)
    assert words == [None, 4, 3, 2, None]
    with pytest.raises(loop_measure.LoopError):
        loop_measure.words_by_edge([8.5e-9, 9.0e-9], [1, 2], edges)


def test_code_edges_halfway_between_lags():
    points = [(10e-12, 5), (14e-12, 5), (18e-12, 7), (22e-12, 7), (26e-12, 9)]
    edges = loop_measure.code_edges(points)
    assert edges == [(pytest.approx(16e-12), -15, -13), (pytest.approx(24e-12), -13, -11)]
    with pytest.raises(loop_measure.LoopError):
        loop_measure.code_edges([(10e-12, 5), (14e-12, 7), (18e-12, 6)])
    with pytest.raises(loop_measure.LoopError):
        loop_measure.code_edges([(10e-12, 5), (14e-12, 7)])


def test_tap_shift_finds_a_made_up_offset():
    taps = (np.arange(40) - 6.5) * 7e-12
    phases = np.linspace(110e-12, 160e-12, 12)
    ones = np.searchsorted(taps + 9e-12, phases, side="left")
    shift, miss = loop_measure.tap_shift(taps, phases, ones - 20)
    assert miss == 0
    assert abs(shift - 9e-12) < 3.5e-12
    with pytest.raises(loop_measure.LoopError):
        loop_measure.tap_shift(taps, [], [])


def test_period_frequencies_of_known_clock():
    edges = np.arange(0, 12e-9, 1 / 5.75e9)
    frequencies = loop_measure.period_frequencies(edges, [0.1e-9, 4.1e-9, 8.1e-9])
    assert frequencies == pytest.approx([5.75e9, 5.75e9], rel=1e-9)
    with pytest.raises(loop_measure.LoopError):
        loop_measure.period_frequencies(edges, [0.1e-9, 0.2e-9])
