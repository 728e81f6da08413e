"""Model parameters from block runs"""

import dataclasses

import numpy as np

import dynamics
import plant

REFERENCE_HZ = plant.REFERENCE_HZ
DIVISORS = tuple(range(12, 24))
RAIL_MARGIN = 32
NORMALISE_STEP = 32
LOCAL_STEP = 16
TARGET = 20
BIT_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 255)
BIT_TOLERANCE = (2.0, 0.25)
ERRATIC_STEP = 4.0

# Centre of the divider's re-alignment window: first div edge after the reference edge, from the divider
# bench's transistor runs (seed 1, every N), tt taken between its -40 and 125 C runs. The release lands
# this far behind the reference, give or take half a DCO period, whatever the TDC's lock lag. With the
# padded TDC the lock lag grows to 17 to 18 steps, so these figures must follow the divider when its
# window is centred again; until then the first sample after a release reads short of lock.
REALIGN_DELAY_S = {"tt": 57.1e-12, "slow": 68.2e-12, "fast": 49.5e-12}


class FitError(ValueError):
    pass


# DCO table

def lock_code(low, high, target_hz, margin=RAIL_MARGIN):
    """Band and fine code that put the DCO at target, read linearly between fine 0 and 255, nearest
    mid-scale and at least margin codes from a rail."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size == 0 or not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise FitError("band table is empty, uneven or not finite")
    if np.any(high <= low):
        raise FitError("a band's fine range is not positive")
    codes = 255 * (target_hz - low) / (high - low)
    inside = np.nonzero((codes >= margin) & (codes <= 255 - margin))[0]
    if inside.size == 0:
        raise FitError(f"no band holds {target_hz / 1e9:.3f} GHz {margin} codes from a rail")
    best = inside[np.argmin(np.abs(codes[inside] - 127.5))]
    return int(best), int(round(codes[best]))


def local_codes(fine):
    """Codes around a lock code: the normalisation's swing (D = 32) and the small-signal span (16)."""
    codes = [fine - NORMALISE_STEP, fine - LOCAL_STEP, fine + LOCAL_STEP, fine + NORMALISE_STEP]
    if codes[0] < 0 or codes[-1] > 255:
        raise FitError(f"fine code {fine} leaves no room for the normalisation swing")
    return codes


def gain_ratio(frequencies):
    """Small-signal gain at the lock code over the mean gain that the normalisation's swing sees.

    frequencies are at local_codes(fine); a ratio above 1 means the loop runs faster than normalised, and
    a ratio of 0 or below means the fine code does not raise the frequency there.
    """
    f = np.asarray(frequencies, dtype=float)
    if f.shape != (4,) or not np.all(np.isfinite(f)):
        raise FitError("four frequencies are needed around the lock code")
    small = (f[2] - f[1]) / (2 * LOCAL_STEP)
    swing = (f[3] - f[0]) / (2 * NORMALISE_STEP)
    if not swing > 0:
        return 0.0
    return float(small / swing)


# Fine characteristic

def bit_weights(frequencies):
    """Weight in LSB of each fine bit, from the frequencies at BIT_CODES in one band."""
    f = np.asarray(frequencies, dtype=float)
    if f.shape != (len(BIT_CODES),) or not np.all(np.isfinite(f)):
        raise FitError(f"{len(BIT_CODES)} finite frequencies are needed at codes {BIT_CODES}")
    span = f[-1] - f[0]
    if not span > 0:
        raise FitError("the band is not faster at fine 255 than at fine 0")
    return 255 * (f[1:-1] - f[0]) / span


def superposed_levels(weights):
    """Level in LSB of every fine code as the sum of its bits' measured weights."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (8,) or not np.all(np.isfinite(weights)):
        raise FitError("eight finite bit weights are needed")
    codes = np.arange(plant.CODES)
    return sum(weights[bit] * ((codes >> bit) & 1) for bit in range(8))


def nominal_bit_weights(finger_weights):
    """Weight in LSB of each fine bit from the finger weights, scaled to 255 LSB at fine 255."""
    levels = plant.dac_levels(finger_weights)
    return 255 * levels[[1 << bit for bit in range(8)]] / levels[-1]


def fine_levels(frequencies, finger_weights, tolerance=BIT_TOLERANCE):
    """Fine levels that the plant should use, and whether they are the measured ones.

    The finger weights stand while every measured bit weight is within tolerance (LSB, share) of theirs;
    otherwise the levels are the measured bits superposed.
    """
    measured = bit_weights(frequencies)
    nominal = nominal_bit_weights(finger_weights)
    absolute, share = tolerance

    # Scale the bits to a sum of 255 first, because the bend of the fine curve makes single bits read high
    scaled = 255 * measured / np.sum(measured)
    if np.all(np.abs(scaled - nominal) <= absolute + share * nominal):
        return plant.dac_levels(finger_weights), False
    return superposed_levels(measured), True


def local_slope(levels, fine, span=LOCAL_STEP):
    """Mean level step per code within span codes of fine, and whether the steps are erratic.

    Steps are erratic when one of them falls or exceeds ERRATIC_STEP times the mean.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (plant.CODES,) or not np.all(np.isfinite(levels)):
        raise FitError("256 finite fine levels are needed")
    first, last = max(0, fine - span), min(plant.CODES - 1, fine + span)
    if last <= first:
        raise FitError(f"no code steps around fine {fine}")
    steps = np.diff(levels[first:last + 1])
    mean = float(np.mean(steps))
    erratic = bool(mean <= 0 or np.any(steps < 0) or np.any(steps > ERRATIC_STEP * mean))
    return mean, erratic


def dnl_near(weights, fine, span=LOCAL_STEP):
    """Worst DNL (LSB) of the code steps within span codes of fine."""
    steps = plant.dnl(plant.dac_levels(weights))
    first = max(0, fine - span)
    last = min(len(steps), fine + span)
    return float(np.max(np.abs(steps[first:last])))


def range_tables(chosen, fine0_hz, fine255_hz, range_check_hz):
    """Tuning table of all four ranges.

    Only the chosen range is measured band by band; the others are that table scaled by the ratio of
    their range check frequencies, which is all that the start-up's range choice reads from them.
    """
    fine0_hz = np.asarray(fine0_hz, dtype=float)
    fine255_hz = np.asarray(fine255_hz, dtype=float)
    checks = np.asarray(range_check_hz, dtype=float)
    if fine0_hz.shape != (plant.BANDS,) or fine255_hz.shape != (plant.BANDS,):
        raise FitError("the chosen range needs 64 bands at fine 0 and 255")
    if checks.shape != (plant.RANGES,) or not np.all(checks > 0):
        raise FitError("four positive range check frequencies are needed")
    scale = checks / checks[chosen]
    return np.outer(scale, fine0_hz), np.outer(scale, fine255_hz)


# TDC

def tdc_parameters(delays_s, lag_s, ones, stable_s):
    """Stage delays, sampling offset and settling time of the plant's TDC from one measured word.

    delays_s are the tap delays from the leading edge; the offset is the middle of the interval that the
    word allows.
    """
    delays_s = np.asarray(delays_s, dtype=float)
    if delays_s.shape != (plant.STAGES,) or np.any(np.diff(delays_s) <= 0) or delays_s[0] <= 0:
        raise FitError("40 rising tap delays are needed")
    if not 0 < ones < plant.STAGES:
        raise FitError(f"a word of {ones} ones does not place the sampling offset")
    if stable_s is None or not stable_s > 0:
        raise FitError("the TDC word's settling time was not measured")
    lag = abs(lag_s)
    offset = 0.5 * ((delays_s[ones - 1] - lag) + (delays_s[ones] - lag))
    return np.diff(np.concatenate([[0.0], delays_s])), float(offset), float(stable_s)


def lock_edge(edges, target=TARGET):
    """Code edge on the reference-leading side nearest to lock: lag and the ones just above it."""
    ref_side = [edge for edge in edges if edge[1] >= -target]
    if not ref_side:
        raise FitError("no code edge with the reference leading")
    lag, below, above = min(ref_side, key=lambda edge: abs(edge[1] + edge[2]))
    return float(lag), int(above + target)


def tdc_transfer(transfer, target=TARGET):
    """The plant's TDC fields from the measured transfer: sign flip, zero-lag words and the lock bins.

    A bin of a fractional code count (one-tap and two-tap bins mixed) keeps its slope in codes per second
    with the nearest whole count.
    """
    try:
        codes = float(transfer["lock_codes_per_bin"])
        width = float(transfer["lock_bin_s"])
        flip = float(transfer["sign_flip_s"])
        zero_div, zero_ref = int(transfer["zero_ones_div"]), int(transfer["zero_ones_ref"])
        edges = transfer["edges"]
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"the TDC transfer is incomplete: {error}") from error
    if not (codes > 0 and width > 0 and np.isfinite(flip)):
        raise FitError("the TDC transfer has no positive bin near lock")
    whole = max(1, int(round(codes)))
    edge_s, edge_ones = lock_edge(edges, target)
    if not 0 < edge_ones < plant.STAGES:
        raise FitError(f"the edge nearest lock reads {edge_ones} ones")
    return {
        "tdc_flip_s": flip,
        "tdc_zero_ones_div": zero_div,
        "tdc_zero_ones_ref": zero_ref,
        "tdc_bin_s": width * whole / codes,
        "tdc_codes_per_bin": whole,
        "tdc_edge_s": edge_s,
        "tdc_edge_ones": edge_ones,
    }


def two_tap_case(parameters, zero_ones):
    """The plant with two-code bins of two steps and the given zero-lag word on both sides.

    The bins keep the measured edge nearest lock and the measured step, and the sign flips where the
    reference-leading word falls to the zero-lag word, so that the dead zone is about one bin wide.
    """
    step = parameters.tdc_step_s()
    if parameters.tdc_edge_s is None:
        taps = np.cumsum(parameters.stage_delays_s) - parameters.tdc_offset_s
        edge_s, edge_ones = float(taps[TARGET]), TARGET + 1
    else:
        edge_s, edge_ones = parameters.tdc_edge_s, parameters.tdc_edge_ones
    return dataclasses.replace(
        parameters,
        tdc_bin_s=2 * step,
        tdc_codes_per_bin=2,
        tdc_edge_s=edge_s,
        tdc_edge_ones=edge_ones,
        tdc_zero_ones_div=zero_ones,
        tdc_zero_ones_ref=zero_ones,
        tdc_flip_s=edge_s - (edge_ones - zero_ones) * step,
    )


# Whole set

def parameters(corner, dco_sample, tdc_measure, temperature_c, vdd, levels=None, transfer=None):
    """Plant parameters at a corner from the DCO sample, the TDC word, the TDC's measured transfer and any
    measured fine levels."""
    if corner not in REALIGN_DELAY_S:
        raise FitError(f"no re-alignment delay for corner {corner}")
    chosen = int(dco_sample["range"])
    low = [dco_sample["fine0_hz"][str(band)] for band in range(plant.BANDS)]
    high = [dco_sample["fine255_hz"][str(band)] for band in range(plant.BANDS)]
    fine0, fine255 = range_tables(chosen, low, high, dco_sample["range_check_hz"])
    stages, offset, settle = tdc_parameters(tdc_measure["delays"], tdc_measure["lag"], tdc_measure["ones"],
                                            tdc_measure["stable"])
    measured = {} if transfer is None else tdc_transfer(transfer)
    return plant.Parameters(
        **measured,
        fine0_hz=fine0,
        fine255_hz=fine255,
        fine_weights=np.asarray(dco_sample["fine_weights_a"], dtype=float),
        stage_delays_s=stages,
        tdc_offset_s=offset,
        tdc_settle_s=settle,
        realign_delay_s=REALIGN_DELAY_S[corner],
        temperature_c=temperature_c,
        vdd=vdd,
        fine_levels=levels,
    )


def plant_gain(parameters, dco_range, band, fine, span=8):
    """G as the plant has it: TDC steps a reference period per fine code, over 2 x span codes."""
    model = plant.Plant(parameters)
    low, high = max(fine - span, 0), min(fine + span, 255)
    slope = (model.frequency(dco_range, band, high) - model.frequency(dco_range, band, low)) / (high - low)
    return dynamics.loop_gain(slope, model.frequency(dco_range, band, fine), parameters.tdc_step_s(),
                              parameters.reference_hz)
