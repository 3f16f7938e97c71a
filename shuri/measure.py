"""Contrast, rejection, frequency steps and CHOP placement"""

import math

import numpy as np


class MeasureError(ValueError):
    """An input that cannot give the figure asked for."""


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def signed_code(result, sign):
    """Signed reading from the 11-bit magnitude and the sign bit (1 for a negative integrator output)."""
    magnitude = _finite("result", result)
    if magnitude != int(magnitude) or not 0 <= magnitude <= 2047:
        raise MeasureError(f"result {result!r} is not an 11-bit code")
    if sign not in (0, 1):
        raise MeasureError(f"sign {sign!r} is neither 0 nor 1")
    return -int(magnitude) if sign else int(magnitude)


def contrast_db(peak, below, above):
    """Peak contrast in dB: the peak code over the larger of the two codes 2% off, so the worse side.

    A code off the peak of 0 counts as half a code, the counter's own resolution, as in rejection_db.
    """
    peak, below, above = (_finite(name, value) for name, value in (("peak", peak), ("below", below), ("above", above)))
    worst = max(abs(below), abs(above), 0.5)
    if peak == 0:
        raise MeasureError("the peak code is 0, so the contrast is undefined")
    return 20 * math.log10(abs(peak) / worst)


def rejection_db(quadrature_code, quadrature_uv, inphase_code, inphase_uv):
    """Quadrature rejection in dB.

    The in-phase reading is scaled to the quadrature square's amplitude by the measured amplitudes, then
    compared with the quadrature square's own reading.
    """
    quadrature_code = _finite("quadrature code", quadrature_code)
    inphase_code = _finite("in-phase code", inphase_code)
    quadrature_uv = _finite("quadrature amplitude", quadrature_uv)
    inphase_uv = _finite("in-phase amplitude", inphase_uv)
    if quadrature_uv <= 0 or inphase_uv <= 0:
        raise MeasureError("amplitudes must be positive")
    if inphase_code == 0:
        raise MeasureError("the in-phase reading is 0, so the rejection is undefined")
    scaled = abs(inphase_code) * quadrature_uv / inphase_uv
    residue = max(abs(quadrature_code), 0.5)
    return 20 * math.log10(scaled / residue)


def inphase_part(total_code, total_uv, residue_code, residue_uv, scale):
    """Reading and demodulated input of the in-phase part of a conversion, less the feedthrough's share.

    The residue conversion holds the feedthrough square alone, and scale is the square's amplitude in the total
    conversion over its amplitude in the residue conversion.
    """
    values = [_finite(name, value) for name, value in (("total code", total_code), ("total input", total_uv),
                                                       ("residue code", residue_code),
                                                       ("residue input", residue_uv), ("scale", scale))]
    total_code, total_uv, residue_code, residue_uv, scale = values
    if scale <= 0:
        raise MeasureError("the square's scale must be positive")
    code = total_code - residue_code * scale
    uv = total_uv - residue_uv * scale
    if uv == 0:
        raise MeasureError("the in-phase input is 0 after the feedthrough's share")
    return code, uv


def frequency_steps(frequencies):
    """Smallest and largest step between adjacent codes, in the unit of the frequencies given."""
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("frequency_steps needs the frequencies of two or more adjacent codes")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a frequency is not finite")
    steps = np.diff(values)
    return float(steps.min()), float(steps.max())


def crossings(time, value, level, edge="both"):
    """Times where value crosses level, by linear interpolation; edge is rise, fall or both."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be arrays of the same length, two points or more")
    above = value > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    elif edge != "both":
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def period(time, value, level, cycles=None):
    """Mean period from rising crossings of level, over the last cycles periods (all by default)."""
    rising = crossings(time, value, level, "rise")
    if rising.size < 2:
        raise MeasureError(f"fewer than two rising crossings of {level} V, so no period")
    if cycles is not None:
        rising = rising[-(cycles + 1):]
    return float((rising[-1] - rising[0]) / (rising.size - 1))


def _extremes(time, vsw):
    """Indices of VSW's peaks and troughs, alternating, found between crossings of its overall mid level."""
    level = 0.5 * (vsw.max() + vsw.min())
    above = vsw > level
    turns = np.nonzero(above[1:] != above[:-1])[0] + 1
    extremes = []
    for start, stop in zip(turns[:-1], turns[1:]):
        segment = vsw[start:stop]
        extremes.append(start + int(np.argmax(segment) if above[start] else np.argmin(segment)))
    return extremes


def chop_delays(time, vsw, chop, chop_threshold):
    """Delay of each CHOP edge after the triangle's mid-point crossing of the same direction, in seconds.

    Each CHOP edge is timed at chop_threshold. The mid-point of each half period is the level halfway between
    the VSW peak and trough that bound it. Edges at the record's ends, whose crossing was not bounded by a
    peak and a trough, are left out. Returns the delays and the mean period.
    """
    time = np.asarray(time, dtype=float)
    vsw = np.asarray(vsw, dtype=float)
    chop = np.asarray(chop, dtype=float)
    if not (time.shape == vsw.shape == chop.shape) or time.size < 3:
        raise MeasureError("time, VSW and CHOP must be arrays of one length, three points or more")
    extremes = _extremes(time, vsw)
    if len(extremes) < 3:
        raise MeasureError("VSW has fewer than two half periods between its peaks and troughs")
    mids = {"rise": [], "fall": []}
    for start, stop in zip(extremes[:-1], extremes[1:]):
        direction = "rise" if vsw[stop] > vsw[start] else "fall"
        level = 0.5 * (vsw[start] + vsw[stop])
        found = crossings(time[start:stop + 1], vsw[start:stop + 1], level, direction)
        if found.size != 1:
            raise MeasureError(f"VSW crosses its mid-point {found.size} times in one half period")
        mids[direction].append(found[0])
    periods = np.diff(mids["rise"])
    if periods.size == 0:
        raise MeasureError("VSW has no full period")
    period_mean = float(periods.mean())
    delays = []
    for direction in ("rise", "fall"):
        starts = np.asarray(mids[direction])
        for when in crossings(time, chop, chop_threshold, direction):
            before = starts[starts <= when]
            if before.size == 0 or when > starts[-1] + 0.5 * period_mean:
                continue
            delay = when - before[-1]
            if delay > 0.25 * period_mean:
                raise MeasureError(f"the CHOP edge at {when:.4g} s lies a quarter period or more after its mid-point")
            delays.append(delay)
    if len(delays) < 4:
        raise MeasureError(f"only {len(delays)} CHOP edges follow a mid-point crossing; four or more are needed")
    return np.asarray(delays), period_mean


def chop_placement_pct(time, vsw, chop, chop_threshold, nominal_delay):
    """Worst CHOP edge placement from the triangle's mid-point crossing, less the nominal delay, in % of the period."""
    delays, period_mean = chop_delays(time, vsw, chop, chop_threshold)
    return float(100 * np.abs(delays - nominal_delay).max() / period_mean)


def demodulated_amplitude(time, signal, reference):
    """Mean of signal times the sign of reference over the record, so a square in phase with reference gives its amplitude.

    Give a record of whole periods of reference: a square in quadrature with it then gives 0.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if not (time.shape == signal.shape == reference.shape) or time.size < 3:
        raise MeasureError("time, signal and reference must be arrays of one length, three points or more")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the signal has a value that is not finite")
    product = (signal - np.trapezoid(signal, time) / (time[-1] - time[0])) * np.sign(reference)
    return float(np.trapezoid(product, time) / (time[-1] - time[0]))


def whole_periods(time, value, level):
    """Periods between successive rising crossings of level, with the first and last of those crossings."""
    rising = crossings(time, value, level, "rise")
    if rising.size < 3:
        raise MeasureError(f"{rising.size} rising crossings of {level} V; two whole periods need three")
    return np.diff(rising), float(rising[0]), float(rising[-1])


def settled_period(time, value, level, tolerance):
    """Mean period over the whole periods between rising crossings of level.

    The first and last periods must agree within tolerance (a fraction of the mean), which shows that the
    oscillator had settled. Returns the mean period, the first and last periods, and the times of the first
    and last crossings that bound them.
    """
    periods, start, stop = whole_periods(time, value, level)
    mean = float(periods.mean())
    drift = abs(periods[-1] - periods[0]) / mean
    if drift > tolerance:
        raise MeasureError(f"the first period ({periods[0] * 1e9:.3f} ns) and the last ({periods[-1] * 1e9:.3f} ns) "
                           f"differ by {drift:.2e} of the mean, more than {tolerance:.1e}, so the oscillator has not settled")
    return mean, float(periods[0]), float(periods[-1]), start, stop


def _window(time, signals, start, stop):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if any(array.shape != time.shape for array in arrays) or time.size < 3:
        raise MeasureError("time and every signal must be arrays of one length, three points or more")
    if not all(np.all(np.isfinite(array)) for array in [time, *arrays]):
        raise MeasureError("a time or signal value is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the record "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError("fewer than three points inside the window")
    return time[inside], [array[inside] for array in arrays]


def swing_vpp(time, value, start, stop):
    """Peak-to-peak of value between start and stop, in its own unit."""
    _, (window,) = _window(time, [value], start, stop)
    return float(window.max() - window.min())


def turn_spike(time, vsw, vread, start, stop):
    """Largest excursion of vread beyond the square that the triangle vsw drives through CP, and the square's amplitude.

    Between start and stop, the record is cut into half periods at vsw's peaks and troughs. The square's level in
    each half period is the median of its middle half. Around each turn that has a whole half period on both
    sides, from the middle of one to the middle of the next, vread may move between the two levels, and
    anything beyond them counts as spike.
    Returns the worst spike and the mean half step between adjacent levels, in the unit of vread.
    """
    time, (vsw, vread) = _window(time, [vsw, vread], start, stop)
    if vsw.max() - vsw.min() <= 0:
        raise MeasureError("VSW is flat in the window, so it has no turns")
    extremes = _extremes(time, vsw)
    if len(extremes) < 3:
        raise MeasureError(f"VSW turns {len(extremes)} times in the window; two half periods need three turns")
    levels = []
    middles = []
    for first, last in zip(extremes[:-1], extremes[1:]):
        begin, end = time[first], time[last]
        core = (time >= begin + 0.25 * (end - begin)) & (time <= begin + 0.75 * (end - begin))
        if core.sum() < 2:
            raise MeasureError("a half period has fewer than two points in its middle half")
        levels.append(float(np.median(vread[core])))
        middles.append(0.5 * (begin + end))
    steps = np.abs(np.diff(levels))
    amplitude = float(0.5 * steps.mean())
    if amplitude <= 0:
        raise MeasureError("the square has the same level on both slopes, so its amplitude is zero")
    spike = 0.0
    for index in range(len(levels) - 1):
        low, high = sorted(levels[index:index + 2])
        span = (time >= middles[index]) & (time <= middles[index + 1])
        beyond = np.maximum(vread[span] - high, low - vread[span])
        spike = max(spike, float(beyond.max()))
    return spike, amplitude
