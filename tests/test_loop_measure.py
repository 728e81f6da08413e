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
