"""DCO sizing sweep"""

import json
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import dco
import dco_corner
import ngspice
import waves

CONDITIONS = {
    "slow_cold": ("slow", -40, 0.665),
    "fast_hot": ("fast", 125, 0.735),
    "slow_hot": ("slow", 125, 0.665),
    "fast_cold": ("fast", -40, 0.735),
}
CHECK_BAND = 63 - dco.RANGE_MARGIN_BANDS


def sweep_codes():
    """Range check, end codes and the top bands of every range."""
    codes = []
    for rng in range(4):
        codes += [(rng, CHECK_BAND, 128), (rng, 63, 223), (rng, 63, 255), (rng, 63, 0), (rng, 62, 0),
                  (rng, 61, 0), (rng, 62, 255), (rng, 0, 32), (rng, 0, 0)]
    return codes


def measure(cell_path, condition, workdir):
    """Figures of the range that the bench's rule picks at one condition, nominal devices."""
    process, temp, vdd = CONDITIONS[condition]
    workdir = pathlib.Path(workdir) / condition
    settings = dco_corner.settings(process, temp, vdd, workdir)

    # cells with kit gates and junction areas
    text = pathlib.Path(cell_path).read_text() + (dco_corner.ROOT / "cells" / "dco_bias.sp").read_text()
    netlist = ngspice.with_junctions(text + ngspice.kit_cells(dco_corner.kit_names(text), text))

    codes = sweep_codes()
    guess = [1.5e9 if band < 5 else 4.0e9 for _, band, _ in codes]
    table = dict(zip(codes, dco.frequencies(settings, netlist, workdir, codes, guess, "sweep")))
    checks = [table[(rng, CHECK_BAND, 128)] for rng in range(4)]
    rng = dco.choose_range(checks)

    # figures of the chosen range
    def ghz(band, fine):
        return table[(rng, band, fine)] / 1e9

    # Band 63 at fine 0 follows a fine-code change here, so band 62 gives the step and the gain.
    step = ghz(62, 0) / ghz(61, 0) - 1
    return {
        "condition": condition,
        "range": rng,
        "check_ghz": [round(value / 1e9, 3) for value in checks],
        "top_223_ghz": round(ghz(63, 223), 3),
        "bottom_32_ghz": round(ghz(0, 32), 3),
        "step_61_pct": round(100 * step, 2),
        "fine_range_steps": round((ghz(62, 255) / ghz(62, 0) - 1) / step, 2),
        "kdco_mhz": round((ghz(62, 255) - ghz(62, 0)) / 255 * 1e3, 2),
    }


def main(cell_path, conditions):
    workdir = pathlib.Path("build/dco_sweep") / pathlib.Path(cell_path).stem
    print(f"sweep of {cell_path} at {', '.join(conditions)}", flush=True)

    # run two conditions at a time
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda condition: measure(cell_path, condition, workdir), conditions))
    for result in results:
        print(json.dumps(result), flush=True)
    (workdir / "results.json").write_text(json.dumps(results, indent=1))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: dco_sweep.py CELL.sp [CONDITION,...]", file=sys.stderr)
        sys.exit(2)
    chosen = sys.argv[2].split(",") if len(sys.argv) > 2 else ["slow_cold", "fast_hot"]
    unknown = [name for name in chosen if name not in CONDITIONS]
    if unknown:
        print(f"unknown condition {unknown}, not one of {list(CONDITIONS)}", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], chosen)
    except (dco.BenchError, ngspice.SimulationError, waves.MeasurementError, RuntimeError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
