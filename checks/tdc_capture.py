#!/usr/bin/env python3
"""TDC capture timing check"""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import ngspice  # noqa: E402
import tdc  # noqa: E402
import waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 4e-9
FIRST_EDGE = 0.6e-9
CORNERS = {
    "slow": {"process": "SS", "vdd": 0.665, "temp": 125, "rscale": 1.2, "cscale": 1.2},
    "fast": {"process": "FF", "vdd": 0.735, "temp": -40, "rscale": 0.8, "cscale": 0.8},
    "hot": {"process": "FF", "vdd": 0.735, "temp": 125, "rscale": 0.8, "cscale": 0.8},
}
# div stays high for the first prescaler cycle only, four DCO periods at 5.75 GHz
DIV_HIGH = 0.65e-9
LAGS = [-5e-12, -1.9e-9, 5e-12, 150e-12, 260e-12, 1.9e-9]


def kit_inverter():
    """The logic's inverter from the kit's SPICE netlist, with its FinFETs named for the OSDI model."""
    source = pathlib.Path(os.environ["PDK_ROOT"], "asap7/netlist/asap7sc7p5t_28_R.sp")
    text = source.read_text()
    blocks = re.findall(r"(?ims)^\.subckt\s+(\S+).*?^\.ends", text)
    wanted = [name for name in blocks if name.upper().startswith(("PM_INVX1_ASAP7_75T_R%", "INVX1_ASAP7_75T_R"))]
    if not wanted:
        raise tdc.BenchError(f"{tdc.LOGIC_CELL} not found in {source}")
    parts = []
    for name in wanted:
        block = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text).group(0)
        block = re.sub(r"(?im)^M(\S+)(\s.*?)\s+W=\S+", r"NM\1\2", block)
        parts.append(block)
    return ngspice.with_junctions("\n".join(parts) + "\n")


def margin(changes, captures):
    """Smallest distance from any change of the word to any capture edge."""
    changes, captures = np.asarray(changes, float), np.asarray(captures, float)
    if changes.size == 0 or captures.size == 0:
        raise tdc.BenchError("no word change or no capture edge to compare")
    return float(np.min(np.abs(changes[:, None] - captures[None, :])))


def run(corner, workdir):
    settings = CORNERS[corner]
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "kit.sp").write_text(kit_inverter())
    high = PERIOD / 2 - tdc.EDGE
    ref_rises = [FIRST_EDGE + index * PERIOD for index in range(len(LAGS))]
    ref_points = tdc.pulses([0.05e-9], 0.2e-9) + tdc.pulses(ref_rises, high)[1:]
    div_points = tdc.pulses([rise + lag for rise, lag in zip(ref_rises, LAGS)], DIV_HIGH)
    stop = ref_rises[-1] + PERIOD / 2 + 0.1e-9
    outputs = " ".join(f"v({name})" for name in tdc.OUTPUTS)
    lines = [
        f"* TDC capture timing at {corner}",
        f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_{settings['process']}.pm",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']} rscale={settings['rscale']} cscale={settings['cscale']} cwire=0.15e-15",
        ".include kit.sp",
        f".include {ROOT / 'cells' / 'tdc.sp'}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vref ref_source 0 pwl({tdc.pwl(ref_points)})",
        f"vdiv div_source 0 pwl({tdc.pwl(div_points)})",
        f"vsync sync_source 0 pwl({tdc.pwl([(0, '{vdd}'), (0.15e-9, '{vdd}'), (0.17e-9, 0)])})",
    ]
    for name in ("ref", "div", "sync"):
        lines += [f"r{name} {name}_source {name}_in 200",
                  f"x{name}1 vss vdd {name}_in {name}_mid {tdc.LOGIC_CELL}",
                  f"x{name}2 vss vdd {name}_mid {name} {tdc.LOGIC_CELL}"]
    lines.append("xdut ref div sync " + " ".join(tdc.OUTPUTS) + " vdd vss tdc")
    lines += [f"xload_{name} vss vdd {name} {name}_load {tdc.LOGIC_CELL}" for name in tdc.OUTPUTS]
    for max_step in tdc.MAX_STEPS:
        body = lines + [".options method=trap chgtol=1e-16 abstol=1e-9", f".tran 20p {stop:.6g} 0 {max_step} uic",
                        ".control", "run", f"wrdata capture.dat v(ref) v(div) {outputs}", ".endc", ".end", ""]
        if tdc.run_once("\n".join(body), workdir, "capture", corner, max_step):
            break
    else:
        raise tdc.BenchError(f"{corner}: time-step failure at every step bound")
    names = ["ref", "div"] + tdc.OUTPUTS
    time, columns = ngspice.read_wrdata(workdir / "capture.dat", names)
    vdd = settings["vdd"]
    ref_edges = waves.crossings(time, columns["ref"], vdd / 2, "rise")
    captures = waves.crossings(time, columns["ref"], vdd / 2, "fall")
    div_edges = waves.crossings(time, columns["div"], vdd / 2, "rise")
    rows = []
    for index, lag in enumerate(LAGS):
        nominal = ref_rises[index]
        ref_edge = ref_edges[np.argmin(np.abs(ref_edges - nominal))]
        div_edge = div_edges[np.argmin(np.abs(div_edges - nominal - lag))]
        lead, lagging = min(ref_edge, div_edge), max(ref_edge, div_edge)
        following = [rise + min(0.0, lag) for rise, lag in zip(ref_rises, LAGS) if rise > nominal]
        window = (lead - 1e-12, min([lead + PERIOD] + following) - 1e-12)
        changes = []
        for name in tdc.OUTPUTS:
            edges = waves.crossings(time, columns[name], vdd / 2, "both")
            changes += list(edges[(edges > window[0]) & (edges < window[1])])
        capture = captures[captures > ref_edge][0]
        bits, sign, middle = tdc.capture_word(time, columns, capture, vdd)
        rows.append({
            "lag": div_edge - ref_edge, "ones": tdc.decode(bits), "sign": sign, "middle": len(middle),
            "changes": len(changes),
            "last_after_lagging": (max(changes) - lagging) if changes else float("nan"),
            "margin": margin(changes, captures) if changes else float("inf"),
        })
    return rows


def main():
    corners = sys.argv[1:] or list(CORNERS)
    scratch = pathlib.Path(os.environ.get("TDC_SCRATCH", "/tmp/tdc-capture"))
    failed = False
    print("| Corner | Lag (ps) | Ones | Sign | Word changes | Last change after lagging edge (ps) | Margin to a capture edge (ps) |")
    print("|---|---|---|---|---|---|---|")
    for corner in corners:
        print(f"capture check at {corner}", file=sys.stderr, flush=True)
        for row in run(corner, scratch / corner):
            print(f"| {corner} | {row['lag'] * 1e12:+.0f} | {row['ones']} | {row['sign']} | {row['changes']} | "
                  f"{row['last_after_lagging'] * 1e12:.0f} | {row['margin'] * 1e12:.0f} |", flush=True)
            if row["middle"] or row["margin"] < 100e-12 or row["sign"] != (1 if row["lag"] > 0 else 0) and abs(row["lag"]) > 20e-12:
                failed = True
    print("capture check " + ("failed" if failed else "passed"), file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
