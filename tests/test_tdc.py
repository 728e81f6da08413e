"""Tests of the TDC bench measurements"""

import numpy as np
import pytest

import tdc
import tdc_capture

STEP = 5e-12


def thermometer(ones):
    return [1] * ones + [0] * (tdc.BITS - ones)


def uniform_delays(first=60e-12, step=STEP):
    return first + step * np.arange(tdc.BITS)


# decode of the word

def test_decode_counts_ones_from_q0():
    print("decode of thermometer words")
    assert tdc.decode(thermometer(0)) == 0
    assert tdc.decode(thermometer(17)) == 17
    assert tdc.decode(thermometer(40)) == 40


def test_decode_rejects_short_or_garbled_words():
    with pytest.raises(tdc.BenchError):
        tdc.decode(thermometer(5)[:-1])
    with pytest.raises(tdc.BenchError):
        tdc.decode([2] + thermometer(5)[1:])


def test_bubble_at_the_boundary_is_counted_and_tolerated():
    word = thermometer(13)[:13] + [0, 1] + [0] * 25
    assert tdc.decode(word) == 14
    assert tdc.bubbles(word) == 1
    assert tdc.thermometer_error(word) == 0


def test_bubble_away_from_the_boundary_is_an_error():
    word = [1] * 5 + [0] + [1] * 5 + [0] * 29
    assert tdc.thermometer_error(word) > 0


def test_error_code_follows_the_sign_convention():
    assert tdc.error_code(20, 1) == 0
    assert tdc.error_code(30, 1) == 10
    assert tdc.error_code(30, 0) == -50
    with pytest.raises(tdc.BenchError):
        tdc.error_code(41, 1)


# tap delays from waveforms

def ramp_taps(delays, slope=0.7 / 4e-12):
    time = np.linspace(0, 400e-12, 4001)
    taps = []
    for index, delay in enumerate(delays):
        rising = np.clip((time - delay) * slope + 0.35, 0, 0.7)
        taps.append((f"tap{index}", rising if index % 2 == 0 else 0.7 - rising))
    return time, taps


def test_tap_delays_found_for_both_edge_directions():
    print("tap delays from alternating edges")
    delays = uniform_delays()
    time, taps = ramp_taps(delays)
    found = tdc.tap_delays(time, taps, 10e-12, 0.35)
    assert np.allclose(found, delays - 10e-12, atol=0.2e-12)


def test_tap_that_never_switches_fails():
    delays = uniform_delays()
    time, taps = ramp_taps(delays)
    taps[7] = ("tap7", np.full_like(time, 0.7))
    with pytest.raises(tdc.BenchError):
        tdc.tap_delays(time, taps, 10e-12, 0.35)


# span, offset and step from a known table

def test_offset_and_span_from_one_word():
    print("span from a known code-versus-delay table")
    delays = uniform_delays()
    # with o = 10 ps, a lag of 57 ps reaches 67 ps: taps 0 (60 ps) and 1 (65 ps) are set
    ones = int(np.count_nonzero(delays <= 57e-12 + 10e-12))
    assert ones == 2
    low, high = tdc.offset_bounds(57e-12, ones, delays)
    assert low <= 10e-12 < high
    assert high - low == pytest.approx(STEP)
    span_low, span_high = tdc.span_bounds(57e-12, ones, delays)
    true_span = delays[-1] - 10e-12
    assert span_low < true_span <= span_high
    assert span_low == pytest.approx(57e-12 + delays[-1] - delays[2])


def test_span_uses_the_magnitude_of_the_lag():
    delays = uniform_delays()
    assert tdc.span_bounds(-57e-12, 2, delays) == tdc.span_bounds(57e-12, 2, delays)


def test_span_doubles_when_the_step_doubles():
    narrow = tdc.span_bounds(100e-12, 10, uniform_delays(step=STEP))
    wide = tdc.span_bounds(100e-12, 10, uniform_delays(step=2 * STEP))
    assert wide[0] - 100e-12 == pytest.approx(2 * (narrow[0] - 100e-12))


def test_saturated_word_does_not_bound_the_span():
    with pytest.raises(tdc.BenchError):
        tdc.span_bounds(400e-12, 40, uniform_delays())
    with pytest.raises(tdc.BenchError):
        tdc.span_bounds(0, 0, uniform_delays())


def test_steps_of_a_known_chain():
    print("mean and largest step")
    delays = uniform_delays()
    delays[21:] += 3e-12
    mean, largest, deviation = tdc.steps(delays)
    assert mean == pytest.approx((39 * STEP + 3e-12) / 39)
    assert largest == pytest.approx(STEP + 3e-12)
    assert deviation == pytest.approx((STEP + 3e-12) / mean - 1)


def test_steps_reject_a_chain_that_goes_back():
    delays = uniform_delays()
    delays[5] = delays[4] - 1e-12
    with pytest.raises(tdc.BenchError):
        tdc.steps(delays)


# worst of the samples

@pytest.mark.parametrize("values", [[170e-12, 150e-12], [150e-12, 170e-12]])
def test_worst_span_is_the_smallest_in_either_order(values):
    assert tdc.worst(values, min) == 150e-12


@pytest.mark.parametrize("values", [[7e-12, 9e-12], [9e-12, 7e-12]])
def test_worst_step_is_the_largest_in_either_order(values):
    assert tdc.worst(values, max) == 9e-12


def test_worst_of_nothing_or_a_missing_value_fails():
    with pytest.raises(tdc.BenchError):
        tdc.worst([], min)
    with pytest.raises(tdc.BenchError):
        tdc.worst([1.0, None], min)
    with pytest.raises(tdc.BenchError):
        tdc.worst([1.0, float("nan")], max)


# capture of the word

def test_capture_word_reads_levels_and_flags_middle_levels():
    print("word capture from output levels")
    time = np.array([0.0, 1e-9])
    columns = {name: np.array([0.0, 0.7]) for name in tdc.OUTPUTS}
    columns["q3"] = np.array([0.0, 0.0])
    columns["q5"] = np.array([0.0, 0.3])
    bits, sign, middle = tdc.capture_word(time, columns, 0.5e-9, 0.7)
    assert bits[3] == 0 and bits[0] == 1 and sign == 1
    assert middle == ["q5"]


def test_capture_after_the_data_fails():
    time = np.array([0.0, 1e-9])
    columns = {name: np.array([0.0, 0.7]) for name in tdc.OUTPUTS}
    with pytest.raises(tdc.BenchError):
        tdc.capture_word(time, columns, 2e-9, 0.7)


# settling margin of the capture check

def test_margin_to_the_capture_edges():
    print("word changes against the capture edges")
    captures = np.array([2e-9, 6e-9])
    changes = np.array([4.3e-9, 4.1e-9])
    assert tdc_capture.margin(changes, captures) == pytest.approx(1.7e-9)
    assert tdc_capture.margin(np.array([5.9e-9]), captures) == pytest.approx(0.1e-9)


def test_margin_without_changes_or_captures_fails():
    with pytest.raises(tdc.BenchError):
        tdc_capture.margin(np.array([]), np.array([2e-9]))
    with pytest.raises(tdc.BenchError):
        tdc_capture.margin(np.array([3e-9]), np.array([]))


# the cell netlist

CELL = tdc_capture.ROOT / "cells" / "tdc.sp"


def subcircuits(text):
    """Ports, device lines and instance lines of each subcircuit, by name."""
    blocks = {}
    current = None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = {"ports": [word for word in words[2:] if "=" not in word], "devices": [], "instances": [], "wires": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Nn":
            blocks[current]["devices"].append(words)
        elif current and words[0][0] in "Xx":
            blocks[current]["instances"].append(words)
        elif current and words[0][0] in "Cc":
            blocks[current]["wires"].append(words)
    return blocks


def device_count(blocks, name):
    block = blocks[name]
    nested = [[word for word in words[1:] if "=" not in word][-1] for words in block["instances"]]
    return len(block["devices"]) + sum(device_count(blocks, child) for child in nested)


def test_cell_device_count():
    count = device_count(subcircuits(CELL.read_text()), "tdc")
    print(f"tdc cell: {count} FinFETs")
    assert count == 478


def test_every_device_carries_junction_areas_of_its_fins():
    for block in subcircuits(CELL.read_text()).values():
        for words in block["devices"]:
            fins = [word.split("=")[1] for word in words if word.startswith("nfin=")]
            assert len(fins) == 1, words[0]
            for key, unit in (("asej", "fin_area"), ("adej", "fin_area"), ("psej", "fin_perimeter"), ("pdej", "fin_perimeter")):
                assert f"{key}={{{fins[0]}*{unit}}}" in words, (words[0], key)


def test_every_local_net_carries_a_wire_load():
    for name, block in subcircuits(CELL.read_text()).items():
        nets = set()
        for words in block["devices"]:
            nets.update(words[1:4])
        for words in block["instances"]:
            nets.update(word for word in words[1:-1] if "=" not in word)
        local = nets - set(block["ports"]) - {"vdd", "vss"}
        loaded = {words[1] for words in block["wires"] if words[2] == "vss" and words[3] == "{cwire}"}
        assert local <= loaded, (name, sorted(local - loaded))


def test_no_multiplier_on_an_instance():
    for block in subcircuits(CELL.read_text()).values():
        for words in block["instances"]:
            assert not any(word.lower().startswith("m=") for word in words), words[0]


def test_every_instance_draws_its_own_offsets():
    print("offsets drawn per instance of the chain stage")
    text = CELL.read_text()

    def stage_offsets(seed):
        netlist, _ = tdc.ngspice.with_mismatch(text, 0.015, seed)
        lines = [line for line in netlist.splitlines() if line.startswith("Xstage")]
        return [tuple(word for word in line.split() if word.startswith("dvt_")) for line in lines]

    first, second = stage_offsets(1), stage_offsets(2)
    assert len(first) == tdc.BITS and all(len(offsets) == 2 for offsets in first)
    assert len(set(first)) == tdc.BITS
    assert first != second


# transfer

def ideal_points(lags, step, zero_ones, codes_per_bin=1, flip=0.0):
    """Words of a made-up TDC whose bins are codes_per_bin taps wide and whose zero-lag word is zero_ones."""
    points = []
    for lag in lags:
        sign = 1 if lag > flip else 0
        bins = int(abs(lag - flip) / (codes_per_bin * step))
        ones = min(zero_ones + codes_per_bin * bins + (0 if sign else codes_per_bin - 1), tdc.BITS)
        points.append({"lag": lag, "ones": ones, "sign": sign})
    return points


def test_window_lags_place_both_windows_half_a_tap_apart():
    lags = tdc.window_lags(7e-12, zero_ones=3)
    assert len(lags) == 26
    assert lags[0] == pytest.approx(-21e-12) and lags[12] == pytest.approx(21e-12)
    assert lags[13] == pytest.approx((20 - 3) * 7e-12 - 21e-12)
    assert np.diff(lags[:13]) == pytest.approx(np.full(12, 3.5e-12))


def test_window_lags_refuse_overlapping_windows():
    with pytest.raises(tdc.BenchError):
        tdc.window_lags(7e-12, zero_ones=16)


def test_one_tap_bins_have_no_missing_code():
    step = 7e-12
    curve = tdc.transfer(ideal_points(tdc.window_lags(step, zero_ones=2), step, 2))
    assert curve["missing_codes"] == []
    assert curve["widest_bin_s"] <= 1.5 * step
    assert curve["mean_bin_s"] == pytest.approx(step, rel=0.1)
    assert curve["lock_codes_per_bin"] == pytest.approx(1.0)
    assert curve["zero_ones_div"] == 2 and curve["zero_ones_ref"] == 2
    assert curve["zero_jump_codes"] == 4


def test_two_tap_bins_miss_every_other_code():
    step = 7e-12
    curve = tdc.transfer(ideal_points(tdc.window_lags(step, zero_ones=7), step, 7, codes_per_bin=2, flip=4e-12))
    assert len(curve["missing_codes"]) >= 4
    assert curve["widest_bin_s"] >= 1.5 * step
    assert curve["lock_codes_per_bin"] == pytest.approx(2.0)
    assert curve["sign_flip_s"] == pytest.approx(4e-12, abs=2e-12)
    assert curve["zero_jump_codes"] == 15


def scattered(lags, spread, seed=3):
    """Lags moved by up to spread either way, as edge measurements move them."""
    rng = np.random.default_rng(seed)
    return sorted(lag + rng.uniform(-spread, spread) for lag in lags)


def test_split_windows_keeps_a_scattered_sweep_whole():
    print("a quarter-step sweep with lags scattered by 0.5 ps is one window")
    step = 6.7e-12
    lags = scattered(np.arange(-3 * step, 41 * step, step / 4), 0.5e-12)
    assert min(np.diff(lags)) < 0.5 * step / 4
    assert len(tdc.split_windows(lags)) == 1


def test_split_windows_finds_both_windows_with_scatter():
    print("the bench's two windows stay two with lags scattered by 0.5 ps")
    step = 7e-12
    windows = tdc.split_windows(scattered(tdc.window_lags(step, zero_ones=3), 0.5e-12))
    assert [len(window) for window in windows] == [13, 13]


def test_scattered_sweep_reads_one_flip_and_every_code():
    print("transfer of a scattered one-tap sweep")
    step = 6.7e-12
    points = ideal_points(scattered(np.arange(-3 * step, 30 * step, step / 4), 0.5e-12), step, 2)
    curve = tdc.transfer(points)
    assert curve["missing_codes"] == []
    assert curve["zero_jump_codes"] == 4
    assert curve["widest_bin_s"] < 1.5 * step


def test_transfer_reports_a_code_that_goes_back():
    step = 7e-12
    points = ideal_points(tdc.window_lags(step, zero_ones=2), step, 2)
    points[20]["ones"] += 3
    assert tdc.transfer(points)["reversals"]


def test_transfer_needs_one_sign_flip():
    step = 7e-12
    points = ideal_points(tdc.window_lags(step, zero_ones=2), step, 2)
    for point in points:
        point["sign"] = 1
    with pytest.raises(tdc.BenchError):
        tdc.transfer(points)


# quiet phases of the transient

SETTINGS = {"vdd": 0.7, "header": "header.spice"}


def control_lines(body):
    return body.split(".control\n")[1].split("\n.endc")[0].splitlines()


def test_deck_without_phases_keeps_the_bound_everywhere():
    print("deck of the other benches and of the sweep: one step bound, no stops")
    body, _, _ = tdc.deck(SETTINGS, "netlist.sp", [tdc.MIDDLE_LAG, -tdc.MIDDLE_LAG], "4p")
    stop = tdc.stop_time([tdc.MIDDLE_LAG, -tdc.MIDDLE_LAG])
    assert f".tran 20p {stop:.6g} 0 4p uic" in body.splitlines()
    assert ".options method=trap chgtol=1e-16 abstol=1e-9" in body.splitlines()
    assert "stop when" not in body and "klu" not in body
    assert control_lines(body)[0] == "run"


def test_deck_lifts_the_bound_only_in_its_quiet_phases():
    print("deck with two quiet phases")
    lags = [tdc.MIDDLE_LAG, -tdc.MIDDLE_LAG, tdc.MIDDLE_LAG]
    phases = [(1.7e-9, 2.0e-9), (3.2e-9, 3.5e-9)]
    body, _, _ = tdc.deck(SETTINGS, "netlist.sp", lags, "4p", phases)
    lines = body.splitlines()
    assert f".tran 4p {tdc.stop_time(lags):.6g} 0 uic" in lines
    assert ".options klu method=trap chgtol=1e-16 abstol=1e-9" in lines
    control = control_lines(body)
    assert control[:5] == ["stop when time = 1.7e-09", "stop when time = 2e-09", "stop when time = 3.2e-09",
                           "stop when time = 3.5e-09", "run"]
    assert control[5:13] == ["set nostepsizelimit", "resume", "unset nostepsizelimit", "resume"] * 2
    assert control[13].startswith("wrdata tdc.dat ")


def test_deck_without_quiet_phases_only_changes_the_solver():
    body, _, _ = tdc.deck(SETTINGS, "netlist.sp", [tdc.MIDDLE_LAG], "4p", [])
    assert ".options klu method=trap chgtol=1e-16 abstol=1e-9" in body.splitlines()
    assert control_lines(body)[0] == "run" and "stop when" not in body


def test_quiet_phases_that_overlap_or_leave_the_run_fail():
    with pytest.raises(tdc.BenchError):
        tdc.tran_lines(5e-9, "4p", [(1e-9, 2e-9), (1.5e-9, 3e-9)], "wrdata")
    with pytest.raises(tdc.BenchError):
        tdc.tran_lines(5e-9, "4p", [(4e-9, 6e-9)], "wrdata")


def test_attempts_fall_back_to_the_bound_everywhere():
    phases = [(1.7e-9, 2.0e-9)]
    assert tdc.attempts(phases) == [("4p", phases), ("4p", None), ("2p", None), ("1p", None)]
    assert tdc.attempts() == [("4p", None), ("2p", None), ("1p", None)]


def test_input_edges_of_either_lead():
    lags = tdc.plan(1)
    edges = tdc.input_edges(lags)
    first = tdc.first_edge(lags)
    # div leads by 400 ps; the last fall is ref's
    assert edges[0][0] == pytest.approx(first - tdc.SATURATED_LAG)
    assert edges[0][1] == pytest.approx(first + tdc.PERIOD / 2 + tdc.EDGE)
    # ref leads; the last fall is div's
    assert edges[1][0] == pytest.approx(first + tdc.PERIOD)
    assert edges[1][1] == pytest.approx(first + tdc.PERIOD + tdc.MIDDLE_LAG + tdc.PERIOD / 2 + tdc.EDGE)


def supply_current(lags, active_after_fall, time):
    """Made-up supply current: 1 mA from each first input edge to active_after_fall past the last fall,
    with 1 uA of leakage and a small tail that stays under 2% of the peak."""
    current = np.full_like(time, 1e-6)
    for rise, fall in tdc.input_edges(lags):
        current[(time >= rise) & (time <= fall + active_after_fall)] = 1e-3
        tail = (time > fall + active_after_fall) & (time < fall + active_after_fall + 200e-12)
        current[tail] = 1e-6 + 1e-5
    return current


def test_settle_time_of_a_known_supply_current():
    print("settling time from a made-up supply current")
    lags = tdc.plan(1)
    time = np.arange(0, tdc.stop_time(lags), 1e-12)
    assert tdc.settle_time(time, supply_current(lags, 300e-12, time), lags) == pytest.approx(300e-12, abs=2e-12)
    assert tdc.settle_time(time, supply_current(lags, -50e-12, time), lags) == 0.0


def test_settle_time_of_a_still_current_fails():
    lags = tdc.plan(2)
    time = np.arange(0, tdc.stop_time(lags), 1e-12)
    with pytest.raises(tdc.BenchError):
        tdc.settle_time(time, np.full_like(time, 1e-6), lags)


def test_settle_time_needs_two_measurements():
    lags = [tdc.MIDDLE_LAG]
    time = np.arange(0, tdc.stop_time(lags), 1e-12)
    with pytest.raises(tdc.BenchError):
        tdc.settle_time(time, supply_current(lags, 300e-12, time), lags)


def test_quiet_phases_keep_clear_of_every_input_edge():
    print("quiet phases of the transfer's lags")
    lags = tdc.sweep_lags(tdc.window_lags(7e-12, zero_ones=3))
    edges = tdc.input_edges(lags)
    settle = 100e-12
    phases = tdc.quiet_phases(lags, settle)
    assert len(phases) == len(lags) - 1
    for (start, end), (_, fall), (following, _) in zip(phases, edges[:-1], edges[1:]):
        assert start == pytest.approx(fall + settle + tdc.QUIET_MARGIN)
        assert end == pytest.approx(following - tdc.QUIET_GUARD)
    assert tdc.quiet_phases(lags, 700e-12) == []
