"""Corner settings for the DCO's own checks, outside signoff"""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import ngspice

PROCESSES = {
    "tt": {"model": "TT", "rscale": 1.0, "cscale": 1.0, "vdd": 0.70},
    "slow": {"model": "SS", "rscale": 1.2, "cscale": 1.2, "vdd": 0.665},
    "fast": {"model": "FF", "rscale": 0.8, "cscale": 0.8, "vdd": 0.735},
}
ROOT = pathlib.Path(__file__).resolve().parents[1]


def settings(process, temp, vdd, workdir):
    """A corner in the form that ngspice.corner() gives, with its header written into workdir."""
    corner = PROCESSES[process]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(
        f"* {process} temp={temp} vdd={vdd}\n"
        f".include {pdk_root}/asap7/models/ngspice/7nm_{corner['model']}.pm\n"
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
        f".param rscale={corner['rscale']}\n"
        f".param cscale={corner['cscale']}\n"
        ".param cwire=1.5e-16\n"
    )
    return {
        "name": process,
        "process": process,
        "vdd": vdd,
        "temp": temp,
        "dir": workdir,
        "header": header,
        "rscale": corner["rscale"],
        "cscale": corner["cscale"],
        "cwire": 1.5e-16,
    }


def kit_names(text):
    """Kit cells that a netlist instantiates without defining them."""
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    used = []
    for line in text.splitlines():
        if line[:1] in ("X", "x"):
            name = line.split()[-1]
            if "_ASAP7_" in name and name.lower() not in defined and name not in used:
                used.append(name)
    return used


def cells(*names):
    """Schematic text of own cells, read from cells/, with the kit cells they instantiate."""
    text = "".join((ROOT / "cells" / f"{name}.sp").read_text() for name in names)
    return ngspice.with_junctions(text + ngspice.kit_cells(kit_names(text), text))
