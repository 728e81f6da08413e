"""Bare ring spread at the slow and fast corners"""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import dco
import dco_corner
import ngspice
import waves

CASES = (("slow", 125), ("slow", -40), ("fast", -40), ("fast", 125))
SEEDS = (0, 1, 2, 3)


def bare_ring(text):
    """The DCO cell without its band bank: capacitors, switches and bleed resistors removed."""
    kept = [line for line in text.splitlines() if not re.match(r"^(Cb|Nb|Rk|Cwb)\d", line)]
    return "\n".join(kept) + "\n"


def main():
    rows = []
    for process, temp in CASES:
        vdd = dco_corner.PROCESSES[process]["vdd"]
        workdir = pathlib.Path("build/dco_bare_ring") / f"{process}_{temp}"
        settings = dco_corner.settings(process, temp, vdd, workdir)
        netlist = bare_ring(dco_corner.cells("dco")) + dco_corner.cells("dco_bias")
        for seed in SEEDS:
            text = netlist if seed == 0 else ngspice.with_mismatch(netlist, 0.015, seed)[0]
            print(f"{process} {temp} C seed {seed}", flush=True)
            values = dco.frequencies(settings, text, workdir, [(rng, 63, 128) for rng in range(4)], [6e9] * 4, f"seed{seed}")
            rows.append((process, temp, seed, values))
    print("process  temp  seed  " + "  ".join(f"range{rng}_ghz" for rng in range(4)))
    for process, temp, seed, values in rows:
        print(f"{process:7} {temp:5} {seed:5}  " + "  ".join(f"{value / 1e9:11.3f}" for value in values))
    slowest = min(values[0] for process, temp, seed, values in rows if process == "slow")
    fastest = max(values[0] for process, temp, seed, values in rows if process == "fast")
    print(f"bare_spread_range0 = {fastest / slowest:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (dco.BenchError, ngspice.SimulationError, waves.MeasurementError) as error:
        print(f"bare ring failed: {error}", file=sys.stderr)
        sys.exit(1)
