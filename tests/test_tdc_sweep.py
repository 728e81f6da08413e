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
