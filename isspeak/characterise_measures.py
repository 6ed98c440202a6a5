"""Measures of the characterisation runs."""

import math

import numpy as np

from . import bits


def _arrays(*columns):
    """Return float arrays of equal length; raise on a short, unequal or non-finite column."""
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if len({len(array) for array in arrays}) != 1:
        raise ValueError("columns differ in length")
    if len(arrays[0]) < 2:
        raise ValueError("fewer than two points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("non-finite value")
    return arrays


def crossing(time, wave, level, edge, after=None):
    """Return the first time after `after` at which wave crosses level on a rising or falling edge."""
    time, wave = _arrays(time, wave)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r} is neither rise nor fall")
    times = bits.crossings(time, wave, level, rising=edge == "rise")
    if after is not None:
        times = times[times > after]
    if not len(times):
        raise ValueError(f"no {edge} crossing of {level:g}" + (f" after {after:g}" if after is not None else ""))
    return float(times[0])


def window_mean(time, wave, begin, end):
    """Return the time average of wave over [begin, end]."""
    time, wave = _arrays(time, wave)
    if not begin < end or begin < time[0] or end > time[-1]:
        raise ValueError(f"window {begin:g} to {end:g} outside the data {time[0]:g} to {time[-1]:g}")
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise ValueError("fewer than two points in the window")
    grid = np.linspace(begin, end, 201)
    return float(np.mean(np.interp(grid, time, wave)))


def sampled(time, wave, start, step, count, base=0.0):
    """Return wave less base at start + k*step for k below count."""
    time, wave = _arrays(time, wave)
    points = start + step * np.arange(count)
    if points[0] < time[0] or points[-1] > time[-1]:
        raise ValueError(f"samples from {points[0]:g} to {points[-1]:g} leave the data")
    return (np.interp(points, time, wave) - base).tolist()


def edge_pulse(time, wave, fall_at, rise_at, one, zero, ui, step, count):
    """Return the response to one zero bit, built from a falling and a later rising edge of a wave.

    fall_at and rise_at are the launch instants of the last one-to-zero and the first zero-to-one
    edge. The two edges' step responses, s_fall = wave - one and s_rise = wave - zero, are each
    held at their last value beyond the other edge, and the pulse is the mean of the two edges'
    own pulses, (s_fall(t) - s_fall(t - ui) - s_rise(t) + s_rise(t - ui)) / 2, sampled every step
    from t = 0. Its whole-UI samples therefore sum to zero - one exactly, which a single measured
    bit does not when the driver's rising and falling edges differ in delay.
    """
    time, wave = _arrays(time, wave)
    if not fall_at + ui < rise_at:
        raise ValueError("the zero run must be longer than one UI")
    points = step * np.arange(count)
    if fall_at < time[0] or time[-1] < rise_at + (rise_at - fall_at):
        raise ValueError("the data ends before the rising edge has settled as long as the falling one")

    def response(start, level, end):
        def at(offset):
            instants = np.minimum(start + offset, end)
            values = np.interp(instants, time, wave) - level
            return np.where(offset < 0, 0.0, values)
        return at

    falling = response(fall_at, one, rise_at)
    rising = response(rise_at, zero, time[-1])
    pulse = (falling(points) - falling(points - ui) - rising(points) + rising(points - ui)) / 2
    return pulse.tolist()


def zero_crossing(x, y):
    """Return the x at which y first changes sign, interpolated; raise if it never does."""
    x, y = _arrays(x, y)
    if np.any(np.diff(x) <= 0):
        raise ValueError("x does not rise")
    change = np.nonzero(np.sign(y[:-1]) * np.sign(y[1:]) <= 0)[0]
    change = [k for k in change if y[k] != y[k + 1] or y[k] == 0]
    if not change:
        raise ValueError("y never changes sign")
    k = change[0]
    if y[k] == y[k + 1]:
        return float(x[k])
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def slope_near(x, y, centre, span):
    """Return (intercept at centre, slope) of a least-squares line through the points within span of centre."""
    x, y = _arrays(x, y)
    inside = np.abs(x - centre) <= span
    if inside.sum() < 3:
        raise ValueError(f"fewer than three points within {span:g} of {centre:g}")
    slope, intercept = np.polyfit(x[inside] - centre, y[inside], 1)
    return float(intercept), float(slope)


def table_at(x, y, points):
    """Return y interpolated at points; raise if a point lies outside x."""
    x, y = _arrays(x, y)
    if np.any(np.diff(x) <= 0):
        raise ValueError("x does not rise")
    points = np.asarray(points, dtype=float)
    if points.min() < x[0] or points.max() > x[-1]:
        raise ValueError(f"points from {points.min():g} to {points.max():g} leave the table {x[0]:g} to {x[-1]:g}")
    return np.interp(points, x, y).tolist()


def pole_hz(frequency, magnitude):
    """Return the frequency at which magnitude first falls 3 dB below its lowest-frequency value."""
    frequency, magnitude = _arrays(frequency, magnitude)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency does not rise from above zero")
    if magnitude[0] <= 0:
        raise ValueError("no response at the lowest frequency")
    corner = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < corner)[0]
    if not len(below):
        raise ValueError("the response never falls 3 dB")
    k = below[0]
    if k == 0:
        raise ValueError("the response is already 3 dB down at the first point")
    # interpolate on log frequency and dB
    low, high = 20 * np.log10(magnitude[k - 1:k + 1])
    target = 20 * math.log10(corner)
    share = (low - target) / (low - high)
    logs = np.log10(frequency[k - 1:k + 1])
    return float(10 ** (logs[0] + share * (logs[1] - logs[0])))


def gm_over_c(frequency, imaginary, low, high):
    """Return gm/C of an integrator from the imaginary part of its AC gain, signed.

    Above its pole an integrator's gain is gm/(j*w*C), whose imaginary part is -gm/(w*C). The median
    over the band from low to high is returned; the band must hold at least three points.
    """
    frequency, imaginary = _arrays(frequency, imaginary)
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 3:
        raise ValueError(f"fewer than three points from {low:g} to {high:g} Hz")
    return float(np.median(-2 * math.pi * frequency[inside] * imaginary[inside]))


def slope(time, wave, begin, end):
    """Return the least-squares slope of wave over [begin, end], per second."""
    time, wave = _arrays(time, wave)
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 3:
        raise ValueError(f"fewer than three points from {begin:g} to {end:g}")
    return float(np.polyfit(time[inside] - begin, wave[inside], 1)[0])


def time_constant(time, wave, begin, end):
    """Return the time constant of wave's exponential approach to its final value over [begin, end].

    The final value is the mean of the window's last tenth. ln|wave - final| is fitted where the
    distance lies between 80% and 10% of its starting value.
    """
    time, wave = _arrays(time, wave)
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 20:
        raise ValueError(f"fewer than twenty points from {begin:g} to {end:g}")
    t, y = time[inside], wave[inside]
    final = float(np.mean(y[t >= end - (end - begin) / 10]))
    distance = np.abs(y - final)
    start = distance[0]
    if start <= 0:
        raise ValueError("the wave starts at its final value")
    used = (distance <= 0.8 * start) & (distance >= 0.1 * start)
    first_low = np.nonzero(distance < 0.1 * start)[0]
    if len(first_low):
        used &= np.arange(len(t)) < first_low[0]
    if used.sum() < 5:
        raise ValueError("too few points on the exponential")
    rate = np.polyfit(t[used], np.log(distance[used]), 1)[0]
    if rate >= 0:
        raise ValueError("the wave does not approach its final value")
    return float(-1 / rate)


def flip_bracket(steps, decisions):
    """Return the two step instants between which a sampler's decision flips.

    steps are the step instants of a sweep and decisions +1 or -1 (0 for a decision that did not
    resolve, which is left out). Exactly one change of decision must remain.
    """
    steps, decisions = _arrays(steps, decisions)
    order = np.argsort(steps)
    steps, decisions = steps[order], decisions[order]
    if np.any(~np.isin(decisions, (-1, 0, 1))):
        raise ValueError("decisions must be -1, 0 or +1")
    known = decisions != 0
    steps, decisions = steps[known], decisions[known]
    changes = np.nonzero(np.diff(decisions) != 0)[0]
    if len(changes) != 1:
        raise ValueError(f"{len(changes)} changes of decision in the sweep, one expected")
    k = changes[0]
    return float(steps[k]), float(steps[k + 1])


def flip_instant(steps, decisions):
    """Return the midpoint of the two step instants between which a sampler's decision flips."""
    before, after = flip_bracket(steps, decisions)
    return (before + after) / 2


def swing(wave):
    """Return the half peak-to-peak amplitude and the mid-level of a differential wave."""
    (wave,) = _arrays(wave)
    return float((wave.max() - wave.min()) / 2), float((wave.max() + wave.min()) / 2)


def threshold_swing(swings, margins):
    """Return the swing at which the margin reaches zero, on the line through two (swing, margin) points.

    The line is extended beyond the points when the margin stays on one side, because the tap-1
    comparator never trips at the nominal swing.
    """
    (low_swing, high_swing), (low_margin, high_margin) = swings, margins
    if not all(math.isfinite(value) for value in (*swings, *margins)):
        raise ValueError("non-finite point")
    if high_swing == low_swing or high_margin == low_margin:
        raise ValueError("the two points do not define a line")
    found = low_swing - low_margin * (high_swing - low_swing) / (high_margin - low_margin)
    if found <= 0:
        raise ValueError(f"the margin never rises with the swing (zero at {found:g})")
    return float(found)


def corr_gain(offset_plus, offset_minus, step):
    """Return the pad-referred gain of the correction from the crossings at corr diff +step and -step.

    The crossing is the pad less vref at which the stage's output is zero. A correction that acts
    like pad - vref moves the crossing down, so the gain is positive.
    """
    if step <= 0:
        raise ValueError("step must be positive")
    return float(-(offset_plus - offset_minus) / (2 * step))


def loop_tau(cap, gm, cells, detector_gain, amplifier_gain, correction_gain):
    """Return the offset loop's time constant from its parts; negative when the loop runs away.

    The correction moves at cells*gm/cap times the detector difference, which is detector_gain
    times the tap's mid-level, which is amplifier_gain times the pad-referred offset, which the
    correction sets through correction_gain.
    """
    product = cells * gm * detector_gain * amplifier_gain * correction_gain
    if product == 0 or cap <= 0:
        raise ValueError("a part of the loop is zero")
    return float(-cap / product)


def held_fraction(time, wave, level, begin, end):
    """Return the share of [begin, end] during which wave lies above level, from its interpolated crossings."""
    time, wave = _arrays(time, wave)
    if not begin < end or begin < time[0] or end > time[-1]:
        raise ValueError(f"window {begin:g} to {end:g} outside the data {time[0]:g} to {time[-1]:g}")
    edges = [(float(t), True) for t in bits.crossings(time, wave, level, rising=True)]
    edges += [(float(t), False) for t in bits.crossings(time, wave, level, rising=False)]
    above = float(np.interp(begin, time, wave)) > level
    start = begin if above else None
    total = 0.0
    for moment, rising in sorted(edges):
        if not begin < moment < end:
            continue
        if rising and start is None:
            start = moment
        elif not rising and start is not None:
            total += moment - start
            start = None
    if start is not None:
        total += end - start
    return total / (end - begin)


def activity_times(time, q_even, q_odd, run_hold, level):
    """Return (latency, release) of activity_hold from its inputs and output.

    A transition of the decided bits is a crossing of q_even or q_odd after which the two differ.
    Latency runs from the last transition before run_hold first rises through level to that rise,
    release from the first transition after the rise to run_hold's next fall. run_hold must start low.
    """
    time, q_even, q_odd, run_hold = _arrays(time, q_even, q_odd, run_hold)
    if run_hold[0] > level:
        raise ValueError("run_hold starts high")
    transitions = []
    for wave in (q_even, q_odd):
        for rising in (True, False):
            for moment in bits.crossings(time, wave, level, rising=rising):
                after = min(np.searchsorted(time, moment) + 1, len(time) - 1)
                if (q_even[after] > level) != (q_odd[after] > level):
                    transitions.append(float(moment))
    transitions = np.sort(transitions)
    rise = crossing(time, run_hold, level, "rise")
    before = transitions[transitions < rise]
    if not len(before):
        raise ValueError("run_hold rises before any transition")
    resumed = transitions[transitions > rise]
    if not len(resumed):
        raise ValueError("no transition after run_hold rises")
    fall = crossing(time, run_hold, level, "fall", after=float(resumed[0]))
    if crossing(time, run_hold, level, "fall", after=rise) < resumed[0]:
        raise ValueError("run_hold falls before transitions resume")
    return rise - float(before[-1]), fall - float(resumed[0])
