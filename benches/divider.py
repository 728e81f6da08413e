"""Pulse-swallow divider bench"""

import sys

import numpy as np

import divider_common as common
import ngspice
import tdc
import waves

REFERENCE = 250e6
FAST_INPUT = 6.9e9
DIVISORS = list(range(12, 24))
EDGE_DIVISORS = [12, 23]
HOLD_PERIODS = 10
START = 0.3e-9
# the divider runs free after power-up before the logic's first re-alignment
FREE_RUN = 2e-9

# sync leaves the logic's ref-clocked register this long after the ref edge
SYNC_DELAY = 20e-12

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
        # a release that slips by a clk period must still leave whole output periods to count
        wanted = self.reference + (periods + 1) * self.output + 0.2e-9 + period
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


def deck(title, netlist, corner, segments, extra=()):
    vdd = corner["vdd"]
    probes = VECTORS + list(extra)
    sources, stop = stimulus(segments, vdd)
    kit = ngspice.kit_cells(["INVx1_ASAP7_75t_R", "INVx3_ASAP7_75t_R"], netlist.read_text())
    options, step = common.CHARGE_ATTEMPTS[0]
    text = f"""{title}
* include
.include {corner['header']}
.include {netlist}
{kit}
* options
.options {options}

* sources: DCO clock and ref through kit inverters, logic levels into the cells' own kit inverters
vdd vdd 0 pwl(0 0 100p {vdd})
{sources}
xck1 0 vdd clock clockn INVx1_ASAP7_75t_R
xck2 0 vdd clockn clk INVx3_ASAP7_75t_R
xrf1 0 vdd refsource refn INVx1_ASAP7_75t_R
xrf2 0 vdd refn ref INVx1_ASAP7_75t_R

* divider, with two kit inverters for the TDC's div input
xpre clk mc syncd q vdd 0 prescaler45
xswa q s1 s0 load mc vdd 0 swallow
xpct q clk p2 p1 p0 sync load div syncd vdd 0 pcounter
xdl1 0 vdd div divload1 INVx1_ASAP7_75t_R
xdl2 0 vdd div divload2 INVx1_ASAP7_75t_R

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


def run_part(corner, name, netlist, cases, setting, extra=()):
    """One deck for the cases with one solver setting: results of the segments that finished, the longest
    modulus settling, the waveforms, and whether ngspice stalled."""
    segments, _ = plan(cases)
    text, stop, probes = deck(f"divider {name}", netlist, corner, segments, extra)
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
    settle = modulus_settle(time, columns, vdd, segments[0].release) if segments else None
    return results, settle, (time, columns), not finished


def simulate(corner, name, netlist, cases, extra=(), resume=True):
    """Run the cases with the first solver setting. After a stall, the cases that did not finish run in a new
    deck with the next setting (or, without resume, all of them again)."""
    results = []
    settle = []
    remaining = list(cases)
    for index, setting in enumerate(common.CHARGE_ATTEMPTS):
        part = name if index == 0 else f"{name}_retry{index}"
        done, modulus, waveforms, stalled = run_part(corner, part, netlist, remaining, setting, extra)
        if modulus is not None:
            settle.append(modulus)
        if not stalled:
            return results + done, max(settle), waveforms
        if resume:
            results += done
            remaining = remaining[len(done):]
            if not remaining:
                return results, max(settle), waveforms
        print(f"{name}: {len(remaining)} of {len(cases)} cases left for the next setting", flush=True)
    raise common.BenchError(f"{name}: ngspice stalled with every setting")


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
    corner = ngspice.bench_corner()
    source = corner["netlist"].read_text()
    print(f"divider bench at {corner['name']}, {corner['temp']:g} C, {corner['mcruns']} seeds", flush=True)

    # run the division and re-alignment cases of every seed, without the TDC
    errors = []
    fast_errors = []
    ratios = {}
    lags = {}
    seed_lags = []
    settle = []
    for seed in range(1, corner["mcruns"] + 1):
        text, count = ngspice.with_mismatch(source, corner["sigvt"], seed)
        netlist = corner["dir"] / f"cells_seed{seed}.spice"
        netlist.write_text(text)
        results, modulus, _ = simulate(corner, f"seed{seed}", netlist, cases_for(seed, corner["name"]))
        settle.append(modulus)
        for segment, ratio, offset in results:
            error = abs(ratio - segment.divisor)
            line = f"seed {seed} N = {segment.divisor} at {segment.frequency / 1e9:.3f} GHz: worst period {ratio} clocks"
            if segment.frequency == FAST_INPUT:
                fast_errors.append(error)
            else:
                errors.append(error)
                line += f", first div {offset * 1e12:+.1f} ps from one ref period"
                if seed == 1:
                    ratios[segment.divisor] = ratio
                    lags[segment.divisor] = offset
                else:
                    seed_lags.append((seed, segment.divisor, offset))
            print(line, flush=True)
        print(f"seed {seed}: {count} devices, modulus settles in {modulus * 1e12:.1f} ps", flush=True)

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

    for divisor in sorted(ratios):
        print(f"ratio_n{divisor} = {ratios[divisor]}")
        print(f"realign_ps_n{divisor} = {lags[divisor] * 1e12:.4g}")
        print(f"realign_steps_n{divisor} = {codes[divisor]}")
    print(f"realign_steps = {common.worst_magnitude(list(codes.values())):.4g}")
    print(f"tdc_step_ps = {transfer['step'] * 1e12:.4g}")
    print(f"tdc_offset_ps = {transfer['offset'] * 1e12:.4g}")
    print(f"ratio_err = {max(errors):.6g}")
    if fast_errors:
        print(f"ratio_err_6g9 = {max(fast_errors):.6g}")
    print(f"mc_settle_ps = {max(settle) * 1e12:.4g}")
    print(f"cpu_minutes = {common.cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
