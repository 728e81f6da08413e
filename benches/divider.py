"""Pulse-swallow divider bench"""

import sys

import numpy as np

import divider_common as common
import loop
import ngspice
import tdc
import waves

REFERENCE = 250e6
FAST_INPUT = 6.9e9
DIVISORS = list(range(12, 24))
EDGE_DIVISORS = [12, 23]
HOLD_PERIODS = 10
START = 0.3e-9

# sync leaves the logic's ref-clocked register this long after the ref edge
SYNC_DELAY = 20e-12

# Start each sync source edge this much early. The logic's kit driver (INVx1 into its wire load and the cell's
# own inverter) lets sync fall 6.8 ps after its source at tt, -40 C and 7.1 ps at 125 C, and the centre and late
# releases are placed by the time sync reaches the cells. P and S change 0.2 ns into a hold of at least 1.7 ns,
# so their driver delay needs no allowance.
DRIVER_DELAY = 7e-12

# The release can fall anywhere in one clk period before the capturing edge. The late check moves ref and sync
# 0.6 of a period later than the centre, so that the next edge captures sync 0.1 of a period inside the late end.
LATE_SHIFT = 0.6
LATE_DIVISOR = 12

VECTORS = ["clk", "q", "mc", "div", "ref", "sync", "syncd", "load"]

# Power-up states
# Every deck starts with sync high and every node at 0 V while vdd ramps. These decks start with vdd up and
# the levels below instead: the synchroniser's outputs (s1, hn, h3n) and the prescaler's state (a, b, c). The
# counters start in a state that is not the reload state of N, so a count taken from it shows in the first period.
POWERUP_STATES = {
    "synchronised": ((1, 0, 0), (0, 1, 1)),
    "forcing": ((1, 1, 0), (0, 0, 1)),
    "illegal": ((0, 0, 1), (1, 1, 1)),
    "cleared": ((0, 1, 1), (0, 1, 0)),
}
POWERUP_DIVISORS = [12, 23]

# falling-edge synchroniser stages as (first node, second node, output)
SYNC_STAGES = [("xpct.xs1", "xpct.ys1", "xpct.s1"), ("xpct.xs2", "xpct.ys2", "xpct.hn"),
               ("xpct.xs3", "xpct.ys3", "xpct.h3n")]
# prescaler flip-flops as (output, precharged node, output stack node)
PRESCALER_FLOPS = [("xpre.a", "xpre.ya", "xpre.na3"), ("xpre.bn", "xpre.yb", "xpre.nb4"),
                   ("xpre.c", "xpre.yc", "xpre.nc2")]
# counter flip-flops on q as (output, precharged node, first node, output stack node)
COUNTER_FLOPS = [("xpct.j0", "xpct.ya", "xpct.xa", "xpct.na4"), ("xpct.j1n", "xpct.yb", "xpct.xb", "xpct.nb4"),
                 ("xpct.j2", "xpct.yc", "xpct.xc", "xpct.nc3"), ("xpct.divn", "xpct.yd", "xpct.xd", "xpct.nd2"),
                 ("xswa.sc1", "xswa.y1", "xswa.x1", "xswa.n14"), ("xswa.sc0", "xswa.y0", "xswa.x0", "xswa.n04")]


def settings(divisor):
    """P and S of a divisor: N = 4 P + S."""
    if divisor not in DIVISORS:
        raise common.BenchError(f"N = {divisor} is outside 12 to 23")
    return divisor // 4, divisor % 4


def powerup_levels(state, divisor):
    """Node levels (0 or 1) of a power-up state, with the counters away from the reload state of N."""
    if state not in POWERUP_STATES:
        raise common.BenchError(f"unknown power-up state {state}")
    synchroniser, prescaler = POWERUP_STATES[state]
    levels = {}

    # clk is low at t = 0, so each synchroniser stage shows its first node at its output
    for (first, second, output), value in zip(SYNC_STAGES, synchroniser):
        levels.update({first: value, second: 1 - value, output: value})
    levels["xpct.h"] = 1 - synchroniser[1]

    # hold the prescaler outputs with their second stages precharged
    a, b, c = prescaler
    for (output, second, stack), value in zip(PRESCALER_FLOPS, (a, 1 - b, c)):
        levels.update({output: value, second: 1, stack: value})
    levels.update({"xpre.b": b, "q": b})

    # start the counters in Johnson state 110 and the swallow count at the complement of S
    p, s = settings(divisor)
    values = (1, 0, 0, 1, 1 - (s >> 1 & 1), 1 - (s & 1))
    for (output, second, first, stack), value in zip(COUNTER_FLOPS, values):
        if b:
            levels.update({output: value, second: 1 - value, first: value, stack: value})
        else:
            levels.update({output: value, second: 1, stack: 0})
    levels.update({"div": 0, "xswa.sc1n": 1 - values[4], "xswa.sc0n": 1 - values[5]})

    # hold the logic's ports at their reset levels, sync high and N set
    levels.update(port_levels(divisor, 1))
    return levels


def port_levels(divisor, sync):
    """Levels of the logic's ports to the divider for N and sync."""
    p, s = settings(divisor)
    return {"p2": p >> 2 & 1, "p1": p >> 1 & 1, "p0": p & 1, "s1": s >> 1 & 1, "s0": s & 1, "sync": sync}


def initial_conditions(levels, vdd, per_line=6):
    """.ic lines that start each node at its level times vdd."""
    if not levels:
        raise common.BenchError("a power-up state needs node levels")
    if any(level not in (0, 1) for level in levels.values()):
        raise common.BenchError("power-up levels must be 0 or 1")
    items = [f"v({node})={level * vdd:.6g}" for node, level in sorted(levels.items())]
    return "\n".join(".ic " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line))


class Segment:
    """One re-alignment: hold, release on a ref edge, then periods + 1 divider edges."""

    def __init__(self, divisor, frequency, periods, start, hold_periods=HOLD_PERIODS, shift=0.0):
        self.divisor = divisor
        self.frequency = frequency
        self.periods = periods
        self.start = start
        self.shift = shift
        period = 1.0 / frequency
        self.output = divisor * period
        # ref edge just ahead of a clk source edge, so sync arrives half a period before the capture
        self.reference = start + (hold_periods + shift) * period - 0.02e-9
        self.release = self.reference + SYNC_DELAY
        # a release that slips by a clk period must still leave whole output periods to count
        wanted = self.reference + (periods + 1) * self.output + 0.2e-9 + period
        self.end = start + np.ceil((wanted - start) / period) * period


def plan(cases):
    """Segments for the (divisor, frequency, periods[, hold periods[, shift]]) cases of one run, back to back,
    with sync high from power-up as the logic holds it from reset."""
    segments = []
    time = START
    for divisor, frequency, periods, *timing in cases:
        segment = Segment(divisor, frequency, periods, time, *timing)
        segments.append(segment)
        time = segment.end
    return segments, time


def stimulus(segments, vdd):
    clock_segments = [(segment.frequency, segment.end - segment.start) for segment in segments]
    rises, end = common.clock_edges(clock_segments, START)
    stop = end + 0.1e-9
    changes = {port: [] for port in loop.DIVIDER_PORTS.split()}
    references = []
    for segment in segments:
        changes["sync"] += [(segment.start, 1), (segment.release - DRIVER_DELAY, 0)]
        for port, level in port_levels(segment.divisor, 0).items():
            if port != "sync":
                changes[port].append((segment.start + 0.2e-9, level))
        if segment.frequency == segment.divisor * REFERENCE:
            references += [segment.reference + k / REFERENCE for k in range(segment.periods + 2)]
    sources = [f"vck clock 0 {common.clock_pwl(rises, stop, vdd)}"]
    for port, levels in changes.items():
        inverted = [(time, 1 - level) for time, level in levels]
        sources.append(f"v{port} {port}_b 0 {common.step_pwl(inverted, vdd, inverted[0][1])}")
    if references:
        sources.append(f"vref refsource 0 {common.clock_pwl(references, stop, vdd, high=0.2e-9)}")
    else:
        sources.append("vref refsource 0 0")
    return "\n".join(sources), stop


def deck(title, netlist, corner, segments, extra=(), initial=None):
    """The divider deck; with initial node levels, vdd is up at t = 0 and the nodes start at those levels."""
    vdd = corner["vdd"]
    probes = VECTORS + list(extra)
    sources, stop = stimulus(segments, vdd)
    supply = f"pwl(0 0 100p {vdd})" if initial is None else f"{vdd}"
    start = "" if initial is None else "\n* power-up state\n" + initial_conditions(initial, vdd) + "\n"
    kit = ngspice.kit_cells(["INVx1_ASAP7_75t_R", "INVx3_ASAP7_75t_R"], netlist.read_text())
    drivers = "\n".join(loop.port_drivers(loop.DIVIDER_PORTS))
    options, step = common.CHARGE_ATTEMPTS[0]
    text = f"""{title}
* include
.include {corner['header']}
.include {netlist}
{kit}
* options
.options {options}

* supplies: the cells' vdd, and the logic's own supply for its port drivers
vdd vdd 0 {supply}
vlogic vlogic 0 {vdd}

* sources: DCO clock and ref through kit inverters, the logic's inverted outputs
{sources}
xck1 0 vdd clock clockn INVx1_ASAP7_75t_R
xck2 0 vdd clockn clk INVx3_ASAP7_75t_R
xrf1 0 vdd refsource refn INVx1_ASAP7_75t_R
xrf2 0 vdd refn ref INVx1_ASAP7_75t_R

* port drivers of the logic, as in the loop deck
{drivers}

* divider, with two kit inverters for the TDC's div input
xpre clk mc syncd q vdd 0 prescaler45
xswa q s1 s0 load mc vdd 0 swallow
xpct q clk p2 p1 p0 sync load div syncd vdd 0 pcounter
xdl1 0 vdd div divload1 INVx1_ASAP7_75t_R
xdl2 0 vdd div divload2 INVx1_ASAP7_75t_R
{start}
* control
.tran {step} {stop:.6g} uic
.control
run
wrdata divider.dat {" ".join(f"v({name})" for name in probes)}
.endc
.end
"""
    return text, stop, probes


def first_after(edges, time):
    later = edges[edges > time]
    if later.size == 0:
        raise common.BenchError(f"no edge after {time:.4g} s")
    return float(later[0])


def sampling_offset(lag, ones, delays):
    """Middle of the sampling offsets that a word of ones at this lag allows, from the TDC's tap delays."""
    if not 0 < ones < tdc.BITS:
        raise common.BenchError(f"a word of {ones} ones does not bound the sampling offset")
    low, high = tdc.offset_bounds(lag, ones, delays)
    return (low + high) / 2


def tdc_code(lag, offset, delays):
    """Error code e of the TDC for a div edge lag (positive when ref led), from its tap delays and offset."""
    delays = np.asarray(delays, dtype=float)
    if delays.size != tdc.BITS or np.any(np.diff(delays) <= 0):
        raise common.BenchError("tap delays must be 40 increasing values")
    if not np.isfinite(lag) or lag == 0 or not np.isfinite(offset):
        raise common.BenchError("lag and offset must be finite, and the lag non-zero")
    ones = int(np.count_nonzero(delays <= abs(lag) + offset))
    return tdc.error_code(ones, lag > 0)


def tdc_transfer(corner, lag):
    """Tap delays, sampling offset and mean step of the nominal tdc cell, from one measurement at this lag."""
    nominal = dict(corner, sigvt=0.0, dir=corner["dir"] / "tdc")
    nominal["dir"].mkdir(parents=True, exist_ok=True)
    time, columns, vdd = tdc.simulate(nominal, 0, [lag])
    measured = tdc.measure(time, columns, vdd, [lag])[0]
    if measured["sign"] != (1 if measured["lag"] > 0 else 0):
        raise common.BenchError(f"TDC sign {measured['sign']} at a lag of {measured['lag'] * 1e12:.1f} ps")
    step, _, _ = tdc.steps(measured["delays"])
    offset = sampling_offset(measured["lag"], measured["ones"], measured["delays"])
    return {"lag": measured["lag"], "ones": measured["ones"], "delays": measured["delays"], "offset": offset,
            "step": step}


def realign_codes(lags, transfer):
    """TDC code of each first div edge lag, with a transfer measured on the same side of coincidence."""
    codes = {}
    for key, lag in lags.items():
        if np.sign(lag) != np.sign(transfer["lag"]):
            raise common.BenchError("a first div edge lies on the other side of ref than the TDC measurement")
        codes[key] = tdc_code(lag, transfer["offset"], transfer["delays"])
    return codes


def extended_code(lag, offset, delays, step):
    """Error code e of a lag as tdc_code gives it, with taps counted on past the end of the chain at the mean step,
    so that a first sample beyond saturation reads how far beyond (e above 20, or below -60)."""
    code = tdc_code(lag, offset, delays)
    if not step > 0:
        raise common.BenchError("the TDC step must be positive")
    beyond = int(np.floor((abs(lag) + offset - delays[-1]) / step))
    if beyond <= 0:
        return code
    return code + beyond if lag > 0 else code - beyond


def window_codes(lag, divisor, transfer):
    """Codes of the first sample at the early and late ends of the release window around a centre lag."""
    half = 0.5 / (divisor * REFERENCE)
    args = (transfer["offset"], transfer["delays"], transfer["step"])
    return extended_code(lag - half, *args), extended_code(lag + half, *args)


def saturated(code):
    """True for a code that the logic reads as saturated: every tap set, with either edge leading."""
    return code >= tdc.BITS - 20 or code <= -tdc.BITS - 20


def measure_segment(segment, clock, divided, reference):
    """Clock edges in the output period farthest from N after the first div edge, and that edge's offset."""
    first = first_after(divided, segment.release)
    counts = common.period_counts(clock, divided, first - 1e-12, segment.end)
    if counts.size < segment.periods:
        raise common.BenchError(f"N = {segment.divisor}: {counts.size} output periods, not {segment.periods}")
    ratio = common.worst_count(counts, segment.divisor)
    offset = None
    if reference is not None:
        released_by = reference[np.argmin(np.abs(reference - segment.reference))]
        offset = first - (released_by + 1 / REFERENCE)
    return ratio, first, offset


def modulus_settle(time, columns, vdd, after):
    """Longest delay from a q rising edge to the mc fall that it causes, for falls after a time."""
    rises = waves.crossings(time, columns["q"], vdd / 2, "rise")
    falls = waves.crossings(time, columns["mc"], vdd / 2, "fall")
    falls = falls[falls > after]
    delays = []
    for fall in falls:
        before = rises[rises < fall]
        if before.size:
            delays.append(fall - before[-1])
    if not delays:
        raise common.BenchError("mc never fell after a q edge")
    return max(delays)


def run_part(corner, name, netlist, cases, setting, extra=(), initial=None):
    """One deck for the cases with one solver setting: results of the segments that finished, the longest
    modulus settling, the waveforms, and whether ngspice stalled."""
    segments, _ = plan(cases)
    text, stop, probes = deck(f"divider {name}", netlist, corner, segments, extra, initial)
    workdir = corner["dir"] / name
    finished = common.run_once(text, workdir, name, common.CHARGE_ATTEMPTS[0], setting,
                               lambda: common.reached(workdir / "divider.dat", stop))
    time, columns = ngspice.read_wrdata(workdir / "divider.dat", probes)
    if finished:
        common.check_finished(time, stop)
    else:
        segments = [segment for segment in segments if segment.end <= time[-1]]
    vdd = corner["vdd"]
    clock = waves.crossings(time, columns["clk"], vdd / 2, "rise")
    divided = waves.crossings(time, columns["div"], vdd / 2, "rise")
    reference = waves.crossings(time, columns["ref"], vdd / 2, "rise")
    results = []
    for segment in segments:
        at_reference = segment.frequency == segment.divisor * REFERENCE
        ratio, _, offset = measure_segment(segment, clock, divided, reference if at_reference else None)
        results.append((segment, ratio, offset))
    # mc moves only where some N swallows
    swallowing = any(settings(case[0])[1] for case in cases)
    settle = modulus_settle(time, columns, vdd, segments[0].release) if swallowing else None
    return results, settle, (time, columns), not finished


def simulate(corner, name, netlist, cases, extra=(), resume=True, initial=None):
    """Run the cases with the first solver setting. After a stall, the cases that did not finish run in a new
    deck with the next setting (or, without resume, all of them again)."""
    results = []
    settle = []
    remaining = list(cases)
    for index, setting in enumerate(common.CHARGE_ATTEMPTS):
        part = name if index == 0 else f"{name}_retry{index}"
        done, modulus, waveforms, stalled = run_part(corner, part, netlist, remaining, setting, extra, initial)
        if modulus is not None:
            settle.append(modulus)
        if not stalled:
            return results + done, max(settle, default=None), waveforms
        if resume:
            results += done
            remaining = remaining[len(done):]
            if not remaining:
                return results, max(settle, default=None), waveforms
        print(f"{name}: {len(remaining)} of {len(cases)} cases left for the next setting", flush=True)
    raise common.BenchError(f"{name}: ngspice stalled with every setting")


def powerup(corner, netlist, lags):
    """Power up in each state under sync, re-align once, and compare the first div edge and the period after it
    with the re-alignment of the same N from the supply ramp. Returns the number of failed cases."""
    failures = 0
    for state in POWERUP_STATES:
        for divisor in POWERUP_DIVISORS:
            frequency = divisor * REFERENCE
            name = f"powerup_{state}_n{divisor}"
            results, _, _ = simulate(corner, name, netlist, [(divisor, frequency, 1)], resume=False,
                                     initial=powerup_levels(state, divisor))
            _, count, offset = results[0]
            slip = (offset - lags[divisor]) * frequency
            good = count == divisor and abs(slip) < 0.5
            failures += not good
            print(f"power-up {state}, N = {divisor}: worst period {count} clocks, first div "
                  f"{offset * 1e12:+.1f} ps, {slip:+.2f} clk periods from the ramp start: "
                  f"{'good' if good else 'FAILED'}", flush=True)
    return failures


def cases_for(seed, corner_name):
    """Every N with re-alignment on seed 1; the hardest case alone on the other seeds."""
    if seed == 1:
        cases = [(n, n * REFERENCE, 1) for n in DIVISORS]
        cases.append((LATE_DIVISOR, LATE_DIVISOR * REFERENCE, 1, HOLD_PERIODS, LATE_SHIFT))
        if corner_name == "slow":
            cases += [(n, FAST_INPUT, 1) for n in EDGE_DIVISORS]
    elif corner_name == "slow":
        cases = [(23, FAST_INPUT, 1)]
    else:
        cases = [(23, 23 * REFERENCE, 1)]
    return cases


def main():
    corner = ngspice.bench_corner()
    source = corner["netlist"].read_text()
    print(f"divider bench at {corner['name']}, {corner['temp']:g} C, {corner['mcruns']} seeds", flush=True)

    # run the division and re-alignment cases of every seed, without the TDC
    errors = []
    fast_errors = []
    ratios = {}
    lags = {}
    seed_lags = []
    late = None
    settle = []
    for seed in range(1, corner["mcruns"] + 1):
        text, count = ngspice.with_mismatch(source, corner["sigvt"], seed)
        netlist = corner["dir"] / f"cells_seed{seed}.spice"
        netlist.write_text(text)
        results, modulus, _ = simulate(corner, f"seed{seed}", netlist, cases_for(seed, corner["name"]))
        settle.append(modulus)
        for segment, worst, offset in results:
            error = abs(worst - segment.divisor)
            line = (f"seed {seed} N = {segment.divisor} at {segment.frequency / 1e9:.3f} GHz: "
                    f"worst period {worst} clocks")
            if segment.frequency == FAST_INPUT:
                fast_errors.append(error)
            else:
                errors.append(error)
                line += f", first div {offset * 1e12:+.1f} ps from one ref period"
                if segment.shift:
                    late = offset
                    line += f" (release {segment.shift:g} of a period later)"
                elif seed == 1:
                    ratios[segment.divisor] = worst
                    lags[segment.divisor] = offset
                else:
                    seed_lags.append((seed, segment.divisor, offset))
            print(line, flush=True)
        print(f"seed {seed}: {count} devices, modulus settles in {modulus * 1e12:.1f} ps", flush=True)

    # power up from each state on seed 1
    powerup_failures = powerup(corner, corner["dir"] / "cells_seed1.spice", lags)

    # read the TDC's transfer at the middle first-edge lag of seed 1, then code every first edge with it
    middle = float(np.median(list(lags.values())))
    print(f"nominal TDC at a lag of {middle * 1e12:.1f} ps", flush=True)
    transfer = tdc_transfer(corner, middle)
    print(f"TDC word of {transfer['ones']} ones, sampling offset {transfer['offset'] * 1e12:.1f} ps, "
          f"step {transfer['step'] * 1e12:.2f} ps", flush=True)
    codes = realign_codes(lags, transfer)
    for seed, divisor, offset in seed_lags:
        code = realign_codes({divisor: offset}, transfer)[divisor]
        print(f"seed {seed} N = {divisor}: first TDC code {code:+d}", flush=True)

    # code both ends of the release window, every N and seed
    ends = {divisor: window_codes(lags[divisor], divisor, transfer) for divisor in lags}
    seed_ends = [window_codes(offset, divisor, transfer) for _, divisor, offset in seed_lags]
    early = min(end[0] for end in list(ends.values()) + seed_ends)
    latest = max(end[1] for end in list(ends.values()) + seed_ends)
    beyond = sum(saturated(code) for end in list(ends.values()) + seed_ends for code in end)

    # compare the simulated late release with the centre moved by the same shift
    if late is None:
        raise common.BenchError("the late release case did not run")
    period = 1 / (LATE_DIVISOR * REFERENCE)
    predicted = lags[LATE_DIVISOR] + (1 - LATE_SHIFT) * period
    print(f"late release at N = {LATE_DIVISOR}: first div {late * 1e12:+.1f} ps, centre plus "
          f"{1 - LATE_SHIFT:g} of a period gives {predicted * 1e12:+.1f} ps", flush=True)

    for divisor in sorted(ratios):
        print(f"ratio_n{divisor} = {ratios[divisor]}")
        print(f"realign_ps_n{divisor} = {lags[divisor] * 1e12:.4g}")
        print(f"realign_steps_n{divisor} = {codes[divisor]}")
        print(f"realign_early_steps_n{divisor} = {ends[divisor][0]}")
        print(f"realign_late_steps_n{divisor} = {ends[divisor][1]}")
    print(f"realign_steps = {common.worst_magnitude(list(codes.values())):.4g}")
    print(f"realign_early_steps = {early}")
    print(f"realign_late_steps = {latest}")
    print(f"realign_saturated = {beyond}")
    print(f"realign_late_check_ps = {(late - predicted) * 1e12:.4g}")
    print(f"tdc_step_ps = {transfer['step'] * 1e12:.4g}")
    print(f"tdc_offset_ps = {transfer['offset'] * 1e12:.4g}")
    print(f"ratio_err = {max(errors):.6g}")
    if fast_errors:
        print(f"ratio_err_6g9 = {max(fast_errors):.6g}")
    print(f"mc_settle_ps = {max(settle) * 1e12:.4g}")
    print(f"powerup_failures = {powerup_failures}")
    print(f"cpu_minutes = {common.cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
