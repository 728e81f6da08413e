import pytest

import wireload


def make_run(root, block, corner, temp, cwire, figures, include=True, commit=True, cells="* cells\n", whole=False):
    """A run folder as signoff sim leaves it: header, cells, one deck and the bench's log."""
    folder = (root if whole else root / block) / "spec" / block / f"{corner}_temp_{temp}"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    header = folder / "header.spice"
    header.write_text(f"* {corner} cwire={cwire} temp={temp}\n.temp {temp}\n.param vdd=0.7\n.param cwire={cwire}\n")
    (folder / "seed1").mkdir()
    line = f".include {header.resolve()}" if include else ".include elsewhere.spice"
    (folder / "seed1" / "seed1.sp").write_text(f"deck\n{line}\n.end\n")
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    if commit:
        (root / f"{block}.commit").write_text("0123456789abcdef0123456789abcdef01234567\n")
        (root / f"{block}.log").write_text("signoff exit 0\n")
    return folder


def tdc_sets(tmp_path, base_step, doubled_step, doubled_cwire=3e-16):
    for root, step, cwire in ((tmp_path / "base", base_step, 1.5e-16), (tmp_path / "doubled", doubled_step, doubled_cwire)):
        for temp in (-40, 125):
            make_run(root, "tdc", "slow", temp, cwire, {"step_ps": step, "span_ps": 200.0, "cpu_s": 120.0},
                     commit=(temp == -40))
    return tmp_path / "base", tmp_path / "doubled"


def run_main(tmp_path, blocks=("tdc",)):
    out = tmp_path / "table.md"
    code = wireload.main([*blocks, "--base", str(tmp_path / "base"), "--doubled", str(tmp_path / "doubled"),
                          "--out", str(out)])
    return code, out.read_text()


def cell(text, column, corner, temp):
    """One cell of a block's table, by the start of its column title, corner and temperature."""
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    titles = [title.strip() for title in lines[0].strip("|").split("|")]
    index = next(number for number, title in enumerate(titles) if title.startswith(column))
    for line in lines[1:]:
        cells = [value.strip() for value in line.strip("|").split("|")]
        if cells[:2] == [corner, temp]:
            return cells[index]
    raise AssertionError(f"no row at {corner}, {temp}")


def test_figures_of_both_sets_side_by_side(tmp_path):
    tdc_sets(tmp_path, 6.0, 7.5)
    code, text = run_main(tmp_path)
    assert code == 0
    assert cell(text, "step", "slow", "-40") == "6 / 7.5"
    assert cell(text, "span", "slow", "125") == "200 / 200"


def test_sets_keep_their_columns_in_each_order(tmp_path):
    tdc_sets(tmp_path, 7.5, 6.0)
    _, text = run_main(tmp_path)
    assert cell(text, "step", "slow", "125") == "7.5 / 6"


def test_cpu_seconds_read_as_minutes(tmp_path):
    tdc_sets(tmp_path, 6.0, 7.5)
    _, text = run_main(tmp_path)
    assert cell(text, "CPU", "slow", "-40") == "2 / 2"


def test_commit_and_schematic_named(tmp_path):
    tdc_sets(tmp_path, 6.0, 7.5)
    _, text = run_main(tmp_path)
    assert "Schematic of tdc. Commit 0123456 at 0.15 fF and 0123456 at 0.3 fF" in text


def test_span_below_its_row_is_a_miss(tmp_path):
    for root, cwire, span in ((tmp_path / "base", 1.5e-16, 160.0), (tmp_path / "doubled", 3e-16, 140.0)):
        make_run(root, "tdc", "slow", -40, cwire, {"step_ps": 6.0, "span_ps": span, "cpu_s": 60.0})
    code, text = run_main(tmp_path)
    assert code == 0
    assert cell(text, "Rows missed", "slow", "-40") == "none / tdc_span"


def test_misses_in_both_orders():
    rows = {"dco.fmin_ghz": [("dco_fmin", None, 3.0, ())]}
    assert wireload.missed("dco", "fmin_ghz", "slow", 2.9, rows) == []
    assert wireload.missed("dco", "fmin_ghz", "slow", 3.1, rows) == ["dco_fmin"]
    rows = {"dco.fmax_ghz": [("dco_fmax", 5.75, None, ())]}
    assert wireload.missed("dco", "fmax_ghz", "fast", 5.7, rows) == ["dco_fmax"]
    assert wireload.missed("dco", "fmax_ghz", "fast", 5.8, rows) == []
    assert wireload.missed("dco", "fmax_ghz", "fast", None, rows) == ["dco_fmax"]


def test_row_of_another_corner_gives_no_verdict():
    rows = {"prescaler.div5": [("prescaler_div5", 4.999, 5.001, ("slow",))]}
    assert wireload.missed("prescaler", "div5", "tt", 4.0, rows) == []
    assert not wireload.judged("prescaler", "tt", rows)
    assert wireload.missed("prescaler", "div5", "slow", 4.0, rows) == ["prescaler_div5"]
    assert wireload.judged("prescaler", "slow", rows)


def test_load_that_did_not_reach_the_run_fails(tmp_path):
    tdc_sets(tmp_path, 6.0, 7.5, doubled_cwire=1.5e-16)
    code, text = run_main(tmp_path)
    assert code == 1
    assert "cwire 1.5e-16 in the header, 3e-16 wanted" in text


def test_header_that_no_deck_includes_fails(tmp_path):
    folder = make_run(tmp_path / "doubled", "tdc", "slow", -40, 3e-16, {"step_ps": 6.0}, include=False)
    with pytest.raises(wireload.WireloadError, match="includes its header"):
        wireload.read_set(tmp_path / "doubled", "tdc", 3e-16, {})
    assert folder.is_dir()


def test_missing_figure_and_crash_are_listed(tmp_path):
    tdc_sets(tmp_path, 6.0, 7.5)
    log = tmp_path / "doubled/tdc/spec/tdc/slow_temp_125/command.log"
    log.write_text("Traceback (most recent call last):\nngspice.SimulationError: timestep too small\n")
    code, text = run_main(tmp_path)
    assert code == 1
    assert cell(text, "step", "slow", "125") == "6 / none"
    assert cell(text, "Rows missed", "slow", "125") == "none / tdc_span"
    assert "tdc doubled at slow, 125 C: Traceback" in text
    assert "tdc: 3 figures missing" in text


def test_garbled_header_fails(tmp_path):
    folder = make_run(tmp_path / "base", "tdc", "slow", -40, 1.5e-16, {"step_ps": 6.0})
    (folder / "header.spice").write_text("* slow\n.temp -40\n")
    with pytest.raises(wireload.WireloadError, match="no corner, .temp or cwire"):
        wireload.read_point(folder)


def test_no_runs_fail(tmp_path):
    code, text = run_main(tmp_path)
    assert code == 1
    assert "no runs of tdc" in text


def test_base_wire_load_follows_the_corner(tmp_path):
    make_run(tmp_path / "base", "tdc", "slow", -40, 3e-16, {"step_ps": 6.0})
    with pytest.raises(wireload.WireloadError, match="1.5e-16 wanted"):
        wireload.read_set(tmp_path / "base", "tdc", None, wireload.corner_wires())


def test_runs_of_other_cells_are_listed(tmp_path):
    tdc_sets(tmp_path, 6.0, 7.5)
    (tmp_path / "doubled/tdc/spec/tdc/slow_temp_125/cells.spice").write_text("* other cells\n")
    code, text = run_main(tmp_path)
    assert code == 1
    assert "tdc: the runs did not all simulate one and the same cells.spice" in text


def test_base_from_a_whole_run_folder(tmp_path):
    make_run(tmp_path / "base", "tdc", "slow", -40, 1.5e-16, {"step_ps": 5.0, "span_ps": 180.0, "cpu_s": 60.0},
             commit=False, whole=True)
    make_run(tmp_path / "doubled", "tdc", "slow", -40, 3e-16, {"step_ps": 6.0, "span_ps": 170.0, "cpu_s": 90.0})
    code, text = run_main(tmp_path)
    assert code == 0
    assert cell(text, "span", "slow", "-40") == "180 / 170"
    assert "Commit unknown at 0.15 fF" in text


def test_fine_steps_join_the_prescaler_figures(tmp_path):
    for root, cwire, fine in ((tmp_path / "base", 1.5e-16, 20.75), (tmp_path / "doubled", 3e-16, 19.5)):
        point = make_run(root, "prescaler", "slow", 125, cwire,
                         {"fmax_ghz": 18.0, "div4": 4.0, "div5": 5.0, "cpu_minutes": 1.5})
        folder = root / "prescaler.fine" / point.name
        folder.mkdir(parents=True)
        (folder / "fine.log").write_text(f"fmax_fine_ghz = {fine}\ncpu_fine_minutes = 0.4\n")
    code, text = run_main(tmp_path, ("prescaler",))
    assert code == 0
    assert cell(text, "fmax, 0.25 GHz steps", "slow", "125") == "20.75 / 19.5"
    assert cell(text, "Rows missed", "slow", "125") == "none / none"


def test_failed_check_of_a_bench_is_listed_with_its_figures(tmp_path):
    tdc_sets(tmp_path, 6.0, 7.5)
    log = tmp_path / "doubled/tdc/spec/tdc/slow_temp_125/command.log"
    log.write_text("failure: seed 1 lag -400.2 ps: 39 ones where the word must saturate\n"
                   "step_ps = 7.5\nspan_ps = 200\ncpu_s = 120\nword_failures = 1\n")
    code, text = run_main(tmp_path)
    assert code == 1
    assert cell(text, "step", "slow", "125") == "6 / 7.5"
    assert "tdc doubled at slow, 125 C: failure: seed 1 lag -400.2 ps: 39 ones" in text
