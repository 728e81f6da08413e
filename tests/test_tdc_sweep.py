"""TDC sweep rows kept between runs"""

import sys
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "checks"))
import tdc_sweep  # noqa: E402


def test_record_round_trip(tmp_path):
    print("checking that the sweep's record keeps its rows and their keys")
    path = tmp_path / "rows.json"
    assert tdc_sweep.load_record(path) == {}
    rows = {tdc_sweep.job_name("tt", -40, 1): {"key": tdc_sweep.row_key("tt", -40, 1), "failure": "",
                                                "widest_bin_ps": float("nan")}}
    tdc_sweep.save_record(rows, path)
    loaded = tdc_sweep.load_record(path)
    assert loaded.keys() == rows.keys()
    assert loaded["tt -40 1"]["key"] == tdc_sweep.row_key("tt", -40, 1)


def test_key_follows_the_run():
    print("checking that each corner, temperature and seed has its own key")
    keys = {tdc_sweep.row_key(corner, temp, seed) for corner in tdc_sweep.CORNERS for temp in tdc_sweep.TEMPS
            for seed in (1, 2)}
    assert len(keys) == len(tdc_sweep.CORNERS) * len(tdc_sweep.TEMPS) * 2
    assert tdc_sweep.row_key("tt", -40, 1) == tdc_sweep.row_key("tt", -40, 1)


def stored_settings(tmp_path):
    folder = tmp_path / "tt_-40"
    settings = tdc_sweep.settings_for("tt", -40, folder)
    return settings, folder / "seed1"


def test_no_kept_transient_without_its_files(tmp_path):
    print("checking that a folder without a finished transient gives no kept points")
    settings, seed_folder = stored_settings(tmp_path)
    assert tdc_sweep.stored_points(settings, 1, [0.0, 1e-12], "seed1") is None
    seed_folder.mkdir(parents=True)
    for name in ("netlist.sp", "tdc.sp", "tdc.log"):
        (seed_folder / name).write_text("")
    assert tdc_sweep.stored_points(settings, 1, [0.0, 1e-12], "seed1") is None


def test_no_kept_transient_of_another_netlist_or_deck(tmp_path):
    print("checking that a kept transient of another seed's netlist or of another deck is not read")
    settings, seed_folder = stored_settings(tmp_path)
    seed_folder.mkdir(parents=True)
    lags = [0.0, 1e-12]
    mismatched, _ = tdc_sweep.ngspice.with_mismatch(settings["netlist"].read_text(), settings["sigvt"], 2)
    (seed_folder / "netlist.sp").write_text(mismatched)
    body, _, _ = tdc_sweep.tdc.deck(settings, seed_folder / "netlist.sp", tdc_sweep.tdc.sweep_lags(lags),
                                    tdc_sweep.tdc.MAX_STEPS[0])
    (seed_folder / "tdc.sp").write_text(body)
    (seed_folder / "tdc.log").write_text("")
    (seed_folder / "tdc.dat").write_text("garbled\n")
    assert tdc_sweep.stored_points(settings, 1, lags, "seed1") is None
    mismatched, _ = tdc_sweep.ngspice.with_mismatch(settings["netlist"].read_text(), settings["sigvt"], 1)
    (seed_folder / "netlist.sp").write_text(mismatched)
    (seed_folder / "tdc.sp").write_text(body + "* another deck\n")
    assert tdc_sweep.stored_points(settings, 1, lags, "seed1") is None
