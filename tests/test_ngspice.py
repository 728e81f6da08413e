import os

import numpy as np
import pytest

import ngspice

ENVIRONMENT = {
    "SIGNOFF_CORNER": "slow",
    "SIGNOFF_PROCESS": "ss",
    "SIGNOFF_VDD": "0.665",
    "SIGNOFF_TEMP": "125",
    "SIGNOFF_DIR": "/tmp/run",
    "SIGNOFF_HEADER": "/tmp/run/header.spice",
    "SIGNOFF_NETLIST": "/tmp/run/cells.spice",
    "SIGNOFF_RSCALE": "1.2",
    "SIGNOFF_CSCALE": "1.2",
    "SIGNOFF_CWIRE": "1.5e-16",
    "SIGNOFF_SIGVT": "0.015",
    "SIGNOFF_MCRUNS": "8",
}


def test_corner_read_from_environment():
    settings = ngspice.corner(ENVIRONMENT)
    assert settings["vdd"] == 0.665
    assert settings["temp"] == 125
    assert settings["cscale"] == 1.2
    assert settings["mcruns"] == 8


def test_corner_missing_key_fails():
    environment = dict(ENVIRONMENT)
    del environment["SIGNOFF_CWIRE"]
    with pytest.raises(ngspice.SimulationError):
        ngspice.corner(environment)


def test_figures_parsed_and_later_wins():
    text = "noise\nfmin_ghz = 2.9\nfmin_ghz = 2.95\nratio=4\nbad = x\n"
    assert ngspice.figures(text) == {"fmin_ghz": 2.95, "ratio": 4.0}


@pytest.mark.parametrize(
    "line",
    [
        "Error: measure  tfall  trig(TRIG) : bad syntax",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
        "Warning from checkvalid: vector tf is not available or has zero length.",
        " meas tran x when v(a)=0.3 failed!",
    ],
)
def test_log_failures_raise(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("Circuit: x\n" + line + "\n", 0)


def test_nonzero_exit_raises():
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("fine\n", 1)


def test_clean_log_passes():
    ngspice.check_log("Circuit: x\nNo. of Data Rows : 30\n", 0)


def test_mismatch_added_to_every_finfet_only():
    netlist = (
        ".subckt inv a y vdd vss\n"
        "N1 y a vdd vdd pmos_rvt l=20n nfin=3\n"
        "NM0 y a vss vss nmos_lvt l=2e-08 nfin=3 $x=1\n"
        "C1 y vss 1f\n"
        ".ends\n"
    )
    text, count = ngspice.with_mismatch(netlist, 0.015, 3)
    assert count == 2
    lines = text.splitlines()
    assert "delvtrand=" in lines[1] and "delvtrand=" in lines[2]
    assert "delvtrand" not in lines[3]
    again, _ = ngspice.with_mismatch(netlist, 0.015, 3)
    assert again == text
    other, _ = ngspice.with_mismatch(netlist, 0.015, 4)
    assert other != text


def test_mismatch_sigma_scales_offsets():
    netlist = "".join(f"N{i} d g s b nmos_rvt l=20n nfin=1\n" for i in range(2000))
    text, _ = ngspice.with_mismatch(netlist, 0.015, 1)
    offsets = np.array([float(line.split("delvtrand=")[1].split()[0]) for line in text.splitlines()])
    assert np.std(offsets) == pytest.approx(0.015, rel=0.1)


def test_mismatch_without_devices_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.with_mismatch("C1 a b 1f\n", 0.015, 1)


def test_wrdata_read(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("0 1 0 5\n1 2 1 6\n2 3 2 7\n")
    time, columns = ngspice.read_wrdata(path, ["a", "b"])
    assert list(time) == [0, 1, 2]
    assert list(columns["b"]) == [5, 6, 7]


def test_wrdata_wrong_columns_fail(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("0 1 0 5\n1 2 1 6\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(path, ["a"])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "none.dat", ["a"])


def test_cpu_minutes_counts_children():
    import subprocess

    before = ngspice.cpu_minutes()
    subprocess.run(["python3", "-c", "sum(range(3000000))"], check=True)
    after = ngspice.cpu_minutes()
    assert after > before
    assert after - before < 1.0


def test_log_line_reported_before_exit_code():
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 1)


def test_allowed_line_is_left_to_the_caller():
    line = "Error: time reversal (1.26e-10->1.2e-10) in Icarus Shim VPI!"
    ngspice.check_log(line + "\n", 0, allowed=[r"time reversal .* in Icarus Shim VPI"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(line + "\n", 0)


def test_gmin_warning_alone_passes_but_failed_operating_point_fails():
    ngspice.check_log("Warning: singular matrix:  check node n1\nNote: gmin stepping completed\n", 0)
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("Error: The operating point could not be simulated successfully.\n", 0)


def kit_library(root):
    library = root / "asap7/netlist"
    library.mkdir(parents=True)
    (library / "asap7sc7p5t_28_R.sp").write_text(
        ".subckt PM_CELL%A vss 1 2\nc1 1 vss 1f\n.ends\n"
        ".subckt CELL VSS VDD A Y\n"
        "M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3\n"
        "x_PM_CELL%A vss A N_1\n+ PM_CELL%A\n"
        ".ends\n"
    )


def test_kit_cells_converts_devices_and_pulls_in_parasitic_parts(tmp_path, monkeypatch):
    kit_library(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = ngspice.kit_cells(["CELL"])
    assert "NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3" in text
    assert "W=" not in text
    assert text.index(".subckt PM_CELL%A") < text.index(".subckt CELL")


def test_kit_cells_skips_what_the_netlist_defines(tmp_path, monkeypatch):
    kit_library(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = ngspice.kit_cells(["CELL"], ".subckt cell VSS VDD A Y\n.ends\n")
    assert ".subckt" not in text.lower()
    assert text.strip() == ngspice.JUNCTION_PARAMETERS


def test_kit_cells_fails_on_a_missing_cell(tmp_path, monkeypatch):
    kit_library(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.SimulationError):
        ngspice.kit_cells(["INVx1_nokit"])


def test_junctions_scale_with_fins_and_keep_comments():
    netlist = (
        ".subckt inv a y vdd vss\n"
        "NM0 y a vss vss nmos_rvt l=2e-08 nfin=3 $x=0.071\n"
        "NM1 y a vdd vdd pmos_rvt l=2e-08 nfin=1\n"
        "N2 y a vss vss nmos_lvt l=20n nfin=2 asej=1e-16 adej=1e-16 psej=1e-8 pdej=1e-8\n"
        ".ends\n"
    )
    lines = ngspice.with_junctions(netlist).splitlines()
    assert lines[0] == ngspice.JUNCTION_PARAMETERS
    assert "nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $x=0.071" in lines[2]
    assert "asej={1*fin_area}" in lines[3] and "{3*" not in lines[3]
    assert lines[4].count("asej") == 1


def test_junctions_need_fin_count():
    with pytest.raises(ngspice.SimulationError):
        ngspice.with_junctions("N1 y a vss vss nmos_lvt l=20n\n")


def test_mismatch_drawn_per_instance_through_offset_parameters():
    netlist = (
        ".subckt stage in out vdd vss dvt_n=0 dvt_p=0\n"
        "N1 out in vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_p}\n"
        "N2 out in vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_n}\n"
        ".ends\n"
        ".subckt line a b vdd vss\n"
        "x0 a m vdd vss stage $ first\n"
        "x1 m b vdd vss stage dvt_n=0.01\n"
        ".ends\n"
    )
    text, count = ngspice.with_mismatch(netlist, 0.015, 5)
    lines = text.splitlines()
    assert count == 3
    assert "delvtrand={dvt_p}" in lines[1] and lines[1].count("delvtrand") == 1
    assert "dvt_n=" in lines[5] and "dvt_p=" in lines[5] and lines[5].endswith("$ first")
    assert "dvt_n=0.01" in lines[6] and lines[6].count("dvt_n=") == 1 and "dvt_p=" in lines[6]
    first = float(lines[5].split("dvt_n=")[1].split()[0])
    second = float(lines[5].split("dvt_p=")[1].split()[0])
    assert first != second


def test_run_echoes_matching_lines_as_they_come(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    deck = "echo test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho cycle 1 at 0.0 ns\necho other line\n.endc\n.end\n"
    text = ngspice.run(deck, tmp_path, "echo", echo=r"^cycle \d+ at ")
    printed = capsys.readouterr().out
    assert "cycle 1 at 0.0 ns" in printed
    assert "other line" not in printed
    assert "other line" in text
    assert (tmp_path / "echo.log").read_text() == text
