"""Range hold over temperature and supply drift"""

import itertools
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import dco
import dco_corner
import ngspice
import waves

TEMPS = (-40, 125)
SUPPLIES = (0.665, 0.735)
MARGINS = tuple(range(0, 9))
SPARE_CODES = 32


def condition_codes():
    codes = []
    for rng in range(4):
        codes += [(rng, 63 - margin, 128) for margin in MARGINS]
        codes += [(rng, 63, 255 - SPARE_CODES), (rng, 0, SPARE_CODES)]
    return codes


def measure(process, temp, vdd, workdir):
    """Check, top and bottom frequencies of every range at one temperature and supply, nominal devices."""
    settings = dco_corner.settings(process, temp, vdd, workdir)
    codes = condition_codes()
    guess = []
    for _, band, _ in codes:
        guess.append(1.6e9 if band == 0 else 4.0e9)
    values = dco.frequencies(settings, dco_corner.cells("dco", "dco_bias"), workdir, codes, guess, "hold")
    table = {}
    for code, value in zip(codes, values):
        table[code] = value
    return table


def holds(tables, margin):
    """Worst top and bottom margins when the range is chosen at one condition and the die drifts to another."""
    worst_top = float("inf")
    worst_bottom = float("inf")
    for chosen_at, table in tables.items():
        checks = [table[(rng, 63 - margin, 128)] for rng in range(4)]
        rng = dco.choose_range(checks)
        for drifted in tables.values():
            worst_top = min(worst_top, drifted[(rng, 63, 255 - SPARE_CODES)] / dco.TARGET_HIGH_HZ)
            worst_bottom = min(worst_bottom, dco.TARGET_LOW_HZ / drifted[(rng, 0, SPARE_CODES)])
    return worst_top, worst_bottom


def main(processes):
    results = {}
    for process in processes:
        tables = {}
        for temp, vdd in itertools.product(TEMPS, SUPPLIES):
            print(f"{process}: {temp} C, {vdd} V", flush=True)
            workdir = pathlib.Path("build/dco_range_hold") / f"{process}_{temp}_{vdd}"
            tables[(temp, vdd)] = measure(process, temp, vdd, workdir)
        results[process] = {}
        for margin in MARGINS:
            top, bottom = holds(tables, margin)
            results[process][margin] = (top, bottom)
            print(f"{process} margin {margin}: top {100 * (top - 1):+.1f}%  bottom {100 * (bottom - 1):+.1f}%", flush=True)
    print("margin  " + "  ".join(f"{process:>22}" for process in processes))
    for margin in MARGINS:
        cells = [f"{100 * (results[p][margin][0] - 1):+6.1f}% {100 * (results[p][margin][1] - 1):+6.1f}%" for p in processes]
        print(f"{margin:>6}  " + "  ".join(f"{cell:>22}" for cell in cells))
    for process in processes:
        print(f"hold_{process}_top_pct = {100 * (results[process][dco.RANGE_MARGIN_BANDS][0] - 1):.3g}")
        print(f"hold_{process}_bottom_pct = {100 * (results[process][dco.RANGE_MARGIN_BANDS][1] - 1):.3g}")
    pathlib.Path("build/dco_range_hold/results.json").write_text(
        json.dumps({p: {str(m): v for m, v in r.items()} for p, r in results.items()}, indent=1)
    )


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or list(dco_corner.PROCESSES))
    except (dco.BenchError, ngspice.SimulationError, waves.MeasurementError) as error:
        print(f"range hold failed: {error}", file=sys.stderr)
        sys.exit(1)
