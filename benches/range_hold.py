"""DCO range hold over temperature and supply"""

import collections
import json
import pathlib
import re
import sys

import numpy as np

import dco
import ngspice
import waves

BOX_TEMPS = (-40.0, 125.0)
BOX_SUPPLIES = (0.665, 0.735)
BOX = [(temp, vdd) for temp in BOX_TEMPS for vdd in BOX_SUPPLIES]
RANGES = range(4)
CHECK_CODE = (63 - dco.RANGE_MARGIN_BANDS, 128)

# First guesses sit below range 0 at slow, -40 C. The second temperature starts from 0.8 of the first,
# and later seeds from 0.9 of seed 1 at the same corner, which mismatch moves by a few percent, so that
# no window is too short for a full period.
FIRST_GUESS_HZ = {dco.FMIN_CODE: 0.95e9, CHECK_CODE: 3.1e9, dco.FMAX_CODE: 3.5e9}
RANGE_GUESS_STEP = 1.15
GUESS_MARGIN = 0.8
SEED_GUESS_MARGIN = 0.9

BenchError = dco.BenchError


# Codes and corners

# Order of a range's codes from the code the range before ended on. After a check code the range opens
# on its fmax code, three bands up, so that its own check code is not read right after a range switch,
# where it still reads a few 1,000 ppm low.
CODE_ORDER = {
    dco.FMIN_CODE: [dco.FMIN_CODE, CHECK_CODE, dco.FMAX_CODE],
    dco.FMAX_CODE: [dco.FMAX_CODE, CHECK_CODE, dco.FMIN_CODE],
    CHECK_CODE: [dco.FMAX_CODE, CHECK_CODE, dco.FMIN_CODE],
}


def box_codes(ranges=RANGES, checked=RANGES):
    """The fmin and fmax codes of each range in ranges and the check code of each range in checked, range
    by range upwards.

    Each range starts on the band and fine code on which the range before it ended, which it measures
    too, so that no band bit above bit 1 changes at a range switch. With every code this gives each
    range's codes in the band order of the one before, reversed.
    """
    codes = []
    for rng in RANGES:
        own = ({CHECK_CODE} if rng in checked else set()) | ({dco.FMIN_CODE, dco.FMAX_CODE} if rng in ranges else set())
        if not own:
            continue
        start = codes[-1][1:] if codes else dco.FMIN_CODE
        if codes and start != CHECK_CODE:
            own.add(start)
        if start == CHECK_CODE:
            own.add(dco.FMAX_CODE)
        codes += [(rng, *code) for code in CODE_ORDER[start] if code in own]
    if not codes:
        raise BenchError("no codes for the box")
    return codes


def checked_ranges(ranges):
    """Ranges whose check codes decide a pick among ranges: those ranges and the one below the lowest."""
    if not ranges:
        raise BenchError("no range to check")
    return list(range(max(min(ranges) - 1, 0), max(ranges) + 1))


def code_key(code):
    return "/".join(str(int(part)) for part in code)


def corner_label(temp, vdd):
    return f"t{temp:+.0f}_v{vdd * 1000:.0f}mv".replace("+", "p").replace("-", "m")


def box_header(text, temp, vdd):
    """The signoff header with its temperature and supply replaced by a box corner's."""
    lines = text.splitlines()
    temps = [index for index, line in enumerate(lines) if re.match(r"^\s*\.temp\b", line, re.IGNORECASE)]
    supplies = [index for index, line in enumerate(lines) if re.match(r"^\s*\.param\s+vdd\s*=", line, re.IGNORECASE)]
    if len(temps) != 1 or len(supplies) != 1:
        raise BenchError(f"header holds {len(temps)} .temp and {len(supplies)} vdd lines, not one of each")
    lines[temps[0]] = f".temp {temp:g}"
    lines[supplies[0]] = f".param vdd={vdd:g}"
    return f"* box corner {temp:g} C, {vdd:g} V\n" + "\n".join(lines) + "\n"


def box_settings(settings, temp, vdd, workdir):
    header = pathlib.Path(workdir) / f"header_{corner_label(temp, vdd)}.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(box_header(pathlib.Path(settings["header"]).read_text(), temp, vdd))
    return dict(settings, temp=temp, vdd=vdd, header=header)


def temp_label(temp):
    return f"t{temp:+.0f}".replace("+", "p").replace("-", "m")


def first_guess(code):
    rng, band, fine = code
    return FIRST_GUESS_HZ[(band, fine)] * RANGE_GUESS_STEP ** rng


# Simulation

def box_run(settings, netlist_text, workdir, seed, guess=None, ranges=RANGES, checked=RANGES, states=None):
    """Frequencies of box_codes(ranges, checked) at the four corners of the box, for one netlist with its
    mismatch drawn; guess is an earlier table whose corners give the window lengths.

    Each temperature is one transient that steps the codes at the low supply, steps the supply and steps
    the same codes again. states, when given, maps a temperature to the state of an earlier transient at
    it, which starts this one warm; a temperature that it lacks starts from 0 V and adds its state.
    """
    workdir = pathlib.Path(workdir)
    codes = box_codes(ranges, checked)
    corners = []
    low, high = BOX_SUPPLIES
    for temp in BOX_TEMPS:
        f_guess = []
        for vdd in BOX_SUPPLIES:
            if guess is not None:
                known = guess["corners"][BOX.index((temp, vdd))]["hz"]
                f_guess += [SEED_GUESS_MARGIN * known[code_key(code)] for code in codes]
            elif corners:
                known = corners[-2 + BOX_SUPPLIES.index(vdd)]["hz"]
                f_guess += [GUESS_MARGIN * known[code_key(code)] for code in codes]
            else:
                f_guess += [first_guess(code) for code in codes]
        print(f"seed {seed}: {temp:g} C, {low:g} then {high:g} V, {len(codes)} codes each", flush=True)
        temp_settings = box_settings(settings, temp, low, workdir)
        warm = state = None
        if states is not None:
            warm = states.get(temp)
            state = None if warm is not None else states.setdefault(temp, {})
        values = dco.frequencies(temp_settings, netlist_text, workdir, codes + codes, f_guess,
                                 f"seed{seed}_{temp_label(temp)}", supplies=[low] * len(codes) + [high] * len(codes),
                                 warm=warm, state=state)
        for index, vdd in enumerate(BOX_SUPPLIES):
            part = values[index * len(codes):(index + 1) * len(codes)]
            corners.append({"temp": temp, "vdd": vdd, "hz": {code_key(code): value for code, value in zip(codes, part)}})
    return {"seed": seed, "corners": corners}


def picked_box_run(settings, netlist_text, workdir, seed, reference, states=None):
    """box_run with the end codes of the ranges that the reference table picks and the check codes that
    decide between them; the whole box again when this sample picks another range or its checks leave a
    pick open."""
    ranges = sorted(set(chosen_ranges(reference)))
    table = box_run(settings, netlist_text, workdir, seed, reference, ranges, checked_ranges(ranges), states)
    picked = corner_ranges(table)
    if None not in picked and set(picked) <= set(ranges):
        return table
    print(f"seed {seed}: ranges {picked} picked, not only {ranges}; every code again", flush=True)
    return box_run(settings, netlist_text, pathlib.Path(workdir) / f"seed{seed}_every", seed, reference,
                   states=states)


# Measurements

def box_corners(table):
    """The table's corners, checked to be exactly the four corners of the box."""
    try:
        corners = list(table["corners"])
        found = sorted((float(corner["temp"]), float(corner["vdd"])) for corner in corners)
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"garbled box table: {error!r}") from None
    if found != sorted(BOX):
        raise BenchError(f"box table holds corners {found}, not {sorted(BOX)}")
    return corners


def frequency(corner, rng, code):
    key = code_key((rng, *code))
    try:
        value = float(corner["hz"][key])
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"no frequency for code {key} at {corner.get('temp')} C, {corner.get('vdd')} V") from None
    if not (np.isfinite(value) and value > 0):
        raise BenchError(f"frequency {value} for code {key}")
    return value


def corner_ranges(table):
    """Range that the start-up rule picks at each corner of the box from the check codes the table holds,
    or None where they do not decide it."""
    picks = []
    for corner in box_corners(table):
        measured = [rng for rng in RANGES if code_key((rng, *CHECK_CODE)) in corner.get("hz", {})]
        picks.append(dco.range_from_checks({rng: frequency(corner, rng, CHECK_CODE) for rng in measured}))
    return picks


def chosen_ranges(table):
    """Range that the start-up rule picks at each corner of the box; every pick must be decided."""
    picks = corner_ranges(table)
    if None in picks:
        raise BenchError(f"the check codes leave the range open at a box corner: {picks}")
    return picks


def drift(values):
    """Fastest over slowest of one code over the box."""
    return max(values) / min(values)


def hold_figures(table):
    """Hold figures of one sample.

    A range picked at any corner is checked at every corner of the box, its own included.
    """
    corners = box_corners(table)
    ranges = sorted(set(chosen_ranges(table)))
    tops = {rng: [frequency(corner, rng, dco.FMAX_CODE) for corner in corners] for rng in ranges}
    bottoms = {rng: [frequency(corner, rng, dco.FMIN_CODE) for corner in corners] for rng in ranges}
    return {
        "fmax_hold_ghz": min(min(values) for values in tops.values()) / 1e9,
        "fmin_hold_ghz": max(max(values) for values in bottoms.values()) / 1e9,
        "drift_top": max(drift(values) for values in tops.values()),
        "drift_bottom": max(drift(values) for values in bottoms.values()),
        "fhigh_ghz": max(max(values) for values in tops.values()) / 1e9,
    }


def coefficients(table, rng=None, code=dco.FMAX_CODE):
    """Temperature and supply coefficients of f at one code, as fractions of the box mean per C and per V.

    Each is taken at the middle of the other quantity, as the mean of its two box ends. The range is the
    one picked at the most box corners (the lower on a tie) unless given.
    """
    corners = box_corners(table)
    if rng is None:
        counts = collections.Counter(chosen_ranges(table))
        rng = min(counts, key=lambda value: (-counts[value], value))
    at = {(float(corner["temp"]), float(corner["vdd"])): frequency(corner, rng, code) for corner in corners}
    mean = float(np.mean(list(at.values())))
    cold, hot = BOX_TEMPS
    low, high = BOX_SUPPLIES
    per_c = (at[(hot, low)] + at[(hot, high)] - at[(cold, low)] - at[(cold, high)]) / 2 / (hot - cold) / mean
    per_v = (at[(cold, high)] + at[(hot, high)] - at[(cold, low)] - at[(hot, low)]) / 2 / (high - low) / mean
    return {"frequency_per_c": per_c, "frequency_per_v": per_v, "range": rng}


def summary(tables):
    """Worst figures over the samples; the temperature and supply moves of seed 1."""
    if not tables:
        raise BenchError("no sample")
    samples = [hold_figures(table) for table in tables]
    first = [table for table in tables if table.get("seed") == 1]
    if len(first) != 1:
        raise BenchError("the temperature and supply moves need exactly one table of seed 1")
    moves = coefficients(first[0])
    ranges = sorted({rng for table in tables for rng in chosen_ranges(table)})
    return {
        "fmax_hold_ghz": min(sample["fmax_hold_ghz"] for sample in samples),
        "fmin_hold_ghz": max(sample["fmin_hold_ghz"] for sample in samples),
        "drift_top": max(sample["drift_top"] for sample in samples),
        "drift_bottom": max(sample["drift_bottom"] for sample in samples),
        "temp_pct": 100 * moves["frequency_per_c"] * (BOX_TEMPS[1] - BOX_TEMPS[0]),
        "supply_pct_per_100mv": 100 * moves["frequency_per_v"] * 0.1,
        "fhigh_ghz": max(sample["fhigh_ghz"] for sample in samples),
        "range_lowest": min(ranges),
        "range_highest": max(ranges),
    }


def main():
    settings = ngspice.bench_corner()
    workdir = pathlib.Path(settings["dir"])
    netlist = settings["netlist"].read_text()

    # Run every seed at the four corners of the box. The corner's own temperature and supply are not
    # used, only its process, passives, wire load and mismatch.
    print(f"range hold at {settings['name']}: process {settings['process']}, box {BOX}; "
          f"the corner's {settings['temp']:g} C and {settings['vdd']:g} V are not used", flush=True)
    tables = []
    states = {}
    for seed in range(1, settings["mcruns"] + 1):
        text, count = ngspice.with_mismatch(netlist, settings["sigvt"], seed)
        print(f"seed {seed}: mismatch on {count} devices", flush=True)
        if tables:
            table = picked_box_run(settings, text, workdir, seed, tables[0], states)
        else:
            table = box_run(settings, text, workdir, seed, states=states)
        figures = hold_figures(table)
        print(f"seed {seed}: ranges {chosen_ranges(table)}, fmax hold {figures['fmax_hold_ghz']:.4g} GHz, "
              f"fmin hold {figures['fmin_hold_ghz']:.4g} GHz", flush=True)
        tables.append(table)

    # Write every frequency
    (workdir / "range_hold_table.json").write_text(json.dumps({
        "generator": "benches/range_hold.py",
        "corner": settings["name"],
        "process": settings["process"],
        "box": BOX,
        "range_margin_bands": dco.RANGE_MARGIN_BANDS,
        "samples": tables,
    }, indent=1))

    for name, value in summary(tables).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_min = {ngspice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, waves.MeasurementError) as error:
        print(f"range hold bench failed: {error}", file=sys.stderr)
        sys.exit(1)
