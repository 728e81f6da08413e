#!/usr/bin/env python3
"""Loop model bench"""

import json
import pathlib
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import ctrl_port  # noqa: E402
import dco  # noqa: E402
import dco_noise  # noqa: E402
import dynamics  # noqa: E402
import fit  # noqa: E402
import ngspice  # noqa: E402
import noise  # noqa: E402
import plant  # noqa: E402
import pll  # noqa: E402
import tdc  # noqa: E402
import waves  # noqa: E402

REFERENCE_HZ = 250e6
SEED = 1
JITTER_DIVISOR = 23
GAIN_ERRORS = (0.7, 1.3)
RAIL_CODES = (fit.RAIL_MARGIN, 255 - fit.RAIL_MARGIN)
TDC_FIELDS = ("tdc_flip_s", "tdc_zero_ones_div", "tdc_zero_ones_ref", "tdc_bin_s", "tdc_codes_per_bin",
              "tdc_edge_s", "tdc_edge_ones")
GAIN_NOMINAL = ctrl_port.Normalise.GAIN_NOMINAL / 1024

# TDC windows at one point a tap, which places each code edge within half a tap
SWEEP_TAPS = 3
SWEEP_POINTS_PER_TAP = 1

# Normalisation cases: two-tap bins with these zero-lag words, at these DCO gains
CASE_ZERO_ONES = (5, 6, 7)
CASE_GAINS = (0.7, 1.0, 1.3)

# Time-domain runs, in reference cycles
STARTUP_CYCLES = 6000
HOP_CYCLES = 1000
LOSS_CYCLES = 500
LOSS_DIVISORS = (23, 12, 17, 20)
LOSS_JITTER_CYCLES = 50
HOLD_STEPS = 2
NO_LOOP_MHZ = 0.0


class BenchError(RuntimeError):
    pass


# Sequences and timing

def every_change(divisors=fit.DIVISORS):
    """Sequence of N that makes every ordered change between two values once, starting and ending at the
    first (an Eulerian circuit of the complete directed graph)."""
    divisors = list(divisors)
    if len(divisors) < 2 or len(set(divisors)) != len(divisors):
        raise BenchError("at least two distinct divisors are needed")
    remaining = {n: [m for m in divisors if m != n] for n in divisors}
    stack = [divisors[0]]
    circuit = []
    while stack:
        here = stack[-1]
        if remaining[here]:
            stack.append(remaining[here].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def settle_cycle(lock, error, start, stop, steps=HOLD_STEPS):
    """First cycle from start after which lock stays set and abs(error) stays within steps up to stop;
    None when that never holds."""
    lock = np.asarray(lock)[start:stop]
    error = np.asarray(error)[start:stop]
    if lock.size == 0 or lock.shape != error.shape:
        raise BenchError("no cycles to judge, or lock and error of unequal length")
    good = (lock == 1) & (np.abs(error) <= steps)
    if not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    return start + (0 if bad.size == 0 else int(bad[-1]) + 1)


def first_lock(record, divisor, start=0):
    """First cycle at or after start with lock set at divisor; None when none."""
    hits = np.nonzero((record.lock[start:] == 1) & (record.divide[start:] == divisor))[0]
    return None if hits.size == 0 else start + int(hits[0])


# Time-domain runs

def startup(parameters, divisor, gain=1.0, cycles=STARTUP_CYCLES, seed=SEED, port=None):
    """Start-up and lock at divisor; the port's table of bands, codes and k after it."""
    port = port or ctrl_port.CtrlPort()
    events = list(pll.startup_writes(0, divisor))
    if gain != 1.0:
        events.append(pll.Ramp(0, "gain", gain))
    record = pll.simulate(parameters, port, cycles, events, seed)
    sequencer = port.sequencer

    # the table holds the integrator level with two fractional bits
    table = {
        n: {"band": sequencer.table_band[index], "fine": sequencer.table_level[index] >> 2,
            "k": sequencer.table_k[index], "valid": (sequencer.valid_mask >> index) & 1}
        for index, n in enumerate(fit.DIVISORS)
    }
    return record, table, first_lock(record, divisor)


def hops_and_losses(parameters, seed=SEED):
    """One run: start-up at N = 12, every change of N, then reference losses at a few N.

    Returns relock cycles per hop and per loss, None where the loop did not settle in its window.
    """
    generator = np.random.default_rng(seed)
    sequence = every_change()
    events = list(pll.startup_writes(0, sequence[0]))
    hops = []
    cycle = STARTUP_CYCLES
    for n in sequence[1:]:
        events.append(pll.Write(cycle, pll.N_REQUEST, n))
        hops.append((cycle, n))
        cycle += HOP_CYCLES
    losses = []
    for n in LOSS_DIVISORS:
        events.append(pll.Write(cycle, pll.N_REQUEST, n))
        cycle += HOP_CYCLES
        stop = cycle + int(generator.integers(0, LOSS_JITTER_CYCLES))
        events += [pll.Reference(stop, False), pll.Reference(stop + LOSS_CYCLES, True)]
        losses.append((stop + LOSS_CYCLES, n))
        cycle = stop + LOSS_CYCLES + HOP_CYCLES
    record = pll.simulate(parameters, ctrl_port.CtrlPort(), cycle, events, seed)
    if first_lock(record, sequence[0]) is None or first_lock(record, sequence[0]) >= STARTUP_CYCLES:
        print(f"model: start-up did not lock within {STARTUP_CYCLES} cycles, so each hop starts out of lock",
              flush=True)

    # Time each hop from the write, each loss from the reference's return
    relocks = [timed(record, start, start + HOP_CYCLES, n) for start, n in hops]
    recoveries = [timed(record, start, start + HOP_CYCLES, n) for start, n in losses]
    return record, hops, relocks, losses, recoveries


def timed(record, start, stop, divisor):
    """Cycles from start until the loop has settled at divisor, or None."""
    settled = settle_cycle(record.lock, record.error, start, stop)
    if settled is None or record.divide[stop - 1] != divisor:
        return None
    return settled - start


def worst_time_us(cycles, window=HOP_CYCLES):
    """Worst settling time in us; a run that never settled counts as its whole window."""
    if not cycles:
        raise BenchError("no settling time to take the worst of")
    values = [window if value is None else value for value in cycles]
    return max(values) / REFERENCE_HZ * 1e6


# Normalisation

def gain_products(parameters, table, dco_range, gain=1.0):
    """k times G over G_nom at each valid entry, G being the plant's gain at the stored code."""
    products = {}
    for n, entry in table.items():
        if entry["valid"]:
            local = fit.plant_gain(parameters, dco_range, entry["band"], entry["fine"]) * gain
            products[n] = entry["k"] / 256 * local / GAIN_NOMINAL
    return products


class WatchedPort(ctrl_port.CtrlPort):
    """The port, noting each N whose normalisation ended with its fail flag."""

    def reset(self):
        super().reset()
        self.failed_n = []

    def ref_edge(self, tdc_q, tdc_sign, bus=None):
        outputs = super().ref_edge(tdc_q, tdc_sign, bus)
        if self.normalise.done and self.normalise.fail:
            self.failed_n.append(4 * outputs["div_p"] + outputs["div_s"])
        return outputs


def normalise_cases(parameters, dco_range, zero_words=CASE_ZERO_ONES, gains=CASE_GAINS):
    """Start-up with two-tap bins and each zero-lag word at each DCO gain; k times G over G_nom per case and
    the N whose normalisation failed."""
    cases = []
    for zero_ones in zero_words:
        case = fit.two_tap_case(parameters, zero_ones)
        for gain in gains:
            port = WatchedPort()
            _, table, locked = startup(case, JITTER_DIVISOR, gain, port=port)
            products = gain_products(case, table, dco_range, gain)
            invalid = [n for n, entry in table.items() if not entry["valid"]]
            low = min(products.values(), default=float("nan"))
            high = max(products.values(), default=float("nan"))
            print(f"model: two-tap bins, zero-lag word {zero_ones}, DCO gain {gain}: k G / G_nom {low:.3f} to "
                  f"{high:.3f} over {len(products)} N" + (f", N = {invalid} invalid" if invalid else "")
                  + (f", normalisation failed at N = {port.failed_n}" if port.failed_n else "")
                  + ("" if locked is not None else f", no lock at N = {JITTER_DIVISOR}"), flush=True)
            cases.append({"zero_ones": zero_ones, "gain": gain, "products": {str(n): value for n, value in
                                                                              products.items()},
                          "invalid": invalid, "failed": port.failed_n, "locked": int(locked is not None)})
    return cases


def case_figures(cases):
    """Worst k times G over G_nom of the cases, and how many N they left invalid or failed.

    Where no case left a valid entry there is no k to judge, so the k figures are not given (the rows that read
    them then have no value, which fails them) and the counts still are.
    """
    values = [value for case in cases for value in case["products"].values()]
    figures = {
        "norm_invalid_n": sum(len(case["invalid"]) for case in cases),
        "norm_failed_n": sum(len(case.get("failed", [])) for case in cases),
    }
    if values:
        figures.update(norm_kg_min=min(values), norm_kg_max=max(values),
                       norm_kg_error_pct=100 * max(abs(value - 1) for value in values))
    return figures


# Linear figures

class NoLoop(Exception):
    pass


def loop_at(parameters, entry, dco_range, ratio=1.0, gain=1.0):
    """Linear loop at a table entry: the plant's gain there, times the measured small-signal ratio.

    Raises NoLoop where the entry has no lock code, or the local gain is not positive or not steady.
    """
    if not entry["valid"]:
        raise NoLoop("start-up left no lock code")
    if not ratio > 0:
        raise NoLoop(f"the measured small-signal gain ratio is {ratio:.3f}")
    slope, erratic = fit.local_slope(plant.Plant(parameters).levels, entry["fine"])
    if erratic:
        raise NoLoop(f"the fitted fine steps within {fit.LOCAL_STEP} codes fall or jump (mean {slope:.2f} LSB)")
    gain_plant = fit.plant_gain(parameters, dco_range, entry["band"], entry["fine"])
    loop = dynamics.Loop.design(gain_plant * ratio * gain, k_code=int(entry["k"]))
    if not loop.stable():
        raise NoLoop(f"the closed loop is unstable (pole radius {np.max(np.abs(loop.poles())):.3f})")
    return loop


def loop_figures(parameters, entry, dco_range, ratio=1.0, gain=1.0):
    """Bandwidth in MHz and peaking in dB at a table entry, the reason when there is no loop.

    A loop without a positive, steady local gain does not track, so its bandwidth counts as NO_LOOP_MHZ and
    it has no peaking.
    """
    try:
        loop = loop_at(parameters, entry, dco_range, ratio, gain)
    except NoLoop as reason:
        return NO_LOOP_MHZ, None, str(reason)
    return loop.bandwidth_hz() / 1e6, loop.peaking_db(), None


def worst_bandwidth(bandwidths, low=2.0, high=6.0):
    """Bandwidth nearest to (or furthest past) either limit."""
    if not bandwidths:
        raise BenchError("no bandwidth to pick from")
    return min(bandwidths, key=lambda value: min(value - low, high - value))


# Block runs

def measure_table(settings, netlist_text, workdir):
    """DCO table of the chosen range beside the TDC word and its transfer, then the fine bits in the band of
    N = 23."""
    print("model bench: DCO range choice and every band at fine 0 and 255, beside the TDC word and its "
          "transfer", flush=True)
    tdc_settings = dict(settings, dir=workdir / "tdc")
    with ThreadPoolExecutor(max_workers=2) as pool:
        table = pool.submit(dco.full_sample, settings, netlist_text, workdir / "dco", SEED)
        word = pool.submit(measure_tdc, tdc_settings)
        sample = table.result()
        bits = pool.submit(measure_bits, settings, netlist_text, workdir, sample)
        word, transfer = word.result()
        bit_frequencies = bits.result()
    return sample, word, transfer, bit_frequencies


def measure_tdc(settings):
    """One TDC word at the middle lag, then the word against lag in the windows around zero lag and lock.

    The word places the windows: its step, and the zero-lag word that its chain implies.
    """
    series, columns, vdd = tdc.simulate(settings, SEED, [tdc.MIDDLE_LAG])
    word = tdc.measure(series, columns, vdd, [tdc.MIDDLE_LAG])[0]
    step = float(np.mean(np.diff(word["delays"])))
    zero_ones = word["ones"] - abs(word["lag"]) / step
    lags = tdc.window_lags(step, target=fit.TARGET, zero_ones=zero_ones, taps=SWEEP_TAPS,
                           per_tap=SWEEP_POINTS_PER_TAP)
    print(f"model bench: TDC word against lag at {len(lags)} lags, windows at 0 and {lags[-1] * 1e12:.1f} ps "
          "and below", flush=True)
    points = tdc.sweep(settings, SEED, lags, folder=f"sweep{SEED}")
    return word, tdc.transfer(points, target=fit.TARGET)

def measure_bits(settings, netlist_text, workdir, sample):
    """Frequencies at fit.BIT_CODES in the band that holds N = 23."""
    dco_range = sample["range"]
    low = np.array([sample["fine0_hz"][str(band)] for band in range(64)])
    high = np.array([sample["fine255_hz"][str(band)] for band in range(64)])
    band, _ = fit.lock_code(low, high, JITTER_DIVISOR * REFERENCE_HZ)
    order = settled_order([(dco_range, band, code) for code in fit.BIT_CODES])
    guess = [low[band] + (high[band] - low[band]) * fine / 255 for _, band, fine in order]
    print(f"model bench: fine bits in band {band}, {len(order)} DCO windows", flush=True)
    frequencies = dict(zip(order, dco.frequencies(settings, netlist_text, workdir / "bits", order, guess, "bits")))
    return [frequencies[(dco_range, band, code)] for code in fit.BIT_CODES]


def settled_order(codes):
    """Codes by band and fine code, each band's first code given twice.

    The first window after a band switch reads the frequency while the bank still settles (at slow it read
    10 MHz high at fine 0 of band 63), so it is only a settling window.
    """
    order = []
    for code in sorted(set(codes), key=lambda code: (code[1], code[2])):
        if not order or order[-1][1] != code[1]:
            order.append(code)
        order.append(code)
    return order


def measure_locks(settings, netlist_text, workdir, sample, table):
    """Local gains around the model's lock codes and both rails of the N = 23 band, beside the DCO noise
    at the N = 23 lock code."""
    dco_range = sample["range"]
    low = np.array([sample["fine0_hz"][str(band)] for band in range(64)])
    high = np.array([sample["fine255_hz"][str(band)] for band in range(64)])
    locks = {n: (entry["band"], entry["fine"]) for n, entry in table.items() if entry["valid"]}
    if JITTER_DIVISOR not in locks:
        print(f"model bench: no lock code at N = {JITTER_DIVISOR}, so no DCO noise and no rail runs", flush=True)
    codes = []
    for band, fine in locks.values():
        codes += [(dco_range, band, code) for code in fit.local_codes(fine)]
    band_top, fine_top = locks.get(JITTER_DIVISOR, (None, None))
    rails = RAIL_CODES if band_top is not None else ()
    for rail in rails:
        codes += [(dco_range, band_top, code) for code in fit.local_codes(rail)]
    if not codes:
        return {"locks": {}, "ratios": {}, "kdco_hz": {}, "rails": {}, "dnl": {}, "noise": None}
    order = settled_order(codes)
    guess = [low[band] + (high[band] - low[band]) * fine / 255 for _, band, fine in order]
    print(f"model bench: {len(order)} DCO windows around the lock codes, beside the DCO noise runs", flush=True)
    measure_local = lambda: dco.frequencies(settings, netlist_text, workdir / "local", order, guess, "local")  # noqa: E731
    if band_top is None:
        noise_result, local = None, measure_local()
    else:
        top_hz = low[band_top] + (high[band_top] - low[band_top]) * fine_top / 255
        noise_result = dco_noise.measure(
            settings, netlist_text, workdir / "noise", (dco_range, band_top, fine_top), top_hz, 2, measure_local)
        local = noise_result.pop("beside")
    # a repeated code keeps its later window
    frequencies = dict(zip(order, local))

    def around(band, fine):
        return [frequencies[(dco_range, band, code)] for code in fit.local_codes(fine)]

    ratios = {n: fit.gain_ratio(around(band, fine)) for n, (band, fine) in locks.items()}
    kdco = {n: (around(band, fine)[2] - around(band, fine)[1]) / (2 * fit.LOCAL_STEP)
            for n, (band, fine) in locks.items()}
    rails = {rail: fit.gain_ratio(around(band_top, rail)) for rail in rails}
    dnl = {n: fit.dnl_near(sample["fine_weights_a"], fine) for n, (_, fine) in locks.items()}
    if noise_result is not None:
        noise_result["kdco_hz"] = kdco[JITTER_DIVISOR]
    return {"locks": locks, "ratios": ratios, "kdco_hz": kdco, "rails": rails, "dnl": dnl, "noise": noise_result}


def main(settings):
    started = clock.time()
    workdir = pathlib.Path(settings["dir"])
    workdir.mkdir(parents=True, exist_ok=True)
    print(f"model bench: corner {settings['name']}, {settings['temp']:g} C, {settings['vdd']:g} V", flush=True)
    text, count = ngspice.with_mismatch(settings["netlist"].read_text(), settings["sigvt"], SEED)
    print(f"model bench: mismatch seed {SEED} on {count} devices", flush=True)
    sample, word, transfer, bit_frequencies = measure_table(settings, text, workdir)
    print(f"model bench: TDC transfer at seed {SEED}: sign flips at {transfer['sign_flip_s'] * 1e12:.1f} ps, "
          f"zero-lag words {transfer['zero_ones_div']} (div leading) and {transfer['zero_ones_ref']} (ref "
          f"leading), bin near lock {transfer['lock_bin_s'] * 1e12:.2f} ps of "
          f"{transfer['lock_codes_per_bin']:.2f} codes, widest bin {transfer['widest_bin_s'] * 1e12:.2f} ps, "
          f"missing codes {transfer['missing_codes']}", flush=True)

    # Fit the fine levels, measured bits where they disagree with the fingers
    levels, measured = fit.fine_levels(bit_frequencies, sample["fine_weights_a"])
    print("model bench: fine bit weights (LSB) measured "
          f"{' '.join(f'{value:.1f}' for value in fit.bit_weights(bit_frequencies))}, from the fingers "
          f"{' '.join(f'{value:.1f}' for value in fit.nominal_bit_weights(sample['fine_weights_a']))}; the plant "
          f"uses {'the measured bits' if measured else 'the finger weights'}", flush=True)
    parameters = fit.parameters(settings["name"], sample, word, settings["temp"], settings["vdd"],
                                levels if measured else None, transfer)
    step = parameters.tdc_step_s()
    quantum = step * parameters.tdc_codes_per_bin
    lock_lag = parameters.tdc_edge_s + (fit.TARGET - parameters.tdc_edge_ones) * step
    dco_range = sample["range"]
    chain_end = plant.Plant(parameters).taps()[-1]
    print(f"model bench: range {dco_range}, TDC step near lock {step * 1e12:.2f} ps in bins of "
          f"{parameters.tdc_codes_per_bin}, chain end {chain_end * 1e12:.1f} ps, lock at about "
          f"{lock_lag * 1e12:.1f} ps, re-alignment delay {parameters.realign_delay_s * 1e12:.1f} ps (divider "
          f"bench), {(lock_lag - parameters.realign_delay_s) / step:.1f} steps short of lock", flush=True)
    figures = {"fine_bits_measured": int(measured)}
    figures.update(tdc_bin_ps=quantum * 1e12, tdc_flip_ps=transfer["sign_flip_s"] * 1e12,
                   tdc_zero_ones=max(transfer["zero_ones_div"], transfer["zero_ones_ref"]))

    # Start-up and the table it leaves, with the DCO gain nominal and 30% off
    print("model: start-up of every N, then lock at N = 23", flush=True)
    record, table, locked = startup(parameters, JITTER_DIVISOR)
    if locked is None:
        print(f"model: no lock at N = {JITTER_DIVISOR} within the start-up run of {STARTUP_CYCLES} cycles, "
              "counted as the run's length", flush=True)
    figures["startup_us"] = (STARTUP_CYCLES if locked is None else locked) / REFERENCE_HZ * 1e6
    failed = [n for n, entry in table.items() if not entry["valid"]]
    if failed:
        print(f"model: start-up left N = {failed} invalid", flush=True)
    figures["startup_invalid_n"] = len(failed)
    blocks = measure_locks(settings, text, workdir, sample, table)

    # Bandwidth and peaking after normalisation, every N
    bandwidths, peakings = [], []
    for n, entry in table.items():
        ratio = blocks["ratios"].get(n, 1.0)
        bandwidth, peaking, reason = loop_figures(parameters, entry, dco_range, ratio)
        bandwidths.append(bandwidth)
        if reason is not None:
            print(f"N = {n}: band {entry['band']}, fine {entry['fine']}: no loop, {reason}; bandwidth counted as "
                  f"{NO_LOOP_MHZ:g} MHz", flush=True)
            continue
        peakings.append(peaking)
        print(f"N = {n}: band {entry['band']}, fine {entry['fine']}, k {entry['k'] / 256:.3f}, gain ratio "
              f"{ratio:.3f}, KDCO {blocks['kdco_hz'][n] / 1e6:.2f} MHz, DNL {blocks['dnl'][n]:.2f} LSB,"
              f" {bandwidth:.2f} MHz, {peaking:.2f} dB", flush=True)
    figures["bw_mhz"] = worst_bandwidth(bandwidths)
    figures["bw_min_mhz"] = min(bandwidths)
    figures["bw_max_mhz"] = max(bandwidths)
    figures["no_loop_n"] = len(bandwidths) - len(peakings)
    if peakings:
        figures["peaking_db"] = max(peakings)
    else:
        print("model: no N has a loop, so peaking is not given", flush=True)
    if blocks["kdco_hz"]:
        figures["kdco_min_mhz"] = min(blocks["kdco_hz"].values()) / 1e6
        figures["dnl_lsb"] = max(blocks["dnl"].values())

    # Fine code near each rail, and the DCO gain 30% off before normalisation
    entry = table[JITTER_DIVISOR]
    for rail, name in zip(RAIL_CODES, ("rail_low", "rail_high")):
        if rail not in blocks["rails"]:
            continue
        bandwidth, peaking, reason = loop_figures(parameters, entry, dco_range, blocks["rails"][rail])
        figures[f"{name}_bw_mhz"] = bandwidth
        if reason is None:
            figures[f"{name}_peaking_db"] = peaking
    products = {1.0: gain_products(parameters, table, dco_range)}
    for gain, name in zip(GAIN_ERRORS, ("gain_low", "gain_high")):
        print(f"model: start-up with the DCO gain at {gain} of its measured value", flush=True)
        _, scaled_table, scaled_lock = startup(parameters, JITTER_DIVISOR, gain)
        invalid = [n for n in fit.DIVISORS if not scaled_table[n]["valid"]]
        figures[f"{name}_locked"] = int(scaled_lock is not None)
        products[gain] = gain_products(parameters, scaled_table, dco_range, gain)
        figures[f"{name}_invalid_n"] = len(invalid)
        if invalid or scaled_lock is None:
            print(f"model: with the DCO gain at {gain}, start-up marked N = {invalid} invalid and "
                  f"{'locked' if scaled_lock is not None else 'did not lock'} at N = {JITTER_DIVISOR}", flush=True)
        values = [loop_figures(parameters, scaled_table[n], dco_range, blocks["ratios"].get(n, 1.0), gain)
                  for n in fit.DIVISORS if n not in invalid]
        if not values:
            continue
        figures[f"{name}_bw_mhz"] = worst_bandwidth([bandwidth for bandwidth, _, _ in values])
        scaled_peakings = [peaking for _, peaking, _ in values if peaking is not None]
        if scaled_peakings:
            figures[f"{name}_peaking_db"] = max(scaled_peakings)

    # Normalisation with the measured TDC
    for gain, values in products.items():
        if values:
            print(f"model: measured TDC, DCO gain {gain}: k G / G_nom {min(values.values()):.3f} to "
                  f"{max(values.values()):.3f}", flush=True)
    measured_values = [value for values in products.values() for value in values.values()]
    if measured_values:
        figures["kg_error_pct"] = 100 * max(abs(value - 1) for value in measured_values)

    # Normalisation with two-tap bins and zero-lag words of 5 to 7 ones, the DCO gain 30% either way
    print("model: normalisation cases with two-tap bins", flush=True)
    cases = normalise_cases(parameters, dco_range)
    figures.update(case_figures(cases))
    if "norm_kg_error_pct" not in figures:
        print("model: no normalisation case left a valid entry, so the cases' k is not given", flush=True)

    # Jitter at 5.75 GHz: an estimate from simulated sensitivities and device noise
    budget = free = None
    try:
        loop = loop_at(parameters, entry, dco_range, blocks["ratios"].get(JITTER_DIVISOR, 1.0))
    except NoLoop as reason:
        print(f"model: no loop at N = {JITTER_DIVISOR} ({reason}), so no jitter budget", flush=True)
    else:
        free = noise.dco_phase_noise(blocks["noise"])
        budget = noise.loop_budget(free, loop, blocks["kdco_hz"][JITTER_DIVISOR], quantum)
        print(f"model: jitter budget at 5.75 GHz, {noise.ESTIMATE}", flush=True)
        for name in budget.sources:
            print(f"  {name}: {budget.jitter_s(name) * 1e12:.3f} ps, {budget.at(1e6, name):.1f} dBc/Hz at 1 MHz",
                  flush=True)
        figures["jitter_ps"] = budget.jitter_s() * 1e12
        figures["dco_pn_1mhz_dbc"] = free.at(1e6)

    # Relock after every change of N, and recovery after reference losses
    print("model: every change of N from lock, then reference losses of 2 us", flush=True)
    _, hops, relocks, losses, recoveries = hops_and_losses(parameters)
    for (start, n), cycles in zip(hops, relocks):
        if cycles is None:
            print(f"hop to N = {n} at cycle {start}: not settled within {HOP_CYCLES} cycles", flush=True)
    figures["relock_us"] = worst_time_us(relocks)
    previous = [every_change()[0]] + [n for _, n in hops[:-1]]
    widest = [cycles for before, (_, n), cycles in zip(previous, hops, relocks) if (before, n) == (12, 23)]
    figures["relock_12_23_us"] = worst_time_us(widest)
    figures["relock_failures"] = sum(value is None for value in relocks)
    figures["recover_us"] = worst_time_us(recoveries)
    figures["recover_failures"] = sum(value is None for value in recoveries)

    # Results file for the plots
    (workdir / "model_fit.json").write_text(json.dumps({
        "generator": "benches/model_bench.py",
        "corner": settings["name"],
        "source": "loop model fitted to schematic block runs at this corner; noise is an " + noise.ESTIMATE,
        "figures": figures,
        "locks": {str(n): list(value) for n, value in blocks["locks"].items()},
        "table": {str(n): {key: int(value) for key, value in entry.items()} for n, entry in table.items()},
        "offset_hz": None if budget is None else budget.frequency_hz.tolist(),
        "carrier_hz": None if budget is None else budget.carrier_hz,
        "closed_loop_s2_per_hz": {} if budget is None else {name: value.tolist() for name, value in budget.sources.items()},
        "free_running_s2_per_hz": {} if free is None else {name: value.tolist() for name, value in free.sources.items()},
        "fine_bit_hz": dict(zip(map(str, fit.BIT_CODES), bit_frequencies)),
        "fine_levels_measured": measured,
        "parameters": {
            "range": dco_range,
            "fine0_hz": parameters.fine0_hz[dco_range].tolist(),
            "fine255_hz": parameters.fine255_hz[dco_range].tolist(),
            "range_check_hz": list(sample["range_check_hz"]),
            "fine_weights_a": parameters.fine_weights.tolist(),
            "stage_delays_s": parameters.stage_delays_s.tolist(),
            "tdc_offset_s": parameters.tdc_offset_s,
            "tdc_settle_s": parameters.tdc_settle_s,
            **{name: getattr(parameters, name) for name in TDC_FIELDS},
            "realign_delay_s": parameters.realign_delay_s,
        },
        "gain_ratio": {str(n): value for n, value in blocks["ratios"].items()},
        "rail_gain_ratio": {str(rail): value for rail, value in blocks["rails"].items()},
        "kdco_hz": {str(n): value for n, value in blocks["kdco_hz"].items()},
        "dnl_lsb": {str(n): value for n, value in blocks["dnl"].items()},
        "tdc_transfer": {key: value for key, value in transfer.items()
                         if key not in ("edges", "bins", "reversals")},
        "tdc_edges": transfer["edges"],
        "normalise_cases": cases,
        "relock_cycles": [value for value in relocks],
        "recover_cycles": [value for value in recoveries],
    }, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"wall_min = {(clock.time() - started) / 60:.2f}")
    print(f"cpu_min = {ngspice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main(ngspice.bench_corner())
    except (BenchError, fit.FitError, dco.BenchError, dco_noise.BenchError, tdc.BenchError, noise.NoiseError,
            dynamics.DynamicsError, ngspice.SimulationError, waves.MeasurementError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
