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


# TDC transfer

def made_up_transfer():
    """Transfer of a TDC with two-code bins of 12 ps, zero-lag words of 7 and 6 and a flip at 3 ps."""
    return {
        "edges": [(-9e-12, -28, -27), (3e-12, -27, -14), (80e-12, -3, -1), (92e-12, -1, 1), (104e-12, 1, 3)],
        "widest_bin_s": 12e-12, "mean_bin_s": 12e-12, "missing_codes": [0, 2],
        "zero_jump_codes": 13, "sign_flip_s": 3e-12, "zero_ones_div": 7, "zero_ones_ref": 6,
        "lock_bin_s": 12e-12, "lock_codes_per_bin": 2.0,
    }


def test_tdc_transfer_takes_the_edge_nearest_lock():
    print("checking the plant's TDC fields from a made-up transfer")
    fields = fit.tdc_transfer(made_up_transfer())
    assert fields["tdc_flip_s"] == pytest.approx(3e-12)
    assert (fields["tdc_zero_ones_div"], fields["tdc_zero_ones_ref"]) == (7, 6)
    assert fields["tdc_bin_s"] == pytest.approx(12e-12)
    assert fields["tdc_codes_per_bin"] == 2
    assert fields["tdc_edge_s"] == pytest.approx(92e-12)
    assert fields["tdc_edge_ones"] == 21


def test_tdc_transfer_keeps_the_slope_of_mixed_bins():
    print("checking that 1.5 codes a bin become 2 codes in a wider bin of the same slope")
    transfer = dict(made_up_transfer(), lock_codes_per_bin=1.5, lock_bin_s=9e-12)
    fields = fit.tdc_transfer(transfer)
    assert fields["tdc_codes_per_bin"] == 2
    assert fields["tdc_bin_s"] / fields["tdc_codes_per_bin"] == pytest.approx(6e-12)


@pytest.mark.parametrize("change", [
    {"lock_bin_s": 0.0},
    {"lock_codes_per_bin": None},
    {"edges": [(-9e-12, -28, -27)]},
    {"sign_flip_s": float("nan")},
])
def test_tdc_transfer_refuses_a_garbled_transfer(change):
    print(f"checking that {change} raises")
    with pytest.raises(fit.FitError):
        fit.tdc_transfer(dict(made_up_transfer(), **change))


def test_tdc_transfer_refuses_a_missing_key():
    transfer = made_up_transfer()
    del transfer["zero_ones_ref"]
    with pytest.raises(fit.FitError):
        fit.tdc_transfer(transfer)


def made_up_points(lags):
    """Words of a made-up TDC: 6 ps a code in two-code bins, zero-lag words 7 and 6, flip at 3 ps."""
    truth = plant.Plant(plant.Parameters(**dict(
        fields_of(plant.Parameters.nominal()), tdc_flip_s=3e-12, tdc_zero_ones_div=7, tdc_zero_ones_ref=6,
        tdc_bin_s=12e-12, tdc_codes_per_bin=2, tdc_edge_s=91e-12, tdc_edge_ones=21)))
    return [dict(zip(("ones", "sign"), truth.word(lag)), lag=lag) for lag in lags]


def fields_of(parameters):
    return {name: getattr(parameters, name) for name in parameters.__dataclass_fields__}


def test_plant_fitted_from_a_sweep_reads_the_sweep():
    print("checking that the plant fitted from window sweeps gives the swept words within one bin")
    tdc = pytest.importorskip("tdc")
    lags = tdc.window_lags(6e-12, target=20, zero_ones=7)
    points = made_up_points(lags)
    fitted = plant.Plant(plant.Parameters(**dict(fields_of(plant.Parameters.nominal()),
                                                 **fit.tdc_transfer(tdc.transfer(points)))))
    for point in points:
        ones, sign = fitted.word(point["lag"])
        measured = tdc.error_code(point["ones"], point["sign"])
        assert abs(tdc.error_code(ones, sign) - measured) <= 2, point


def test_two_tap_case_puts_the_dead_zone_below_lock():
    print("checking the two-tap case: bins of two codes, the zero-lag word and the flip where they meet")
    base = plant.Parameters(**dict(fields_of(plant.Parameters.nominal()), **fit.tdc_transfer(made_up_transfer())))
    for zero_ones in (5, 7):
        case = plant.Plant(fit.two_tap_case(base, zero_ones))
        step = case.parameters.tdc_step_s()
        assert step == pytest.approx(6e-12)
        assert case.parameters.tdc_codes_per_bin == 2
        assert case.word(92.1e-12) == (21, 1)
        assert case.word(91.9e-12) == (19, 1)
        flip = case.parameters.tdc_flip_s
        assert case.word(flip + 0.1e-12) == (zero_ones, 1)
        assert case.word(flip - 0.1e-12) == (zero_ones, 0)
        assert case.word(flip + 2.5 * step)[0] > zero_ones


def test_parameters_take_the_transfer():
    print("checking that the fitted parameters carry the measured transfer")
    low, high = ramp_table()
    sample = {"range": 1, "fine0_hz": {str(b): v for b, v in enumerate(low)},
              "fine255_hz": {str(b): v for b, v in enumerate(high)}, "range_check_hz": [5e9, 6e9, 7e9, 8e9],
              "fine_weights_a": [1.0, 2.0, 4.0, 8.0] + [16.0] * 15}
    word = {"delays": 20e-12 + 6e-12 * np.arange(40), "lag": 90e-12, "ones": 15, "stable": 50e-12}
    built = fit.parameters("fast", sample, word, 25.0, 0.7, transfer=made_up_transfer())
    assert built.tdc_codes_per_bin == 2 and built.tdc_step_s() == pytest.approx(6e-12)
    plain = fit.parameters("fast", sample, word, 25.0, 0.7)
    assert plain.tdc_bin_s is None and plain.tdc_step_s() == pytest.approx(6e-12)


# Normalisation figures

def test_gain_products_of_a_nominal_k():
    print("checking k G / G_nom of an entry whose k matches the plant's gain")
    base = plant.Parameters.nominal()
    gain = fit.plant_gain(base, 1, 40, 128)
    k = round(256 * model_bench.GAIN_NOMINAL / gain)
    table = {12: {"band": 40, "fine": 128, "k": k, "valid": 1}, 13: {"band": 40, "fine": 128, "k": k, "valid": 0}}
    products = model_bench.gain_products(base, table, 1)
    assert list(products) == [12]
    assert products[12] == pytest.approx(1.0, abs=0.005)
    assert model_bench.gain_products(base, table, 1, 1.3)[12] == pytest.approx(1.3, abs=0.01)


def test_case_figures_take_the_worst_case():
    print("checking the worst k G / G_nom, the invalid and the failed N over the cases")
    cases = [{"products": {"12": 0.9, "13": 1.05}, "invalid": [], "failed": [13]},
             {"products": {"12": 1.12}, "invalid": [23], "failed": [12, 16]}]
    figures = model_bench.case_figures(cases)
    assert figures["norm_kg_min"] == 0.9 and figures["norm_kg_max"] == 1.12
    assert figures["norm_kg_error_pct"] == pytest.approx(12.0)
    assert figures["norm_invalid_n"] == 1
    assert figures["norm_failed_n"] == 3
    empty = model_bench.case_figures([{"products": {}, "invalid": [12], "failed": [12]}])
    assert "norm_kg_error_pct" not in empty
    assert empty["norm_invalid_n"] == 1 and empty["norm_failed_n"] == 1


def test_watched_port_notes_failed_normalisation():
    print("checking that a start-up whose normalisation fails is noted by N")
    base = plant.Parameters.nominal()
    port = model_bench.WatchedPort()
    _, table, _ = model_bench.startup(base, 12, gain=0.2, cycles=1500, port=port)
    assert port.failed_n and set(port.failed_n) <= set(fit.DIVISORS)


# Normalisation cases on corner-like plants

CORNER_PLANTS = {
    # fine span over the nominal one and TDC step: G about 0.30 at fast and 0.10 at slow
    "fast": (1.25, 5.5e-12),
    "slow": (0.7, 9.5e-12),
}
CLAMPED = "at slow with the DCO gain 30% low k needs about 4 and meets its clamp, so the N are marked failed"


def corner_plant(corner):
    span, step = CORNER_PLANTS[corner]
    base = plant.Parameters.nominal()
    generator = np.random.default_rng(7)
    return plant.Parameters(**dict(
        fields_of(base), fine255_hz=base.fine0_hz + span * (base.fine255_hz - base.fine0_hz),
        stage_delays_s=step * (1 + 0.05 * generator.standard_normal(40)), tdc_offset_s=7 * step))


@pytest.mark.parametrize("corner, gain, zero_ones", [
    pytest.param(corner, gain, zero_ones,
                 marks=[pytest.mark.xfail(strict=True, reason=CLAMPED)] if (corner, gain) == ("slow", 0.7) else [])
    for corner in CORNER_PLANTS for gain in (0.7, 1.3) for zero_ones in (5, 7)
])
def test_normalisation_with_two_tap_bins(corner, gain, zero_ones):
    print(f"checking k G / G_nom within 15% at {corner}, DCO gain {gain}, zero-lag word {zero_ones}")
    parameters = corner_plant(corner)
    cases = model_bench.normalise_cases(parameters, 1, zero_words=(zero_ones,), gains=(gain,))
    values = list(cases[0]["products"].values())
    print(f"k G / G_nom {min(values):.3f} to {max(values):.3f}, failed at N = {cases[0]['failed']}")
    assert len(values) == 12
    assert all(0.85 <= value <= 1.15 for value in values)
    assert not cases[0]["failed"]
