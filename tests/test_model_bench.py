"""Model bench and fit tests"""

import numpy as np
import pytest

import fit
import model_bench
import plant


# Hop sequence and settling

def test_every_change_of_n_comes_once():
    print("checking that the hop sequence makes each of the 132 changes of N once")
    sequence = model_bench.every_change()
    changes = list(zip(sequence[:-1], sequence[1:]))
    assert len(changes) == 12 * 11
    assert len(set(changes)) == len(changes)
    assert all(a != b for a, b in changes)
    assert (12, 23) in changes and (23, 12) in changes
    assert sequence[0] == sequence[-1] == 12


def test_every_change_refuses_repeated_values():
    print("checking that a repeated or single divisor raises")
    with pytest.raises(model_bench.BenchError):
        model_bench.every_change([12, 12, 13])
    with pytest.raises(model_bench.BenchError):
        model_bench.every_change([12])


def test_settle_cycle_takes_the_last_excursion():
    print("checking the settling cycle of a trace that locks, slips and settles")
    lock = np.array([0, 0, 1, 1, 1, 1, 1, 1, 1, 1])
    error = np.array([9, 5, 1, 0, 3, -1, 0, 2, -2, 1])
    assert model_bench.settle_cycle(lock, error, 0, 10) == 5
    assert model_bench.settle_cycle(lock, error, 6, 10) == 6


def test_settle_cycle_without_settling_is_none():
    print("checking that a trace that ends out of lock or off by 3 steps gives None")
    lock = np.ones(6, dtype=int)
    assert model_bench.settle_cycle(lock, np.array([0, 0, 0, 0, 0, 3]), 0, 6) is None
    assert model_bench.settle_cycle(np.array([1, 1, 1, 1, 1, 0]), np.zeros(6), 0, 6) is None
    with pytest.raises(model_bench.BenchError):
        model_bench.settle_cycle(lock, np.zeros(6), 6, 6)


def test_worst_time_counts_a_failure_as_its_window():
    print("checking that a hop that never settled is worst, at the window length")
    assert model_bench.worst_time_us([100, 150]) == pytest.approx(0.6)
    assert model_bench.worst_time_us([150, 100]) == pytest.approx(0.6)
    assert model_bench.worst_time_us([100, None], window=1000) == pytest.approx(4.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_time_us([])


@pytest.mark.parametrize("values, expected", [
    ([3.8, 2.4, 5.0], 2.4), ([5.0, 2.4, 3.8], 2.4), ([3.0, 5.7, 4.0], 5.7), ([6.5, 3.0], 6.5), ([3.0, 1.5], 1.5),
])
def test_worst_bandwidth_is_nearest_a_limit(values, expected):
    print(f"checking the worst bandwidth of {values}")
    assert model_bench.worst_bandwidth(values) == expected


# Fit

def ramp_table(step=0.03, span=0.09, top=6.5e9):
    low = top / (1 + step * (63 - np.arange(64)))
    return low, low * (1 + span)


def test_lock_code_reads_the_table_linearly():
    print("checking the band and code for a target a quarter into a band")
    low = np.array([3.0e9, 3.1e9, 3.2e9])
    high = low + 0.2e9
    assert fit.lock_code(low, high, 3.1e9 + 0.2e9 * 100 / 255) == (1, 100)
    assert fit.lock_code(low, high, 3.0e9 + 0.2e9 * 150 / 255) == (0, 150)


def test_lock_code_keeps_the_rail_margin():
    print("checking that a target only reachable near a rail fails")
    low = np.array([3.0e9])
    high = np.array([3.2e9])
    with pytest.raises(fit.FitError):
        fit.lock_code(low, high, 3.01e9)
    with pytest.raises(fit.FitError):
        fit.lock_code(low, low, 3.01e9)


def test_gain_ratio_of_a_straight_and_a_bent_line():
    print("checking the small-signal to swing gain ratio: 1 for a line, 2 for a doubled centre slope")
    codes = np.array(fit.local_codes(128), dtype=float)
    assert fit.gain_ratio(5e9 + 2e6 * (codes - 128)) == pytest.approx(1.0)
    flat_ends = [5e9 - 32e6, 5e9 - 32e6, 5e9 + 32e6, 5e9 + 32e6]
    assert fit.gain_ratio(flat_ends) == pytest.approx(2.0)
    with pytest.raises(fit.FitError):
        fit.gain_ratio([5e9] * 5)
    with pytest.raises(fit.FitError):
        fit.gain_ratio([5e9, 5e9, float("nan"), 5e9])


def test_gain_ratio_of_a_falling_centre_is_negative():
    print("checking that a centre that falls gives a negative ratio and a flat swing gives 0")
    falling_centre = [5e9 - 32e6, 5e9 + 16e6, 5e9 - 16e6, 5e9 + 32e6]
    assert fit.gain_ratio(falling_centre) == pytest.approx(-1.0)
    assert fit.gain_ratio([5e9 + 32e6, 5e9 - 16e6, 5e9 + 16e6, 5e9 - 32e6]) == 0.0
    assert fit.gain_ratio([5e9] * 4) == 0.0


def test_local_codes_need_room_for_the_swing():
    print("checking that the swing of 32 codes must fit the DAC")
    assert fit.local_codes(32) == [0, 16, 48, 64]
    with pytest.raises(fit.FitError):
        fit.local_codes(31)
    with pytest.raises(fit.FitError):
        fit.local_codes(224)


def test_dnl_near_finds_a_wide_unit():
    print("checking the DNL of the carry into a unit 1.5 LSB wide, near and far from the code")
    weights = np.concatenate([[1.0, 2.0, 4.0, 8.0], np.full(15, 16.0)])
    weights[4 + 7] = 17.5
    lsb = (255 + 1.5) / 255
    assert fit.dnl_near(weights, 128) == pytest.approx((17.5 - 15) / lsb - 1)
    assert fit.dnl_near(weights, 40) < 0.05


def test_range_tables_scale_the_other_ranges():
    print("checking the unmeasured ranges scaled by their check frequencies")
    low, high = ramp_table()
    fine0, fine255 = fit.range_tables(2, low, high, [4e9, 4.5e9, 5e9, 6e9])
    assert fine0.shape == (4, 64)
    assert fine0[2] == pytest.approx(low)
    assert fine255[3] == pytest.approx(high * 1.2)
    assert fine0[0] == pytest.approx(low * 0.8)
    with pytest.raises(fit.FitError):
        fit.range_tables(2, low[:60], high, [4e9, 4.5e9, 5e9, 6e9])


def test_tdc_parameters_from_one_word():
    print("checking stage delays, offset and settling from a word of 15 ones at a 90 ps lag")
    delays = 20e-12 + 6e-12 * np.arange(40)
    stages, offset, settle = fit.tdc_parameters(delays, 90e-12, 15, 50e-12)
    assert stages[1:] == pytest.approx(np.full(39, 6e-12))
    assert stages[0] == pytest.approx(20e-12)
    assert offset == pytest.approx(0.5 * ((104e-12 - 90e-12) + (110e-12 - 90e-12)))
    assert settle == pytest.approx(50e-12)
    taps = np.cumsum(stages) - offset
    assert int(np.searchsorted(taps, 90e-12)) == 15


@pytest.mark.parametrize("delays, ones, stable", [
    (20e-12 + 6e-12 * np.arange(39), 15, 50e-12),
    ((20e-12 + 6e-12 * np.arange(40))[::-1], 15, 50e-12),
    (20e-12 + 6e-12 * np.arange(40), 40, 50e-12),
    (20e-12 + 6e-12 * np.arange(40), 15, None),
])
def test_tdc_parameters_refuse_bad_words(delays, ones, stable):
    print("checking that a short chain, a falling chain, a saturated word or no settling time raises")
    with pytest.raises(fit.FitError):
        fit.tdc_parameters(delays, 90e-12, ones, stable)


def test_parameters_need_a_known_corner():
    print("checking that a corner without a re-alignment delay raises")
    low, high = ramp_table()
    sample = {"range": 1, "fine0_hz": {str(b): v for b, v in enumerate(low)},
              "fine255_hz": {str(b): v for b, v in enumerate(high)}, "range_check_hz": [5e9, 6e9, 7e9, 8e9],
              "fine_weights_a": [1.0, 2.0, 4.0, 8.0] + [16.0] * 15}
    word = {"delays": 20e-12 + 6e-12 * np.arange(40), "lag": 90e-12, "ones": 15, "stable": 50e-12}
    built = fit.parameters("tt", sample, word, 25.0, 0.7)
    assert isinstance(built, plant.Parameters)
    assert built.realign_delay_s == pytest.approx(57.1e-12)
    with pytest.raises(fit.FitError):
        fit.parameters("nokit", sample, word, 25.0, 0.7)


def test_plant_gain_doubles_with_the_fine_span():
    print("checking that G follows the fine span of the tuning table")
    base = plant.Parameters.nominal()
    doubled = plant.Parameters.nominal()
    doubled.fine255_hz = base.fine0_hz + 2 * (base.fine255_hz - base.fine0_hz)
    ratio = fit.plant_gain(doubled, 1, 40, 128) / fit.plant_gain(base, 1, 40, 128)
    assert ratio == pytest.approx(2.0, rel=0.1)


def test_settled_order_repeats_each_bands_first_code():
    print("checking that each band opens with a settling window of its first code")
    codes = [(3, 63, 32), (3, 61, 200), (3, 63, 0), (3, 61, 168), (3, 63, 0)]
    assert model_bench.settled_order(codes) == [
        (3, 61, 168), (3, 61, 168), (3, 61, 200), (3, 63, 0), (3, 63, 0), (3, 63, 32)]
    values = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    kept = dict(zip(model_bench.settled_order(codes), values))
    assert kept[(3, 61, 168)] == 2.0 and kept[(3, 63, 0)] == 5.0


# Fine characteristic

def reversed_low_bits(codes):
    return sum(((codes >> bit) & 1) << (6 - bit) for bit in range(7)) | (codes & 128)


def band_frequencies(levels, codes, low=5.6e9, span=0.3e9):
    return [low + span * levels[code] / levels[-1] for code in codes]


def test_bit_weights_of_a_binary_dac():
    print("checking the bit weights of a straight DAC and of one with its low bits reversed")
    levels = np.arange(256, dtype=float)
    assert fit.bit_weights(band_frequencies(levels, fit.BIT_CODES)) == pytest.approx([1, 2, 4, 8, 16, 32, 64, 128])
    swapped = levels[reversed_low_bits(np.arange(256))]
    assert fit.bit_weights(band_frequencies(swapped, fit.BIT_CODES)) == pytest.approx(
        [64, 32, 16, 8, 4, 2, 1, 128])


def test_bit_weights_refuse_missing_or_garbled_input():
    print("checking that a missing, short, NaN or falling measurement raises")
    good = band_frequencies(np.arange(256, dtype=float), fit.BIT_CODES)
    for bad in ([], good[:-1], good[:4] + [float("nan")] + good[5:], good[::-1]):
        with pytest.raises(fit.FitError):
            fit.bit_weights(bad)
    with pytest.raises(fit.FitError):
        fit.fine_levels(None, plant.Parameters.nominal().fine_weights)


def test_fine_levels_keep_the_fingers_when_they_agree():
    print("checking that agreeing bits keep the finger levels and reversed bits replace them")
    weights = plant.Parameters.nominal().fine_weights
    nominal = plant.dac_levels(weights)
    levels, measured = fit.fine_levels(band_frequencies(nominal, fit.BIT_CODES), weights)
    assert not measured
    assert levels == pytest.approx(nominal)
    bent = (nominal / nominal[-1]) ** 0.9 * 255
    levels, measured = fit.fine_levels(band_frequencies(bent, fit.BIT_CODES), weights)
    assert not measured
    swapped = nominal[reversed_low_bits(np.arange(256))]
    levels, measured = fit.fine_levels(band_frequencies(swapped, fit.BIT_CODES), weights)
    assert measured
    assert levels / levels[-1] == pytest.approx(swapped / swapped[-1], abs=0.01)


def test_local_slope_of_a_known_non_monotonic_characteristic():
    print("checking the local slope and its sign on reversed bits: 0, 64, 32 at fine 0 to 2, and so on")
    swapped = reversed_low_bits(np.arange(256)).astype(float)
    assert fit.local_slope(swapped, 1, span=1) == (pytest.approx(16.0), True)
    assert fit.local_slope(swapped, 64, span=1) == (pytest.approx(-30.5), True)
    assert fit.local_slope(swapped, 128) == (pytest.approx((132 - 7) / 32), True)
    assert fit.local_slope(np.arange(256.0) * 2, 100) == (pytest.approx(2.0), False)
    falling = 255.0 - np.arange(256.0)
    assert fit.local_slope(falling, 100) == (pytest.approx(-1.0), True)
    with pytest.raises(fit.FitError):
        fit.local_slope(np.arange(255.0), 100)


def test_fitted_plant_runs_on_measured_levels():
    print("checking that the fitted plant takes the measured levels and plain parameters keep the fingers")
    base = plant.Parameters.nominal()
    swapped = reversed_low_bits(np.arange(256)).astype(float)
    fields = {name: getattr(base, name) for name in base.__dataclass_fields__}
    fitted = plant.Plant(plant.Parameters(**dict(fields, fine_levels=swapped)))
    step = fitted.frequency(1, 58, 1) - fitted.frequency(1, 58, 0)
    span = fitted.frequency(1, 58, 255) - fitted.frequency(1, 58, 0)
    assert step / span * 255 == pytest.approx(64.0)
    assert base.fine_levels is None
    with pytest.raises(ValueError):
        plant.Parameters(**dict(fields, fine_levels=swapped[::-1]))


def test_loop_without_a_steady_gain_counts_as_failing():
    print("checking that an invalid entry, a negative ratio and erratic steps give no loop, not a crash")
    base = plant.Parameters.nominal()
    fields = {name: getattr(base, name) for name in base.__dataclass_fields__}
    entry = {"band": 58, "fine": 128, "k": 512, "valid": 1}
    bandwidth, peaking, reason = model_bench.loop_figures(base, entry, 1)
    assert 2 < bandwidth < 6 and reason is None
    for parameters, case, ratio in ((base, dict(entry, valid=0), 1.0), (base, entry, -0.5),
                                    (plant.Parameters(**dict(fields, fine_levels=reversed_low_bits(
                                        np.arange(256)).astype(float))), entry, 1.0)):
        bandwidth, peaking, reason = model_bench.loop_figures(parameters, case, 1, ratio)
        assert bandwidth == model_bench.NO_LOOP_MHZ and peaking is None and reason
    assert model_bench.worst_bandwidth([3.8, model_bench.NO_LOOP_MHZ]) == model_bench.NO_LOOP_MHZ
