"""TDC sweep rows kept between runs"""

import json
import sys
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "checks"))
import tdc_sweep  # noqa: E402


def test_row_of_the_same_sources_is_taken(tmp_path, monkeypatch):
    print("checking that a saved row of the same sources is reused and a stale one is simulated again")
    calls = []

    def fake_measure(corner, temp, seed, scratch):
        calls.append((corner, temp, seed))
        return {"corner": corner, "temp": temp, "seed": seed, "failure": "", "cpu_min": 1.0}

    monkeypatch.setattr(tdc_sweep, "measure_row", fake_measure)
    first = tdc_sweep.run("tt", -40, 1, tmp_path)
    again = tdc_sweep.run("tt", -40, 1, tmp_path)
    assert not first["reused"] and again["reused"]
    assert calls == [("tt", -40, 1)]

    # Mark the saved row as from other sources
    saved = tmp_path / "tt_-40" / "seed1" / "row.json"
    row = json.loads(saved.read_text())
    row["key"] = "other"
    saved.write_text(json.dumps(row))
    stale = tdc_sweep.run("tt", -40, 1, tmp_path)
    assert not stale["reused"]
    assert len(calls) == 2
