"""DCO header regulator over the box"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import dco
import dco_corner
import ngspice
import waves

TEMPS = (-40, 125)
SUPPLIES = (0.665, 0.735)
LOAD_OHM = 150.0
STEP_A = 40e-6
DROPOUT_A = 5e-3
LINE_HZ = 250e6
NOISE_HZ = (1e5, 1e6, 1e7, 1e8)
BANDS_V = (1e-3, 1e-4)

STEP_UP_S = 200e-9
STEP_DOWN_S = 600e-9
STEP_STOP_S = 1000e-9
STEP_EDGE_S = 10e-12
RAMP_S = 1e-6
STARTUP_STOP_S = 4e-6
STARTUP_BAND_V = 1e-3
# ngspice gives up on the time step now and then during the ramp; each retry takes a smaller largest step
STARTUP_STEPS_S = (0.5e-9, 0.2e-9, 0.1e-9)
DROPOUT_BAND_V = 1e-3

# The stand-in load is the present DCO on the rail, at the box corner where its header current is
# largest.
DCO_CASES = (("fast", -40, 0.735),)
DCO_STEP_S = 120e-9
DCO_STOP_S = 160e-9
DCO_CODES = ((1, 40, 128), (1, 40, 160))
DCO_TIME_STEP_S = 8e-12
DCO_TREND_S = 20e-9


SEEDS = range(1, 9)
SPREAD_SEEDS = range(1, 33)
SIGMA_V = 0.015

REGULATOR_NODES = ("n1", "n2", "sb", "st", "sp1", "sp2", "b", "tail", "o1", "dr", "o2", "oc", "fb", "pg")


class CheckError(RuntimeError):
    pass


# Measurements

def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise waves.MeasurementError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise waves.MeasurementError("waveform holds a non-finite point")
    if np.any(np.diff(time) < 0):
        raise waves.MeasurementError("time must not decrease")
    return time, value


def settling_time(time, value, start, final, band):
    """Time from start until value stays within band of final; 0 if it never leaves the band.

    Raises if value is still outside the band at the last point.
    """
    time, value = _series(time, value)
    if band <= 0:
        raise waves.MeasurementError("band must be positive")
    after = time >= start
    if not np.any(after):
        raise waves.MeasurementError(f"no point after {start:.4g} s")
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise waves.MeasurementError(f"still {value[-1] - final:+.3g} V off at the end of the run")
    # interpolate the last exit from the band
    edge = final + band * np.sign(value[last] - final)
    fraction = (edge - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def dip_overshoot(time, value, start, stop, final):
    """Recovery overshoot after a load step: the excursion beyond final on the far side of the first
    dip, as a fraction of that dip."""
    time, value = _series(time, value)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise waves.MeasurementError("fewer than two points in the window")
    error = value[window] - final
    peak = int(np.argmax(np.abs(error)))
    dip = error[peak]
    if dip == 0:
        raise waves.MeasurementError("no excursion after the step")
    rebound = -error[peak:] / dip
    return float(max(0.0, rebound.max()))


def trend_deviation(time, value, start, window):
    """Value after start less the straight line fitted to it over the window before start."""
    time, value = _series(time, value)
    before = (time >= start - window) & (time < start)
    if np.count_nonzero(before) < 2:
        raise waves.MeasurementError("fewer than two points before the step")
    slope, offset = np.polyfit(time[before], value[before], 1)
    after = time >= start
    if not np.any(after):
        raise waves.MeasurementError(f"no point after {start:.4g} s")
    return time[after], value[after] - (slope * time[after] + offset)


def entry_time(time, value, target, band):
    """First time after which value stays within band of target; raises if it is outside at the end."""
    time, value = _series(time, value)
    if band <= 0:
        raise waves.MeasurementError("band must be positive")
    outside = np.nonzero(np.abs(value - target) > band)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise waves.MeasurementError(f"{value[-1] - target:+.3g} V off the target at the end of the run")
    return float(time[last + 1])


def density_at(frequency, spectrum, wanted):
    """Noise density at wanted, interpolated on log axes between the points of a rising frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or frequency.size < 2:
        raise waves.MeasurementError("frequency and spectrum must be equal 1-D arrays")
    if not (np.all(np.isfinite(spectrum)) and np.all(spectrum > 0) and np.all(np.diff(frequency) > 0)):
        raise waves.MeasurementError("spectrum must be positive on a rising frequency axis")
    if not frequency[0] <= wanted <= frequency[-1]:
        raise waves.MeasurementError(f"{wanted:.3g} Hz is outside the analysed range")
    return float(np.exp(np.interp(np.log(wanted), np.log(frequency), np.log(spectrum))))


def dropout_supply(supply, rail, target, band):
    """Lowest supply of a rising sweep above which rail stays within band of target."""
    supply, rail = _series(supply, rail)
    if band <= 0:
        raise waves.MeasurementError("band must be positive")
    low = np.nonzero(rail < target - band)[0]
    if low.size == 0:
        raise waves.MeasurementError("rail is in regulation over the whole sweep; widen it downwards")
    last = low[-1]
    if last == supply.size - 1:
        raise waves.MeasurementError("rail is out of regulation at the top of the sweep")
    edge = target - band
    fraction = (edge - rail[last]) / (rail[last + 1] - rail[last])
    return float(supply[last] + fraction * (supply[last + 1] - supply[last]))


def spread_over_temp(points):
    """Largest set point change between the temperature ends at either supply; points by (temp, vdd)."""
    return max(abs(points[(TEMPS[0], vdd)] - points[(TEMPS[1], vdd)]) for vdd in SUPPLIES)


def spread_over_supply(points):
    """Largest set point change between the supply ends at either temperature; points by (temp, vdd)."""
    return max(abs(points[(temp, SUPPLIES[0])] - points[(temp, SUPPLIES[1])]) for temp in TEMPS)


# Decks

def header(settings, cells_path, title):
    # The loop's gain makes ngspice's default DC iteration limits too tight for the sweeps, and the
    # operating point needs a start near the regulated state at some corners.
    vdd = settings["vdd"]
    guess = {"vhdr": 0.6, "xreg.n1": 0.35, "xreg.n2": vdd - 0.28, "xreg.b": 0.115,
             "xreg.fb": 0.235, "xreg.tail": 0.47, "xreg.dr": 0.25, "xreg.o1": 0.25, "xreg.o2": 0.25,
             "xreg.pg": vdd - 0.3, "xreg.st": 0.02}
    return [
        f"* {title}",
        f".include {settings['header']}",
        f".include {cells_path}",
        ".options method=trap itl1=500 itl2=500",
        ".nodeset " + " ".join(f"v({node})={value:.3g}" for node, value in guess.items()),
        "",
    ]


def dc_deck(settings, cells_path):
    vdd = settings["vdd"]
    lines = header(settings, cells_path, "regulator operating point, line, noise and dropout") + [
        "* supply and load",
        f"vdd vdd 0 dc {vdd} ac 1",
        f"Rload vhdr 0 {LOAD_OHM}",
        "iextra vhdr 0 0",
        "",
        "* device under test",
        "Xreg vhdr vdd 0 dco_reg",
        "",
        "* control",
        ".control",
        "op",
        "let setpoint = v(vhdr)",
        f"let iq = -i(vdd) - v(vhdr)/{LOAD_OHM}",
        "echo setpoint = $&setpoint",
        *[f"echo node_{node} = $&v(xreg.{node})" for node in REGULATOR_NODES],
        "echo iq = $&iq",
        f"dc vdd {vdd - 0.005:.4f} {vdd + 0.005:.4f} 0.005",
        "let line_dc = (v(vhdr)[2] - v(vhdr)[0])/0.01",
        "echo line_dc = $&line_dc",
        f"ac lin 1 {LINE_HZ:g} {LINE_HZ:g}",
        "let line_ac = mag(v(vhdr))",
        "echo line_ac = $&line_ac",
        "noise v(vhdr) vdd dec 20 1e4 1e9",
        "setplot noise1",
        "wrdata noise.dat onoise_spectrum",
        f"alter iextra = {DROPOUT_A - 0.6 / LOAD_OHM:.6g}",
        f"dc vdd 0.5 {vdd + 0.005:.4f} 0.001",
        "wrdata dropout.dat v(vhdr)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def setpoint_deck(settings, cells_path):
    lines = header(settings, cells_path, "regulator set point") + [
        f"vdd vdd 0 {settings['vdd']}",
        f"Rload vhdr 0 {LOAD_OHM}",
        "Xreg vhdr vdd 0 dco_reg",
        ".control",
        "op",
        "echo setpoint = $&v(vhdr)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_deck(settings, cells_path):
    up, down = STEP_UP_S, STEP_DOWN_S
    pulse = f"pwl(0 0 {up:.4e} 0 {up + STEP_EDGE_S:.4e} {STEP_A:g} {down:.4e} {STEP_A:g} {down + STEP_EDGE_S:.4e} 0)"
    lines = header(settings, cells_path, "regulator load step") + [
        "* supply and load",
        f"vdd vdd 0 {settings['vdd']}",
        f"Rload vhdr 0 {LOAD_OHM}",
        f"istep vhdr 0 {pulse}",
        "",
        "* device under test",
        "Xreg vhdr vdd 0 dco_reg",
        "",
        "* control",
        ".control",
        f"tran 0.05n {STEP_STOP_S:.4e} 0 0.2n",
        "wrdata step.dat v(vhdr)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def broken_loop(cells_text):
    """The regulator with its loop opened at the pass driver's gate by a 0 V source that carries the AC test signal."""
    gate = "Ncs pg o2 vss vss"
    end = "Rbot fb vss"
    if cells_text.count(gate) != 1 or cells_text.count(end) != 1:
        raise CheckError("the pass driver or the divider is not where the loop test breaks the loop")
    text = cells_text.replace(gate, "Ncs pg o2in vss vss")
    return text.replace(end, "vinj o2in o2 dc 0 ac 1\n" + end)


def loop_deck(settings, cells_path):
    # The opened loop converges only with a 1 TOhm shunt on every node (under 1 pA). The shunt
    # spoils the branch currents that ngspice reports, so no other deck carries it.
    lines = header(settings, cells_path, "regulator loop gain") + [
        ".options rshunt=1e12",
        "* supply and load",
        f"vdd vdd 0 {settings['vdd']}",
        f"Rload vhdr 0 {LOAD_OHM}",
        "",
        "* device under test, loop opened at the pass driver",
        "Xreg vhdr vdd 0 dco_reg",
        "",
        "* control",
        ".control",
        "ac dec 20 1 1e10",
        "let gain = -v(xreg.o2)/v(xreg.o2in)",
        "wrdata loop.dat gain",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_margin(frequency, gain):
    """Unity-gain frequency and phase margin (degrees) of a complex loop gain on a rising frequency axis.

    The phase is unwrapped from the lowest frequency, where the gain must be real and positive.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise waves.MeasurementError("frequency and gain must be equal 1-D arrays")
    if not np.all(np.diff(frequency) > 0):
        raise waves.MeasurementError("frequency must rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise waves.MeasurementError("loop gain is below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise waves.MeasurementError(f"loop gain starts at {phase[0]:.0f} degrees instead of near 0")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise waves.MeasurementError("loop gain never falls below one")
    index = below[0]
    # interpolate the crossing on log axes
    fraction = -np.log(magnitude[index - 1]) / (np.log(magnitude[index]) - np.log(magnitude[index - 1]))
    crossing = np.exp(np.log(frequency[index - 1]) + fraction * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(crossing), float(180.0 + phase_at)


def startup_deck(settings, cells_path, largest_step):
    lines = header(settings, cells_path, "regulator start-up from 0 V") + [
        "* supply ramp and load",
        f"vdd vdd 0 pwl(0 0 {RAMP_S:.4e} {settings['vdd']})",
        f"Rload vhdr 0 {LOAD_OHM}",
        "",
        "* device under test",
        "Xreg vhdr vdd 0 dco_reg",
        "",
        "* control",
        ".control",
        f"tran 0.2n {STARTUP_STOP_S:.4e} 0 {largest_step:.3g} uic",
        "wrdata startup.dat v(vhdr) v(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dco_deck(settings, cells_path, kit_path, nodes):
    """The present DCO with its vdd port on the rail, stepping 32 fine codes; a stand-in for the new header."""
    first, second = (dco.code_bits(code) for code in DCO_CODES)
    lines = header(settings, cells_path, "regulator under the DCO") + [
        f".include {kit_path}",
        "* supply",
        f"vdd vdd 0 {settings['vdd']}",
        "",
        "* device under test and its load",
        "Xreg vhdr vdd 0 dco_reg",
        "Xbias ibias vdd 0 dco_bias",
    ]
    nets = []
    for port in dco.PORTS:
        if first[port] == second[port]:
            nets.append("high" if first[port] else "low")
        else:
            nets.append(port)
            level = (1 - first[port], 1 - second[port])
            lines.append(
                f"vc_{port} c_{port} 0 pwl(0 {level[0] * settings['vdd']} {DCO_STEP_S:.4e} {level[0] * settings['vdd']}"
                f" {DCO_STEP_S + 5e-12:.4e} {level[1] * settings['vdd']})"
            )
            lines.append(f"Xd_{port} 0 vhdr c_{port} {port} {dco.DRIVER}")
    lines += [
        f"Xdco ibias {' '.join(nets)} clk vhdr 0 dco",
        "Xload 0 vhdr clk clkb INVx1_ASAP7_75t_R",
        "Cload clkb 0 2f",
        "",
        "* static codes through kit inverters on the rail",
        f"Xhigh 0 vhdr 0 high {dco.DRIVER}",
        f"Xlow 0 vhdr vhdr low {dco.DRIVER}",
        "",
        "* regulator at its own operating point, ring kicked",
        *[f".ic v({name})={value:.6g}" for name, value in nodes.items()],
        dco.initial_conditions("xdco", nodes["vhdr"]),
        "",
        "* control",
        ".control",
        "save v(vhdr) v(clk) i(vdd)",
        f"tran {DCO_TIME_STEP_S:.3g} {DCO_STOP_S:.4e} uic",
        "wrdata dcoload.dat v(vhdr) v(clk) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Runs

def corner_run(process, temp, vdd, cells_text):
    workdir = pathlib.Path("build/dco_reg") / f"{process}_{temp}_{vdd:g}"
    settings = dco_corner.settings(process, temp, vdd, workdir)
    cells_path = settings["dir"] / "cells.sp"
    cells_path.write_text(cells_text)
    row = {"process": process, "temp": temp, "vdd": vdd}

    log = ngspice.run(dc_deck(settings, cells_path), settings["dir"], "dc")
    values = ngspice.figures(log)
    for name in ("setpoint", "iq", "line_dc", "line_ac"):
        if name not in values:
            raise CheckError(f"{workdir}: no {name} in the log")
        row[name] = values[name]
    noise = np.loadtxt(settings["dir"] / "noise.dat", ndmin=2)
    if noise.shape[1] != 2:
        raise CheckError(f"{workdir}: noise.dat has {noise.shape[1]} columns")
    row["nodes"] = {"vhdr": row["setpoint"]}
    for node in REGULATOR_NODES:
        if f"node_{node}" not in values:
            raise CheckError(f"{workdir}: no voltage of {node} in the log")
        row["nodes"][f"xreg.{node}"] = values[f"node_{node}"]
    row["noise"] = [density_at(noise[:, 0], noise[:, 1], wanted) for wanted in NOISE_HZ]
    sweep = np.loadtxt(settings["dir"] / "dropout.dat", ndmin=2)
    # measure dropout at 5 mA against the rail at this corner's own supply
    held = float(np.interp(vdd, sweep[:, 0], sweep[:, 1]))
    row["dropout_vdd"] = dropout_supply(sweep[:, 0], sweep[:, 1], held, DROPOUT_BAND_V)

    loop_path = settings["dir"] / "cells_loop.sp"
    loop_path.write_text(broken_loop(cells_text))
    ngspice.run(loop_deck(settings, loop_path), settings["dir"], "loop")
    loop = np.loadtxt(settings["dir"] / "loop.dat", ndmin=2)
    if loop.shape[1] != 3:
        raise CheckError(f"{workdir}: loop.dat has {loop.shape[1]} columns")
    row["dc_gain"] = float(np.abs(loop[0, 1] + 1j * loop[0, 2]))
    row["ugf"], row["phase_margin"] = loop_margin(loop[:, 0], loop[:, 1] + 1j * loop[:, 2])

    ngspice.run(step_deck(settings, cells_path), settings["dir"], "step")
    time, columns = ngspice.read_wrdata(settings["dir"] / "step.dat", ["v(vhdr)"])
    rail = columns["v(vhdr)"]
    level_high = float(np.mean(rail[(time > STEP_UP_S - 20e-9) & (time < STEP_UP_S)]))
    level_low = float(np.mean(rail[(time > STEP_DOWN_S - 20e-9) & (time < STEP_DOWN_S)]))
    level_end = float(np.mean(rail[time > STEP_STOP_S - 20e-9]))
    row["step_dv"] = level_low - level_high
    row["settle"] = []
    for band in BANDS_V:
        up = settling_time(time[time < STEP_DOWN_S], rail[time < STEP_DOWN_S], STEP_UP_S, level_low, band)
        down = settling_time(time, rail, STEP_DOWN_S, level_end, band)
        row["settle"].append(max(up, down))
    row["overshoot"] = max(
        dip_overshoot(time, rail, STEP_UP_S, STEP_DOWN_S, level_low),
        dip_overshoot(time, rail, STEP_DOWN_S, STEP_STOP_S, level_end),
    )

    for attempt, largest_step in enumerate(STARTUP_STEPS_S):
        try:
            ngspice.run(startup_deck(settings, cells_path, largest_step), settings["dir"], "startup")
            break
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(STARTUP_STEPS_S) - 1:
                raise
            print(f"start-up run gave up on the time step; again with a largest step of "
                  f"{STARTUP_STEPS_S[attempt + 1] * 1e9:g} ns", flush=True)
    time, columns = ngspice.read_wrdata(settings["dir"] / "startup.dat", ["v(vhdr)", "v(vdd)"])
    row["startup"] = entry_time(time, columns["v(vhdr)"], row["setpoint"], STARTUP_BAND_V)
    return row


def dco_run(process, temp, vdd, cells_text, setpoint, nodes):
    workdir = pathlib.Path("build/dco_reg") / f"dco_{process}_{temp}_{vdd:g}"
    settings = dco_corner.settings(process, temp, vdd, workdir)
    cells_path = settings["dir"] / "cells.sp"
    text = cells_text + dco_corner.cells("dco", "dco_bias")
    cells_path.write_text(text)
    kit_path = settings["dir"] / "kit.sp"
    kit_path.write_text(ngspice.kit_cells([dco.DRIVER, "INVx1_ASAP7_75t_R"], text))
    ngspice.run(dco_deck(settings, cells_path, kit_path, nodes), settings["dir"], "dcoload")
    time, columns = ngspice.read_wrdata(settings["dir"] / "dcoload.dat", ["v(vhdr)", "v(clk)", "i(vdd)"])
    rail = columns["v(vhdr)"]
    after = time > DCO_STOP_S - 4e-9
    row = {
        "process": process, "temp": temp, "vdd": vdd,
        "rail_after": float(np.mean(rail[after])),
        "ripple": float(np.ptp(rail[after])),
        "current": float(-np.mean(columns["i(vdd)"][after])),
        "frequency": waves.frequency(time[after], columns["v(clk)"][after], 0.5 * setpoint, skip=1),
    }
    row["offset"] = row["rail_after"] - setpoint
    # average over whole ring periods, then judge the step against the rail's trend before it
    period = 1.0 / row["frequency"]
    kernel = max(1, int(round(period / DCO_TIME_STEP_S)))
    uniform = np.arange(DCO_STEP_S - DCO_TREND_S, DCO_STOP_S - period, DCO_TIME_STEP_S)
    smooth = np.convolve(np.interp(uniform, time, rail), np.ones(kernel) / kernel, mode="same")
    inner = (uniform > uniform[0] + period) & (uniform < uniform[-1] - period)
    after, deviation = trend_deviation(uniform[inner], smooth[inner], DCO_STEP_S, DCO_TREND_S - 2 * period)
    row["dip"] = float(deviation[np.argmax(np.abs(deviation))])
    row["settle"] = settling_time(after, deviation, DCO_STEP_S, 0.0, BANDS_V[0])
    return row


def mismatch_run(process, seed, cells_text):
    """Set points of one mismatch sample at the box's four corners."""
    text, _ = ngspice.with_mismatch(cells_text, SIGMA_V, seed)
    points = {}
    for temp in TEMPS:
        for vdd in SUPPLIES:
            workdir = pathlib.Path("build/dco_reg") / f"seed{seed}_{process}_{temp}_{vdd:g}"
            settings = dco_corner.settings(process, temp, vdd, workdir)
            cells_path = settings["dir"] / "cells.sp"
            cells_path.write_text(text)
            values = ngspice.figures(ngspice.run(setpoint_deck(settings, cells_path), settings["dir"], "setpoint"))
            if "setpoint" not in values:
                raise CheckError(f"{workdir}: no set point in the log")
            points[(temp, vdd)] = values["setpoint"]
    return points


def mismatch_spread(process, temp, vdd, seeds, cells_text):
    """Set points of mismatch samples at one corner."""
    workdir = pathlib.Path("build/dco_reg") / f"spread_{process}_{temp}_{vdd:g}"
    settings = dco_corner.settings(process, temp, vdd, workdir)
    cells_path = settings["dir"] / "cells.sp"
    points = []
    for seed in seeds:
        cells_path.write_text(ngspice.with_mismatch(cells_text, SIGMA_V, seed)[0])
        values = ngspice.figures(ngspice.run(setpoint_deck(settings, cells_path), settings["dir"], "setpoint"))
        if "setpoint" not in values:
            raise CheckError(f"{workdir}: no set point in the log of seed {seed}")
        points.append(values["setpoint"])
    return np.array(points)


def main():
    cells_text = dco_corner.cells("dco_reg")
    rows = []
    for process in dco_corner.PROCESSES:
        for temp in TEMPS:
            for vdd in SUPPLIES:
                print(f"{process} {temp} C {vdd} V", flush=True)
                rows.append(corner_run(process, temp, vdd, cells_text))

    # print the corner table
    print()
    print("process  temp    vdd  setpoint_v  iq_ua  line_dc  line_250M  loop_dc  ugf_mhz  pm_deg  step_uv  "
          "overshoot  settle1mV_ns  settle0.1mV_ns  startup_us  dropout_vdd  noise_nv_rthz(100k 1M 10M 100M)")
    for row in rows:
        print(
            f"{row['process']:7} {row['temp']:5} {row['vdd']:6.3f}  {row['setpoint']:10.5f}  {row['iq'] * 1e6:5.1f}"
            f"  {row['line_dc']:7.4f}  {row['line_ac']:9.4f}  {row['dc_gain']:7.0f}  {row['ugf'] / 1e6:7.2f}"
            f"  {row['phase_margin']:6.1f}  {row['step_dv'] * 1e6:7.1f}  {row['overshoot']:9.3f}"
            f"  {row['settle'][0] * 1e9:12.2f}  {row['settle'][1] * 1e9:14.2f}  {row['startup'] * 1e6:10.3f}"
            f"  {row['dropout_vdd']:11.4f}  " + " ".join(f"{value * 1e9:6.1f}" for value in row["noise"]),
            flush=True,
        )

    # print the set point spreads of each process
    print()
    print("process  setpoint_v  spread_temp_mv  spread_vdd_mv  spread_box_mv")
    processes = {}
    for process in dco_corner.PROCESSES:
        points = {(row["temp"], row["vdd"]): row["setpoint"] for row in rows if row["process"] == process}
        processes[process] = points
        print(f"{process:7}  {np.mean(list(points.values())):10.5f}  {spread_over_temp(points) * 1e3:14.2f}"
              f"  {spread_over_supply(points) * 1e3:13.2f}  {(max(points.values()) - min(points.values())) * 1e3:13.2f}")

    # draw mismatch samples at tt
    print()
    print(f"mismatch at tt, sigma {SIGMA_V * 1e3:g} mV a device")
    print("seed  setpoint_v  spread_temp_mv  spread_vdd_mv")
    samples = []
    for seed in SEEDS:
        points = mismatch_run("tt", seed, cells_text)
        samples.append(points)
        print(f"{seed:4}  {np.mean(list(points.values())):10.5f}  {spread_over_temp(points) * 1e3:14.2f}"
              f"  {spread_over_supply(points) * 1e3:13.2f}", flush=True)

    # draw more samples at one corner for the spread
    spread = mismatch_spread("tt", 27, 0.7, SPREAD_SEEDS, cells_text)
    print(f"{len(spread)} samples at tt, 27 C, 0.7 V: {spread.min():.5f} to {spread.max():.5f} V, "
          f"sigma {np.std(spread, ddof=1) * 1e3:.1f} mV", flush=True)

    # run the stand-in load
    print()
    print("stand-in load: the present DCO with its vdd port and code drivers on the rail, fine 128 to 160 at "
          f"{DCO_STEP_S * 1e9:g} ns")
    print("process  temp    vdd  rail_v    offset_mv  ripple_mv  current_ma  f_ghz  dip_uv  settle1mV_ns")
    for process, temp, vdd in DCO_CASES:
        print(f"dco load {process} {temp} C {vdd} V", flush=True)
        own = next(row for row in rows if (row["process"], row["temp"], row["vdd"]) == (process, temp, vdd))
        row = dco_run(process, temp, vdd, cells_text, own["setpoint"], own["nodes"])
        print(f"{process:7} {temp:5} {vdd:6.3f}  {row['rail_after']:.5f}  {row['offset'] * 1e3:9.2f}  "
              f"{row['ripple'] * 1e3:9.2f}  {row['current'] * 1e3:10.3f}  {row['frequency'] / 1e9:5.3f}"
              f"  {row['dip'] * 1e6:6.1f}  {row['settle'] * 1e9:12.2f}", flush=True)

    # print the worst figures
    print()
    low_supply = [row for row in rows if row["vdd"] == SUPPLIES[0]]
    everyone = list(processes.values()) + samples
    print(f"setpoint_spread_temp_mv_worst = {max(spread_over_temp(points) for points in everyone) * 1e3:.4g}")
    print(f"setpoint_spread_vdd_mv_worst = {max(spread_over_supply(points) for points in everyone) * 1e3:.4g}")
    print(f"setpoint_mismatch_sigma_mv = {np.std(spread, ddof=1) * 1e3:.4g}")
    print(f"line_dc_worst = {max(abs(row['line_dc']) for row in rows):.4g}")
    print(f"line_250m_worst = {max(row['line_ac'] for row in rows):.4g}")
    print(f"phase_margin_deg_worst = {min(row['phase_margin'] for row in rows):.4g}")
    print(f"settle_1mv_ns_worst = {max(row['settle'][0] for row in rows) * 1e9:.4g}")
    print(f"settle_01mv_ns_worst = {max(row['settle'][1] for row in rows) * 1e9:.4g}")
    print(f"overshoot_worst = {max(row['overshoot'] for row in rows):.4g}")
    print(f"startup_us_worst = {max(row['startup'] for row in rows) * 1e6:.4g}")
    print(f"iq_ua_worst = {max(row['iq'] for row in rows) * 1e6:.4g}")
    print(f"dropout_margin_mv_worst = {min(SUPPLIES[0] - row['dropout_vdd'] for row in low_supply) * 1e3:.4g}")
    for index, wanted in enumerate(NOISE_HZ):
        label = f"{wanted:.0e}".replace("e+0", "e")
        print(f"noise_{label}_nv_worst = {max(row['noise'][index] for row in rows) * 1e9:.4g}")
    print(f"cpu_min = {ngspice.cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except (CheckError, ngspice.SimulationError, waves.MeasurementError) as error:
        print(f"regulator check failed: {error}", file=sys.stderr)
        sys.exit(1)
