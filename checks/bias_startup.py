"""Bias start-up from 0 V at every corner"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import dco
import dco_corner
import ngspice
import waves

TEMPS = (-40, 125)
RAMPS_S = (2e-9, 20e-9)
HOLD_S = 6e-9
CODE = (1, 40, 128)


def deck(settings, ramp, kit_path):
    vdd = settings["vdd"]
    bits = dco.code_bits(CODE)
    nets = {port: ("high" if bits[port] else "low") for port in dco.PORTS}
    stop = ramp + HOLD_S
    lines = [
        f"* bias start-up, {ramp * 1e9:g} ns ramp",
        f".include {settings['header']}",
        f".include {settings['dir'] / 'cells.sp'}",
        f".include {kit_path}",
        ".options method=trap",
        "",
        "* supply ramp from 0 V",
        f"vdd vdd 0 pwl(0 0 {ramp:.4e} {vdd})",
        "",
        "* device under test",
        "Xbias ibias vdd 0 dco_bias",
        f"Xdco ibias {' '.join(nets[port] for port in dco.PORTS)} clk vdd 0 dco",
        "",
        "* static codes through kit inverters",
        f"Xhigh 0 vdd 0 high {dco.DRIVER}",
        f"Xlow 0 vdd vdd low {dco.DRIVER}",
        "",
        "* control",
        ".control",
        "save v(clk) v(ibias) v(xbias.n1) v(xbias.st) v(vdd)",
        f"tran 2p {stop:.4e} uic",
        "wrdata startup.dat v(clk) v(ibias) v(xbias.n1) v(xbias.st) v(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def check(settings, ramp, workdir):
    """Bias settled and clock running after the ramp; returns the last-ns figures."""
    workdir = pathlib.Path(workdir).resolve()
    cells = dco_corner.cells("dco", "dco_bias")
    (workdir / "cells.sp").write_text(cells)
    kit_path = workdir / "kit_drivers.sp"
    kit_path.write_text(ngspice.kit_cells([dco.DRIVER], cells))
    text, stop = deck(settings, ramp, kit_path)
    ngspice.run(text, workdir, "startup")
    names = ["v(clk)", "v(ibias)", "v(xbias.n1)", "v(xbias.st)", "v(vdd)"]
    time, columns = ngspice.read_wrdata(workdir / "startup.dat", names)
    tail = time >= stop - 2e-9
    ibias = float(np.mean(columns["v(ibias)"][tail]))
    startup = float(np.mean(columns["v(xbias.st)"][tail]))
    frequency = waves.frequency(time[tail], columns["v(clk)"][tail], settings["vdd"] / 2, skip=1)
    started = ibias < 0.5 * settings["vdd"] and startup < 0.1 * settings["vdd"] and frequency > 1e9
    return started, ibias, startup, frequency


def main():
    failures = 0
    print("process  temp  ramp_ns  ibias_v  startup_v  clk_ghz  started")
    for process in dco_corner.PROCESSES:
        for temp in TEMPS:
            for ramp in RAMPS_S:
                vdd = dco_corner.PROCESSES[process]["vdd"]
                workdir = pathlib.Path("build/bias_startup") / f"{process}_{temp}_{ramp * 1e9:g}ns"
                settings = dco_corner.settings(process, temp, vdd, workdir)
                try:
                    started, ibias, startup, frequency = check(settings, ramp, workdir)
                except (waves.MeasurementError, ngspice.SimulationError) as error:
                    print(f"{process} {temp} {ramp * 1e9:g} ns: {error}", flush=True)
                    failures += 1
                    continue
                failures += 0 if started else 1
                print(
                    f"{process:7} {temp:5} {ramp * 1e9:8g} {ibias:8.3f} {startup:10.3f} "
                    f"{frequency / 1e9:8.3f}  {'yes' if started else 'NO'}",
                    flush=True,
                )
    print(f"startup_failures = {failures}")
    return failures


if __name__ == "__main__":
    sys.exit(1 if main() else 0)
