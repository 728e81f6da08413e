"""Tests of the datasheet's table generator"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))

import datasheet  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Cycles with \\|e\\| at most 2 | at most 256 | 194 |  | tt | 194 | 194 | met |
"""


def test_rows_read_by_their_text_with_escaped_bars():
    rows = datasheet.table_rows(TABLE)
    assert rows["Outputs unknown after reset in Icarus"]["worst"] == "0"
    assert rows["Cycles with |e| at most 2"]["where"] == "tt"


def test_table_without_header_or_with_a_short_row_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table_rows(TABLE.split("\n", 2)[2])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table_rows(TABLE + "| only | two |\n")


def test_every_configured_row_names_a_described_run():
    for row in datasheet.spec_rows():
        datasheet.run_of(row["figure"])
    assert datasheet.run_of("loop.cyc_spur_dbc")[0] == "loop.cyc"
    assert datasheet.run_of("loop.bh_locked")[0] == "loop.bh"
    assert datasheet.run_of("loop.cyc_agree_pct")[0] == "loop.cyc_agree"
    assert datasheet.run_of("dco.fmin_ghz")[0] == "dco"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_of("nobench.figure")


def test_generated_block_replaced_once_and_missing_marker_fails():
    text = "a\n<!-- generated rows: begin -->\nold\n<!-- generated rows: end -->\nb\n"
    new = datasheet.replace_block(text, "rows", "new", "run X")
    assert "old" not in new and "new" in new and new.startswith("a\n") and new.endswith("b\n")
    assert "from run X" in new
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block("a\n", "rows", "new", "run X")


def test_cpu_read_under_each_name_the_benches_use():
    assert datasheet.cpu_minutes("x\ncpu_min = 2.5\n") == 2.5
    assert datasheet.cpu_minutes("cpu_minutes = 8.1\n") == 8.1
    assert datasheet.cpu_minutes("cpu_s = 90.0\n") == 1.5
    assert datasheet.cpu_minutes("cpu_min = 1.0\ncpu_min = 3.0\n") == 3.0
    assert datasheet.cpu_minutes("no figure\n") is None


LOOP_LOG = """logic power: 2.02 mW from flow bench of a test run
cycle run: N = 23, band 40, fine 128
cyc_power_mw = 4.113
cyc_analog_power_mw = 2.081
cyc_drivers_power_mw = 0.0123
cyc_logic_power_mw = 2.02
cpu_min = 20.00
"""


def loop_run(tmp_path, text=LOOP_LOG):
    log = tmp_path / "spec" / "loop" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return tmp_path


def test_power_table_from_the_loop_run_at_tt(tmp_path):
    print("power table")
    table = datasheet.power_table(loop_run(tmp_path))
    lines = table.splitlines()
    assert len(lines) == 2 + len(datasheet.POWER_PARTS)
    assert "| 2.081 mW | schematic |" in lines[2]
    assert "| 0.0123 mW |" in lines[3]
    assert "| 2.02 mW | routed logic, recorded from the flow bench of a test run |" in lines[4]
    assert lines[5].startswith("| Whole IP") and "| 4.113 mW |" in lines[5]


def test_power_table_without_a_part_or_its_record_fails(tmp_path):
    print("power table from incomplete logs")
    with pytest.raises(datasheet.DatasheetError, match="no loop run"):
        datasheet.power_table(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="cyc_drivers_power_mw"):
        datasheet.power_table(loop_run(tmp_path / "a", LOOP_LOG.replace("cyc_drivers_power_mw", "drivers")))
    with pytest.raises(datasheet.DatasheetError, match="records"):
        datasheet.power_table(loop_run(tmp_path / "b", LOOP_LOG.replace("logic power:", "logic:")))


def test_power_row_described_with_the_logic_estimate():
    key, (_, source) = datasheet.run_of("loop.cyc_power_mw")
    assert key == "loop.cyc_power" and "routed logic" in source
