import pytest

import divider_common as common
import prescaler_fmax


def test_fine_grid_steps_up_to_the_next_sweep_step():
    grid = prescaler_fmax.fine_grid(18e9)
    assert grid[0] == pytest.approx(6.9e9)
    assert grid[1] == pytest.approx(18e9)
    assert grid[-1] == pytest.approx(21e9)
    assert len(grid) == 14


def test_fine_grid_above_the_first_step():
    grid = prescaler_fmax.fine_grid(6.9e9)
    assert 8.75e9 <= grid[-1] <= 9e9
    assert grid[2] - grid[1] == pytest.approx(0.25e9)


def test_top_of_the_sweep_steps_on():
    assert prescaler_fmax.next_step(30e9) == pytest.approx(33e9)


def test_missing_run_files_fail(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=0.665\n")
    with pytest.raises(common.BenchError, match="missing"):
        prescaler_fmax.point_corner(tmp_path, tmp_path / "out")


def test_header_without_supply_fails(tmp_path):
    for name in ("header.spice", "cells_junctions.spice", "command.log"):
        (tmp_path / name).write_text("* nothing\n")
    with pytest.raises(common.BenchError, match="no vdd"):
        prescaler_fmax.point_corner(tmp_path, tmp_path / "out")


def test_supply_read_from_the_header(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 125\n.param vdd=0.665\n.param cwire=3e-16\n")
    for name in ("cells_junctions.spice", "command.log"):
        (tmp_path / name).write_text("* run\n")
    corner, netlist = prescaler_fmax.point_corner(tmp_path, tmp_path / "out")
    assert corner["vdd"] == pytest.approx(0.665)
    assert netlist.name == "cells_junctions.spice"


def test_run_without_bench_fmax_fails(tmp_path):
    (tmp_path / "command.log").write_text("div4 = 4\n")
    with pytest.raises(common.BenchError, match="no fmax_ghz"):
        prescaler_fmax.refine(tmp_path, tmp_path / "out")
