"""Cases of the logic bench"""

import dataclasses

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time

import ctrl_port
import harness
from harness import Case, Loop
from plant import REFERENCE_HZ, Parameters, Plant

GAIN_NOMINAL = 287 / 1024
RANGE_MARGIN_BANDS = 3
RELOCK_CYCLES = 750


def scaled(parameters, factor, first_band=0):
    """Parameters with the tuning table scaled by factor from first_band up."""
    share = np.ones(64)
    share[first_band:] = factor
    return dataclasses.replace(parameters, fine0_hz=parameters.fine0_hz * share,
                               fine255_hz=parameters.fine255_hz * share)


def chosen_range(plant):
    """Range that the start-up rule picks: the lowest whose check code runs above 5.75 GHz."""
    for dco_range in range(4):
        if plant.frequency(dco_range, 63 - RANGE_MARGIN_BANDS, 128) > 5.75e9:
            return dco_range
    return 3


def codes_for(plant, n, dco_range):
    """Band and fine code nearest mid-scale that put the DCO at N x fref; distance of that code from 128."""
    target = n * REFERENCE_HZ
    fine = np.arange(256)
    best = (None, None, 1e9)
    for band in range(64):
        frequency = plant.frequency(dco_range, band, fine)
        if frequency[0] <= target <= frequency[-1]:
            code = int(np.argmin(np.abs(frequency - target)))
            if abs(code - 128) < best[2]:
                best = (band, code, abs(code - 128))
    return best


def gain(plant, dco_range, band, fine):
    """TDC steps a reference period per fine code, over 16 codes around fine and the taps or bins around lock."""
    low, high = max(fine - 8, 0), min(fine + 8, 255)
    slope = (plant.frequency(dco_range, band, high) - plant.frequency(dco_range, band, low)) / (high - low)
    if plant.parameters.tdc_bin_s is None:
        step = np.mean(np.diff(plant.taps())[10:30])
    else:
        step = plant.parameters.tdc_step_s()
    return slope / plant.frequency(dco_range, band, fine) / REFERENCE_HZ / step


def band_step(plant, dco_range, band, fine):
    """True band step in fine codes at a band and code."""
    low, high = max(fine - 8, 0), min(fine + 8, 255)
    slope = (plant.frequency(dco_range, band, high) - plant.frequency(dco_range, band, low)) / (high - low)
    return (plant.frequency(dco_range, band + 1, fine) - plant.frequency(dco_range, band - 1, fine)) / 2 / slope


def offset_tdc(parameters, zero_ones, stretch=1.0):
    """The TDC as measured before its pad: two-code bins, a zero-lag word of zero_ones on both sides and the
    sign's flip where the reference-leading word falls to it, so that lock sits 20 - zero_ones steps above
    the dead zone. stretch scales the stage delays."""
    delays = parameters.stage_delays_s * stretch
    taps = np.cumsum(delays) - parameters.tdc_offset_s
    step = float(np.mean(delays[1:]))
    edge = float(taps[20])
    return dataclasses.replace(parameters, stage_delays_s=delays, tdc_bin_s=2 * step, tdc_codes_per_bin=2,
                               tdc_edge_s=edge, tdc_edge_ones=21, tdc_zero_ones_div=zero_ones,
                               tdc_zero_ones_ref=zero_ones, tdc_flip_s=edge - (21 - zero_ones) * step)


class Watch:
    """Lock drops, error peak in lock, band moves in tracking and search entries, slot by slot."""

    def __init__(self):
        self.active = False
        self.last_lock = None
        self.last_state = None
        self.last_band = None
        self.clear()

    def clear(self):
        self.drops = 0
        self.peak = 0
        self.moves = 0
        self.searches = 0

    def __call__(self, loop):
        outputs = loop.outputs
        if self.active:
            if self.last_lock == 1 and outputs["lock"] == 0:
                self.drops += 1
            if outputs["lock"] and outputs["sample"]:
                self.peak = max(self.peak, abs(outputs["error"]))
            if outputs["state"] == harness.STATE_SEARCH and self.last_state != harness.STATE_SEARCH:
                self.searches += 1
            if outputs["state"] == harness.STATE_TRACK and outputs["dco_band"] != self.last_band:
                self.moves += 1
        self.last_band = outputs["dco_band"]
        self.last_lock = outputs["lock"]
        self.last_state = outputs["state"]


class FirstSamples:
    """Error and saturation of the first sample that the logic uses after each release."""

    def __init__(self):
        self.flags = [0, 0]
        self.samples = []
        self.band = None
        self.prelock_moves = 0

    def __call__(self, loop):
        # A flag read after an edge marks the sample that the next edge uses
        outputs = loop.outputs
        if self.flags == [0, 1]:
            self.samples.append((outputs["error"], outputs["saturated"]))
        self.flags = [self.flags[1], outputs["sample"]]
        if outputs["state"] == harness.STATE_PRELOCK and outputs["dco_band"] != self.band:
            self.prelock_moves += self.band is not None
        self.band = outputs["dco_band"] if outputs["state"] == harness.STATE_PRELOCK else None


async def settled(loop, watch, cycles):
    """Peak abs(e) of samples taken in lock over some periods, and whether lock held."""
    watch.clear()
    watch.active = True
    await loop.run(cycles)
    watch.active = False
    return watch.peak, watch.drops == 0 and loop.outputs["lock"] == 1


def bench_case(function):
    """A cocotb test that records its case, and counts a stop as a failed check."""

    @cocotb.test(name=function.__name__.removeprefix("case_"))
    async def test(dut):
        case = Case(function.__name__.removeprefix("case_"), dut._log)
        loop = Loop(dut, Parameters.nominal(), port=ctrl_port.CtrlPort())
        try:
            await function(dut, case, loop)
        except Exception as error:
            case.check(False, f"case stopped: {error!r}")
        case.save(loop)

    return test


async def check_startup(case, loop, n, limit=20000):
    """Start up, lock at N and check every table entry; returns the cycles to lock."""
    await loop.start_up(n)
    taken = await loop.wait_lock(limit)
    case.check(taken > 0, f"start-up ends in lock at N = {n} ({taken} cycles)")
    status = await loop.status()
    case.check(status["state"] == harness.STATE_TRACK and status["lock"] and not status["cal_fail"]
               and status["n_active"] == n, f"tracking at N = {n}, no cal_fail ({status})")
    case.check(loop.outputs["div_p"] == n // 4 and loop.outputs["div_s"] == n % 4, f"P and S for N = {n}")
    return taken


async def check_table(case, loop, dco_range, bad=()):
    """Every stored entry: valid, within 0.5% of N x fref, 32 codes from both rails, k and band step near truth."""
    plant = loop.plant
    entries = await loop.table()
    worst = {"k_error_pct": 0.0, "bandstep_error": 0.0, "rail_margin": 255}
    for n, entry in entries.items():
        if n in bad:
            case.check(not entry["valid"] and entry["failed"], f"N = {n} marked failed")
            continue
        band, fine = entry["band"], entry["fine"]
        frequency = plant.frequency(dco_range, band, fine)
        expected_k = GAIN_NOMINAL / gain(plant, dco_range, band, fine)
        k_error = entry["k"] / expected_k - 1.0
        good = case.check(entry["valid"] and not entry["failed"], f"N = {n} valid")
        good &= case.check(abs(frequency / (n * REFERENCE_HZ) - 1.0) < 0.005,
                           f"N = {n} stored codes {band}/{fine} within 0.5% of N x fref")
        good &= case.check(32 <= fine <= 223, f"N = {n} fine code {fine} 32 from both rails")
        good &= case.check(abs(k_error) < 0.15, f"N = {n} k {entry['k']:.3f} within 15% of {expected_k:.3f}")
        worst["k_error_pct"] = max(worst["k_error_pct"], abs(k_error) * 100)
        worst["rail_margin"] = min(worst["rail_margin"], fine, 255 - fine)
        if 0 < band < 63:
            truth = band_step(plant, dco_range, band, fine)
            miss = abs(entry["bandstep"] - truth)
            case.check(miss <= 0.05 * truth + 2,
                       f"N = {n} band step {entry['bandstep']} within 5% and 2 codes of {truth:.1f}")
            worst["bandstep_error"] = max(worst["bandstep_error"], miss)
    return worst


@bench_case
async def case_startup(dut, case, loop):
    """Start-up ending at every N, each from its own start phases."""
    watch = Watch()
    loop.watchers.append(watch)
    cycles, k_errors, step_errors, margins, peaks = [], [], [], [], []
    await loop.start()
    for n in range(12, 24):
        await loop.restart(Parameters.nominal(), seed=n)
        cycles.append(await check_startup(case, loop, n))
        dco_range = chosen_range(loop.plant)
        case.check(loop.outputs["dco_range"] == dco_range, f"range {dco_range} chosen for N = {n}")
        worst = await check_table(case, loop, dco_range)
        k_errors.append(worst["k_error_pct"])
        step_errors.append(worst["bandstep_error"])
        margins.append(worst["rail_margin"])
        peak, held = await settled(loop, watch, 300)
        peaks.append(peak)
        case.check(held and peak <= 2, f"N = {n}: lock held 300 cycles with abs(e) <= 2 (peak {peak})")
        dut._log.info("start-up at N = %d: lock after %d cycles", n, cycles[-1])
    case.figure("lock_cycles_max", max(cycles))
    case.figure("k_error_pct", round(max(k_errors), 2))
    case.figure("bandstep_error", round(max(step_errors), 1))
    case.figure("rail_margin", min(margins))
    case.figure("peak_error", max(peaks))


async def hop_sequence(dut, case, loop, sequence):
    """Hop through N values from lock, each relocking without a search within 3 us."""
    watch = Watch()
    loop.watchers.append(watch)
    relocks, peaks, searches = [], [], 0
    for n in sequence:
        watch.clear()
        watch.active = True
        await loop.write(harness.N_REQUEST, n)
        taken = await loop.wait_lock(1000)
        watch.active = False
        searches += watch.searches
        relocks.append(taken)
        case.check(0 < taken <= RELOCK_CYCLES, f"hop to N = {n}: lock after {taken} cycles")
        case.check(loop.outputs["div_p"] == n // 4 and loop.outputs["div_s"] == n % 4, f"P and S for N = {n}")
        peak, held = await settled(loop, watch, 50)
        peaks.append(peak)
        case.check(held and peak <= 2, f"N = {n}: lock held with abs(e) <= 2 (peak {peak})")
    case.check(searches == 0, f"no search during hops ({searches})")
    case.figure("hops", len(sequence))
    case.figure("relock_cycles_max", max(relocks) if min(relocks) > 0 else -1)
    case.figure("peak_error", max(peaks))
    case.figure("searches", searches)


@bench_case
async def case_hops(dut, case, loop):
    """Hops 12 to 23 and back, then up and down through every N."""
    await loop.start()
    await loop.restart(Parameters.nominal(), seed=101)
    await check_startup(case, loop, 12)
    sequence = [23, 12] + list(range(13, 24)) + list(range(22, 11, -1))
    await hop_sequence(dut, case, loop, sequence)


@bench_case
async def case_hops_random(dut, case, loop):
    """Random hops from a fixed seed."""
    generator = np.random.default_rng(5)
    sequence = []
    while len(sequence) < 24:
        n = int(generator.integers(12, 24))
        if not sequence or n != sequence[-1]:
            sequence.append(n)
    await loop.start()
    await loop.restart(Parameters.nominal(), seed=102)
    await check_startup(case, loop, 17)
    await hop_sequence(dut, case, loop, sequence)


async def preset_lock(case, loop, n):
    """Preset tracking at the ideal codes of N with k and band step from the plant."""
    plant = loop.plant
    dco_range = chosen_range(plant)
    band, fine, _ = codes_for(plant, n, dco_range)
    k = round(256 * GAIN_NOMINAL / gain(plant, dco_range, band, fine))
    step = round(band_step(plant, dco_range, band, fine))
    await loop.start_preset(n, dco_range, band, fine, k, step)
    taken = await loop.wait_lock(1000)
    case.check(taken > 0, f"preset lock at N = {n} ({taken} cycles)")
    return taken


@bench_case
async def case_ref_loss(dut, case, loop):
    """Reference stopped for 1 us in lock and restarted."""
    edges = []

    async def follow():
        while True:
            await dut.lock.value_change
            edges.append((get_sim_time("ps"), int(dut.lock.value)))

    await loop.start()
    await preset_lock(case, loop, 12)
    await loop.run(50)
    follower = cocotb.start_soon(follow())

    # Stop after the last falling edge
    stopped = get_sim_time("ps") - harness.PERIOD_PS // 2
    loop.present = False
    await loop.run(250)
    falls = [time for time, value in edges if value == 0 and time >= stopped]
    rises = [time for time, value in edges if value == 1 and time >= stopped]
    clear_ns = (falls[0] - stopped) / 1000 if falls else -1.0
    case.check(0 <= clear_ns <= 60, f"lock cleared {clear_ns:.1f} ns after the reference stopped")
    case.check(not rises, f"lock never rose without the reference ({len(rises)} rises)")
    case.check(loop.outputs["lock"] == 0, "lock low at the end of the loss")
    case.figure("clear_ns", round(clear_ns, 1))
    case.figure("lock_rises", len(rises))

    loop.present = True
    taken = await loop.wait_lock(1000)
    case.check(0 < taken <= RELOCK_CYCLES, f"relock {taken} cycles after the reference returned")
    status = await loop.status()
    case.check(status["loss"] == 1, "sticky loss-of-lock bit set")
    case.figure("relock_cycles", taken)
    follower.cancel()


async def ramp(loop, quantity, target, cycles):
    """Move a plant quantity linearly to target over some periods."""
    start = getattr(loop.plant, quantity)
    for index in range(cycles):
        setattr(loop.plant, quantity, start + (target - start) * (index + 1) / cycles)
        await loop.slot()


async def ramp_in_lock(dut, case, loop, n, seed, quantity, legs, unit):
    """Start up at N, then move temperature or supply in lock: lock held, nothing failed."""
    watch = Watch()
    loop.watchers.append(watch)
    await loop.start()
    await loop.restart(Parameters.nominal(), seed=seed)
    await check_startup(case, loop, n)
    await loop.run(100)
    watch.clear()
    watch.active = True
    for target, cycles in legs:
        await ramp(loop, quantity, target, cycles)
        dut._log.info("%s %.3f %s: band %d fine %d, peak abs(e) %d", quantity, target, unit,
                      loop.outputs["dco_band"], loop.outputs["dco_fine"], watch.peak)
    await loop.run(1000)
    watch.active = False
    case.check(watch.drops == 0 and loop.outputs["lock"] == 1, f"lock held through the ramp ({watch.drops} drops)")
    case.check(watch.peak <= 6, f"abs(e) within 6 in lock (peak {watch.peak})")
    status = await loop.status()
    table = await loop.read(harness.TABLE_STATUS)
    case.check(not status["loss"] and not status["cal_fail"], "no loss of lock or cal_fail recorded")
    case.check((table >> 16) & 0xFFF == 0, f"no N marked failed ({table:08x})")
    case.figure("lock_drops", watch.drops)
    case.figure("peak_error", watch.peak)
    case.figure("band_moves", watch.moves)


@bench_case
async def case_temperature_ramp(dut, case, loop):
    """25 to 125 C over 40 us, then to -40 C over 64 us, at N = 23."""
    await ramp_in_lock(dut, case, loop, 23, 201, "temperature", [(125.0, 10000), (-40.0, 16000)], "C")


@bench_case
async def case_supply_ramp(dut, case, loop):
    """0.70 to 0.735 V over 32 us, then to 0.665 V over 64 us, at N = 12."""
    await ramp_in_lock(dut, case, loop, 12, 202, "vdd", [(0.735, 8000), (0.665, 16000)], "V")


@bench_case
async def case_drift(dut, case, loop):
    """DCO 10% faster over 4,000 periods in lock at N = 20, then held."""
    watch = Watch()
    loop.watchers.append(watch)
    await loop.start()
    await loop.restart(Parameters.nominal(), seed=301)
    await check_startup(case, loop, 20)
    await loop.run(100)
    watch.clear()
    watch.active = True
    await ramp(loop, "scale", 1.10, 4000)
    dut._log.info("drift ended: band %d fine %d, lock %d", loop.outputs["dco_band"], loop.outputs["dco_fine"],
                  loop.outputs["lock"])
    relock = 0 if loop.outputs["lock"] else await loop.wait_lock(4000)
    case.check(relock >= 0, f"lock returns after the ramp ({relock} cycles after its end)")
    held_from = watch.drops
    await loop.run(1000)
    watch.active = False
    case.check(watch.drops == held_from and loop.outputs["lock"] == 1, "lock held for 1,000 cycles after that")
    status = await loop.status()
    table = await loop.read(harness.TABLE_STATUS)
    case.check((table >> 16) & 0xFFF == 0, f"no N marked failed ({table:08x})")
    case.check(status["state"] == harness.STATE_TRACK and status["n_active"] == 20, "tracking at N = 20")
    case.figure("relock_cycles", relock)
    case.figure("lock_drops", watch.drops)
    case.figure("band_moves", watch.moves)


async def unreachable(case, loop, parameters, n_start, seed):
    """Start-up on a plant that can't serve every N; returns the range and the cycles until it ends."""
    await loop.start()
    await loop.restart(parameters, seed=seed)
    plant = loop.plant
    dco_range = chosen_range(plant)
    await loop.start_up(n_start)
    ended = -1
    for count in range(1, 30001):
        await loop.slot()
        if loop.outputs["state"] in (harness.STATE_TRACK, harness.STATE_HOLD):
            ended = count
            break
    case.check(ended > 0, f"start-up ends within 30,000 cycles ({ended})")
    return dco_range, ended


@bench_case
async def case_unreachable_high(dut, case, loop):
    """Fastest code below 5.75 GHz: N = 23 fails, the rest calibrate."""
    nominal = Parameters.nominal()
    top = Plant(nominal).frequency(3, 63, 255)
    parameters = scaled(nominal, 5.61e9 / top)
    dco_range, _ = await unreachable(case, loop, parameters, 20, 401)
    taken = await loop.wait_lock(1000)
    case.check(taken > 0 or loop.outputs["lock"] == 1, "lock at N = 20")
    status = await loop.status()
    case.check(status["cal_fail"] and status["fail_n"] == 23, f"cal_fail with N = 23 ({status['fail_n']})")
    await check_table(case, loop, dco_range, bad=(23,))
    await loop.write(harness.N_REQUEST, 23)
    taken = await loop.wait_lock(1000)
    status = await loop.status()
    case.check(taken < 0 and status["state"] == harness.STATE_HOLD, "held without lock at N = 23")
    await loop.write(harness.N_REQUEST, 21)
    taken = await loop.wait_lock(1000)
    case.check(0 < taken <= RELOCK_CYCLES, f"lock again at N = 21 ({taken} cycles)")
    case.figure("fastest_ghz", round(5.61, 3))


@bench_case
async def case_unreachable_low(dut, case, loop):
    """Slowest code above 3.0 GHz: N = 12 fails, start-up holds, N = 13 locks."""
    nominal = Parameters.nominal()
    bottom = Plant(nominal).frequency(0, 0, 0)
    parameters = scaled(nominal, 3.125e9 / bottom)
    dco_range, ended = await unreachable(case, loop, parameters, 12, 402)
    status = await loop.status()
    case.check(status["state"] == harness.STATE_HOLD and not status["lock"], "held without lock at N = 12")
    case.check(status["cal_fail"] and status["fail_n"] == 12, f"cal_fail with N = 12 ({status['fail_n']})")
    await check_table(case, loop, dco_range, bad=(12,))
    await loop.write(harness.N_REQUEST, 13)
    taken = await loop.wait_lock(1000)
    case.check(0 < taken <= RELOCK_CYCLES, f"lock at N = 13 ({taken} cycles)")
    case.figure("slowest_ghz", 3.125)
    case.figure("startup_cycles", ended)


@bench_case
async def case_band_gap(dut, case, loop):
    """Frequency 12% higher from band 42 up: an N inside the gap fails, every other calibrates."""
    parameters = scaled(Parameters.nominal(), 1.12, first_band=42)
    dco_range, _ = await unreachable(case, loop, parameters, 20, 403)
    taken = await loop.wait_lock(1000)
    case.check(taken > 0 or loop.outputs["lock"] == 1, "lock at N = 20")
    plant = loop.plant
    table = await loop.read(harness.TABLE_STATUS)
    valid, failed = table & 0xFFF, (table >> 16) & 0xFFF
    inside = []
    for n in range(12, 24):
        _, _, distance = codes_for(plant, n, dco_range)
        bit = 1 << (n - 12)
        if distance < 88:
            case.check(valid & bit and not failed & bit, f"N = {n} calibrated (code {distance} from mid-scale)")
        elif distance > 104:
            inside.append(n)
            case.check(failed & bit and not valid & bit, f"N = {n} in the gap marked failed")
    case.check(len(inside) > 0, f"the gap holds an N ({inside})")
    status = await loop.status()
    case.check(status["cal_fail"] == 1, f"cal_fail set (N = {status['fail_n']})")
    case.check(status["state"] == harness.STATE_TRACK and status["lock"] and status["n_active"] == 20,
               "tracking at N = 20 all the same")
    case.figure("gap_n", inside[0] if inside else -1)


@bench_case
async def case_late_release(dut, case, loop):
    """Re-alignment offset 150 ps late, so first samples saturate at low N: start-up still calibrates every N."""
    first = FirstSamples()
    loop.watchers.append(first)
    parameters = dataclasses.replace(Parameters.nominal(), realign_delay_s=150e-12)
    await loop.start()
    await loop.restart(parameters, seed=451)
    taken = await check_startup(case, loop, 12)
    await check_table(case, loop, chosen_range(loop.plant))
    saturated = sum(flag for _, flag in first.samples)
    case.check(saturated > 0, f"{saturated} of {len(first.samples)} first samples saturated")
    case.figure("first_samples", len(first.samples))
    case.figure("saturated_first_samples", saturated)
    case.figure("prelock_moves", first.prelock_moves)
    case.figure("lock_cycles", taken)


@bench_case
async def case_manual(dut, case, loop):
    """Manual codes and N from the preset registers, then idle."""
    await loop.start()
    await loop.write(harness.N_REQUEST, 17)
    await loop.write(harness.PRESET, (77 << 16) | (40 << 8) | 2)
    await loop.write(harness.CONTROL, 3)
    await loop.run(10)
    outputs = loop.outputs
    case.check((outputs["dco_range"], outputs["dco_band"], outputs["dco_fine"]) == (2, 40, 77),
               "manual codes reach the DCO")
    case.check((outputs["div_p"], outputs["div_s"], outputs["div_sync"]) == (4, 1, 0), "divider runs at N = 17")
    await loop.write(harness.N_REQUEST, 22)
    await loop.write(harness.PRESET, (200 << 16) | (12 << 8) | 1)
    await loop.run(200)
    outputs = loop.outputs
    case.check((outputs["dco_range"], outputs["dco_band"], outputs["dco_fine"]) == (1, 12, 200),
               "new manual codes follow")
    case.check((outputs["div_p"], outputs["div_s"]) == (5, 2), "divider follows N = 22")
    expected = loop.plant.frequency(1, 12, 200)
    case.check(loop.step.frequency_hz == expected, f"plant runs at the manual codes ({expected / 1e9:.3f} GHz)")
    status = await loop.status()
    case.check(status["state"] == 1 and not status["lock"] and outputs["lock"] == 0, "manual state, no lock")
    await loop.write(harness.CONTROL, 0)
    await loop.run(4)
    case.check(loop.outputs["div_sync"] == 1, "idle holds the divider")
    case.figure("frequency_ghz", round(expected / 1e9, 4))


@bench_case
async def case_register_writes(dut, case, loop):
    """Refused N requests in lock, an unmapped address, and requests during a hop."""
    watch = Watch()
    loop.watchers.append(watch)
    await loop.start()
    await loop.restart(Parameters.nominal(), seed=501)
    await check_startup(case, loop, 12)
    await loop.run(50)
    codes_before = await loop.read(harness.CODES)
    watch.clear()
    watch.active = True
    for value in (11, 24, 0, 31, 0x110):
        error = await loop.write(harness.N_REQUEST, value)
        case.check(error == 1, f"N request {value:#x} refused with pslverr")
        request = await loop.read(harness.N_REQUEST)
        case.check(request == 12, f"N request still 12 after {value:#x} ({request})")
    status = await loop.status()
    case.check(status["refused"] == 1, "refused-write bit set")
    codes_after = await loop.read(harness.CODES)
    case.check(codes_after & 0x3F03 == codes_before & 0x3F03, "range and band unchanged")
    case.check(watch.drops == 0 and loop.outputs["lock"] == 1, "lock held through the refused writes")
    watch.active = False
    await loop.write(harness.STATUS, 0x800)
    status = await loop.status()
    case.check(status["refused"] == 0, "refused-write bit cleared by writing one")
    case.check(await loop.write(0x40, 0) == 1, "unmapped address gives pslverr")
    await loop.write(harness.LOOP, 0x0014_4040)
    case.check(await loop.read(harness.LOOP) == 0x0014_4040, "loop register reads back")

    # Request another N while a hop re-aligns, and a bad N while it pulls in
    await loop.write(harness.N_REQUEST, 23)
    await loop.run(3)
    await loop.write(harness.N_REQUEST, 17)
    await loop.run(20)
    error = await loop.write(harness.N_REQUEST, 30)
    case.check(error == 1, "N = 30 refused during the hop")
    taken = await loop.wait_lock(1000)
    case.check(0 < taken <= RELOCK_CYCLES, f"lock at the later request, N = 17 ({taken} cycles)")
    status = await loop.status()
    case.check(status["n_active"] == 17 and loop.outputs["div_p"] == 4 and loop.outputs["div_s"] == 1,
               f"N = 17 active ({status['n_active']})")
    table = await loop.read(harness.TABLE_STATUS)
    case.check(table == 0xFFF, f"every entry still valid ({table:08x})")
    case.figure("relock_cycles", taken)


@bench_case
async def case_reset_in_search(dut, case, loop):
    """Reset in the middle of the start-up search, then a clean start-up."""
    await loop.start()
    await loop.restart(Parameters.nominal(), seed=601)
    await loop.start_up(17)
    searched = 0
    for _ in range(3000):
        await loop.slot()
        if loop.outputs["state"] == harness.STATE_SEARCH:
            searched += 1
            if searched == 40:
                break
    case.check(searched == 40, "start-up reached its search")
    loop.reset_level = 0
    await loop.run(2)
    outputs = loop.outputs
    case.check(outputs["div_sync"] == 1 and outputs["lock"] == 0, "reset holds the divider and clears lock")
    case.check((outputs["dco_range"], outputs["dco_band"], outputs["dco_fine"], outputs["div_p"], outputs["div_s"])
               == (0, 32, 128, 3, 0), "reset codes on the outputs")
    loop.reset_level = 1
    await loop.run(2)
    status = await loop.status()
    table = await loop.read(harness.TABLE_STATUS)
    case.check(status["state"] == 0 and table == 0, f"idle with an empty table after reset ({table:08x})")
    taken = await check_startup(case, loop, 17)
    await check_table(case, loop, chosen_range(loop.plant))
    case.figure("lock_cycles", taken)


@bench_case
async def case_tdc_offset(dut, case, loop):
    """Start-up at N = 23 on a TDC with a zero-lag word of 7 ones and two-code bins, its steps 30% short and
    the DCO gain 30% high (G about 0.38, as at fast), then lock held."""
    watch = Watch()
    loop.watchers.append(watch)
    await loop.start()
    await loop.restart(offset_tdc(Parameters.nominal(), 7, stretch=0.7), seed=23)
    loop.plant.gain = 1.3
    taken = await check_startup(case, loop, 23)
    dco_range = chosen_range(loop.plant)
    worst = await check_table(case, loop, dco_range)
    peak, held = await settled(loop, watch, 300)
    case.check(held and peak <= 3, f"lock held 300 cycles with abs(e) within one two-code bin of 1 (peak {peak})")
    table = await loop.table()
    products = [entry["k"] * gain(loop.plant, dco_range, entry["band"], entry["fine"]) / GAIN_NOMINAL
                for entry in table.values() if entry["valid"]]
    dut._log.info("offset TDC: lock after %d cycles, k G / G_nom %.3f to %.3f", taken, min(products),
                  max(products))
    case.figure("lock_cycles", taken)
    case.figure("k_error_pct", round(worst["k_error_pct"], 2))
    case.figure("kg_min", round(min(products), 3))
    case.figure("kg_max", round(max(products), 3))
    case.figure("peak_error", peak)


# Loop register values outside their ranges, with the field that is out
LOOP_REFUSED = [
    (0x003F_4040, "target 63"),
    (0x0000_4040, "target 0"),
    (0x000F_4040, "target 15"),
    (0x0015_4040, "target 21"),
    (0x0014_4000, "kp 0"),
    (0x0014_101F, "kp 31"),
    (0x0014_4081, "kp 129"),
    (0x0014_40FF, "kp 255"),
    (0x0014_0040, "ki 0"),
    (0x0014_0F40, "ki 15"),
    (0x0014_4140, "ki 65 above kp 64"),
    (0x0054_4040, "bit 22 set"),
]

# Periods run after each refused write
HOLD_CYCLES = 200

# Loop register values at the ends of their ranges
LOOP_ENDS = [
    (0x0010_1020, "target 16, kp 32, ki 16"),
    (0x0014_8080, "target 20, kp 128, ki 128"),
]


async def refused(case, loop, address, value, name, expected):
    """Write one value out of range; check pslverr, the register and the refused-write bit, then clear it."""
    error = await loop.write(address, value)
    case.check(error == 1, f"{name} ({value:#010x}) refused with pslverr")
    held = await loop.read(address)
    case.check(held == expected, f"register {address:#04x} still {expected:#x} after {name} ({held:#x})")
    status = await loop.status()
    case.check(status["refused"] == 1, f"refused-write bit set by {name}")
    await loop.write(harness.STATUS, 0x800)


async def table_kept(case, loop, before, watch):
    """Lock held through the writes, every entry as before, no loss or cal_fail, and a hop that needs no search;
    returns the drops before the hop and the hop's relock cycles."""
    drops = watch.drops
    case.check(drops == 0 and loop.outputs["lock"] == 1, f"lock held through the writes ({drops} drops)")
    case.check(watch.searches == 0, f"no search during the writes ({watch.searches})")
    after = await loop.table()
    lost = [n for n in before if after[n] != before[n]]
    case.check(not lost, f"every calibrated entry unchanged (changed: {lost})")
    table = await loop.read(harness.TABLE_STATUS)
    case.check(table == 0xFFF, f"every entry valid, none failed ({table:08x})")
    status = await loop.status()
    case.check(not status["loss"] and not status["cal_fail"] and not status["refused"],
               f"no loss, cal_fail or refused write left recorded ({status})")
    searches = watch.searches
    await loop.write(harness.N_REQUEST, 17)
    taken = await loop.wait_lock(1000)
    case.check(0 < taken <= RELOCK_CYCLES and watch.searches == searches,
               f"hop to N = 17 relocks from its entry in {taken} cycles, no search")
    return drops, taken


@bench_case
async def case_loop_ranges(dut, case, loop):
    """Target, kp and ki written out of range in lock at N = 20, then the ends of each range."""
    watch = Watch()
    loop.watchers.append(watch)
    await loop.start()
    await loop.restart(Parameters.nominal(), seed=701)
    await check_startup(case, loop, 20)
    await loop.run(100)
    before = await loop.table()
    setting = await loop.read(harness.LOOP)
    case.check(setting == 0x0014_4040, f"loop register at reset values ({setting:#010x})")
    watch.clear()
    watch.active = True

    # Write each bad value and run on, long enough for a taken target of 63 to cost an entry
    for value, name in LOOP_REFUSED:
        await refused(case, loop, harness.LOOP, value, name, setting)
        await loop.run(HOLD_CYCLES)
    await loop.run(300)
    case.check(watch.peak <= 2, f"abs(e) within 2 in lock after the refused writes (peak {watch.peak})")
    peak_refused = watch.peak

    # Take the ends of the ranges, then the reset values
    for value, name in LOOP_ENDS + [(setting, "reset values")]:
        error = await loop.write(harness.LOOP, value)
        read = await loop.read(harness.LOOP)
        case.check(error == 0 and read == value, f"{name} taken ({read:#010x})")
        await loop.run(400)
        dut._log.info("%s: lock %d, peak abs(e) %d in lock so far", name, loop.outputs["lock"], watch.peak)
    peak = watch.peak
    drops, taken = await table_kept(case, loop, before, watch)
    watch.active = False
    case.figure("refused_writes", len(LOOP_REFUSED))
    case.figure("peak_error_refused", peak_refused)
    case.figure("peak_error", peak)
    case.figure("lock_drops", drops)
    case.figure("relock_cycles", taken)


@bench_case
async def case_index_ranges(dut, case, loop):
    """Table indices 12 to 15 and one with an upper bit written in lock at N = 20, with entry 5 selected."""
    watch = Watch()
    loop.watchers.append(watch)
    await loop.start()
    await loop.restart(Parameters.nominal(), seed=702)
    await check_startup(case, loop, 20)
    await loop.run(100)
    before = await loop.table()
    watch.clear()
    watch.active = True
    case.check(await loop.write(harness.TABLE_INDEX, 5) == 0, "index 5 taken")
    codes = await loop.read(harness.TABLE_CODES)
    gains = await loop.read(harness.TABLE_GAIN)
    case.check(codes & 0x3F == before[17]["band"] and (gains >> 16) & 0xFF == before[17]["bandstep"],
               "index 5 reads the entry of N = 17")
    case.check(before[17]["band"] != before[12]["band"],
               f"entries of N = 12 and 17 differ in band, so an alias of entry 0 would show ({before[12]['band']})")

    # Write each bad index, then read the selected entry
    for value in (12, 13, 14, 15, 0x13):
        await refused(case, loop, harness.TABLE_INDEX, value, f"index {value:#x}", 5)
        await loop.run(HOLD_CYCLES)
        read_codes = await loop.read(harness.TABLE_CODES)
        read_gains = await loop.read(harness.TABLE_GAIN)
        case.check(read_codes == codes and read_gains == gains,
                   f"entry of N = 17 still selected after index {value:#x} ({read_codes:#010x})")
    await loop.run(300)
    case.check(watch.peak <= 2, f"abs(e) within 2 in lock after the refused writes (peak {watch.peak})")
    peak = watch.peak
    drops, taken = await table_kept(case, loop, before, watch)
    watch.active = False
    case.figure("refused_writes", 5)
    case.figure("peak_error", peak)
    case.figure("lock_drops", drops)
    case.figure("relock_cycles", taken)
