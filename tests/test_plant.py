"""Tests of the DCO, divider and TDC plant"""

import dataclasses

import numpy as np
import pytest

import plant
from plant import Codes, Parameters, Plant

PERIOD = 4e-9
STEP = 5e-12


def flat(**changes):
    """Every band at 3.0 GHz at fine 0 and 5% faster at fine 255, ideal DAC, 5 ps stages, no offsets."""
    values = dict(
        fine0_hz=np.full((4, 64), 3.0e9),
        fine255_hz=np.full((4, 64), 3.0e9 * 1.05),
        fine_weights=np.concatenate(([1.0, 2.0, 4.0, 8.0], np.full(15, 16.0))),
        stage_delays_s=np.full(40, STEP),
        tdc_offset_s=0.0,
        tdc_settle_s=100e-12,
        realign_delay_s=0.0,
    )
    values.update(changes)
    return Parameters(**values)


def released(model, codes, slots):
    """Steps of a plant held for one slot, then released with the given codes."""
    held = dataclasses.replace(codes, div_sync=1)
    model.step(held)
    return [model.step(codes) for _ in range(slots)]


# Fine DAC

def test_ideal_dac_levels_are_the_codes():
    levels = plant.dac_levels(np.concatenate(([1.0, 2.0, 4.0, 8.0], np.full(15, 16.0))))
    assert np.array_equal(levels, np.arange(256))
    assert np.allclose(plant.dnl(levels), 0.0)


def test_heavy_unit_gives_its_dnl_at_its_carry():
    weights = np.concatenate(([1.0, 2.0, 4.0, 8.0], np.full(15, 16.0)))
    weights[4] = 17.6
    levels = plant.dac_levels(weights)
    errors = plant.dnl(levels)
    lsb = levels[-1] / 255
    assert levels[16] == pytest.approx(17.6)
    assert errors[15] == pytest.approx(2.6 / lsb - 1.0)
    assert np.argmax(np.abs(errors)) == 15


@pytest.mark.parametrize("weights", [np.ones(18), np.concatenate((np.ones(18), [-1.0])),
                                     np.concatenate((np.ones(18), [np.nan]))])
def test_bad_dac_weights_fail(weights):
    with pytest.raises(ValueError):
        plant.dac_levels(weights)


# DCO

def test_frequency_follows_the_table_and_the_code():
    model = Plant(flat())
    assert model.frequency(0, 0, 0) == pytest.approx(3.0e9)
    assert model.frequency(3, 63, 255) == pytest.approx(3.15e9)
    assert model.frequency(1, 20, 51) == pytest.approx(3.03e9)


def test_frequency_moves_with_temperature_supply_and_drift():
    parameters = Parameters.nominal()
    model = Plant(parameters)
    base = model.frequency(1, 40, 128)
    model.temperature = 125.0
    hot = model.frequency(1, 40, 128)
    model.temperature = -40.0
    cold = model.frequency(1, 40, 128)
    assert (hot - cold) / base == pytest.approx(0.07)
    assert hot > base > cold

    model.temperature = parameters.temperature_c
    model.vdd = parameters.vdd + 0.010
    assert model.frequency(1, 40, 128) / base == pytest.approx(1.017)

    model.vdd = parameters.vdd
    model.scale = 1.1
    assert model.frequency(1, 40, 128) / base == pytest.approx(1.1)


def test_gain_scales_the_fine_span_only():
    model = Plant(flat())
    model.gain = 0.7
    assert model.frequency(0, 5, 0) == pytest.approx(3.0e9)
    assert model.frequency(0, 5, 255) == pytest.approx(3.0e9 * (1 + 0.05 * 0.7))


def test_nominal_set_is_plausible():
    parameters = Parameters.nominal()
    model = Plant(parameters)
    assert np.max(np.abs(plant.dnl(model.levels))) < 1.0
    assert 150e-12 < model.taps()[-1] < 300e-12
    top = model.frequency(1, 63, 0)
    assert 0.025 < (top - model.frequency(1, 62, 0)) / top < 0.045
    assert model.frequency(1, 0, 0) < 3.0e9 and model.frequency(1, 63, 255) > 5.75e9


@pytest.mark.parametrize("change", [
    {"fine0_hz": np.full((4, 63), 3.0e9)},
    {"fine255_hz": np.full((4, 64), 2.0e9)},
    {"stage_delays_s": np.full(39, STEP)},
    {"stage_delays_s": np.concatenate((np.full(39, STEP), [0.0]))},
    {"fine_weights": np.ones(5)},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(ValueError):
        flat(**change)


# TDC

def test_code_counts_taps_passed():
    model = Plant(flat())
    assert model.thermometer(2e-12) == 0
    assert model.thermometer(12e-12) == 2
    assert model.thermometer(57e-12) == 11


def test_saturates_at_the_span_end():
    model = Plant(flat())
    assert model.thermometer(199.9e-12) == 39
    assert model.thermometer(200.1e-12) == 40
    assert model.thermometer(1e-9) == 40


def test_doubled_stage_delay_moves_the_code():
    delays = np.full(40, STEP)
    delays[5] = 2 * STEP
    model = Plant(flat(stage_delays_s=delays))
    assert model.thermometer(27e-12) == 5
    assert model.thermometer(33e-12) == 5
    assert model.thermometer(57e-12) == 10
    assert model.thermometer(204e-12) == 39


def test_offset_and_temperature_move_the_taps():
    model = Plant(flat(tdc_offset_s=7e-12, delay_per_c=0.001))
    assert model.taps()[0] == pytest.approx(-2e-12, rel=1e-9, abs=0)
    assert model.thermometer(0.0) == 1
    model.temperature = 125.0
    assert model.taps()[-1] == pytest.approx(200e-12 * 1.1 - 7e-12, rel=1e-9, abs=0)


# Divider and loop timing

def test_release_puts_the_first_edge_after_the_realign_offset():
    parameters = flat(realign_delay_s=60e-12)
    model = Plant(parameters, seed=3)
    draw = np.random.default_rng(3).random()
    codes = Codes(0, 10, 0, 3, 0, 0)
    steps = released(model, codes, 2)
    first = PERIOD + 60e-12 + (12 - 0.5 + draw) / 3.0e9
    edges = steps[0].div_edges + steps[1].div_edges
    assert edges[0] == pytest.approx(first, abs=1e-15)


@pytest.mark.parametrize("p, s", [(3, 0), (4, 1), (5, 3)])
def test_divider_counts_four_p_plus_s(p, s):
    model = Plant(flat(), seed=2)
    steps = released(model, Codes(0, 10, 0, p, s, 0), 12)
    edges = np.concatenate([step.div_edges for step in steps])
    assert np.allclose(np.diff(edges), (4 * p + s) / 3.0e9, rtol=1e-9, atol=0)


def test_sync_holds_the_divider_and_clears_the_word():
    model = Plant(flat())
    steps = released(model, Codes(0, 10, 51, 3, 0, 0), 8)
    assert steps[-1].tdc_q != 0
    held = model.step(Codes(0, 10, 0, 3, 0, 1))
    assert held.div_edges == [] and held.tdc_q == 0 and held.tdc_sign == 0


def expected_word(lag):
    ones = min(40, int(abs(lag) // STEP))
    return ones, 1 if lag > 0 else 0


def test_one_percent_fast_dco_gives_the_drift_code():
    # Code 51 of 5% over 255 codes puts the DCO 1% above 12 x 250 MHz
    model = Plant(flat(), seed=5)
    draw = np.random.default_rng(5).random()
    steps = released(model, Codes(0, 10, 51, 3, 0, 0), 14)
    first_edge = PERIOD + (11.5 + draw) / 3.03e9
    seen = []
    for index, step in enumerate(steps[1:], start=2):
        lag = first_edge + (index - 2) * 12 / 3.03e9 - index * PERIOD
        assert (step.ones, step.tdc_sign) == expected_word(lag), index
        assert step.tdc_q == (1 << step.ones) - 1
        seen.append(lag)
    assert np.allclose(np.diff(seen), -PERIOD * 0.01 / 1.01, rtol=1e-6, atol=0)
    assert steps[-1].ones == 40 and steps[-1].tdc_sign == 0


def test_one_percent_slow_dco_gives_ref_leading():
    model = Plant(flat(fine0_hz=np.full((4, 64), 2.97e9)), seed=5)
    draw = np.random.default_rng(5).random()
    steps = released(model, Codes(0, 10, 0, 3, 0, 0), 14)
    first_edge = PERIOD + (11.5 + draw) / 2.97e9
    for index, step in enumerate(steps[1:], start=2):
        lag = first_edge + (index - 2) * 12 / 2.97e9 - index * PERIOD
        assert (step.ones, step.tdc_sign) == expected_word(lag), index
    assert steps[-1].ones == 40 and steps[-1].tdc_sign == 1


def test_stopped_reference_keeps_the_divider_running():
    model = Plant(flat(), seed=1)
    codes = Codes(0, 10, 0, 3, 0, 0)
    released(model, codes, 3)
    edges = [edge for _ in range(10) for edge in model.step(codes, reference=False).div_edges]
    assert len(edges) == 10
    assert np.allclose(np.diff(edges), 12 / 3.0e9, rtol=1e-9, atol=0)

    # Without ref edges the first divider edge leads until the chain end samples
    assert (model.ones, model.tdc_sign) == (40, 0)


def test_word_settling_after_the_falling_edge_waits_a_period():
    codes = Codes(0, 10, 51, 3, 0, 0)
    prompt = [step.ones for step in released(Plant(flat(), seed=5), codes, 10)]
    late = [step.ones for step in released(Plant(flat(tdc_settle_s=2.5e-9), seed=5), codes, 10)]
    assert late[1:] == prompt[:-1]
    assert len(set(prompt)) > 3


# Measured TDC transfer

def measured(**changes):
    """Two-code bins of 10 ps with an edge at 100 ps to 21 ones, zero-lag words of 7 and 6, flip at 3 ps."""
    values = dict(tdc_flip_s=3e-12, tdc_zero_ones_div=7, tdc_zero_ones_ref=6, tdc_bin_s=10e-12,
                  tdc_codes_per_bin=2, tdc_edge_s=100e-12, tdc_edge_ones=21)
    values.update(changes)
    return flat(**values)


def test_word_steps_in_measured_bins_from_the_edge():
    print("checking two-code bins around the measured edge")
    model = Plant(measured())
    assert model.word(100.1e-12) == (21, 1)
    assert model.word(99.9e-12) == (19, 1)
    assert model.word(109.9e-12) == (21, 1)
    assert model.word(110.1e-12) == (23, 1)
    assert model.parameters.tdc_step_s() == pytest.approx(5e-12)


def test_word_holds_the_zero_lag_words_and_flips_late():
    print("checking the dead zone and the late sign flip")
    model = Plant(measured())
    assert model.word(20e-12) == (6, 1)
    assert model.word(4e-12) == (6, 1)
    assert model.word(2e-12) == (7, 0)
    assert model.word(-15e-12) == (7, 0)
    assert model.word(-60e-12)[1] == 0
    jump = (model.word(4e-12)[0] - 20) - (-model.word(2e-12)[0] - 20)
    assert jump == 13


def test_word_saturates_where_the_chain_ends():
    print("checking that the stage delays still set saturation")
    model = Plant(measured())
    end = model.taps()[-1]
    assert end == pytest.approx(40 * STEP)
    assert model.word(end + 1e-12) == (40, 1)
    assert model.word(-end - 1e-12) == (40, 0)
    assert model.word(end - 1e-12)[0] < 40


def test_word_without_a_measured_bin_follows_the_taps():
    print("checking that the tap chain stands where no transfer was measured")
    model = Plant(flat())
    for lag in (-37e-12, -2e-12, 3e-12, 52e-12, 120e-12):
        ones, sign = model.word(lag)
        assert sign == int(lag > 0)
        assert ones == model.thermometer(abs(lag))


def test_plant_samples_the_measured_word():
    print("checking that a released plant reads the measured transfer")
    codes = Codes(dco_range=0, dco_band=0, dco_fine=128, div_p=3, div_s=0, div_sync=0)
    model = Plant(measured(fine0_hz=np.full((4, 64), 3.0e9), fine255_hz=np.full((4, 64), 3.15e9)), seed=2)
    steps = released(model, codes, 12)
    words = [(step.ones, step.tdc_sign, step.lag_s) for step in steps if step.tdc_q]
    assert words
    for ones, sign, lag in words:
        assert (ones, sign) == model.word(lag)


@pytest.mark.parametrize("change", [
    {"tdc_zero_ones_div": 40},
    {"tdc_zero_ones_ref": -1},
    {"tdc_bin_s": 0.0},
    {"tdc_codes_per_bin": 0},
    {"tdc_edge_s": None},
    {"tdc_edge_ones": 40},
])
def test_garbled_transfer_fails(change):
    with pytest.raises(ValueError):
        measured(**change)
