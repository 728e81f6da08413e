import copy
import pathlib

import pytest

import dco
import range_hold

BOX = range_hold.BOX
CHECK = range_hold.CHECK_CODE


def make_table(seed=1, checks=None, scale=None):
    """A box table in which range r at a corner runs at base * 1.2**r times that corner's scale.

    checks maps a box corner to the four check frequencies, so the range picked there can be set.
    """
    scale = scale or {(-40.0, 0.665): 1.0, (-40.0, 0.735): 1.2, (125.0, 0.665): 0.98, (125.0, 0.735): 1.1}
    corners = []
    for temp, vdd in BOX:
        hz = {}
        for rng in range(4):
            factor = scale[(temp, vdd)] * 1.2 ** rng
            hz[range_hold.code_key((rng, *dco.FMIN_CODE))] = 2.5e9 * factor
            hz[range_hold.code_key((rng, *CHECK))] = 5.0e9 * factor
            hz[range_hold.code_key((rng, *dco.FMAX_CODE))] = 6.0e9 * factor
        if checks and (temp, vdd) in checks:
            for rng, value in enumerate(checks[(temp, vdd)]):
                hz[range_hold.code_key((rng, *CHECK))] = value
        corners.append({"temp": temp, "vdd": vdd, "hz": hz})
    return {"seed": seed, "corners": corners}


def set_frequency(table, corner, rng, code, value):
    index = BOX.index(corner)
    table["corners"][index]["hz"][range_hold.code_key((rng, *code))] = value


# codes and header

def test_box_codes_hold_each_range_end_and_check_code_with_three_range_switches():
    codes = range_hold.box_codes()
    assert len(codes) == 12
    assert len(set(codes)) == 12
    for rng in range(4):
        assert {code[1:] for code in codes if code[0] == rng} == {dco.FMIN_CODE, CHECK, dco.FMAX_CODE}
    switches = [index for index in range(1, 12) if codes[index][0] != codes[index - 1][0]]
    assert len(switches) == 3
    assert all(codes[index][1:] == codes[index - 1][1:] for index in switches)


def test_check_code_is_the_dco_bench_rule():
    assert CHECK == (60, 128)
    assert dco.FMIN_CODE == (0, 32)
    assert dco.FMAX_CODE == (63, 223)


HEADER = """* slow temp=125
.include /pdk/models/7nm_SS.pm
.option seed=1
.temp 125
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
"""


def test_box_header_replaces_temperature_and_supply_and_keeps_the_rest():
    text = range_hold.box_header(HEADER, -40.0, 0.735)
    lines = text.splitlines()
    assert ".temp -40" in lines
    assert ".param vdd=0.735" in lines
    assert ".temp 125" not in lines and ".param vdd=0.665" not in lines
    for kept in (".include /pdk/models/7nm_SS.pm", ".param rscale=1.2", ".param cscale=1.2"):
        assert kept in lines


@pytest.mark.parametrize("header", [
    HEADER.replace(".temp 125\n", ""),
    HEADER.replace(".param vdd=0.665\n", ""),
    HEADER + ".temp 27\n",
])
def test_box_header_fails_without_exactly_one_temperature_and_supply(header):
    with pytest.raises(dco.BenchError):
        range_hold.box_header(header, -40.0, 0.735)


# range choice over the box

def test_ranges_are_picked_at_each_corner_by_the_check_code():
    checks = {
        (-40.0, 0.665): [5.0e9, 5.6e9, 6.1e9, 6.7e9],
        (-40.0, 0.735): [5.8e9, 6.3e9, 6.9e9, 7.5e9],
        (125.0, 0.665): [4.0e9, 4.5e9, 5.0e9, 5.5e9],
        (125.0, 0.735): [5.5e9, 5.76e9, 6.5e9, 7.0e9],
    }
    assert range_hold.chosen_ranges(make_table(checks=checks)) == [2, 0, 3, 1]


# hold figures

def test_hold_figures_of_one_range_over_a_known_box():
    # range 0 is picked at -40 C, 0.735 V and range 1 at the other corners
    assert range_hold.chosen_ranges(make_table()) == [1, 0, 1, 1]
    figures = range_hold.hold_figures(make_table())
    assert figures["fmax_hold_ghz"] == pytest.approx(6.0 * 0.98)
    assert figures["fmin_hold_ghz"] == pytest.approx(2.5 * 1.2 * 1.2)
    assert figures["drift_top"] == pytest.approx(1.2 / 0.98)
    assert figures["drift_bottom"] == pytest.approx(1.2 / 0.98)
    assert figures["fhigh_ghz"] == pytest.approx(6.0 * 1.2 * 1.2)


def test_a_range_picked_at_one_corner_is_checked_at_the_others():
    table = make_table()
    # range 0 is picked at -40 C, 0.735 V; its top at 125 C, 0.665 V is the lowest in the box
    set_frequency(table, (125.0, 0.665), 0, dco.FMAX_CODE, 5.1e9)
    assert range_hold.hold_figures(table)["fmax_hold_ghz"] == pytest.approx(5.1)
    # range 1 is picked elsewhere; its bottom at -40 C, 0.735 V is the highest in the box
    set_frequency(table, (-40.0, 0.735), 1, dco.FMIN_CODE, 3.9e9)
    assert range_hold.hold_figures(table)["fmin_hold_ghz"] == pytest.approx(3.9)


def test_ranges_that_no_corner_picks_do_not_count():
    table = make_table()
    set_frequency(table, (125.0, 0.665), 3, dco.FMAX_CODE, 1.0e9)
    set_frequency(table, (125.0, 0.665), 2, dco.FMIN_CODE, 9.0e9)
    figures = range_hold.hold_figures(table)
    assert figures["fmax_hold_ghz"] == pytest.approx(6.0 * 0.98)
    assert figures["fmin_hold_ghz"] == pytest.approx(2.5 * 1.2 * 1.2)


def test_drift_is_fastest_over_slowest_at_fixed_code():
    table = make_table()
    set_frequency(table, (125.0, 0.735), 1, dco.FMAX_CODE, 9.5e9)
    assert range_hold.hold_figures(table)["drift_top"] == pytest.approx(9.5e9 / (6.0e9 * 1.2 * 0.98))
    assert range_hold.drift([2.0, 3.0, 2.5]) == pytest.approx(1.5)
    assert range_hold.drift([3.0, 2.0]) == pytest.approx(1.5)


# coefficients

def test_coefficients_of_a_known_box():
    # f = 6 GHz x (1 + 1e-3 (T - 42.5) + 0.5 (V - 0.7)) at the top code of range 1
    table = make_table()
    for temp, vdd in BOX:
        value = 6.0e9 * (1 + 1e-3 * (temp - 42.5) + 0.5 * (vdd - 0.7))
        set_frequency(table, (temp, vdd), 1, dco.FMAX_CODE, value)
    moves = range_hold.coefficients(table)
    assert moves["range"] == 1
    assert moves["frequency_per_c"] == pytest.approx(1e-3, rel=1e-9)
    assert moves["frequency_per_v"] == pytest.approx(0.5, rel=1e-9)


def test_coefficients_keep_their_sign():
    table = make_table()
    for temp, vdd in BOX:
        value = 6.0e9 * (1 - 2e-4 * (temp - 42.5) - 0.3 * (vdd - 0.7))
        set_frequency(table, (temp, vdd), 1, dco.FMAX_CODE, value)
    moves = range_hold.coefficients(table)
    assert moves["frequency_per_c"] == pytest.approx(-2e-4, rel=1e-9)
    assert moves["frequency_per_v"] == pytest.approx(-0.3, rel=1e-9)


def test_coefficients_take_the_range_picked_most_often_or_the_lower_on_a_tie():
    checks = {corner: [5.8e9, 6.0e9, 6.5e9, 7.0e9] for corner in BOX[:2]}
    checks.update({corner: [5.0e9, 6.0e9, 6.5e9, 7.0e9] for corner in BOX[2:]})
    assert range_hold.coefficients(make_table(checks=checks))["range"] == 0
    checks[BOX[1]] = [5.0e9, 6.0e9, 6.5e9, 7.0e9]
    assert range_hold.coefficients(make_table(checks=checks))["range"] == 1


# worst over samples

@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_sample_in_either_order(order):
    good = make_table(seed=1)
    bad = make_table(seed=2)
    set_frequency(bad, (125.0, 0.665), 1, dco.FMAX_CODE, 5.2e9)
    set_frequency(bad, (-40.0, 0.735), 1, dco.FMIN_CODE, 3.95e9)
    set_frequency(bad, (-40.0, 0.735), 0, dco.FMAX_CODE, 9.0e9)
    figures = range_hold.summary([good, bad][::order])
    assert figures["fmax_hold_ghz"] == pytest.approx(5.2)
    assert figures["fmin_hold_ghz"] == pytest.approx(3.95)
    assert figures["fhigh_ghz"] == pytest.approx(9.0)
    assert figures["drift_top"] == pytest.approx(range_hold.hold_figures(bad)["drift_top"])
    assert figures["drift_top"] > range_hold.hold_figures(good)["drift_top"]
    assert (figures["range_lowest"], figures["range_highest"]) == (0, 1)


def test_summary_takes_the_moves_of_seed_1_in_either_order():
    first = make_table(seed=1)
    second = make_table(seed=2)
    for temp, vdd in BOX:
        set_frequency(first, (temp, vdd), 1, dco.FMAX_CODE, 6.0e9 * (1 + 1e-3 * (temp - 42.5)))
        set_frequency(second, (temp, vdd), 1, dco.FMAX_CODE, 6.0e9 * (1 + 5e-3 * (temp - 42.5)))
    for tables in ([first, second], [second, first]):
        assert range_hold.summary(tables)["temp_pct"] == pytest.approx(16.5)


# missing or garbled input

def test_a_missing_code_fails():
    table = make_table()
    del table["corners"][2]["hz"][range_hold.code_key((1, *dco.FMAX_CODE))]
    with pytest.raises(dco.BenchError):
        range_hold.hold_figures(table)


@pytest.mark.parametrize("value", [float("nan"), 0.0, -1.0e9, "fast", None])
def test_a_garbled_frequency_fails(value):
    table = make_table()
    set_frequency(table, (125.0, 0.665), 1, dco.FMIN_CODE, value)
    with pytest.raises(dco.BenchError):
        range_hold.hold_figures(table)


def test_a_box_with_a_corner_missing_or_repeated_fails():
    table = make_table()
    short = copy.deepcopy(table)
    del short["corners"][3]
    repeated = copy.deepcopy(table)
    repeated["corners"][3] = copy.deepcopy(repeated["corners"][0])
    for garbled in (short, repeated, {"corners": None}, {}):
        with pytest.raises(dco.BenchError):
            range_hold.hold_figures(garbled)


def test_summary_fails_without_samples_or_without_seed_1():
    with pytest.raises(dco.BenchError):
        range_hold.summary([])
    with pytest.raises(dco.BenchError):
        range_hold.summary([make_table(seed=2)])


# box run with a stand-in simulator

def fake_simulator(calls):
    """Stand-in for dco.frequencies: each code at its index times the supply of its window, in GHz."""
    def fake_frequencies(settings, netlist_text, workdir, codes, f_guess, name, supplies=None, warm=None, state=None):
        calls.append({"settings": settings, "text": pathlib.Path(settings["header"]).read_text(),
                      "codes": list(codes), "guess": list(f_guess), "supplies": list(supplies), "name": name,
                      "warm": warm})
        if state is not None:
            state.update(name=name)
        half = len(codes) // 2
        return [1.0e9 * (index % half + 1) * vdd for index, vdd in enumerate(supplies)]
    return fake_frequencies


def test_box_run_steps_both_supplies_in_one_transient_a_temperature(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    calls = []
    monkeypatch.setattr(range_hold.dco, "frequencies", fake_simulator(calls))
    table = range_hold.box_run({"header": header, "vdd": 0.7, "temp": 25.0}, "netlist", tmp_path, 3)
    print(f"box run of seed 3 in {len(calls)} transients")
    assert table["seed"] == 3
    assert [(corner["temp"], corner["vdd"]) for corner in table["corners"]] == BOX
    assert len(calls) == 2
    for call, temp in zip(calls, range_hold.BOX_TEMPS):
        assert f".temp {temp:g}" in call["text"].splitlines()
        assert call["codes"] == range_hold.box_codes() * 2
        assert call["supplies"] == [0.665] * 12 + [0.735] * 12
    assert calls[1]["guess"] == pytest.approx([0.8 * 1.0e9 * (index % 12 + 1) * vdd
                                               for index, vdd in enumerate(calls[1]["supplies"])])
    first = range_hold.code_key(range_hold.box_codes()[0])
    assert table["corners"][1]["hz"][first] == pytest.approx(0.735e9)
    assert table["corners"][0]["hz"][first] == pytest.approx(0.665e9)


def test_box_run_of_a_later_seed_guesses_from_the_same_corner_of_seed_1(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    calls = []
    monkeypatch.setattr(range_hold.dco, "frequencies", fake_simulator(calls))
    reference = make_table()
    range_hold.box_run({"header": header, "vdd": 0.7, "temp": 25.0}, "netlist", tmp_path, 2, reference, [1, 2],
                       [0, 1, 2])
    codes = range_hold.box_codes([1, 2], [0, 1, 2])
    for call, temp in zip(calls, range_hold.BOX_TEMPS):
        known = [reference["corners"][BOX.index((temp, vdd))]["hz"] for vdd in range_hold.BOX_SUPPLIES]
        expected = [range_hold.SEED_GUESS_MARGIN * hz[range_hold.code_key(code)] for hz in known for code in codes]
        assert call["guess"] == pytest.approx(expected)


def test_box_codes_of_the_middle_ranges_keep_their_ends_and_the_checks_that_decide_them():
    codes = range_hold.box_codes([1, 2], [0, 1, 2])
    assert codes == [
        (0, 60, 128), (1, 63, 223), (1, 60, 128), (1, 0, 32),
        (2, 0, 32), (2, 60, 128), (2, 63, 223),
    ]
    assert range_hold.box_codes([0, 1, 2, 3]) == range_hold.box_codes()
    assert range_hold.box_codes([0, 1, 2, 3], [0, 1, 2, 3]) == range_hold.box_codes()
    assert len(range_hold.box_codes([1, 2, 3], [0, 1, 2, 3])) == 10


@pytest.mark.parametrize("ranges", [[0], [1], [2], [3], [0, 1], [1, 2], [2, 3], [0, 1, 2], [1, 2, 3], [1, 3], [0, 3]])
def test_box_codes_never_open_a_large_band_bit_at_a_range_switch(ranges):
    checked = range_hold.checked_ranges(ranges)
    codes = range_hold.box_codes(ranges, checked)
    assert len(set(codes)) == len(codes)
    for rng in ranges:
        assert (rng, *dco.FMIN_CODE) in codes and (rng, *dco.FMAX_CODE) in codes
    for rng in checked:
        assert (rng, *CHECK) in codes
    for old, new in zip(codes, codes[1:]):
        if old[0] != new[0]:
            assert new[0] == old[0] + 1
            opened = new[1] & ~old[1]
            assert opened < 4, f"{old} to {new} opens band bits {opened:b}"
            assert new[1:] != CHECK, "a check code read right after a range switch"


def test_checked_ranges_reach_one_below_the_lowest_pick():
    assert range_hold.checked_ranges([1, 2]) == [0, 1, 2]
    assert range_hold.checked_ranges([0, 1]) == [0, 1]
    assert range_hold.checked_ranges([3]) == [2, 3]
    with pytest.raises(dco.BenchError):
        range_hold.checked_ranges([])


def drop_codes(table, keep):
    """The table with only the codes in keep at every corner."""
    table = copy.deepcopy(table)
    for corner in table["corners"]:
        corner["hz"] = {key: value for key, value in corner["hz"].items() if key in keep}
    return table


def test_picks_from_the_checks_a_pruned_table_holds():
    full = make_table(checks={(-40.0, 0.665): [4.0e9, 5.9e9, 6.5e9, 7.0e9], (125.0, 0.735): [4.0e9, 5.0e9, 5.9e9, 7.0e9]})
    keep = {range_hold.code_key(code) for code in range_hold.box_codes([1, 2], [0, 1, 2])}
    pruned = drop_codes(full, keep)
    assert range_hold.corner_ranges(pruned) == range_hold.chosen_ranges(full)
    assert range_hold.chosen_ranges(pruned) == range_hold.chosen_ranges(full)


def test_a_pruned_table_whose_checks_leave_the_pick_open_fails_the_pick():
    full = make_table(checks={(-40.0, 0.665): [4.0e9, 4.5e9, 5.0e9, 5.9e9]})
    keep = {range_hold.code_key(code) for code in range_hold.box_codes([1, 2], [0, 1, 2])}
    pruned = drop_codes(full, keep)
    assert range_hold.corner_ranges(pruned)[0] is None
    with pytest.raises(dco.BenchError):
        range_hold.chosen_ranges(pruned)


def test_a_sample_that_picks_another_range_is_run_again_with_every_code(monkeypatch, tmp_path):
    runs = []
    middle = [4.0e9, 5.9e9, 6.5e9, 7.0e9]
    reference = make_table(checks={corner: middle for corner in BOX[:3]} | {BOX[3]: [4.0e9, 5.0e9, 5.9e9, 7.0e9]})
    sample = {corner: middle for corner in BOX[:3]} | {BOX[3]: [5.9e9, 6.5e9, 7.0e9, 7.5e9]}

    def fake_box_run(settings, netlist_text, workdir, seed, guess=None, ranges=range_hold.RANGES,
                     checked=range_hold.RANGES, states=None):
        runs.append((list(ranges), list(checked), states))
        table = make_table(seed=seed, checks=sample)
        return drop_codes(table, {range_hold.code_key(code) for code in range_hold.box_codes(ranges, checked)})

    monkeypatch.setattr(range_hold, "box_run", fake_box_run)
    states = {-40.0: {}}
    table = range_hold.picked_box_run({}, "netlist", tmp_path, 2, reference, states)
    picked = sorted(set(range_hold.chosen_ranges(reference)))
    assert picked == [1, 2]
    assert runs == [(picked, [0, 1, 2], states), ([0, 1, 2, 3], [0, 1, 2, 3], states)]
    assert range_hold.chosen_ranges(table) == [1, 1, 1, 0]
    range_hold.hold_figures(table)


def test_a_sample_whose_checks_leave_a_pick_open_is_run_again_with_every_code(monkeypatch, tmp_path):
    runs = []
    checks = {(-40.0, 0.665): [4.0e9, 4.5e9, 5.0e9, 5.9e9]}

    def fake_box_run(settings, netlist_text, workdir, seed, guess=None, ranges=range_hold.RANGES,
                     checked=range_hold.RANGES, states=None):
        runs.append(list(checked))
        table = make_table(seed=seed, checks=checks)
        return drop_codes(table, {range_hold.code_key(code) for code in range_hold.box_codes(ranges, checked)})

    monkeypatch.setattr(range_hold, "box_run", fake_box_run)
    table = range_hold.picked_box_run({}, "netlist", tmp_path, 2, make_table())
    assert runs == [[0, 1], [0, 1, 2, 3]]
    assert 3 in range_hold.chosen_ranges(table)


def test_a_sample_that_picks_the_reference_ranges_runs_once(monkeypatch, tmp_path):
    runs = []

    def fake_box_run(settings, netlist_text, workdir, seed, guess=None, ranges=range_hold.RANGES,
                     checked=range_hold.RANGES, states=None):
        runs.append(list(ranges))
        return make_table(seed=seed)

    monkeypatch.setattr(range_hold, "box_run", fake_box_run)
    range_hold.picked_box_run({}, "netlist", tmp_path, 2, make_table())
    assert runs == [sorted(set(range_hold.chosen_ranges(make_table())))]


def test_box_run_starts_later_seeds_warm_from_the_first_seed_at_each_temperature(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    calls = []
    monkeypatch.setattr(range_hold.dco, "frequencies", fake_simulator(calls))
    settings = {"header": header, "vdd": 0.7, "temp": 25.0}
    states = {}
    range_hold.box_run(settings, "netlist", tmp_path, 1, states=states)
    assert [call["warm"] for call in calls] == [None, None]
    assert sorted(states) == list(range_hold.BOX_TEMPS)
    range_hold.box_run(settings, "netlist", tmp_path, 2, make_table(), [1, 2], [0, 1, 2], states)
    assert [call["warm"] for call in calls[2:]] == [states[temp] for temp in range_hold.BOX_TEMPS]
    assert [call["warm"]["name"] for call in calls[2:]] == ["seed1_tm40", "seed1_tp125"]
    range_hold.box_run(settings, "netlist", tmp_path, 3)
    assert [call["warm"] for call in calls[4:]] == [None, None]
