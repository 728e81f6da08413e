"""Tests of the regulator check's measurements"""

import numpy as np
import pytest

import dco_reg
import waves


def decay(start=1e-9, tau=2e-9, size=4e-3, final=0.6, stop=40e-9, points=4001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, final, final - size * np.exp(-(time - start) / tau))
    return time, value


# settling

def test_settling_time_of_an_exponential():
    print("settling of a 4 mV exponential dip")
    time, value = decay()
    # 4 mV decays to 1 mV after tau * ln 4 and to 0.1 mV after tau * ln 40
    assert dco_reg.settling_time(time, value, 1e-9, 0.6, 1e-3) == pytest.approx(2e-9 * np.log(4), rel=1e-3)
    assert dco_reg.settling_time(time, value, 1e-9, 0.6, 1e-4) == pytest.approx(2e-9 * np.log(40), rel=1e-3)


def test_settling_time_is_zero_inside_the_band_and_sign_free():
    time, value = decay(size=0.5e-3)
    assert dco_reg.settling_time(time, value, 1e-9, 0.6, 1e-3) == 0.0
    time, up = decay(size=-4e-3)
    assert dco_reg.settling_time(time, up, 1e-9, 0.6, 1e-3) == pytest.approx(2e-9 * np.log(4), rel=1e-3)


def test_settling_time_fails_when_never_settled_or_garbled():
    time, value = decay(tau=100e-9)
    with pytest.raises(waves.MeasurementError):
        dco_reg.settling_time(time, value, 1e-9, 0.6, 1e-4)
    with pytest.raises(waves.MeasurementError):
        dco_reg.settling_time(time[::-1], value, 1e-9, 0.6, 1e-3)
    with pytest.raises(waves.MeasurementError):
        dco_reg.settling_time(time, value[:-1], 1e-9, 0.6, 1e-3)
    garbled = value.copy()
    garbled[10] = np.nan
    with pytest.raises(waves.MeasurementError):
        dco_reg.settling_time(time, garbled, 1e-9, 0.6, 1e-3)


# overshoot

def ringing(zeta, start=1e-9, size=-2e-3, final=0.6):
    time = np.linspace(0, 400e-9, 40001)
    omega = 2 * np.pi * 20e6
    after = np.clip(time - start, 0, None)
    damped = omega * np.sqrt(1 - zeta**2)
    shape = np.exp(-zeta * omega * after) * np.sin(damped * after)
    return time, final + size * np.where(time < start, 0.0, shape)


def test_dip_overshoot_of_a_damped_ringing():
    print("overshoot of damped ringing")
    zeta = 0.3
    time, value = ringing(zeta)
    # the next extreme after the dip is half a damped period later
    expected = np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    assert dco_reg.dip_overshoot(time, value, 1e-9, 400e-9, 0.6) == pytest.approx(expected, rel=0.01)
    time, value = ringing(zeta, size=+2e-3)
    assert dco_reg.dip_overshoot(time, value, 1e-9, 400e-9, 0.6) == pytest.approx(expected, rel=0.01)


def test_dip_overshoot_of_a_plain_decay_is_zero_and_garbled_fails():
    time, value = decay()
    assert dco_reg.dip_overshoot(time, value, 1e-9, 40e-9, 0.6) == 0.0
    with pytest.raises(waves.MeasurementError):
        dco_reg.dip_overshoot(time, np.full_like(time, 0.6), 1e-9, 40e-9, 0.6)
    with pytest.raises(waves.MeasurementError):
        dco_reg.dip_overshoot(time, value, 50e-9, 60e-9, 0.6)


# start-up

def test_entry_time_of_a_ramp():
    print("start-up entry time")
    time = np.linspace(0, 4e-6, 4001)
    value = np.minimum(time / 1e-6, 1.0) * 0.6
    assert dco_reg.entry_time(time, value, 0.6, 1e-3) == pytest.approx(1e-6 * (1 - 1e-3 / 0.6), abs=2e-9)
    ringing_value = value + np.where(time > 2e-6, 2e-3 * np.exp(-(time - 2e-6) / 0.2e-6), 0.0)
    assert dco_reg.entry_time(time, ringing_value, 0.6, 1e-3) == pytest.approx(2e-6 + 0.2e-6 * np.log(2), abs=2e-9)


def test_entry_time_fails_when_the_rail_never_arrives():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(waves.MeasurementError):
        dco_reg.entry_time(time, 0.55 * np.ones_like(time), 0.6, 1e-3)
    with pytest.raises(waves.MeasurementError):
        dco_reg.entry_time(time, np.ones(3), 0.6, 1e-3)


# noise density

def test_density_at_interpolates_on_log_axes():
    print("noise density read-out")
    frequency = np.logspace(4, 9, 101)
    spectrum = 1e-7 * (1e6 / frequency) ** 0.5
    assert dco_reg.density_at(frequency, spectrum, 1e6) == pytest.approx(1e-7, rel=1e-9)
    assert dco_reg.density_at(frequency, spectrum, 2.5e7) == pytest.approx(1e-7 / 5, rel=1e-6)
    assert dco_reg.density_at(frequency, spectrum, 1e5) > dco_reg.density_at(frequency, spectrum, 1e8)


def test_density_at_fails_outside_or_on_garbled_spectra():
    frequency = np.logspace(4, 9, 101)
    spectrum = np.full(101, 1e-8)
    with pytest.raises(waves.MeasurementError):
        dco_reg.density_at(frequency, spectrum, 2e9)
    with pytest.raises(waves.MeasurementError):
        dco_reg.density_at(frequency[::-1], spectrum, 1e6)
    bad = spectrum.copy()
    bad[5] = -1.0
    with pytest.raises(waves.MeasurementError):
        dco_reg.density_at(frequency, bad, 1e6)


# dropout

def test_dropout_supply_of_a_clipped_rail():
    print("dropout supply")
    supply = np.linspace(0.5, 0.74, 241)
    rail = np.minimum(supply - 0.05, 0.6)
    # the rail is 1 mV low at a supply of 0.649 V
    assert dco_reg.dropout_supply(supply, rail, 0.6, 1e-3) == pytest.approx(0.649, abs=1e-6)


def test_dropout_supply_fails_on_a_rail_in_or_out_of_regulation_throughout():
    supply = np.linspace(0.5, 0.74, 241)
    with pytest.raises(waves.MeasurementError):
        dco_reg.dropout_supply(supply, np.full_like(supply, 0.6), 0.6, 1e-3)
    with pytest.raises(waves.MeasurementError):
        dco_reg.dropout_supply(supply, supply - 0.2, 0.6, 1e-3)


# loop margin

def two_pole_loop(gain=1000.0, first=1e3, second=10e6):
    frequency = np.logspace(0, 10, 2001)
    s = 1j * frequency
    return frequency, gain / ((1 + s / first) * (1 + s / second))


def test_loop_margin_of_two_poles():
    print("loop margin of a two-pole loop")
    frequency, loop = two_pole_loop()
    crossing, margin = dco_reg.loop_margin(frequency, loop)
    # |T| = 1 where f^2 (1 + (f/10M)^2) = (1e6)^2, close to 0.99 MHz, and the margin is 180 - 90 - atan(f/10M)
    expected = np.sqrt((-1 + np.sqrt(1 + 4 * (1e6 / 10e6) ** 2)) / 2) * 10e6
    assert crossing == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(expected / 10e6)), abs=0.2)


def test_loop_margin_falls_with_a_lower_second_pole():
    frequency, fast = two_pole_loop(second=10e6)
    frequency, slow = two_pole_loop(second=1e6)
    assert dco_reg.loop_margin(frequency, slow)[1] < dco_reg.loop_margin(frequency, fast)[1]


def test_loop_margin_fails_on_positive_feedback_or_low_gain():
    frequency, loop = two_pole_loop()
    with pytest.raises(waves.MeasurementError):
        dco_reg.loop_margin(frequency, -loop)
    with pytest.raises(waves.MeasurementError):
        dco_reg.loop_margin(frequency, loop / 1e4)
    with pytest.raises(waves.MeasurementError):
        dco_reg.loop_margin(frequency[::-1], loop)


# set point spreads

def test_spreads_pick_the_worse_end_in_both_orders():
    print("set point spreads")
    points = {(-40, 0.665): 0.600, (125, 0.665): 0.603, (-40, 0.735): 0.601, (125, 0.735): 0.600}
    assert dco_reg.spread_over_temp(points) == pytest.approx(0.003)
    assert dco_reg.spread_over_supply(points) == pytest.approx(0.003)
    swapped = {(-40, 0.665): 0.600, (125, 0.665): 0.600, (-40, 0.735): 0.600, (125, 0.735): 0.603}
    assert dco_reg.spread_over_temp(swapped) == pytest.approx(0.003)
    assert dco_reg.spread_over_supply(swapped) == pytest.approx(0.003)


def test_spreads_fail_on_a_missing_corner():
    with pytest.raises(KeyError):
        dco_reg.spread_over_temp({(-40, 0.665): 0.6, (125, 0.665): 0.6})


# loop break

def test_broken_loop_opens_the_pass_driver_gate_once():
    text = "Ncs pg o2 vss vss nmos_lvt l=20n nfin=16\nRbot fb vss 50k\n"
    broken = dco_reg.broken_loop(text)
    assert "Ncs pg o2in vss vss" in broken
    assert "vinj o2in o2 dc 0 ac 1\nRbot fb vss" in broken
    with pytest.raises(dco_reg.CheckError):
        dco_reg.broken_loop("Rbot fb vss 50k\n")


# trend

def test_trend_deviation_removes_a_creeping_rail():
    print("deviation from the rail's trend")
    time = np.linspace(0, 40e-9, 4001)
    creep = 0.599 + 1e4 * time
    dip = np.where(time >= 20e-9, -1e-3 * np.exp(-(time - 20e-9) / 2e-9), 0.0)
    after, deviation = dco_reg.trend_deviation(time, creep + dip, 20e-9, 15e-9)
    assert after[0] >= 20e-9
    assert deviation.min() == pytest.approx(-1e-3, rel=1e-3)
    assert abs(deviation[-1]) < 1e-6
    after, rising = dco_reg.trend_deviation(time, creep - dip, 20e-9, 15e-9)
    assert rising.max() == pytest.approx(1e-3, rel=1e-3)


def test_trend_deviation_fails_without_points_before_the_step():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(waves.MeasurementError):
        dco_reg.trend_deviation(time, np.zeros_like(time), 0.0, 10e-9)
    with pytest.raises(waves.MeasurementError):
        dco_reg.trend_deviation(time, np.zeros_like(time), 50e-9, 5e-9)
