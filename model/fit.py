"""Model parameters from block runs"""

import numpy as np

import dynamics
import plant

REFERENCE_HZ = plant.REFERENCE_HZ
DIVISORS = tuple(range(12, 24))
RAIL_MARGIN = 32
NORMALISE_STEP = 32
LOCAL_STEP = 16
TARGET = 20

# Centre of the divider's re-alignment window: first div edge after the reference edge, from the divider
# bench's transistor runs (seed 1, every N), tt taken between its -40 and 125 C runs.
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

    frequencies are at local_codes(fine); a ratio above 1 means the loop runs faster than normalised.
    """
    f = np.asarray(frequencies, dtype=float)
    if f.shape != (4,) or not np.all(np.isfinite(f)):
        raise FitError("four frequencies are needed around the lock code")
    small = (f[2] - f[1]) / (2 * LOCAL_STEP)
    swing = (f[3] - f[0]) / (2 * NORMALISE_STEP)
    if small <= 0 or swing <= 0:
        raise FitError("the fine code does not raise the frequency around the lock code")
    return small / swing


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


# Whole set

def parameters(corner, dco_sample, tdc_measure, temperature_c, vdd):
    """plant.Parameters at a corner from the DCO sample and the TDC word."""
    if corner not in REALIGN_DELAY_S:
        raise FitError(f"no re-alignment delay for corner {corner}")
    chosen = int(dco_sample["range"])
    low = [dco_sample["fine0_hz"][str(band)] for band in range(plant.BANDS)]
    high = [dco_sample["fine255_hz"][str(band)] for band in range(plant.BANDS)]
    fine0, fine255 = range_tables(chosen, low, high, dco_sample["range_check_hz"])
    stages, offset, settle = tdc_parameters(tdc_measure["delays"], tdc_measure["lag"], tdc_measure["ones"],
                                            tdc_measure["stable"])
    return plant.Parameters(
        fine0_hz=fine0,
        fine255_hz=fine255,
        fine_weights=np.asarray(dco_sample["fine_weights_a"], dtype=float),
        stage_delays_s=stages,
        tdc_offset_s=offset,
        tdc_settle_s=settle,
        realign_delay_s=REALIGN_DELAY_S[corner],
        temperature_c=temperature_c,
        vdd=vdd,
    )


def plant_gain(parameters, dco_range, band, fine, span=8):
    """G as the plant has it: TDC steps a reference period per fine code, over 2 x span codes."""
    model = plant.Plant(parameters)
    low, high = max(fine - span, 0), min(fine + span, 255)
    slope = (model.frequency(dco_range, band, high) - model.frequency(dco_range, band, low)) / (high - low)
    step = float(np.mean(parameters.stage_delays_s[1:]))
    return dynamics.loop_gain(slope, model.frequency(dco_range, band, fine), step, parameters.reference_hz)
