"""Pulse-swallow divider bench"""

import re
import sys

import numpy as np

import divider_common as common
import ngspice
import waves

REFERENCE = 250e6
FAST_INPUT = 6.9e9
DIVISORS = list(range(12, 24))
EDGE_DIVISORS = [12, 23]
HOLD_PERIODS = 12
START = 0.3e-9
# the divider runs free after power-up before the logic's first re-alignment
FREE_RUN = 2e-9
LOCK_STEPS = 20
TDC_TAPS = 40

# sync leaves the logic's ref-clocked register this long after the ref edge
SYNC_DELAY = 20e-12

# TDC step assumed per corner until the tdc cell is simulated with the divider
ASSUMED_STEP = {"tt": 6.0e-12, "fast": 4.5e-12, "slow": 8.0e-12}

# divider input loads: the TDC div input is taken as two kit inverter inputs
VECTORS = ["clk", "q", "mc", "div", "ref", "sync", "syncd", "load"]


def settings(divisor):
    """P and S of a divisor: N = 4 P + S."""
    if divisor not in DIVISORS:
        raise common.BenchError(f"N = {divisor} is outside 12 to 23")
    return divisor // 4, divisor % 4


class Segment:
    """One re-alignment: hold, release on a ref edge, then periods + 1 divider edges."""

    def __init__(self, divisor, frequency, periods, start, hold_periods=HOLD_PERIODS):
        self.divisor = divisor
        self.frequency = frequency
        self.periods = periods
        self.start = start
        period = 1.0 / frequency
        self.output = divisor * period
        # ref edge just ahead of a clk source edge, so sync arrives half a period before the capture
        self.reference = start + hold_periods * period - 0.02e-9
        self.release = self.reference + SYNC_DELAY
        # a release that slips by a few clk periods must still leave whole output periods to count
        wanted = self.reference + (periods + 1) * self.output + 0.2e-9 + 3 * period
        self.end = start + np.ceil((wanted - start) / period) * period


def plan(cases):
    """Segments for the (divisor, frequency, periods[, hold periods]) cases of one run, back to back."""
    segments = []
    first_period = 1.0 / cases[0][1]
    time = START + round(FREE_RUN / first_period) * first_period
    for divisor, frequency, periods, *hold in cases:
        segment = Segment(divisor, frequency, periods, time, *hold)
        segments.append(segment)
        time = segment.end
    return segments, time


def stimulus(segments, vdd):
    clock_segments = [(segments[0].frequency, segments[0].start - START)]
    clock_segments += [(segment.frequency, segment.end - segment.start) for segment in segments]
    rises, end = common.clock_edges(clock_segments, START)
    stop = end + 0.1e-9
    sync = []
    bits = {name: [] for name in ("p2", "p1", "p0", "s1", "s0")}
    references = []
    for segment in segments:
        sync += [(segment.start, 1), (segment.release, 0)]
        p, s = settings(segment.divisor)
        for name, value in (("p2", p >> 2 & 1), ("p1", p >> 1 & 1), ("p0", p & 1), ("s1", s >> 1 & 1), ("s0", s & 1)):
            bits[name].append((segment.start + 0.2e-9, value))
        if segment.frequency == segment.divisor * REFERENCE:
            references += [segment.reference + k / REFERENCE for k in range(segment.periods + 2)]
    sources = [f"vck clock 0 {common.clock_pwl(rises, stop, vdd)}"]
    sources.append(f"vsync sync 0 {common.step_pwl(sync, vdd, 0)}")
    for name, changes in bits.items():
        sources.append(f"v{name} {name} 0 {common.step_pwl(changes, vdd, changes[0][1])}")
    if references:
        sources.append(f"vref refsource 0 {common.clock_pwl(references, stop, vdd, high=0.2e-9)}")
    else:
        sources.append("vref refsource 0 0")
    return "\n".join(sources), stop


def tdc_present(netlist_text):
    return re.search(r"^\.subckt\s+tdc\s", netlist_text, re.MULTILINE | re.IGNORECASE) is not None


def deck(title, netlist, corner, segments, with_tdc, extra=()):
    vdd = corner["vdd"]
    sources, stop = stimulus(segments, vdd)
    kit = ngspice.kit_cells(["INVx1_ASAP7_75t_R", "INVx3_ASAP7_75t_R"], netlist.read_text())
    taps = " ".join(f"t{index}" for index in range(TDC_TAPS))
    if with_tdc:
        load = f"xtdc ref div sync {taps} sign vdd 0 tdc"
    else:
        load = "xdl1 0 vdd div divload1 INVx1_ASAP7_75t_R\nxdl2 0 vdd div divload2 INVx1_ASAP7_75t_R"
    probes = list(VECTORS) + ([f"t{index}" for index in range(TDC_TAPS)] + ["sign"] if with_tdc else []) + list(extra)
    text = f"""{title}
* include
.include {corner['header']}
.include {netlist}
{kit}
* options
.options method=trap

* sources: DCO clock and ref through kit inverters, logic levels into the cells' own kit inverters
vdd vdd 0 pwl(0 0 100p {vdd})
{sources}
xck1 0 vdd clock clockn INVx1_ASAP7_75t_R
xck2 0 vdd clockn clk INVx3_ASAP7_75t_R
xrf1 0 vdd refsource refn INVx1_ASAP7_75t_R
xrf2 0 vdd refn ref INVx1_ASAP7_75t_R

* divider
xpre clk mc syncd q vdd 0 prescaler45
xswa q s1 s0 load mc vdd 0 swallow
xpct q clk p2 p1 p0 sync load div syncd vdd 0 pcounter
{load}

* control
.tran {common.MAX_STEP} {stop:.6g} uic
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


def tdc_code(columns, time, at, vdd):
    """Error code e of the TDC word read at time at: m - 20 if ref led, -m - 20 if div led."""
    index = int(np.searchsorted(time, at))
    if index >= time.size:
        raise common.BenchError("TDC read after the end of the run")
    ones = sum(columns[f"t{tap}"][index] > vdd / 2 for tap in range(TDC_TAPS))
    return ones - LOCK_STEPS if columns["sign"][index] > vdd / 2 else -ones - LOCK_STEPS


def realign_steps(offset, step):
    """Distance of a first div edge from the lock point, in TDC steps: offset / step - 20."""
    if step <= 0:
        raise common.BenchError("TDC step must be positive")
    return offset / step - LOCK_STEPS


def measure_segment(segment, clock, divided, reference):
    """Mean ratio over the output periods after the first div edge, and that edge's offset."""
    first = first_after(divided, segment.release)
    ratio, count = common.mean_ratio(clock, divided, first - 1e-12, segment.end)
    if count < segment.periods:
        raise common.BenchError(f"N = {segment.divisor}: {count} output periods, not {segment.periods}")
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


def simulate(corner, name, netlist, cases, with_tdc, extra=()):
    segments, _ = plan(cases)
    text, stop, probes = deck(f"divider {name}", netlist, corner, segments, with_tdc, extra)
    workdir = corner["dir"] / name
    common.run_deck(text, workdir, name)
    time, columns = ngspice.read_wrdata(workdir / "divider.dat", probes)
    common.check_finished(time, stop)
    vdd = corner["vdd"]
    clock = waves.crossings(time, columns["clk"], vdd / 2, "rise")
    divided = waves.crossings(time, columns["div"], vdd / 2, "rise")
    reference = waves.crossings(time, columns["ref"], vdd / 2, "rise")
    results = []
    for segment in segments:
        at_reference = segment.frequency == segment.divisor * REFERENCE
        ratio, first, offset = measure_segment(segment, clock, divided, reference if at_reference else None)
        code = None
        if with_tdc and at_reference:
            code = tdc_code(columns, time, first + 1e-9, vdd)
        results.append((segment, ratio, offset, code))
    return results, modulus_settle(time, columns, vdd, segments[0].release), (time, columns)


def cases_for(seed, corner_name):
    """Every N with re-alignment on seed 1; the hardest case alone on the other seeds."""
    if seed == 1:
        cases = [(n, n * REFERENCE, 1) for n in DIVISORS]
        if corner_name == "slow":
            cases += [(n, FAST_INPUT, 1) for n in EDGE_DIVISORS]
    elif corner_name == "slow":
        cases = [(23, FAST_INPUT, 1)]
    else:
        cases = [(23, 23 * REFERENCE, 1)]
    return cases


def main():
    corner = ngspice.corner()
    source = corner["netlist"].read_text()
    with_tdc = tdc_present(source)
    step = ASSUMED_STEP.get(corner["name"])
    if not with_tdc and step is None:
        raise common.BenchError(f"no assumed TDC step for corner {corner['name']}")
    print(f"divider bench at {corner['name']}, {corner['temp']:g} C, {corner['mcruns']} seeds, "
          f"{'tdc cell' if with_tdc else 'assumed TDC step'}", flush=True)

    errors = []
    fast_errors = []
    realign = {}
    settle = []
    for seed in range(1, corner["mcruns"] + 1):
        cases = cases_for(seed, corner["name"])
        text, count = ngspice.with_mismatch(source, corner["sigvt"], seed)
        netlist = corner["dir"] / f"cells_seed{seed}.spice"
        netlist.write_text(text)
        # the TDC reads the re-alignments, which only seed 1 runs
        results, modulus, _ = simulate(corner, f"seed{seed}", netlist, cases, with_tdc and seed == 1)
        settle.append(modulus)
        for segment, ratio, offset, code in results:
            error = abs(ratio - segment.divisor) / segment.divisor
            line = f"seed {seed} N = {segment.divisor} at {segment.frequency / 1e9:.3f} GHz: ratio {ratio:.4f}"
            if segment.frequency == FAST_INPUT:
                fast_errors.append(error)
            else:
                errors.append(error)
                steps = code if code is not None else realign_steps(offset, step)
                line += f", first div {offset * 1e12:+.1f} ps from one ref period, {steps:+.1f} steps from lock"
                if seed == 1:
                    realign[segment.divisor] = (ratio, offset, steps)
            print(line, flush=True)
        print(f"seed {seed}: {count} devices, modulus settles in {modulus * 1e12:.1f} ps", flush=True)

    for divisor, (ratio, offset, steps) in sorted(realign.items()):
        print(f"ratio_n{divisor} = {ratio:.6g}")
        print(f"realign_ps_n{divisor} = {offset * 1e12:.4g}")
        print(f"realign_steps_n{divisor} = {steps:.4g}")
    print(f"realign_steps = {common.worst_magnitude([value[2] for value in realign.values()]):.4g}")
    print(f"ratio_err = {max(errors):.6g}")
    if fast_errors:
        print(f"ratio_err_6g9 = {max(fast_errors):.6g}")
    print(f"mc_settle_ps = {max(settle) * 1e12:.4g}")
    print(f"cpu_minutes = {common.cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
