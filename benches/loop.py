#!/usr/bin/env python3
"""Closed-loop benches: the control logic around transistor or behavioural blocks"""

import argparse
import json
import pathlib
import re
import subprocess
import sys

import numpy as np

import dco
import logic_power
import loop_measure
import ngspice
import tdc
import waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
REFERENCE_HZ = 250e6
LOGIC_LEVEL = 0.5
BUS_LEVEL = 0.35
HOLD_WINDOW = 16
G_NOMINAL = 0.28
START_ERROR = 9
SETUP_CYCLES = 8
# Reset and a 2 GHz reference for the register writes and the hold of sync. The bias starts within
# 3 ns at every corner, before the writes end.
RESET_S = 1.0e-9
FAST_PARAMETERS = {"REF_START_PS": 1100, "REF_FAST_PS": 250}
RUN_CYCLES = 64
FIRST_SAMPLE = 1
READ_DELAY_S = 0.5e-9

# Ten transistor cycles at the top of the range. The first sample after the release may read in the
# TDC's dead zone or saturate, so the bench may move the reference three times before the step is set.
CYCLE_MODULUS = 23
CYCLE_COUNT = 10
CYCLE_START_ERROR = 10
CYCLE_CORRECTIONS = 3
CYCLE_STOP_S = 91e-9
# In the full deck vlogic feeds only the IP's port drivers and reference buffers, so its current is theirs
CYCLE_PROBES = ("v(ref)", "v(xtop.clk)", "v(clkdiv)", "v(out)", "i(vsupply)", "i(vlogic)")
# The reference edges of a run jitter by up to 2.3 ps about 4 ns (tt), and the smallest move of the bench
# is three codes, about 20 ps
PERIOD_TOLERANCE_S = 5e-12

# Word against lag of the nominal TDC for the model and the bench's step: half a tap apart, from three
# taps below lock to five past the start. The loop's TDC read about 14 ps later than the TDC bench's at
# tt, so the window reaches further above. Its top also sets the mean code width that sizes the bench's
# moves: ending three taps past the start gave 6.88 ps a code at tt against 6.76, which moved the start.
SWEEP_BELOW_TAPS = 3
SWEEP_ABOVE_TAPS = 5

# The bench sizes its step only from errors at least this far above the error of zero lag, out of the
# dead zone around zero lag (-14 to +2 ps at tt in the review's sweep of the earlier TDC, two taps)
DEAD_ZONE_CODES = 4
MODEL_CYCLES = 400

# The Icarus shim of d_cosim reports a step back of the analog time as an error. The
# logic then runs a few picoseconds ahead, which no register of it can see; a larger
# step back voids the run.
REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")
MAX_REVERSAL_S = 20e-12
PROGRESS = re.compile(r"^cycle \d+ at ")

# Solver: print step and largest step of each try. Steps up to 8 ps with reltol 2e-3 ran the whole
# transistor loop at 9.9 CPU-s a simulated ns against 15.9 at 4 ps and the default reltol (first 12 ns
# at tt), with the DCO's frequency 1.3e-4 apart. The lock-code runs use the same settings, so the
# preset code matches the loop run. A time-step failure at 8 ps came after a step back of the logic's
# time and did not recur at the next try, so the first retry changes the largest step only a little.
SOLVER = ".options method=trap reltol=2e-3"
# The ten-cycle run solves with KLU, which took 7% less CPU than the default solver over its first 20 ns
# at tt, with the DCO's frequency 1e-6 apart
CYCLE_SOLVER = SOLVER + " klu"
STEPS = ((4e-12, 8e-12), (4e-12, 7e-12), (4e-12, 4e-12), (3e-12, 3e-12))

# The ten-cycle run tries 5 ps before 4 ps: at fast its deck stopped on the time step at 0.3, 2.5 and 5.9 ns
# with steps up to 8, 7 and 6 ps, while 5 ps ran on
CYCLE_STEPS = ((4e-12, 8e-12), (4e-12, 7e-12), (4e-12, 5e-12), (4e-12, 4e-12), (3e-12, 3e-12))

# The settling run keeps to 4 ps throughout, because a time-step failure at 8 ps came after about ten
# CPU-minutes and cost a second run from the start (tt, 2026-12-21)
SETTLE_STEPS = ((4e-12, 4e-12), (3e-12, 3e-12))

# The loaded DCO still speeds up by about 0.4 code after the 5 to 12 ns window (tt, N = 23: 5.7437 GHz
# there, 5.7446 from 10 to 40 ns), so the loop bench reads its lock code from 10 to 20 ns. The settle
# bench keeps the short run.
SETTLED_LOCK_TIMING = (20e-9, 10e-9)

# Monitor outputs of loop_cosim, most significant first as d_cosim lists them
OUTPUTS = (
    ["done", "refgen", "divbh", "dcobh", "calfail", "strobe"]
    + [f"e{bit}" for bit in range(7, -1, -1)]
    + ["lock"]
    + [f"{port}_b" for port in ("sync", "s1", "s0", "p2", "p1", "p0")]
    + [f"fine{bit}_b" for bit in range(7, -1, -1)]
    + [f"band{bit}_b" for bit in range(5, -1, -1)]
    + ["range1_b", "range0_b"]
)
INPUTS = [f"q{bit}" for bit in range(39, -1, -1)] + ["sign", "clkdco", "clkdiv", "ref", "rstn"]
Q_PORTS = " ".join(f"q{bit}" for bit in range(40))
CODE_PORTS = (
    "range1 range0 band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0"
)
DIVIDER_PORTS = "p2 p1 p0 s1 s0 sync"
MONITOR = (["strobe", "lock", "done", "sync_b"] + [f"e{bit}" for bit in range(8)]
           + [f"fine{bit}_b" for bit in range(8)] + [f"band{bit}_b" for bit in range(6)])

# Supply of the analog blocks: the tile rail through the resistance of the IP's supply straps. The IP's
# decoupling sits in its top cell; decks that place the blocks without the top cell carry the same
# capacitor in its place. The port drivers and the reference buffers sit on the logic's supply, vlogic,
# so that they switch between the levels of the logic's bridges.
SUPPLY_OHMS = 0.2
DECOUPLING = "{100p*cscale}"


def compile_logic(workdir, parameters, fit_text):
    """Compile the control logic with the behavioural blocks for d_cosim."""
    workdir = pathlib.Path(workdir)
    (workdir / "loop_fit.svh").write_text(fit_text)
    sources = [ROOT / "benches/loop_cosim.sv", ROOT / "benches/loop_model.sv", ROOT / "benches/ctrl_cosim.sv"]
    sources += sorted((ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-s", "loop_cosim", "-I", str(workdir), "-o", str(workdir / "loop.vvp")]
    for name, value in parameters.items():
        command += ["-P", f"loop_cosim.{name}={value}"]
    command += [str(source) for source in sources]

    # Compile inside the run folder: iverilog looks for an include in its working folder first
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=workdir)
    if result.returncode != 0:
        raise ngspice.SimulationError("iverilog: " + result.stdout.strip())
    return workdir / "loop.vvp"


def fit_text(table, local=None):
    """Behavioural DCO tuning: per band, frequency at fine 0 and 255, linear between.

    local maps a band to (slope, code, frequency) measured near its lock code, which replaces the
    straight line of that band.
    """
    table = dict(table)
    for band, (slope, code, frequency) in (local or {}).items():
        table[band] = (frequency - slope * code, frequency + slope * (255 - code))
    lines = [
        "// Generated by benches/loop.py from the transistor DCO's tuning at this corner",
        "function automatic real dco_frequency(input logic [1:0] range, input logic [5:0] band,"
        " input logic [7:0] fine);",
        "  real low, high;",
        "  case (band)",
    ]
    for band, (low, high) in sorted(table.items()):
        lines.append(f"    {band}: begin low = {low:.6e}; high = {high:.6e}; end")
    lines += [
        "    default: begin low = 1.0e9; high = 1.0e9; end",
        "  endcase",
        "  dco_frequency = low + (high - low) * fine / 255.0;",
        "endfunction",
        "",
    ]
    return "\n".join(lines)


def bridge_lines(vdd):
    return f"""* bridges between the logic and the analog side, one threshold so no unknown state
.model bridge_in adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12
.model bridge_out dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} t_rise=15p t_fall=15p
+ input_load=1e-15
.model logic d_cosim simulation="ivlng" sim_args=["loop.vvp"] delay=1e-12
"""


def port_drivers(ports):
    """Kit inverters from the logic's inverted outputs to analog ports, as the logic's flip-flops drive them."""
    lines = []
    for port in ports.split():
        lines.append(f"xdrive{port} 0 vlogic {port}_b {port} INVx1_ASAP7_75t_R")
        lines.append(f"cwire{port} {port} 0 {{cwire}}")
    return lines


def supply_lines(vdd, top=False):
    """Supplies of a deck; top says that the deck holds the top cell, which brings its own decoupling."""
    lines = [
        "* supplies: the analog blocks' vdd through its straps, the logic's own",
        f"vsupply vsource 0 {vdd}",
        f"rsupply vsource vdd {SUPPLY_OHMS:g}",
    ]
    if not top:
        lines.append(f"cdecouple vdd 0 {DECOUPLING}")
    return lines + [f".ic v(vdd)={vdd}", f"vlogic vlogic 0 {vdd}"]


def deck(settings, netlist, blocks, stop, initial="", step=STEPS[0], probes=(), until=None, solver=SOLVER):
    """Loop deck: blocks maps dco, div and tdc to 'bh' (in the logic simulator) or 'tr' (transistors)."""
    vdd = settings["vdd"]
    full = blocks["dco"] == "tr" and blocks["div"] == "tr"
    lines = [
        f"sustileclock loop at {settings['name']}, DCO {blocks['dco']}, divider {blocks['div']}",
        f".include {settings['header']}",
        f".include {netlist}",
    ]
    if full:
        lines.append(f".include {ROOT / 'cells/top/sustileclock.sp'}")
    lines += [
        solver,
        "",
        *supply_lines(vdd, top=full),
        "",
        "* reference through a source impedance and kit buffers",
        "rrefsource refgen refin 200",
        "xrefbuf1 0 vlogic refin refb INVx2_ASAP7_75t_R",
        "xrefbuf2 0 vlogic refb ref INVx3_ASAP7_75t_R",
        f"vreset rstn 0 pwl(0 0 {RESET_S:.3e} 0 {RESET_S + 20e-12:.3e} {vdd})",
        "",
        bridge_lines(vdd),
        "* the logic",
        "ain [" + " ".join(INPUTS) + "] [" + " ".join("d_" + name for name in INPUTS) + "] bridge_in",
        "actrl [" + " ".join("d_" + name for name in INPUTS) + "] [" + " ".join("d_" + name for name in OUTPUTS)
        + "] logic",
        "aout [" + " ".join("d_" + name for name in OUTPUTS) + "] [" + " ".join(OUTPUTS) + "] bridge_out",
        "",
        "* logic input load on the TDC word: a flip-flop's data pin",
    ]
    for name in [f"q{bit}" for bit in range(40)] + ["sign"]:
        lines.append(f"cload{name} {name} 0 0.6f")
    lines.append("")

    # Drive only the ports of blocks that are transistors
    driven = []
    if blocks["dco"] == "tr":
        driven.append(CODE_PORTS)
    if blocks["div"] == "tr":
        driven.append(DIVIDER_PORTS)
    elif blocks["tdc"] == "tr":
        driven.append("sync")
    if driven:
        lines += ["* port drivers of the logic", *port_drivers(" ".join(driven)), ""]

    if full:
        lines += [
            "* the analog top",
            f"xtop ref {CODE_PORTS} {DIVIDER_PORTS}",
            f"+ {Q_PORTS}",
            "+ sign clkdiv out vdd 0 sustileclock",
            "ctile out 0 30f",
            "* the DCO clock as the behavioural divider would see it",
            "rclkdco clkdco 0 1meg",
        ]
    else:
        if blocks["dco"] == "tr":
            lines += [
                "* transistor DCO",
                "xbias ibias vdd 0 dco_bias",
                f"xdco ibias {CODE_PORTS} clkdco vdd 0 dco",
                "xout clkdco out vdd 0 outbuf",
                "ctile out 0 30f",
            ]
        else:
            lines += [
                "* behavioural DCO clock into kit buffers",
                "xdcobuf1 0 vlogic dcobh dcob INVx2_ASAP7_75t_R",
                "xdcobuf2 0 vlogic dcob clkdco INVx3_ASAP7_75t_R",
            ]
        if blocks["div"] == "tr":
            lines += [
                "* transistor divider",
                "xpre clkdco mc syncd pq vdd 0 prescaler45",
                "xswallow pq s1 s0 load mc vdd 0 swallow",
                "xcount pq clkdco p2 p1 p0 sync load clkdiv syncd vdd 0 pcounter",
            ]
        else:
            lines += [
                "* behavioural divider output into kit buffers",
                "xdivbuf1 0 vlogic divbh divb INVx2_ASAP7_75t_R",
                "xdivbuf2 0 vlogic divb clkdiv INVx3_ASAP7_75t_R",
            ]
        if blocks["tdc"] == "tr":
            lines += [
                "* transistor TDC",
                f"xtdc ref clkdiv sync {Q_PORTS} sign vdd 0 tdc",
            ]
        else:
            lines += [
                "* TDC in the logic simulator: its word inputs are tied low",
                *(f"rtie{name} {name} 0 1k" for name in [f"q{bit}" for bit in range(40)] + ["sign"]),
            ]
    lines += [
        "",
        initial,
        "* run",
        ".control",
        *([f"stop when v({until}) > {BUS_LEVEL}"] if until else []),
        f"tran {step[0]:.3e} {stop:.4e} 0 {step[1]:.3e} uic",
        "wrdata monitor.dat " + " ".join(f"v({name})" for name in MONITOR),
    ]
    if probes:
        lines.append("wrdata probes.dat " + " ".join(probes))
    lines += [
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_monitor(workdir):
    time, columns = ngspice.read_wrdata(pathlib.Path(workdir) / "monitor.dat", [f"v({n})" for n in MONITOR])
    strobe = columns["v(strobe)"]
    errors = loop_measure.signed(loop_measure.bus_values([columns[f"v(e{b})"] for b in range(8)], BUS_LEVEL), 8)
    fine = 255 - loop_measure.bus_values([columns[f"v(fine{b}_b)"] for b in range(8)], BUS_LEVEL)
    band = 63 - loop_measure.bus_values([columns[f"v(band{b}_b)"] for b in range(6)], BUS_LEVEL)
    reads, error_samples = loop_measure.strobe_samples(time, strobe, errors, BUS_LEVEL, READ_DELAY_S)
    _, fine_samples = loop_measure.strobe_samples(time, strobe, fine, BUS_LEVEL, READ_DELAY_S)
    _, band_samples = loop_measure.strobe_samples(time, strobe, band, BUS_LEVEL, READ_DELAY_S)
    releases = waves.crossings(time, columns["v(sync_b)"], BUS_LEVEL, "rise")
    lock = loop_measure.bus_values([columns["v(lock)"]], BUS_LEVEL)
    _, lock_samples = loop_measure.strobe_samples(time, strobe, lock, BUS_LEVEL, READ_DELAY_S)
    return {
        "workdir": pathlib.Path(workdir),
        "time": time,
        "lock_samples": lock_samples,
        "reads": reads,
        "errors": error_samples,
        "fine": fine_samples,
        "band": band_samples,
        "lock": loop_measure.final_level(time, columns["v(lock)"], BUS_LEVEL, time[-1]),
        "done": loop_measure.final_level(time, columns["v(done)"], BUS_LEVEL, time[-1]),
        "sync_release": releases[-1] if releases.size else None,
    }


def run_loop(settings, netlist, workdir, blocks, parameters, fit, stop, initial="", until=None, probes=(),
             steps=None, solver=SOLVER):
    """Compile the logic, run one loop deck and return its per-cycle samples.

    With until (lock, or done from the bench's reference) the run ends when that output rises, and stop is
    only its cap. The kit's models make
    ngspice give up on the time step now and then; the run is then repeated with a smaller largest step.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    compile_logic(workdir, parameters, fit)
    steps = steps or STEPS
    for step in steps:
        text = deck(settings, netlist, blocks, stop, initial, step, probes, until, solver)
        try:
            log = ngspice.run(text, workdir, "loop", allowed=[REVERSAL.pattern], echo=PROGRESS)
            break
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == steps[-1]:
                raise
            print(f"time step failure with steps up to {step[1] * 1e12:g} ps, run again", flush=True)
    reversals = [float(a) - float(b) for a, b in REVERSAL.findall(log)]
    if reversals and max(reversals) > MAX_REVERSAL_S:
        raise ngspice.SimulationError(f"the logic ran {max(reversals) * 1e12:.1f} ps ahead of the analog time")
    result = read_monitor(workdir)
    if result["time"][-1] < 0.999 * stop and not (until and result[until]):
        raise ngspice.SimulationError(f"the run stopped at {result['time'][-1] * 1e9:.2f} ns")
    result["reversals"] = len(reversals)
    return result


def candidate_bands(bands, frequencies, target, spread=1):
    """Bands around the one that a line through the coarse table puts at target, fine code 128."""
    bands = np.asarray(bands, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if bands.size < 2 or bands.shape != frequencies.shape or not np.all(np.isfinite(frequencies)):
        raise loop_measure.LoopError("coarse band table is short or garbled")
    if np.any(np.diff(frequencies) <= 0):
        raise loop_measure.LoopError("the coarse band table does not rise with the band")
    # Take the end bands for a target beyond fine 128 of either end; pick_band checks their fine range
    middle = int(round(np.interp(target, frequencies, bands)))
    return [band for band in range(middle - spread, middle + spread + 1) if 0 <= band <= 63]


def dco_codes(settings, netlist_text, workdir, moduli):
    """Range by the start-up rule, then for each N the band and fine code nearest the middle for N x fref.

    Every eighth band is measured at fine 128 first, then the bands next to the predicted one at both
    ends of the fine range, then three codes around the predicted code in the chosen band.
    """
    check_band = 63 - dco.RANGE_MARGIN_BANDS
    checks = [(rng, check_band, 128) for rng in range(4)]
    check_frequencies = dco.frequencies(settings, netlist_text, workdir, checks, [3.0e9] * 4, "range")
    rng = dco.choose_range(check_frequencies)

    # Find the candidate bands; guesses low enough that every window holds a period
    coarse = list(range(0, 64, 8)) + [63]
    coarse_frequencies = dco.frequencies(settings, netlist_text, workdir, [(rng, band, 128) for band in coarse],
                                         [0.5 * check_frequencies[rng]] * len(coarse), "coarse")
    candidates = {modulus: candidate_bands(coarse, coarse_frequencies, modulus * REFERENCE_HZ)
                  for modulus in moduli}
    bands = sorted({band for values in candidates.values() for band in values})
    guesses = np.interp(bands, coarse, coarse_frequencies)
    ends = dco.frequencies(settings, netlist_text, workdir,
                           [(rng, band, 0) for band in bands] + [(rng, band, 255) for band in bands],
                           list(0.7 * guesses) + list(guesses), "bands")
    table = {band: (ends[index], ends[index + len(bands)]) for index, band in enumerate(bands)}

    # Pick each band, then refine around the predicted code: the band's gain is not linear over the DAC
    picks = {}
    for modulus in moduli:
        target = modulus * REFERENCE_HZ
        low = [table[band][0] for band in candidates[modulus]]
        high = [table[band][1] for band in candidates[modulus]]
        index, code = pick_band(low, high, target)
        picks[modulus] = (candidates[modulus][index], code)
    local_codes = []
    for band, code in picks.values():
        local_codes += [(rng, band, max(0, code - 16)), (rng, band, code), (rng, band, min(255, code + 16))]
    local = dco.frequencies(settings, netlist_text, workdir, local_codes,
                            [modulus * REFERENCE_HZ for modulus in moduli for _ in range(3)], "local")
    result = {}
    for position, modulus in enumerate(moduli):
        band, _ = picks[modulus]
        fine = [code for _, _, code in local_codes[3 * position:3 * position + 3]]
        slope, offset = np.polyfit(fine, local[3 * position:3 * position + 3], 1)
        code = int(round((modulus * REFERENCE_HZ - offset) / slope))
        if not 0 <= code <= 255 or slope <= 0:
            raise ngspice.SimulationError(f"band {band} does not reach {modulus * REFERENCE_HZ / 1e9:.3f} GHz")
        result[modulus] = {"range": rng, "band": band, "code": code, "slope": slope, "table": table}
    return result


def loaded_frequency(settings, netlist, workdir, code, modulus, name, stop=12e-9, window=7e-9):
    """DCO frequency at one code with its loop loads: output buffer into the tile load and the divider at N."""
    rng, band, fine = code
    vdd = settings["vdd"]
    bits = [(rng >> 1) & 1, rng & 1] + [(band >> bit) & 1 for bit in range(5, -1, -1)]
    bits += [(fine >> bit) & 1 for bit in range(7, -1, -1)]
    p, s = modulus // 4, modulus % 4
    levels = {"p2": (p >> 2) & 1, "p1": (p >> 1) & 1, "p0": p & 1, "s1": (s >> 1) & 1, "s0": s & 1, "sync": 0}
    lines = [
        f"DCO at {code} with its loop loads",
        f".include {settings['header']}",
        f".include {netlist}",
        SOLVER,
        *supply_lines(vdd),
        "xbias ibias vdd 0 dco_bias",
        f"xdco ibias {CODE_PORTS} clk vdd 0 dco",
        "xout clk out vdd 0 outbuf",
        "ctile out 0 30f",
        "xpre clk mc syncd pq vdd 0 prescaler45",
        "xswallow pq s1 s0 load mc vdd 0 swallow",
        "xcount pq clk p2 p1 p0 sync load div syncd vdd 0 pcounter",
        "cdiv div 0 2f",
    ]
    for port, bit in zip(CODE_PORTS.split(), bits):
        lines.append(f"v{port} {port} 0 {vdd * bit}")
    for port, bit in levels.items():
        lines.append(f"v{port} {port} 0 {vdd * bit}")
    lines.append(dco.initial_conditions("xdco", vdd))
    for step in STEPS:
        control = [".control", f"tran {step[0]:.3e} {stop:.4e} 0 {step[1]:.3e} uic", "wrdata ring.dat v(xdco.n3)",
                   ".endc", ".end", ""]
        try:
            ngspice.run("\n".join(lines + control), workdir, name)
            break
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == STEPS[-1]:
                raise
            print(f"{name}: time step failure with steps up to {step[1] * 1e12:g} ps, run again", flush=True)
    time, columns = ngspice.read_wrdata(pathlib.Path(workdir) / "ring.dat", ["v(xdco.n3)"])
    if time[-1] < 0.999 * stop:
        raise ngspice.SimulationError(f"{name}: stopped at {time[-1] * 1e9:.2f} ns")
    ring = columns["v(xdco.n3)"]
    late = time >= stop - window
    level = 0.5 * (ring[late].max() + ring[late].min())
    edges = waves.crossings(time, ring, level, "rise")
    edges = edges[edges >= stop - window]
    if edges.size < 10:
        raise loop_measure.LoopError(f"{name}: only {edges.size} ring edges in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def lock_code(settings, workdir, code, modulus, slope, timing=(12e-9, 7e-9)):
    """Fine code, with its fraction, that puts the loaded DCO at N x fref, from one loaded run near it and
    the band's local gain. timing gives the run's length and the window at its end."""
    rng, band, fine = code
    target = modulus * REFERENCE_HZ
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    value = loaded_frequency(settings, settings["netlist"], workdir / f"n{modulus}", code, modulus, f"n{modulus}",
                             *timing)
    exact = fine + (target - value) / slope
    if not 0 <= exact <= 255:
        raise loop_measure.LoopError(f"the loaded DCO needs fine {exact:.1f} for N = {modulus}")
    print(f"loaded DCO at N = {modulus}: {value / 1e9:.5f} GHz at fine {fine}; N x fref at fine {exact:.2f}",
          flush=True)
    return exact


def pick_band(low, high, target, margin=32):
    """Band whose fine range holds target with the code nearest 128, at least margin codes from a rail."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size == 0:
        raise loop_measure.LoopError("band table is empty or uneven")
    if np.any(high <= low):
        raise loop_measure.LoopError("a band's fine range is not positive")
    codes = 255 * (target - low) / (high - low)
    inside = np.nonzero((codes >= margin) & (codes <= 255 - margin))[0]
    if inside.size == 0:
        raise loop_measure.LoopError(f"no band holds {target / 1e9:.3f} GHz {margin} codes from a rail")
    best = inside[np.argmin(np.abs(codes[inside] - 127.5))]
    return int(best), int(round(codes[best]))


def centred_latency_ps(step_ps, frequency_hz, reference_delay_ps=30.0):
    """Behavioural divider latency that centres its one-period release window on the lock point."""
    return 20 * step_ps + 0.5e12 / frequency_hz - reference_delay_ps


def tdc_step_ps(settings, workdir):
    """Mean TDC step of the nominal cell at this corner, from its tap delays, and the ones at the run's lag."""
    nominal = dict(settings, sigvt=0.0, dir=pathlib.Path(workdir))
    nominal["dir"].mkdir(parents=True, exist_ok=True)
    time, columns, vdd = tdc.simulate(nominal, 0, [tdc.MIDDLE_LAG])
    measured = tdc.measure(time, columns, vdd, [tdc.MIDDLE_LAG])
    mean, _, _ = tdc.steps(measured[0]["delays"])
    return mean * 1e12, measured[0]["ones"]


def normalisation(slope_hz, frequency_hz, step_ps):
    """k in Q3.8 that makes k x G equal G_nom, with G in TDC steps a cycle per fine LSB."""
    gain = slope_hz / (frequency_hz * REFERENCE_HZ * step_ps * 1e-12)
    if gain <= 0:
        raise loop_measure.LoopError("the loop gain is not positive")
    return int(np.clip(round(256 * G_NOMINAL / gain), 64, 1023)), gain


def prepare(settings, moduli=(12,), lock_timing=(12e-9, 7e-9)):
    """Codes, loop gain and behavioural fit for each N from transistor runs of the DCO and TDC at this corner."""
    netlist_text = settings["netlist"].read_text()
    work = settings["dir"]

    print("DCO codes for N = " + ", ".join(str(modulus) for modulus in moduli), flush=True)
    codes = dco_codes(settings, netlist_text, work / "dco", moduli)

    print("TDC step", flush=True)
    step, middle_ones = tdc_step_ps(settings, work / "tdc")

    prepared = {}
    for modulus in moduli:
        found = codes[modulus]
        rng, band, slope = found["range"], found["band"], found["slope"]
        print(f"N = {modulus}: range {rng}, band {band}, fine {found['code']}, {slope / 1e6:.3f} MHz a code",
              flush=True)

        # Find the lock code with the DCO's real loads; a preset off by a code leaves a slow integrator tail
        exact = lock_code(settings, work / "lock", (rng, band, found["code"]), modulus, slope, lock_timing)
        k_code, gain = normalisation(slope, modulus * REFERENCE_HZ, step)
        print(f"N = {modulus}: step {step:.2f} ps, G {gain:.3f}, k {k_code / 256:.3f}", flush=True)

        fit = fit_text(found["table"], {band: (slope, exact, modulus * REFERENCE_HZ)})
        parameters = {
            "MODE": 2, "N": modulus, "RANGE": rng, "BAND": band, "FINE": int(round(exact)), "K": k_code,
            "STEP_PS": f"{step:.3f}", "CORRECTIONS": 2, "START_ERROR": START_ERROR,
            "DIV_LATENCY_PS": f"{centred_latency_ps(step, modulus * REFERENCE_HZ):.1f}",
            **FAST_PARAMETERS,
        }
        prepared[modulus] = {"fit": fit, "parameters": parameters, "step_ps": step, "gain": gain,
                             "exact": exact, "slope": slope, "middle_ones": middle_ones}
    return prepared


def behavioural_run(settings, prepared, stop):
    print("behavioural run: DCO, divider and TDC behavioural, fitted above", flush=True)
    parameters = dict(prepared["parameters"], DCO_BH=1, DIV_BH=1, TDC_BH=1)
    result = run_loop(settings, settings["netlist"], settings["dir"] / "bh",
                      {"dco": "bh", "div": "bh", "tdc": "bh"}, parameters, prepared["fit"], stop)
    return result, report_run("bh", result)


def swaps(settings):
    """The loop on behavioural blocks, then with each block on transistors alone."""
    stop = (SETUP_CYCLES + RUN_CYCLES) / REFERENCE_HZ
    prepared = prepare(settings)[12]
    runs = [
        ("bh", {"dco": "bh", "div": "bh", "tdc": "bh"}),
        ("dco", {"dco": "tr", "div": "bh", "tdc": "bh"}),
        ("div", {"dco": "bh", "div": "tr", "tdc": "bh"}),
        ("tdc", {"dco": "bh", "div": "bh", "tdc": "tr"}),
    ]
    for label, blocks in runs:
        print(f"{label}: " + ", ".join(f"{block} {kind}" for block, kind in blocks.items()), flush=True)
        parameters = dict(prepared["parameters"], DCO_BH=int(blocks["dco"] == "bh"),
                          DIV_BH=int(blocks["div"] == "bh"), TDC_BH=int(blocks["tdc"] == "bh"))
        initial = dco.initial_conditions("xdco", settings["vdd"]) if blocks["dco"] == "tr" else ""
        before = ngspice.cpu_minutes()
        result = run_loop(settings, settings["netlist"], settings["dir"] / label, blocks, parameters,
                          prepared["fit"], stop, initial)
        figures = report_run(label, result)
        for name, value in figures.items():
            print(f"{label}_{name} = {value}")
        print(f"{label}_cpu_min = {ngspice.cpu_minutes() - before:.2f}", flush=True)


def quick(settings):
    stop = (SETUP_CYCLES + RUN_CYCLES) / REFERENCE_HZ
    prepared = prepare(settings)[12]
    _, figures = behavioural_run(settings, prepared, stop)
    for name, value in figures.items():
        print(f"bh_{name} = {value}")
    print(f"cpu_min = {ngspice.cpu_minutes():.2f}")


def settle(settings):
    global STEPS
    STEPS = SETTLE_STEPS
    stop = (SETUP_CYCLES + RUN_CYCLES) / REFERENCE_HZ
    prepared = prepare(settings)[12]
    behavioural, bh_figures = behavioural_run(settings, prepared, stop)
    fine_lock = int(round(np.mean(behavioural["fine"][-HOLD_WINDOW:])))
    band_lock = int(behavioural["band"][-1])

    print(f"transistor run from band {band_lock}, fine {fine_lock}", flush=True)
    parameters = dict(prepared["parameters"], BAND=band_lock, FINE=fine_lock, DCO_BH=0, DIV_BH=0, TDC_BH=0)
    initial = dco.initial_conditions("xtop.xdco", settings["vdd"])
    before = ngspice.cpu_minutes()
    transistor = run_loop(settings, settings["netlist"], settings["dir"] / "tr",
                          {"dco": "tr", "div": "tr", "tdc": "tr"}, parameters, prepared["fit"], stop, initial,
                          until="lock")
    print(f"transistor run: {transistor['time'][-1] * 1e9:.1f} ns,"
          f" {ngspice.cpu_minutes() - before:.2f} CPU-minutes", flush=True)
    figures = report_run("tr", transistor)
    for name, value in bh_figures.items():
        print(f"bh_{name} = {value}")
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)

    # Compare with the loop model on the same step
    errors = transistor["errors"][first_tracking_sample(transistor):]
    model = model_response(dict(prepared, parameters=parameters), settings, int(errors[0]), errors.size)
    print("model: errors " + " ".join(str(int(value)) for value in model), flush=True)
    print(f"agree_pct = {loop_measure.agree_pct(model, errors):.1f}")
    print(f"cpu_min = {ngspice.cpu_minutes():.2f}")


def tdc_transfer(settings, step_ps, middle_ones, start_error):
    """Word against lag of the nominal TDC from below lock to past the bench's start, for the model's taps,
    the lock lag and the error limits of the bench's step.

    The window is placed from the word of the TDC step run, middle_ones at tdc.MIDDLE_LAG, and the same
    word gives the error that zero lag would read on a straight line through it.
    """
    step = step_ps * 1e-12
    spacing = step / 2
    lock = tdc.MIDDLE_LAG + (tdc.TARGET - middle_ones) * step
    low = lock - SWEEP_BELOW_TAPS * step
    high = lock + (start_error + SWEEP_ABOVE_TAPS) * step
    lags = list(np.arange(low, high + spacing / 2, spacing))
    print(f"TDC sweep: {len(lags)} lags from {low * 1e12:.1f} to {high * 1e12:.1f} ps", flush=True)
    points = tdc.sweep(dict(settings, sigvt=0.0), 1, lags, "sweep")
    if any(point["sign"] != 1 for point in points):
        raise loop_measure.LoopError("the TDC's sign reads the divider leading inside the lock window")
    measured = [(point["lag"], point["ones"]) for point in points]
    taps = loop_measure.tap_lags(measured, step)
    edges = loop_measure.code_edges(measured, tdc.TARGET)
    lock_lag = loop_measure.lock_lag(edges)
    per_code = (edges[-1][0] - edges[0][0]) / (edges[-1][2] - edges[0][2])
    lowest = min(ones for _, ones in measured) - tdc.TARGET
    zero_error = int(round(middle_ones - tdc.MIDDLE_LAG / step)) - tdc.TARGET
    limits = {
        "ZERO_ERROR": zero_error,
        "TRUST_LOW": zero_error + DEAD_ZONE_CODES,
        "DEAD_LOW": -tdc.TARGET,
        "STEP_PS": f"{per_code * 1e12:.3f}",
    }
    print(f"TDC: lock at {lock_lag * 1e12:.1f} ps, {per_code * 1e12:.2f} ps a code from {lowest} to"
          f" {edges[-1][2]}, zero lag at error {limits['ZERO_ERROR']} on a straight line", flush=True)
    (settings["dir"] / "tdc_sweep.json").write_text(json.dumps({
        "points": [{"lag_ps": round(point["lag"] * 1e12, 3), "ones": point["ones"], "sign": point["sign"]}
                   for point in points],
        "taps_ps": [round(value * 1e12, 3) for value in taps], "lock_lag_ps": round(lock_lag * 1e12, 3),
        "limits": limits,
    }, indent=1))
    return {"taps": taps, "lock_lag": lock_lag, "limits": limits, "per_code": per_code, "lowest": lowest}


def cycle_edges(result, time, columns, level):
    """Reference edges from the release of sync, the divider phase at each edge that its divider edge
    has reached, and the word that each edge starts.

    The run ends at a reference edge, which only closes the period before it, so the phases may be
    one fewer than the edges.
    """
    period = 1 / REFERENCE_HZ
    reference = waves.crossings(time, columns["v(ref)"], level, "rise")
    divider = waves.crossings(time, columns["v(clkdiv)"], level, "rise")
    before = reference[reference < result["sync_release"]]
    if before.size == 0:
        raise loop_measure.LoopError("no reference edge before the release of sync")
    reference = reference[reference >= before[-1]]

    # Keep out an edge whose divider edge is still to come: one later than a third of a period
    reached = reference[reference < divider[-1] + period / 3]
    phases = loop_measure.divider_phases(reached, divider, period)
    words = loop_measure.words_by_edge(result["reads"] - READ_DELAY_S, result["errors"], reference)
    return reference, phases, words


def check_cycles(reference, phases, start):
    """Fail unless the run holds the phases of the ten cycles' edges and the edge after the last,
    which closes the period of the last fine code that the bench reads."""
    if len(phases) < start + CYCLE_COUNT + 1:
        raise loop_measure.LoopError(f"only {len(phases) - start - 1} cycles after the last correction")
    if len(reference) < start + CYCLE_COUNT + 2:
        raise loop_measure.LoopError("the run ended before the reference edge after the last cycle")


def tdc_in_loop(sweep, phases, words, limits):
    """The swept taps moved to the run's own words at its edge-time phases, over every unsaturated sample
    with the reference leading. The TDC reads its inputs as driven in the loop (the divider's output stage
    and the reference buffers), which differs from the TDC bench's drivers."""
    pairs = [(phase, word) for phase, word in zip(phases, words)
             if word is not None and limits["TRUST_LOW"] <= word < tdc.TARGET and phase > 0]
    if len(pairs) < 4:
        raise loop_measure.LoopError(f"only {len(pairs)} samples to place the TDC's transfer on")
    shift, miss = loop_measure.tap_shift(sweep["taps"], [phase for phase, _ in pairs], [word for _, word in pairs],
                                         tdc.TARGET)
    return sweep["taps"] + shift, shift, miss


def dco_in_loop(time, columns, level, reference, result, start, prepared):
    """The DCO's offset from the lock-code line, in codes, over the reference periods between the release
    and the start, from its own edges and the fine code in force in each period."""
    if start < 2:
        raise loop_measure.LoopError("no full reference period between the release and the start")
    edges = waves.crossings(time, columns["v(xtop.clk)"], level, "rise")
    frequencies = loop_measure.period_frequencies(edges, reference[1:start + 1])
    codes = loop_measure.words_by_edge(result["reads"] - READ_DELAY_S, result["fine"], reference)
    in_force = np.array(codes[1:start], dtype=float)
    target = prepared["parameters"]["N"] * REFERENCE_HZ
    offsets = (frequencies - target) / prepared["slope"] - (in_force - prepared["exact"])
    return {"offset_codes": float(np.mean(offsets)), "periods": int(offsets.size)}


def cycle_run(settings, prepared, logic_mw):
    """Ten reference cycles at N = 23 on transistors alone, started in lock with a phase step, against the
    loop model started from the same phase. logic_mw is the control logic's recorded power, which the
    IP's power takes beside the supplies of the run."""
    sweep = tdc_transfer(settings, prepared["step_ps"], prepared["middle_ones"], CYCLE_START_ERROR)
    parameters = dict(prepared["parameters"], START_ERROR=CYCLE_START_ERROR, CORRECTIONS=CYCLE_CORRECTIONS,
                      HOLD_CYCLES=CYCLE_COUNT + 1, DCO_BH=0, DIV_BH=0, TDC_BH=0, DCO_IDLE=1, REPEAT=1,
                      **sweep["limits"])
    print(f"cycle run: N = {parameters['N']}, band {parameters['BAND']}, fine {parameters['FINE']}", flush=True)
    initial = dco.initial_conditions("xtop.xdco", settings["vdd"])
    before = ngspice.cpu_minutes()
    result = run_loop(settings, settings["netlist"], settings["dir"] / "cycles",
                      {"dco": "tr", "div": "tr", "tdc": "tr"}, parameters, prepared["fit"], CYCLE_STOP_S, initial,
                      until="done", probes=CYCLE_PROBES, steps=CYCLE_STEPS, solver=CYCLE_SOLVER)
    run_cpu = ngspice.cpu_minutes() - before
    time, columns = ngspice.read_wrdata(result["workdir"] / "probes.dat", list(CYCLE_PROBES))
    level = settings["vdd"] / 2
    period = 1 / REFERENCE_HZ

    # Start after the last move of the reference edge
    reference, phases, words = cycle_edges(result, time, columns, level)
    start = loop_measure.regular_from(reference, period, PERIOD_TOLERANCE_S)
    check_cycles(reference, phases, start)
    if any(word is None for word in words[:start + CYCLE_COUNT]):
        raise loop_measure.LoopError("the logic took no sample at some reference edge of the run")
    first_error = words[start]
    limits = sweep["limits"]
    if not sweep["lowest"] <= first_error <= tdc.TARGET - 2:
        raise loop_measure.LoopError(f"the step landed at error {first_error}, outside the swept window")
    first = reference[start]
    last = reference[start + CYCLE_COUNT]
    errors = np.array(words[start:start + CYCLE_COUNT])
    transistor_phases = phases[start:start + CYCLE_COUNT + 1]

    # Count DCO edges in each divider period
    dco_edges = waves.crossings(time, columns["v(xtop.clk)"], level, "rise")
    divider = waves.crossings(time, columns["v(clkdiv)"], level, "rise")
    divider = divider[(divider >= first - 0.5 * period) & (divider < last + 0.5 * period)]
    if divider.size != CYCLE_COUNT + 1:
        raise loop_measure.LoopError(f"{divider.size} divider edges in {CYCLE_COUNT} reference cycles")
    counts = loop_measure.count_errors(dco_edges, divider, parameters["N"])
    dco_hz = parameters["N"] / np.diff(divider)

    # Judge each correction against the error before it
    fine_after = loop_measure.words_by_edge(result["reads"] - READ_DELAY_S, result["fine"], reference)
    if any(code is None for code in fine_after[start + 1:start + CYCLE_COUNT + 1]):
        raise loop_measure.LoopError("no fine code was read after some cycle of the run")
    codes = np.array(fine_after[start + 1:start + CYCLE_COUNT + 1])
    sign = loop_measure.correction_sign(errors, codes, parameters["FINE"])

    out_edges = waves.crossings(time, columns["v(out)"], level, "rise")
    spur = loop_measure.reference_spur_dbc(out_edges, REFERENCE_HZ, first, CYCLE_COUNT)

    # Take the IP's power over the ten cycles
    supply = np.full(time.shape, settings["vdd"])
    power = loop_measure.ip_power_mw(loop_measure.mean_power(time, supply, columns["i(vsupply)"], first, last),
                                     loop_measure.mean_power(time, supply, columns["i(vlogic)"], first, last),
                                     logic_mw)

    # Place the swept TDC on the run's own words and phases up to the last cycle, and the DCO's line on its
    # cycles before the start
    compared = start + CYCLE_COUNT + 1
    taps, tdc_shift, tdc_miss = tdc_in_loop(sweep, phases[:compared], words[:compared], limits)
    in_loop = dco_in_loop(time, columns, level, reference, result, start, prepared)
    step = transistor_phases[0] - (sweep["lock_lag"] + tdc_shift)

    # The model from the same start
    model_prepared = dict(prepared, exact=prepared["exact"] - in_loop["offset_codes"])
    model = pinned_model_run(model_prepared, settings, taps, words[:start], start, transistor_phases[0],
                             CYCLE_COUNT)
    agree = loop_measure.phase_agree_pct(model["phases"], transistor_phases, step)
    window_offset = (np.mean(dco_hz) - parameters["N"] * REFERENCE_HZ) / prepared["slope"] - (
        np.mean(codes) - prepared["exact"])

    print(f"cycles: start {start} cycles after the release, step {step * 1e12:.1f} ps from the lock lag",
          flush=True)
    print("cycles: errors " + " ".join(str(int(value)) for value in errors), flush=True)
    print("cycles: model errors " + " ".join(str(int(value)) for value in model["errors"]), flush=True)
    print("cycles: codes after them " + " ".join(str(int(value)) for value in codes), flush=True)
    print("cycles: model codes " + " ".join(str(int(value)) for value in model["codes"]), flush=True)
    print("cycles: phase (ps) " + " ".join(f"{value * 1e12:.1f}" for value in transistor_phases), flush=True)
    print("cycles: model phase (ps) " + " ".join(f"{value * 1e12:.1f}" for value in model["phases"]), flush=True)
    print("cycles: DCO edges less N " + " ".join(str(int(value)) for value in counts), flush=True)
    print(f"cycles: TDC {tdc_shift * 1e12:+.2f} ps from the sweep on the run's words ({tdc_miss:.2f} codes"
          f" missed on average), lock lag {(sweep['lock_lag'] + tdc_shift) * 1e12:.1f} ps", flush=True)
    print(f"cycles: DCO {in_loop['offset_codes']:+.2f} codes from the lock-code line before the start"
          f" ({in_loop['periods']} periods), {window_offset:+.2f} over the ten periods", flush=True)
    (result["workdir"] / "samples.json").write_text(json.dumps({
        "first_edge_ns": round(first * 1e9, 4), "start_cycle": start, "step_ps": round(step * 1e12, 3),
        "lock_lag_ps": round(sweep["lock_lag"] * 1e12, 3),
        "reference_ns": [round(value * 1e9, 5) for value in reference],
        "phases_ps": [round(value * 1e12, 3) for value in phases],
        "words": words, "model_phases_ps": [round(value * 1e12, 3) for value in model["phases"]],
        "model_errors": [int(value) for value in model["errors"]],
        "model_codes": [int(value) for value in model["codes"]],
        "codes": [int(value) for value in codes], "count_errors": [int(value) for value in counts],
        "divider_periods_hz": [round(value, 1) for value in dco_hz],
        "dco_offset_codes": round(in_loop["offset_codes"], 3), "window_offset_codes": round(window_offset, 3),
        "tdc_shift_ps": round(tdc_shift * 1e12, 3), "tdc_miss_codes": round(tdc_miss, 3),
        "centre": parameters["FINE"], "exact": prepared["exact"], "reversals": result["reversals"],
    }, indent=1))
    return {
        "count_err": int(np.max(np.abs(counts))),
        "sign": sign,
        "spur_dbc": round(spur, 2),
        "power_mw": round(power["power_mw"], 3),
        "analog_power_mw": round(power["analog_power_mw"], 3),
        "drivers_power_mw": round(power["drivers_power_mw"], 6),
        "logic_power_mw": round(power["logic_power_mw"], 3),
        "start_steps": int(first_error),
        "step_ps": round(step * 1e12, 2),
        "dco_offset_codes": round(in_loop["offset_codes"], 2),
        "tdc_shift_ps": round(tdc_shift * 1e12, 2),
        "agree_pct": round(agree, 1),
        "run_cpu_min": round(run_cpu, 2),
    }


def loop_bench(settings):
    """Settling run with behavioural blocks at N = 12, then ten transistor cycles at N = 23."""
    # Read the logic's power before any run, so that a bad record stops the bench at once
    logic = logic_power.read_record()
    print(f"logic power: {logic['logic_power_mw']} mW from {logic['run']}", flush=True)

    prepared = prepare(settings, (12, CYCLE_MODULUS), SETTLED_LOCK_TIMING)
    _, bh_figures = behavioural_run(settings, prepared[12], (SETUP_CYCLES + RUN_CYCLES) / REFERENCE_HZ)
    for name, value in bh_figures.items():
        print(f"bh_{name} = {value}", flush=True)
    before = ngspice.cpu_minutes()
    figures = cycle_run(settings, prepared[CYCLE_MODULUS], logic["logic_power_mw"])
    for name, value in figures.items():
        print(f"cyc_{name} = {value}", flush=True)
    print(f"cyc_transfer_cpu_min = {ngspice.cpu_minutes() - before - figures['run_cpu_min']:.2f}")
    print(f"cpu_min = {ngspice.cpu_minutes():.2f}")


def model_parameters(prepared, settings, taps=None):
    """Plant parameters of the loop model at this corner: the lock band's line through the loaded lock code,
    the nominal fine DAC, and 40 TDC stages of the measured mean step, or with taps (the lag at which each
    tap turns to one) the TDC's measured code edges.

    Only the preset range and band are ever driven in these runs; every other entry of the tuning table
    is that band's line scaled by 3% a band, so the table stays valid."""
    import plant

    values = prepared["parameters"]
    target = values["N"] * REFERENCE_HZ
    low = target - prepared["slope"] * prepared["exact"]
    high = target + prepared["slope"] * (255 - prepared["exact"])
    bands = np.arange(plant.BANDS)[None, :] - values["BAND"]
    ranges = np.arange(plant.RANGES)[:, None] - values["RANGE"]
    scale = (1.03 ** bands) * (1.14 ** ranges)
    step = prepared["step_ps"] * 1e-12
    stages, offset = np.full(plant.STAGES, step), 0.0
    if taps is not None:
        stages = np.diff(taps, prepend=taps[0] - step)
        offset = step - taps[0]
    return plant.Parameters(
        fine0_hz=low * scale,
        fine255_hz=high * scale,
        fine_weights=np.array([1.0, 2.0, 4.0, 8.0] + [16.0] * 15),
        stage_delays_s=stages,
        tdc_offset_s=offset,
        tdc_settle_s=100e-12,
        realign_delay_s=57e-12,
        temperature_c=settings.get("temp", 25.0),
        vdd=settings["vdd"],
    )


def model_response(prepared, settings, start_steps, count, seed=1):
    """TDC errors of the loop model after a phase step whose first sample reads start_steps.

    The loop moves the phase by a step or so in the cycle that the step takes to show, so the aim is
    corrected by what the first try missed.
    """
    aim = start_steps
    for _ in range(3):
        errors = model_run(prepared, settings, aim, count, seed)
        if errors[0] == start_steps:
            return errors
        aim += start_steps - errors[0]
    raise loop_measure.LoopError(f"the model's step starts at {errors[0]}, not {start_steps}")


def model_run(prepared, settings, start_steps, count, seed=1):
    """TDC errors of the loop model (model/plant.py and the port of the control logic, model/ctrl_port.py,
    stepped as model/pll.py steps them) after a phase step of start_steps, one a reference cycle.

    The model starts from the same preset codes and gain as the transistor run. Like the bench's
    reference, its divider phase is moved after the second sample that follows the release, so the
    port sees the same two samples of the old phase before the step.
    """
    sys.path.insert(0, str(ROOT / "model"))
    import ctrl_port
    import plant
    import pll

    values = prepared["parameters"]
    step_s = prepared["step_ps"] * 1e-12
    loop_plant = plant.Plant(model_parameters(prepared, settings), seed)
    port = ctrl_port.CtrlPort()
    phases = pll.bus_phases(pll.preset_writes(1, values["N"], values["RANGE"], values["BAND"], values["FINE"],
                                              values["K"]))
    port.reset()
    word, sign = 0, 0
    released = False
    samples = 0
    last = None
    recording = False
    errors = []
    errors_seen = []
    for cycle in range(MODEL_CYCLES):
        outputs = port.ref_edge(word, sign, phases.get(cycle, pll.IDLE_BUS))
        if recording:
            errors.append(int(outputs["error"]))
            if len(errors) == count:
                return np.array(errors)
        codes = plant.Codes(outputs["dco_range"], outputs["dco_band"], outputs["dco_fine"], outputs["div_p"],
                            outputs["div_s"], outputs["div_sync"])
        released = released or (cycle > 1 and not codes.div_sync)
        result = loop_plant.step(codes)
        for _ in result.div_edges:
            port.div_edge()
        word, sign = result.tdc_q, result.tdc_sign

        # Count new samples after the release, move the divider phase after the second
        # and aim it at start_steps with the drift of the last cycle added
        sample = (result.ones, result.tdc_sign, result.lag_s)
        if released and np.isfinite(result.lag_s) and sample != last:
            samples += 1
            errors_seen.append(result.ones - 20 if result.tdc_sign else -result.ones - 20)
            if samples == 2:
                aim = errors_seen[-1] + (errors_seen[-1] - errors_seen[-2])
                loop_plant.cycles_left += (start_steps - aim) * step_s * result.frequency_hz
            elif samples == 3:
                recording = True
        last = sample
    raise loop_measure.LoopError("the model never reached its phase step")


def pinned_model_run(prepared, settings, taps, words, start, phase_s, count, seed=1):
    """Divider phases of the loop model over count cycles from a transistor run's own start.

    words are the transistor run's errors of the reference edges after the release of sync, up to the
    start. The model's port reads them in place of its own TDC, so the logic enters the start in the
    same state, and the divider edge of the start is put at the transistor run's phase. From there on
    the model runs free with its TDC's taps at the measured code edges.
    """
    sys.path.insert(0, str(ROOT / "model"))
    import ctrl_port
    import plant
    import pll

    values = prepared["parameters"]
    if len(words) != start:
        raise loop_measure.LoopError(f"{len(words)} words for a start {start} cycles after the release")
    if not 0 < phase_s < 0.5 / REFERENCE_HZ:
        raise loop_measure.LoopError(f"the start's divider edge is {phase_s * 1e12:.1f} ps from the reference")
    loop_plant = plant.Plant(model_parameters(prepared, settings, taps), seed)
    period = loop_plant.period
    port = ctrl_port.CtrlPort()
    phases = pll.bus_phases(pll.preset_writes(1, values["N"], values["RANGE"], values["BAND"], values["FINE"],
                                              values["K"]))
    port.reset()
    word, sign = 0, 0
    release = None
    references, edges, errors, codes = [], [], [], []
    for cycle in range(MODEL_CYCLES):
        # Feed the transistor run's words up to the start
        if release is not None and 0 < cycle - release <= start:
            ones, sign = loop_measure.word_of_error(words[cycle - release - 1])
            word = (1 << ones) - 1
        outputs = port.ref_edge(word, sign, phases.get(cycle, pll.IDLE_BUS))
        step = plant.Codes(outputs["dco_range"], outputs["dco_band"], outputs["dco_fine"], outputs["div_p"],
                           outputs["div_s"], outputs["div_sync"])
        if release is None and cycle > 1 and not step.div_sync:
            release = cycle

        # Put the start's divider edge at the transistor's phase, with the phase detector cleared
        if release is not None and cycle - release == start:
            loop_plant.leading = None
            loop_plant.words = []
            loop_plant.cycles_left = phase_s * loop_plant.frequency(step.dco_range, step.dco_band, step.dco_fine)
        result = loop_plant.step(step)
        word, sign = result.tdc_q, result.tdc_sign
        if release is not None and cycle - release >= start:
            references.append(cycle * period)
            edges += list(result.div_edges)
            errors.append(int(outputs["error"]))
            codes.append(int(outputs["dco_fine"]))
            if len(references) == count + 2:
                model_phases = loop_measure.divider_phases(references[:-1], edges, period)
                return {"phases": model_phases, "errors": np.array(errors[1:-1]), "codes": np.array(codes[1:-1])}
    raise loop_measure.LoopError("the model never reached its start")


def report_run(label, result):
    errors = result["errors"]
    start = first_tracking_sample(result)
    settled = loop_measure.settled_cycle(errors[start:], 2)
    figures = {
        "hold_steps": loop_measure.hold_steps(errors[start:], HOLD_WINDOW),
        "locked": int(result["lock"]),
        "start_steps": int(errors[start]),
        "settled_cycle": -1 if settled is None else settled,
        "cycles": int(errors.size - start),
    }
    (pathlib.Path(result["workdir"]) / "samples.json").write_text(json.dumps({
        "reads_ns": [round(value * 1e9, 3) for value in result["reads"]],
        "errors": [int(value) for value in errors],
        "fine": [int(value) for value in result["fine"]],
        "band": [int(value) for value in result["band"]],
        "tracking_from": start,
        "reversals": result["reversals"],
    }, indent=1))
    print(f"{label}: errors " + " ".join(str(int(value)) for value in errors[start:]), flush=True)
    print(f"{label}: fine " + " ".join(str(int(value)) for value in result["fine"][start:]), flush=True)
    print(f"{label}: hold {figures['hold_steps']}, lock {figures['locked']}, start {figures['start_steps']},"
          f" settled at sample {figures['settled_cycle']}, {result['reversals']} time reversals", flush=True)
    return figures


def first_tracking_sample(result):
    """First sample after the reference phase corrections, from which the run is judged."""
    release = result["sync_release"]
    if release is None:
        raise loop_measure.LoopError("sync was never released")
    # Count captures after the release; the read of a capture just before it may fall after it
    after = np.nonzero(result["reads"] - READ_DELAY_S > release)[0]
    if after.size <= FIRST_SAMPLE + 2:
        raise loop_measure.LoopError("too few samples after the release of sync")
    return int(after[FIRST_SAMPLE + 2])


def model(settings):
    """The loop model fitted at this corner, from its own bench script."""
    import model_bench

    model_bench.main(settings)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["settle", "quick", "swaps", "loop", "model"])
    arguments = parser.parse_args(argv)
    settings = ngspice.bench_corner()
    modes = {"settle": settle, "quick": quick, "swaps": swaps, "loop": loop_bench, "model": model}
    modes[arguments.mode](settings)


if __name__ == "__main__":
    main()
