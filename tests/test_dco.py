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


def test_pwl_drives_the_inverse_level_into_the_kit_inverter():
    windows = [(1e-9, 1.1e-9, 2e-9), (2e-9, 2.1e-9, 3e-9)]
    text = dco.pwl((1, 0), windows, 0.7).split()
    values = [float(value) for value in text[1::2]]
    assert values[0] == 0.0
    assert values[-1] == pytest.approx(0.7)


# schedule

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
    assert settles[2] == pytest.approx(1e-9)
    assert settles[3] == pytest.approx(dco.SETTLE_S)


def test_schedule_rejects_missing_or_bad_guesses():
    with pytest.raises(dco.BenchError):
        dco.schedule([(1, 0, 0), (1, 1, 0)], [2e9])
    with pytest.raises(dco.BenchError):
        dco.schedule([(1, 0, 0)], [0.0])


# waveform measurements

def test_window_frequency_of_a_sine():
    time, value = sine(5e9, 4e-9)
    assert dco.window_frequency(time, value, 1e-9, 1.35e-9, 0.25) == pytest.approx(5e9, rel=1e-4)


def test_window_frequency_tells_two_rates_apart():
    time, value = sine(3e9, 4e-9)
    measured = dco.window_frequency(time, value, 0.5e-9, 1.05e-9, 0.25)
    assert measured == pytest.approx(3e9, rel=1e-4)
    assert abs(measured - 6e9) > 1e9 and abs(measured - 1.5e9) > 1e9


def test_window_frequency_needs_a_full_period():
    time, value = sine(2e9, 4e-9)
    with pytest.raises(waves.MeasurementError):
        dco.window_frequency(time, value, 1e-9, 1.3e-9, 0.25)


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


# fine DAC

def test_dnl_of_an_ideal_binary_dac_is_zero():
    assert np.max(np.abs(dco.dnl_from_weights([2.0**bit for bit in range(8)]))) < 1e-12


def test_dnl_of_a_heavy_msb_shows_at_the_major_carry():
    weights = [2.0**bit for bit in range(8)]
    weights[7] += 1.0
    dnl = dco.dnl_from_weights(weights)
    lsb = 256.0 / 255.0
    assert dnl[127] == pytest.approx(2.0 / lsb - 1.0)
    assert np.argmax(np.abs(dnl)) == 127


def test_dnl_of_a_reversed_bit_order_is_large():
    weights = [2.0 ** (7 - bit) for bit in range(8)]
    assert np.max(np.abs(dco.dnl_from_weights(weights))) > 50


def test_dnl_rejects_bad_weights():
    with pytest.raises(dco.BenchError):
        dco.dnl_from_weights([1.0])
    with pytest.raises(dco.BenchError):
        dco.dnl_from_weights([1.0, 0.0, 4.0])
    with pytest.raises(dco.BenchError):
        dco.dnl_from_weights([1.0, float("nan")])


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
