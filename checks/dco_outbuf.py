"""Output buffer duty cycle and power, driven by the DCO"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import dco
import dco_corner
import ngspice
import waves

CASES = (("tt", 25), ("slow", 125), ("slow", -40), ("fast", -40), ("fast", 125))
LOAD_F = 30e-15
STOP_S = 6e-9
BANDS = (63, 20)


def deck(settings, band, rng, kit_path):
    bits = dco.code_bits((rng, band, 128))
    nets = {port: ("high" if bits[port] else "low") for port in dco.PORTS}
    return "\n".join([
        f"* output buffer, band {band}",
        f".include {settings['header']}",
        f".include {settings['dir'] / 'cells.sp'}",
        f".include {kit_path}",
        ".options method=trap",
        "",
        "* supplies, the buffer on its own",
        f"vdd vdd 0 {settings['vdd']}",
        f"vbuf vbuf 0 {settings['vdd']}",
        "",
        "* device under test",
        "Xbias ibias vdd 0 dco_bias",
        f"Xdco ibias {' '.join(nets[port] for port in dco.PORTS)} clk vdd 0 dco",
        "Xbuf clk out vbuf 0 outbuf",
        f"Ctile out 0 {LOAD_F}",
        "",
        "* static codes through kit inverters",
        f"Xhigh 0 vdd 0 high {dco.DRIVER}",
        f"Xlow 0 vdd vdd low {dco.DRIVER}",
        "",
        "* initial state, as in the tuning bench",
        dco.initial_conditions("xdco", settings["vdd"]),
        "",
        "* control",
        ".control",
        "save v(out) i(vbuf)",
        f"tran 2p {STOP_S} uic",
        "wrdata outbuf.dat v(out) i(vbuf)",
        ".endc",
        ".end",
    ]) + "\n"


def measure(settings, band, rng, workdir):
    workdir = pathlib.Path(workdir).resolve()
    cells = dco_corner.cells("dco", "dco_bias", "outbuf")
    (workdir / "cells.sp").write_text(cells)
    kit_path = workdir / "kit_drivers.sp"
    kit_path.write_text(ngspice.kit_cells([dco.DRIVER], cells))
    ngspice.run(deck(settings, band, rng, kit_path), workdir, "outbuf")
    time, columns = ngspice.read_wrdata(workdir / "outbuf.dat", ["v(out)", "i(vbuf)"])
    late = time >= 2.5e-9
    level = settings["vdd"] / 2
    frequency = waves.frequency(time[late], columns["v(out)"][late], level)
    duty = waves.duty_cycle(time[late], columns["v(out)"][late], level)
    power = settings["vdd"] * abs(dco.window_mean(time, columns["i(vbuf)"], 2.5e-9, STOP_S))
    return frequency, duty, power


def main():
    print("process  temp  band  f_ghz  duty_pct  power_mw")
    worst = 0.0
    for process, temp in CASES:
        vdd = dco_corner.PROCESSES[process]["vdd"]
        for band in BANDS:
            workdir = pathlib.Path("build/dco_outbuf") / f"{process}_{temp}_{band}"
            settings = dco_corner.settings(process, temp, vdd, workdir)
            frequency, duty, power = measure(settings, band, 1, workdir)
            worst = max(worst, abs(duty - 0.5))
            print(f"{process:7} {temp:5} {band:5} {frequency / 1e9:6.3f} {100 * duty:9.2f} {power * 1e3:9.3f}", flush=True)
    print(f"duty_error_pct = {100 * worst:.3g}")
    return 0 if worst <= 0.05 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (dco.BenchError, ngspice.SimulationError, waves.MeasurementError) as error:
        print(f"output buffer check failed: {error}", file=sys.stderr)
        sys.exit(1)
