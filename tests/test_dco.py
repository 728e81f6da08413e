import numpy as np
import pytest

import dco
import waves


def sine(frequency, stop, points=40001, offset=0.25, amplitude=0.2):
    time = np.linspace(0.0, stop, points)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time)


# codes and drivers

def test_code_bits_of_a_known_code():
    bits = dco.code_bits((2, 37, 129))
    assert (bits["range1"], bits["range0"]) == (1, 0)
    assert [bits[f"band{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [bits[f"fine{bit}"] for bit in range(8)] == [1, 0, 0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("code", [(4, 0, 0), (0, 64, 0), (0, 0, 256), (-1, 0, 0)])
def test_code_bits_rejects_codes_out_of_range(code):
    with pytest.raises(dco.BenchError):
        dco.code_bits(code)


def test_ports_with_equal_sequences_share_a_driver():
    groups = dco.driver_groups([(1, 0, 0), (1, 1, 255)])
    by_port = {port: sequence for sequence, ports in groups for port in ports}
    assert len(by_port) == len(dco.PORTS)
    fine_groups = [ports for sequence, ports in groups if "fine0" in ports]
    assert set(fine_groups[0]) >= {f"fine{bit}" for bit in range(8)}
    assert by_port["band0"] == (0, 1)
    assert by_port["range0"] == (1, 1)
    assert by_port["range1"] == (0, 0)


def test_separate_ports_get_their_own_driver():
    codes = [(1, 63, 127), (1, 63, 128)]
    fine = [f"fine{bit}" for bit in range(8)]
    shared = dco.driver_groups(codes)
    apart = dco.driver_groups(codes, fine)
    assert len(apart) == len(shared) + 6
    assert all(len(ports) == 1 for _, ports in apart if ports[0] in fine)


def test_pwl_drives_the_inverse_level_into_the_kit_inverter():
    windows = [(1e-9, 1.1e-9, 2e-9), (2e-9, 2.1e-9, 3e-9)]
    text = dco.pwl((1, 0), windows, 0.7).split()
    values = [float(value) for value in text[1::2]]
    assert values[0] == 0.0
    assert values[-1] == pytest.approx(0.7)


# schedule

def test_schedule_waits_for_a_supply_step():
    codes = [(1, 0, 0), (1, 0, 0), (1, 0, 0)]
    windows = dco.schedule(codes, [4e9] * 3, supplies=[0.665, 0.735, 0.735])
    settles = [measure - start for start, measure, _ in windows]
    assert settles[1] == pytest.approx(dco.SUPPLY_SETTLE_S)
    assert settles[2] == pytest.approx(dco.SETTLE_S)
    with pytest.raises(dco.BenchError):
        dco.schedule(codes, [4e9] * 3, supplies=[0.665, 0.735])


def test_pwl_follows_the_supply_of_each_window():
    windows = [(4e-9, 4.1e-9, 5e-9), (5e-9, 6.2e-9, 7e-9), (7e-9, 7.1e-9, 8e-9)]
    values = [float(value) for value in dco.pwl((0, 0, 1), windows, [0.665, 0.735, 0.735]).split()[1::2]]
    assert values == pytest.approx([0.665, 0.665, 0.735, 0.735, 0.0])
    assert dco.pwl((0, 1), windows[:2], 0.7) == dco.pwl((0, 1), windows[:2], [0.7, 0.7])


def test_schedule_windows_follow_each_other_and_hold_the_periods():
    windows = dco.schedule([(1, 0, 0), (1, 1, 0), (1, 2, 0)], [2e9, 4e9, 4e9])
    for (start, measure, stop), (next_start, _, _) in zip(windows, windows[1:]):
        assert stop == pytest.approx(next_start)
        assert measure > start
    start, measure, stop = windows[0]
    assert stop - measure == pytest.approx(dco.PERIODS / 2e9)


def test_schedule_waits_longer_after_a_range_or_a_large_bit():
    windows = dco.schedule([(1, 31, 0), (1, 32, 0), (2, 32, 0), (2, 33, 0)], [4e9] * 4)
    settles = [measure - start for start, measure, _ in windows]
    assert settles[1] > settles[3]
    assert settles[2] == pytest.approx(dco.RANGE_SETTLE_S)
    assert settles[3] == pytest.approx(dco.SETTLE_S)


def test_schedule_waits_for_the_bias_after_many_cells_turn_on():
    windows = dco.schedule([(1, 63, 0), (1, 63, 255), (1, 63, 0), (1, 63, 1)], [6e9] * 4)
    settles = [measure - start for start, measure, _ in windows]
    assert settles[1] > settles[3] > settles[2]
    assert settles[2] == pytest.approx(dco.SETTLE_S)


def test_schedule_waits_longer_when_a_band_switch_opens_than_when_it_closes():
    windows = dco.schedule([(1, 47, 0), (1, 48, 0), (1, 47, 0)], [4e9] * 3)
    settles = [measure - start for start, measure, _ in windows]
    assert settles[1] == pytest.approx(dco.SETTLE_S + dco.BAND_OFF_SETTLE_S["band4"])
    assert settles[2] == pytest.approx(dco.SETTLE_S + dco.BAND_OFF_SETTLE_S["band3"])


def test_run_deck_retries_a_time_step_failure_at_a_smaller_step(monkeypatch, tmp_path):
    steps = []

    def fake_run(deck, workdir, name):
        steps.append(float(deck))
        if len(steps) == 1:
            raise dco.ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 4e-09")
        return "log"

    monkeypatch.setattr(dco.ngspice, "run", fake_run)
    assert dco.run_deck(lambda step: repr(step), tmp_path, "deck") == "log"
    assert steps == [dco.STEP_S, dco.RETRY_STEPS_S[0]]


def test_run_deck_passes_other_failures_on(monkeypatch, tmp_path):
    def fake_run(deck, workdir, name):
        raise dco.ngspice.SimulationError("unknown subckt")

    monkeypatch.setattr(dco.ngspice, "run", fake_run)
    with pytest.raises(dco.ngspice.SimulationError):
        dco.run_deck(lambda step: repr(step), tmp_path, "deck")


def test_cells_switched_on_counts_units_and_binary_bits():
    assert dco.cells_switched_on(0, 255) == 19
    assert dco.cells_switched_on(127, 128) == 1
    assert dco.cells_switched_on(128, 127) == 4
    assert dco.cells_switched_on(255, 0) == 0
    assert dco.cells_switched_on(64, 63) == 4


def test_schedule_rejects_missing_or_bad_guesses():
    with pytest.raises(dco.BenchError):
        dco.schedule([(1, 0, 0), (1, 1, 0)], [2e9])
    with pytest.raises(dco.BenchError):
        dco.schedule([(1, 0, 0)], [0.0])


# waveform measurements

def test_window_frequency_of_a_sine():
    time, value = sine(5e9, 4e-9)
    assert dco.window_frequency(time, [value], 1e-9, 1.35e-9, [0.25]) == pytest.approx(5e9, rel=1e-4)


def test_window_frequency_tells_two_rates_apart():
    time, value = sine(3e9, 4e-9)
    measured = dco.window_frequency(time, [value], 0.5e-9, 1.05e-9, [0.25])
    assert measured == pytest.approx(3e9, rel=1e-4)
    assert abs(measured - 6e9) > 1e9 and abs(measured - 1.5e9) > 1e9


def test_window_frequency_needs_a_full_period():
    time, value = sine(2e9, 4e-9)
    with pytest.raises(waves.MeasurementError):
        dco.window_frequency(time, [value], 1e-9, 1.3e-9, [0.25])


def test_window_frequency_finds_a_period_in_one_of_three_ring_nodes():
    frequency = 4e9
    time = np.linspace(0.0, 4e-9, 80001)
    nodes = [0.25 + 0.2 * np.sin(2 * np.pi * frequency * time - 2 * np.pi * stage / 3) for stage in range(3)]
    start = 1e-9 + 0.1 / frequency
    stop = start + 1.2 / frequency
    with pytest.raises(waves.MeasurementError):
        dco.window_frequency(time, nodes[:1], start, stop, [0.25])
    assert dco.window_frequency(time, nodes, start, stop, [0.25] * 3) == pytest.approx(frequency, rel=1e-4)


def test_window_mean_of_a_ramp():
    time = np.linspace(0.0, 1.0, 1001)
    assert dco.window_mean(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8, rel=1e-6)
    with pytest.raises(waves.MeasurementError):
        dco.window_mean(time, time, 2.0, 3.0)


def test_check_clock_accepts_a_full_swing_clock_and_rejects_faults():
    time, ring = sine(4e9, 3e-9)
    clock = np.where(np.sin(2 * np.pi * 4e9 * time) > 0, 0.7, 0.0)
    dco.check_clock(time, clock, ring, 0.7, 0.2e-9)
    with pytest.raises(waves.MeasurementError):
        dco.check_clock(time, 0.3 * clock, ring, 0.7, 0.2e-9)
    half = np.where(np.sin(2 * np.pi * 2e9 * time) > 0, 0.7, 0.0)
    with pytest.raises(waves.MeasurementError):
        dco.check_clock(time, half, ring, 0.7, 0.2e-9)


# range rule

def test_choose_range_takes_the_lowest_range_above_target():
    assert dco.choose_range([5.0e9, 5.6e9, 6.1e9, 6.7e9]) == 2
    assert dco.choose_range([5.8e9, 6.3e9, 6.9e9, 7.5e9]) == 0


def test_choose_range_falls_back_to_the_highest_range():
    assert dco.choose_range([4.0e9, 4.5e9, 5.0e9, 5.5e9]) == 3


@pytest.mark.parametrize("checks, picked", [
    ({1: 5.2e9, 2: 6.3e9}, 2),
    ({0: 5.9e9}, 0),
    ({0: 5.0e9, 1: 5.9e9}, 1),
    ({2: 5.0e9, 3: 5.5e9}, 3),
])
def test_range_from_checks_picks_as_the_start_up_rule(checks, picked):
    assert dco.range_from_checks(checks) == picked
    every = [4.0e9, 4.5e9, 5.0e9, 5.5e9]
    every[min(checks):max(checks) + 1] = [checks[rng] for rng in sorted(checks)]
    if all(lower < upper for lower, upper in zip(every, every[1:])):
        assert dco.choose_range(every) == picked


@pytest.mark.parametrize("checks", [{1: 5.9e9, 2: 6.3e9}, {1: 5.0e9, 2: 5.5e9}, {2: 6.0e9}])
def test_range_from_checks_leaves_the_range_open_without_the_deciding_ranges(checks):
    assert dco.range_from_checks(checks) is None


@pytest.mark.parametrize("checks", [
    {},
    {1: 5.2e9, 3: 6.9e9},
    {2: 6.3e9, 3: 3.1e9},
    {1: 6.3e9, 2: 5.2e9},
    {1: float("nan"), 2: 6.3e9},
    {3: 6.0e9, 4: 7.0e9},
])
def test_range_from_checks_rejects_garbled_input(checks):
    with pytest.raises(dco.BenchError):
        dco.range_from_checks(checks)


def test_choose_range_rejects_garbled_input():
    with pytest.raises(dco.BenchError):
        dco.choose_range([5e9, 6e9, 7e9])
    with pytest.raises(dco.BenchError):
        dco.choose_range([5e9, float("nan"), 7e9, 8e9])


# band table

def test_band_overlap_of_a_known_table():
    low = [3.00e9, 3.10e9, 3.20e9]
    high = [3.12e9, 3.25e9, 3.33e9]
    assert dco.band_overlaps(low, high) == pytest.approx([20.0, 50.0])


def test_band_overlap_is_negative_for_a_gap():
    assert dco.band_overlaps([3.0e9, 3.1e9], [3.05e9, 3.2e9])[0] == pytest.approx(-50.0)


def test_band_overlap_rejects_a_band_out_of_order_or_a_garbled_table():
    with pytest.raises(dco.BenchError):
        dco.band_overlaps([3.1e9, 3.0e9], [3.2e9, 3.1e9])
    with pytest.raises(dco.BenchError):
        dco.band_overlaps([3.0e9, 3.1e9], [3.2e9])
    with pytest.raises(dco.BenchError):
        dco.band_overlaps([3.0e9, float("nan")], [3.2e9, 3.3e9])


def test_bank_step_recovers_the_capacitor_step():
    step = 0.04
    top = 6e9
    f60 = top / (1 + 3 * step)
    f44 = top / (1 + 19 * step)
    assert dco.bank_step(f60, f44, 3, 19) == pytest.approx(step, rel=1e-9)
    with pytest.raises(dco.BenchError):
        dco.bank_step(f44, f60, 3, 19)


def test_band_guess_rises_with_the_band_and_meets_the_anchor():
    guess = dco.band_guess(5e9, 60, 0.04, range(64), margin=1.0)
    assert guess[60] == pytest.approx(5e9)
    assert all(later > earlier for earlier, later in zip(guess, guess[1:]))


def test_band_guess_falls_below_the_low_band_down_to_its_share_at_band_0():
    plain = dco.band_guess(5e9, 60, 0.04, range(64))
    lower = dco.band_guess(5e9, 60, 0.04, range(64), band_low=44, fall=0.15)
    assert lower[44:] == pytest.approx(plain[44:])
    assert lower[0] == pytest.approx(0.85 * plain[0])
    assert lower[22] == pytest.approx(0.925 * plain[22])
    assert all(later > earlier for earlier, later in zip(lower, lower[1:]))


def test_full_table_windows_hold_a_period_where_the_bank_model_reads_fast():
    # the bank at slow, 125 C ran 1.287 times slower than the model at band 0 and 1.22 at band 16
    model = dco.band_guess(5e9, 60, 0.04, range(64), margin=1.0)
    guess = dco.band_guess(5e9, 60, 0.04, range(64), band_low=44, fall=dco.LOW_BAND_FALL)
    for band, ratio in ((0, 1.287), (16, 1.216), (32, 1.122)):
        actual = model[band] / ratio
        assert dco.PERIODS * actual / guess[band] > 1.2


# fine DAC

UNIT = 16.0
BINARY = [1.0, 2.0, 4.0, 8.0]


def test_dac_levels_of_an_ideal_segmented_dac_count_up():
    levels = dco.dac_levels(BINARY, [UNIT] * 15)
    assert levels == pytest.approx(np.arange(256))
    assert np.max(np.abs(dco.dnl(levels))) < 1e-12


def test_dnl_of_a_heavy_unit_shows_at_its_own_step_only():
    units = [UNIT] * 15
    units[7] += 1.0
    dnl = dco.dnl(dco.dac_levels(BINARY, units))
    lsb = 256.0 / 255.0
    assert dnl[127] == pytest.approx(2.0 / lsb - 1.0)
    assert np.argmax(np.abs(dnl)) == 127
    assert abs(dnl[143]) < 0.01


def test_dnl_of_a_light_binary_msb_shows_at_every_carry():
    dnl = dco.dnl(dco.dac_levels([1.0, 2.0, 4.0, 7.0], [UNIT] * 15))
    assert dnl[15] > 0.9 and dnl[127] > 0.9
    assert dnl[7] < -0.9


def test_dnl_of_a_reversed_binary_order_is_large():
    assert np.max(np.abs(dco.dnl(dco.dac_levels(BINARY[::-1], [UNIT] * 15)))) > 5


def test_dac_levels_and_dnl_reject_bad_input():
    with pytest.raises(dco.BenchError):
        dco.dac_levels(BINARY[:3], [UNIT] * 15)
    with pytest.raises(dco.BenchError):
        dco.dac_levels(BINARY, [UNIT] * 14 + [0.0])
    with pytest.raises(dco.BenchError):
        dco.dac_levels(BINARY, [UNIT] * 14 + [float("nan")])
    with pytest.raises(dco.BenchError):
        dco.dnl([0.0, 1.0, float("nan")])
    with pytest.raises(dco.BenchError):
        dco.dnl([2.0, 1.0, 0.0])


# carry kick

def ring_edges(period, step_time, new_period, kick, stop=8e-9, first=0.1e-9):
    """Edge times of a clock whose period changes at step_time, phase continuous, and whose edges after
    the step come kick late."""
    phase_at_step = (step_time - first) / period
    count = int(phase_at_step + (stop - step_time) / new_period)
    index = np.arange(count + 1)
    edges = np.where(
        index <= phase_at_step,
        first + index * period,
        step_time + (index - phase_at_step) * new_period + kick,
    )
    return edges


def test_phase_kick_of_a_clean_frequency_step_is_zero():
    edges = ring_edges(150e-12, 4.03e-9, 149.9e-12, 0.0)
    assert dco.phase_kick(edges, 4.03e-9) == pytest.approx(0.0, abs=2e-15)


@pytest.mark.parametrize("kick", [0.4e-12, -0.25e-12])
def test_phase_kick_returns_a_late_kick_positive_and_an_early_one_negative(kick):
    edges = ring_edges(150e-12, 4.03e-9, 149.9e-12, kick)
    assert dco.phase_kick(edges, 4.03e-9) == pytest.approx(kick, abs=5e-15)


def test_phase_kick_is_not_fooled_by_a_frequency_step_alone():
    faster = ring_edges(150e-12, 4.03e-9, 140e-12, 0.0)
    assert abs(dco.phase_kick(faster, 4.03e-9)) < 0.02e-12


def test_phase_kick_fails_without_edges_around_the_step():
    edges = ring_edges(150e-12, 4.03e-9, 150e-12, 0.0)
    with pytest.raises(waves.MeasurementError):
        dco.phase_kick(edges[edges < 4e-9], 4.03e-9)
    with pytest.raises(waves.MeasurementError):
        dco.phase_kick(edges[::-1], 4.03e-9)


def test_kick_schedule_steps_every_segment_after_a_longer_start():
    windows = dco.kick_schedule()
    starts = [start for start, _, _ in windows]
    assert len(windows) == len(dco.KICK_FINE)
    assert starts[1] == pytest.approx(dco.KICK_FIRST_S)
    assert np.diff(starts[1:]) == pytest.approx([2.5e-9] * (len(starts) - 2))


def test_kick_fits_of_each_step_stay_apart_and_after_the_start():
    windows = dco.kick_schedule()
    assert windows[1][0] - dco.KICK_GUARD_S - dco.KICK_SPAN_S >= dco.START_S
    before_next = dco.KICK_SEGMENT_S - dco.KICK_GUARD_S - dco.KICK_SPAN_S
    assert dco.KICK_SETTLE_S + dco.KICK_SPAN_S <= dco.KICK_SEGMENT_S
    assert before_next >= 0.95e-9


def test_phase_kick_over_the_short_fit_reads_a_known_kick():
    edges = ring_edges(145e-12, 6.03e-9, 144.9e-12, 0.3e-12)
    assert dco.phase_kick(edges, 6.03e-9) == pytest.approx(0.3e-12, abs=5e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_kick_takes_the_largest_magnitude_in_either_order(order):
    steps = [(127, 128, 0.2e-12), (128, 127, -0.45e-12), (63, 64, 0.3e-12)][::order]
    assert dco.worst_kick(steps) == pytest.approx(0.45)


def test_worst_kick_fails_without_steps():
    with pytest.raises(dco.BenchError):
        dco.worst_kick([])


# band pairs

def test_pair_figures_of_known_bands():
    low = {10: 3.00e9, 11: 3.10e9, 12: 3.20e9}
    high = {10: 3.12e9, 11: 3.25e9}
    overlaps, steps = dco.pair_figures(low, high, [10, 11])
    assert overlaps[10] == pytest.approx(20.0)
    assert overlaps[11] == pytest.approx(50.0)
    assert steps[10] == pytest.approx(0.1 / 3.0)


def test_pair_figures_fail_on_a_missing_band_or_a_band_out_of_order():
    with pytest.raises(dco.BenchError):
        dco.pair_figures({10: 3.0e9}, {10: 3.1e9}, [10])
    with pytest.raises(dco.BenchError):
        dco.pair_figures({10: 3.1e9, 11: 3.0e9}, {10: 3.2e9}, [10])


def test_checked_pairs_hold_the_top_pairs_and_the_highest_carry_of_every_bit():
    pairs = dco.checked_pairs(top=2)
    assert pairs == [31, 47, 55, 59, 61, 62]


def test_checked_pairs_add_the_least_overlap_of_a_full_table_in_either_order():
    overlaps = {band: 100.0 + band for band in range(63)}
    overlaps[10] = 20.0
    overlaps[20] = 30.0
    for table in (overlaps, dict(reversed(list(overlaps.items())))):
        pairs = dco.checked_pairs(table, top=1, count=2)
        assert pairs == [10, 20, 31, 47, 55, 59, 61, 62]


def test_checked_pairs_reject_an_empty_table_or_a_bad_count():
    with pytest.raises(dco.BenchError):
        dco.checked_pairs({})
    with pytest.raises(dco.BenchError):
        dco.checked_pairs(top=0)


def known_sample(top_step=0.04, fine_share=0.08):
    """Figures of a sample whose bands step by top_step at the top and whose fine range is fine_share of f."""
    low = {0: 2.0e9, 31: 3.0e9, 32: 3.05e9, 62: 5.5e9, 63: 5.5e9 * (1 + top_step)}
    high = {band: value * (1 + fine_share) for band, value in low.items() if band != 32}
    weights = [1.0, 2.0, 4.0, 8.0] + [16.0] * 15
    ends = (2.1e9, 6.0e9)
    return dco.sample_figures(1, 2, low, high, ends, [31, 62], weights, 2.0e-3, (2, 62, 0))


def test_fine_range_steps_of_a_known_table():
    figures = known_sample()
    assert figures["fine_range_steps"] == pytest.approx(2.0)
    assert figures["top_step_pct"] == pytest.approx(4.0)
    assert figures["overlap_pct"] == pytest.approx(100.0)
    assert known_sample(top_step=0.08)["fine_range_steps"] == pytest.approx(1.0)


def test_fmin_and_fmax_come_from_the_end_codes_not_the_rails():
    figures = known_sample()
    assert figures["fmin_ghz"] == pytest.approx(2.1)
    assert figures["fmax_ghz"] == pytest.approx(6.0)


def test_sample_figures_fail_on_a_bad_end_frequency():
    low = {0: 2.0e9, 31: 3.0e9, 32: 3.05e9, 62: 5.5e9, 63: 5.7e9}
    high = {band: 1.08 * value for band, value in low.items()}
    weights = [1.0, 2.0, 4.0, 8.0] + [16.0] * 15
    with pytest.raises(dco.BenchError):
        dco.sample_figures(1, 2, low, high, (float("nan"), 6.0e9), [31, 62], weights, 2.0e-3, (2, 62, 0))


def test_fine_range_steps_fail_without_the_top_pair():
    low = {0: 2.0e9, 31: 3.0e9, 32: 3.05e9, 63: 6.0e9}
    high = {0: 2.1e9, 31: 3.2e9, 63: 6.4e9}
    with pytest.raises(dco.BenchError):
        dco.sample_figures(1, 2, low, high, (2.05e9, 6.3e9), [31, 62], [1.0] * 19, 2.0e-3, (2, 63, 0))


def test_sweep_codes_step_the_fine_code_three_times_and_end_on_fmin():
    codes = dco.sweep_codes(2, [63, 0, 3], [3, 63])
    assert codes == [
        (2, 0, 0), (2, 3, 0), (2, 63, 0), (2, 63, 223), (2, 63, 255), (2, 3, 255), (2, 0, 32),
    ]


def test_end_frequencies_read_fine_32_of_band_0_and_fine_223_of_band_63():
    codes = [(1, 0, 0), (1, 63, 223), (1, 63, 255), (1, 0, 32)]
    assert dco.end_frequencies(codes, [2.0e9, 6.2e9, 6.5e9, 2.1e9]) == (2.1e9, 6.2e9)
    with pytest.raises(dco.BenchError):
        dco.end_frequencies(codes[:3], [2.0e9, 6.2e9, 6.5e9])


# worst sample

def sample(**values):
    base = {
        "fmin_ghz": 2.5, "fmax_ghz": 6.5, "overlap_pct": 100.0, "top_step_pct": 3.0,
        "fine_range_steps": 2.0, "kdco_mhz": 2.0, "dnl_lsb": 0.2, "power_mw": 2.0, "range": 1,
    }
    base.update(values)
    return base


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_sample_in_either_order(order):
    samples = [
        sample(fmin_ghz=2.9, fmax_ghz=6.0, overlap_pct=50.0, dnl_lsb=0.1, range=3),
        sample(fmin_ghz=2.4, fmax_ghz=7.0, overlap_pct=80.0, dnl_lsb=0.6, range=0),
    ][::order]
    figures = dco.summary(samples)
    assert figures["fmin_ghz"] == 2.9
    assert figures["fmax_ghz"] == 6.0
    assert figures["overlap_pct"] == 50.0
    assert figures["dnl_lsb"] == 0.6
    assert figures["range"] == 3


def test_summary_fails_without_samples_or_with_a_bad_figure():
    with pytest.raises(dco.BenchError):
        dco.summary([])
    with pytest.raises(dco.BenchError):
        dco.summary([sample(fmin_ghz=float("nan"))])


# warm start

def warm_example(vdd=0.7):
    state = {node: 0.1 + 0.01 * index for index, node in enumerate(dco.WARM_NODES)}
    state["vdd"] = vdd
    return state


def test_schedule_opens_the_first_window_at_the_given_start():
    cold = dco.schedule([(1, 0, 0), (1, 1, 0)], [4e9] * 2)
    warm = dco.schedule([(1, 0, 0), (1, 1, 0)], [4e9] * 2, start=dco.WARM_START_S)
    assert cold[0][0] == pytest.approx(dco.START_S)
    assert warm[0][0] == pytest.approx(dco.WARM_START_S)
    for (a, b, c), (d, e, f) in zip(cold, warm):
        assert a - d == pytest.approx(dco.START_S - dco.WARM_START_S)
        assert c - b == pytest.approx(f - e)


def test_warm_conditions_start_the_ring_and_plates_cold_and_set_the_bias():
    state = warm_example()
    text = dco.warm_conditions(state)
    assert text.startswith(dco.initial_conditions("xdco", 0.7) + "\n")
    assert not any(node.startswith("xdco.b") for node in dco.WARM_NODES)
    for node in dco.WARM_NODES:
        assert f"v({node})={state[node]:.6g}" in text.split()
    assert all(line.startswith(".ic ") for line in text.splitlines())


def test_warm_conditions_reject_a_partial_or_bad_state():
    state = warm_example()
    del state["xbias.n1"]
    with pytest.raises(dco.BenchError):
        dco.warm_conditions(state)
    state = warm_example()
    state["ibias"] = float("nan")
    with pytest.raises(dco.BenchError):
        dco.warm_conditions(state)


def test_warm_state_reads_each_node_at_the_given_time():
    time = np.linspace(0.0, 5e-9, 501)
    columns = {f"v({node})": 0.5 * time / 5e-9 + index for index, node in enumerate(dco.WARM_NODES)}
    state = dco.warm_state(time, columns, 2.5e-9, 0.665)
    assert state["vdd"] == 0.665
    for index, node in enumerate(dco.WARM_NODES):
        assert state[node] == pytest.approx(0.25 + index)
    with pytest.raises(dco.BenchError):
        dco.warm_state(time, columns, 6e-9, 0.665)


def deck_for(tmp_path, warm=None, state=False, supplies=None):
    codes = [(1, 60, 128), (1, 0, 0)]
    windows = dco.schedule(codes, [4e9] * 2, supplies=supplies)
    settings = {"vdd": 0.7, "header": tmp_path / "header.spice"}
    return dco.deck_text(settings, tmp_path / "cells.sp", tmp_path / "kit.sp", codes, windows, "test codes", (),
                         supplies=supplies, warm=warm, state=state)


def test_deck_starts_warm_from_a_state_and_saves_its_nodes_only_when_asked(tmp_path):
    cold = deck_for(tmp_path)
    assert dco.initial_conditions("xdco", 0.7) in cold
    assert "v(xbias.n1)" not in cold
    warm = deck_for(tmp_path, warm=warm_example())
    assert dco.warm_conditions(warm_example()) in warm
    assert ".ic v(ibias)" not in cold and ".ic v(ibias)" in warm
    saving = deck_for(tmp_path, state=True)
    save = [line for line in saving.splitlines() if line.startswith("save ")][0].split()[1:]
    assert save == dco.saved_vectors((), True)
    assert all(f"v({node})" in save for node in dco.WARM_NODES)


def test_deck_rejects_a_warm_state_of_another_supply(tmp_path):
    with pytest.raises(dco.BenchError):
        deck_for(tmp_path, warm=warm_example(0.735))
    deck_for(tmp_path, warm=warm_example(0.665), supplies=[0.665, 0.735])


def fake_transient(decks, vdd=0.7, frequency=5e9):
    """Stand-ins for run_deck and read_wrdata: three ring nodes and a clock at frequency, flat state nodes."""
    def run_deck(make_deck, workdir, name):
        decks.append(make_deck(dco.STEP_S))

    def read_wrdata(path, names):
        stop = float([line for line in decks[-1].splitlines() if line.startswith("tran ")][0].split()[2])
        time = np.arange(0.0, stop + 1e-12, 1e-12)
        columns = {}
        for name in names:
            columns[name] = np.full(time.size, 0.2)
        for index, node in enumerate(dco.RING_NODES):
            columns[node] = vdd / 2 * (1 + np.sin(2 * np.pi * frequency * time - index * 2 * np.pi / 3))
        columns["v(clk)"] = vdd / 2 * (1 + np.sign(np.sin(2 * np.pi * frequency * time)))
        return time, columns
    return run_deck, read_wrdata


def test_frequencies_start_warm_and_hand_back_their_state(monkeypatch, tmp_path):
    decks = []
    run_deck, read_wrdata = fake_transient(decks)
    monkeypatch.setattr(dco, "run_deck", run_deck)
    monkeypatch.setattr(dco.ngspice, "read_wrdata", read_wrdata)
    settings = {"vdd": 0.7, "header": tmp_path / "header.spice"}
    codes = [(1, 60, 128), (1, 0, 0)]
    state = {}
    cold = dco.frequencies(settings, "* cells", tmp_path, codes, [4.5e9] * 2, "cold", state=state)
    assert cold == pytest.approx([5e9] * 2, rel=1e-3)
    assert set(state) == set(dco.WARM_NODES) | {"vdd"}
    assert state["vdd"] == 0.7
    warm = dco.frequencies(settings, "* cells", tmp_path, codes, [4.5e9] * 2, "warm", warm=state)
    assert warm == pytest.approx([5e9] * 2, rel=1e-3)
    stops = [float([line for line in deck.splitlines() if line.startswith("tran ")][0].split()[2]) for deck in decks]
    assert stops[0] - stops[1] == pytest.approx(dco.START_S - dco.WARM_START_S)
    assert dco.warm_conditions(state) in decks[1]
    saves = [[line for line in deck.splitlines() if line.startswith("save ")][0] for deck in decks]
    assert "v(xbias.n1)" in saves[0] and "v(xbias.n1)" not in saves[1]



# warm samples

def keep_flat_currents(keep, codes, f_guess, stop):
    """Fill a kept transient with flat finger and supply currents, one point a 10 ps."""
    time = np.linspace(0.0, stop, int(round(stop / 10e-12)) + 1)
    columns = {f"@n.xdco.{device}[ids]": np.full(time.size, -1e-5) for device in dco.FINE_FINGERS}
    columns["i(vdd)"] = np.full(time.size, -3e-3)
    keep.update(time=time, columns=columns, windows=dco.schedule(codes, f_guess), missed=[])


def checked_reference():
    bands = range(64)
    return {
        "range": 2,
        "checked_pairs": [31, 47, 55, 56, 57, 58, 59, 60, 61, 62],
        "power_code": [57, 0],
        "range_check_hz": [4.0e9, 5.0e9, 6.0e9, 7.0e9],
        "fine0_hz": {str(band): 2.0e9 * 1.02 ** band for band in bands},
        "fine255_hz": {str(band): 2.2e9 * 1.02 ** band for band in bands},
    }


def fake_checked_frequencies(calls, check_hz):
    """Stand-in for frequencies: check codes from check_hz, table codes from the reference's tables."""
    reference = checked_reference()

    def fake(settings, netlist_text, workdir, codes, f_guess, name, probes=(), keep=None, warm=None):
        calls.append({"codes": list(codes), "name": name, "warm": warm})
        values = []
        for rng, band, fine in codes:
            if fine == 128:
                values.append(check_hz[rng])
            elif (band, fine) in (dco.FMIN_CODE, dco.FMAX_CODE):
                values.append(3.0e9 if (band, fine) == dco.FMIN_CODE else 6.0e9)
            else:
                values.append(reference["fine255_hz" if fine == 255 else "fine0_hz"][str(band)])
        if keep is not None:
            keep_flat_currents(keep, codes, f_guess, 40e-9)
        return values
    return fake


def test_checked_sample_starts_its_transient_warm(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(dco, "frequencies", fake_checked_frequencies(calls, [4.0e9, 5.0e9, 6.0e9, 7.0e9]))
    warm = {"vdd": 0.7}
    sample = dco.checked_sample({"vdd": 0.7}, "netlist", tmp_path, 2, checked_reference(), warm)
    assert [call["name"] for call in calls] == ["seed2_checked"]
    assert calls[0]["codes"][:2] == [(1, 60, 128), (2, 60, 128)]
    assert calls[0]["warm"] is warm
    assert sample["range"] == 2


def test_checked_sample_of_another_range_runs_its_range_choice_and_table_warm(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(dco, "frequencies", fake_checked_frequencies(calls, [4.0e9, 5.9e9, 6.5e9, 7.0e9]))
    warm = {"vdd": 0.7}
    sample = dco.checked_sample({"vdd": 0.7}, "netlist", tmp_path, 2, checked_reference(), warm)
    assert [call["name"] for call in calls] == ["seed2_checked", "seed2_range", "seed2_checked_range1"]
    assert all(call["warm"] is warm for call in calls)
    assert calls[1]["codes"][0] == (0, 60, 128)
    assert sample["range"] == 1


def test_full_sample_keeps_the_state_of_its_cold_range_choice_for_its_table(monkeypatch, tmp_path):
    calls = []

    def fake(settings, netlist_text, workdir, codes, f_guess, name, probes=(), keep=None, warm=None, state=None):
        calls.append({"name": name, "warm": warm, "state": state, "guess": list(f_guess)})
        if state is not None:
            state.update(vdd=0.7, marker=name)
        values = []
        for rng, band, fine in codes:
            values.append(2.0e9 * 1.2 ** rng * 1.02 ** band * (1 + 0.07 * fine / 255))
        if keep is not None:
            keep_flat_currents(keep, codes, f_guess, 80e-9)
        return values

    monkeypatch.setattr(dco, "frequencies", fake)
    state = {}
    dco.full_sample({"vdd": 0.7}, "netlist", tmp_path, 1, state)
    assert [call["name"] for call in calls] == ["seed1_range", "seed1_table"]
    assert calls[0]["warm"] is None and calls[0]["state"] is state
    assert calls[1]["warm"] is state and state["marker"] == "seed1_range"
