import numpy as np
import pytest

import waves


def square(frequency, duty=0.5, stop=10e-9, points=20001, delay=0.0):
    time = np.linspace(0.0, stop, points)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 0.7, 0.0)


def sine(frequency, stop=10e-9, points=20001):
    time = np.linspace(0.0, stop, points)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time)


def test_rising_crossings_of_sine():
    time, value = sine(1e9)
    edges = waves.crossings(time, value, 0.35, "rise")
    assert edges[0] == pytest.approx(1e-9, abs=1e-13)
    assert np.diff(edges) == pytest.approx(1e-9, abs=1e-13)


def test_falling_crossings_are_half_a_period_later():
    time, value = sine(1e9)
    rises = waves.crossings(time, value, 0.35, "rise")
    falls = waves.crossings(time, value, 0.35, "fall")
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-13)
    assert rises[0] - falls[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_both_edges_counted():
    time, value = sine(1e9)
    assert waves.crossings(time, value, 0.35, "both").size == 19


def test_frequency_of_square():
    time, value = square(3e9)
    assert waves.frequency(time, value, 0.35) == pytest.approx(3e9, rel=1e-3)


def test_frequency_not_halved_or_doubled():
    time, value = square(2e9)
    measured = waves.frequency(time, value, 0.35)
    assert measured == pytest.approx(2e9, rel=1e-3)
    assert abs(measured - 1e9) > 0.5e9 and abs(measured - 4e9) > 0.5e9


def test_count_edges_in_window():
    time, value = square(1e9, delay=0.25e-9)
    assert waves.count_edges(time, value, 0.35, 0.0, 5e-9) == 5


def test_ratio_counts_input_edges_per_output_period():
    input_edges = np.arange(0, 100) * 1.0
    output_edges = np.array([0.5, 12.5, 25.5, 37.5])
    assert list(waves.ratio(input_edges, output_edges)) == [12, 13, 12]


def test_duty_cycle_not_inverted():
    time, value = square(1e9, duty=0.3)
    assert waves.duty_cycle(time, value, 0.35) == pytest.approx(0.3, abs=2e-3)


def test_unequal_arrays_fail():
    with pytest.raises(waves.MeasurementError):
        waves.crossings(np.arange(5.0), np.arange(4.0), 0.5)


def test_empty_waveform_fails():
    with pytest.raises(waves.MeasurementError):
        waves.crossings(np.array([]), np.array([]), 0.5)


def test_garbled_values_fail():
    time = np.linspace(0, 1, 5)
    with pytest.raises(waves.MeasurementError):
        waves.crossings(time, np.array([0, 1, np.nan, 0, 1]), 0.5)


def test_too_few_edges_fail():
    time, value = square(1e8, stop=10e-9)
    with pytest.raises(waves.MeasurementError):
        waves.frequency(time, value, 0.35, skip=2)


def test_unknown_edge_fails():
    time, value = sine(1e9)
    with pytest.raises(waves.MeasurementError):
        waves.crossings(time, value, 0.35, "up")


def test_repeated_time_point_allowed_but_reversal_fails():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    edges = waves.crossings(time, np.array([0.0, 0.0, 1.0, 1.0]), 0.5)
    assert list(edges) == [1.0]
    with pytest.raises(waves.MeasurementError):
        waves.crossings(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5)
