"""Loop dynamics tests"""

import numpy as np
import pytest

import dynamics

REFERENCE_HZ = 250e6


def continuous_type_two(frequency_hz, natural_hz, damping):
    """H(s) = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    s = 2j * np.pi * np.asarray(frequency_hz)
    wn = 2 * np.pi * natural_hz
    return (2 * damping * wn * s + wn**2) / (s**2 + 2 * damping * wn * s + wn**2)


# Gains as the logic forms them

def test_register_defaults_give_the_planned_gains():
    print("checking Kp and Ki from kp = ki = 64 at k = 1")
    proportional, integral = dynamics.filter_gains()
    assert proportional * dynamics.GAIN_NOMINAL == pytest.approx(0.07, rel=0.01)
    assert integral == pytest.approx(proportional / 64)


def test_boost_doubles_kp_and_raises_ki_sixteen_times():
    print("checking the saturated gains")
    plain = dynamics.filter_gains(64, 64, 256)
    boosted = dynamics.filter_gains(64, 64, 256, boosted=True)
    assert boosted == pytest.approx((2 * plain[0], 16 * plain[1]))


def test_loop_gain_of_the_plan():
    print("checking G for 2 MHz a code at 5.75 GHz and a 5 ps step")
    assert dynamics.loop_gain(2e6, 5.75e9, 5e-12) == pytest.approx(0.278, abs=0.001)


def test_normalisation_code_tracks_the_gain_and_clamps():
    print("checking k for a gain high, low and far out")
    assert dynamics.normalisation_code(dynamics.GAIN_NOMINAL) == 256
    assert dynamics.normalisation_code(2 * dynamics.GAIN_NOMINAL) == 128
    assert dynamics.normalisation_code(0.5 * dynamics.GAIN_NOMINAL) == 512
    assert dynamics.normalisation_code(100.0) == dynamics.K_MIN
    assert dynamics.normalisation_code(0.001) == dynamics.K_MAX


# Known transfer functions

def test_first_order_loop_has_its_closed_form_bandwidth():
    print("checking a first-order loop against |a / (z - 1 + a)| = 1 / sqrt(2)")
    step = 0.05
    loop = dynamics.Loop(gain=1.0, proportional=step, integral=0.0, delay=0)
    expected = REFERENCE_HZ / (2 * np.pi) * np.arccos((1 + (1 - step) ** 2 - 2 * step**2) / (2 * (1 - step)))
    assert loop.bandwidth_hz() == pytest.approx(expected, rel=1e-4)
    assert loop.peaking_db() == pytest.approx(0.0, abs=1e-6)


def test_slow_type_two_loop_matches_the_continuous_loop():
    print("checking a slow PI loop against its continuous-time second-order form")
    gain, proportional, ratio = 1.0, 0.004, 256
    loop = dynamics.Loop(gain=gain, proportional=proportional, integral=proportional / ratio, delay=1)
    period = 1 / REFERENCE_HZ
    natural_hz = np.sqrt(gain * proportional / ratio) / period / (2 * np.pi)
    damping = gain * proportional / period / (2 * 2 * np.pi * natural_hz)
    grid = np.geomspace(1e3, 50e6, 200000)
    reference = np.abs(continuous_type_two(grid, natural_hz, damping))
    expected_bandwidth = grid[np.nonzero(reference < 1 / np.sqrt(2))[0][0]]
    expected_peaking = 20 * np.log10(reference.max())
    assert damping == pytest.approx(0.506, abs=0.001)
    assert expected_peaking > 1.0
    assert loop.bandwidth_hz() == pytest.approx(expected_bandwidth, rel=0.02)
    assert loop.peaking_db() == pytest.approx(expected_peaking, rel=0.03)


def test_design_point_with_one_cycle_of_delay():
    print("checking the nominal loop: about 3.8 MHz and 1.2 dB")
    loop = dynamics.Loop.design(dynamics.GAIN_NOMINAL)
    assert loop.bandwidth_hz() / 1e6 == pytest.approx(3.82, abs=0.05)
    assert loop.peaking_db() == pytest.approx(1.22, abs=0.05)


def test_bandwidth_is_not_the_crossover():
    print("checking that the -3 dB point lies well above the unity-gain crossover")
    loop = dynamics.Loop.design(dynamics.GAIN_NOMINAL)
    grid = np.geomspace(1e4, 100e6, 100000)
    crossover = grid[np.nonzero(np.abs(loop.open_loop(grid)) < 1)[0][0]]
    assert loop.bandwidth_hz() > 1.25 * crossover


@pytest.mark.parametrize("error, low, high", [(0.7, 2.6, 2.9), (1.3, 4.8, 5.1)])
def test_gain_thirty_percent_off(error, low, high):
    print(f"checking the loop with G at {error} times its normalised value")
    loop = dynamics.Loop.design(error * dynamics.GAIN_NOMINAL, k_code=256)
    assert low <= loop.bandwidth_hz() / 1e6 <= high
    assert loop.peaking_db() <= 1.6


def test_normalisation_removes_a_gain_error():
    print("checking that k brings a gain 30% high back to the nominal bandwidth")
    raw = dynamics.Loop.design(1.3 * dynamics.GAIN_NOMINAL, k_code=256)
    normalised = dynamics.Loop.design(1.3 * dynamics.GAIN_NOMINAL)
    nominal = dynamics.Loop.design(dynamics.GAIN_NOMINAL)
    assert normalised.bandwidth_hz() == pytest.approx(nominal.bandwidth_hz(), rel=0.01)
    assert raw.bandwidth_hz() > 1.2 * nominal.bandwidth_hz()


def test_loop_without_the_cycle_of_delay():
    print("checking the loop without its cycle of delay: about 3.5 MHz and 1.16 dB")
    loop = dynamics.Loop.design(dynamics.GAIN_NOMINAL, delay=0)
    assert loop.bandwidth_hz() / 1e6 == pytest.approx(3.53, abs=0.05)
    assert loop.peaking_db() == pytest.approx(1.16, abs=0.03)


# Noise transfers

def test_reference_and_dco_transfers_add_to_one():
    print("checking L / (1 + L) + 1 / (1 + L) = 1")
    loop = dynamics.Loop.design(dynamics.GAIN_NOMINAL)
    grid = np.geomspace(1e5, 1e8, 50)
    total = loop.reference_transfer(grid) + loop.dco_transfer(grid)
    assert np.allclose(total, 1.0)
    assert abs(loop.dco_transfer(1e5)) < 0.05
    assert abs(loop.reference_transfer(1e8)) < 0.1


def test_code_transfer_is_flat_above_the_bandwidth_and_suppressed_below():
    print("checking the fine-code error transfer")
    loop = dynamics.Loop.design(dynamics.GAIN_NOMINAL)
    low = abs(loop.code_transfer(1e4))
    high = abs(loop.code_transfer(100e6))
    assert low < 0.5 * high
    assert high == pytest.approx(loop.gain / abs(np.exp(2j * np.pi * 100e6 / REFERENCE_HZ) - 1), rel=0.3)


# Bad input

def test_unstable_loop_fails():
    print("checking that a loop gain far too high raises")
    loop = dynamics.Loop.design(40 * dynamics.GAIN_NOMINAL, k_code=256)
    assert not loop.stable()
    with pytest.raises(dynamics.DynamicsError):
        loop.bandwidth_hz()
    with pytest.raises(dynamics.DynamicsError):
        loop.peaking_db()


@pytest.mark.parametrize("gain", [0.0, -0.28, float("nan")])
def test_bad_gain_fails(gain):
    print(f"checking that G = {gain} raises")
    with pytest.raises(dynamics.DynamicsError):
        dynamics.Loop(gain=gain, proportional=0.25, integral=0.004)


def test_bad_codes_fail():
    print("checking that a negative or fractional register code raises")
    with pytest.raises(dynamics.DynamicsError):
        dynamics.filter_gains(-1, 64, 256)
    with pytest.raises(dynamics.DynamicsError):
        dynamics.filter_gains(64, 64, 25.6)
    with pytest.raises(dynamics.DynamicsError):
        dynamics.loop_gain(2e6, 0.0, 5e-12)
