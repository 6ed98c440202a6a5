"""Trained sampling instant, sampler pairing and preset drift."""

import numpy as np

from . import bits


def even_sampler(slip):
    """Return the sampler that reads the even sent bits at a trained slip: 0 for clk, 1 for clkb.

    The deserializer starts each word slip samples after its boundary at slip 0, and clk and clkb
    samples alternate, clk's on the even ones. A word starts on an even sent bit, because the TX die's
    word clock launches both the data and the forwarded clock, so an odd slip puts it on clkb.
    """
    if isinstance(slip, bool) or not isinstance(slip, (int, np.integer)) or not 0 <= slip <= 15:
        raise ValueError(f"slip {slip!r} is not a whole number of bits from 0 to 15")
    return int(slip) % 2


def slip_sample(clk_instant, clkb_skew, slip, centre, ui):
    """Return (instant, sampler) of the sample that reads an even sent bit at a trained slip.

    The sample that reads bit b is b + m with m = slip modulo 16, and it falls m UI plus clk_instant
    after b's launch, clkb_skew later on clkb. Of the candidates 16 UI apart the one nearest the eye
    centre is taken. The instant and centre are after the bit's launch.
    """
    sampler = even_sampler(slip)
    values = (clk_instant, clkb_skew, centre, ui)
    if not all(np.isfinite(value) for value in values):
        raise ValueError(f"sampling instant from non-finite values {values}")
    if not ui > 0:
        raise ValueError(f"UI {ui} must be positive")
    candidates = [(slip + 16 * wrap) * ui + clk_instant + (clkb_skew if sampler else 0.0) for wrap in range(-4, 4)]
    return min(candidates, key=lambda instant: abs(instant - centre)), sampler


def compare_at_slip(even, odd, slip, sent, start, ui, first, count, latency_bits):
    """Count errors with the two samplers' reads paired as the trained slip pairs them.

    even and odd are the reads of clk's and clkb's samplers. The deserializer's pairs start on the
    even sent bits, read by the sampler that even_sampler gives for the slip. The reads are first
    aligned in time order with bits.compare. When the even bit falls on the other sampler, the slip
    swaps the two bits of every pair, and the errors are counted again with each read held against
    the other bit of its pair. Returns (errors, compared, latency in UI of the first compared bit).
    """
    first_sampler = even_sampler(slip)
    samples = bits.merge([(edge, bit, 0) for edge, bit in even], [(edge, bit, 1) for edge, bit in odd])
    errors, compared, latency = bits.compare([sample[:2] for sample in samples], sent, start, ui, first,
                                             count, latency_bits)

    # find the read aligned with the first compared bit
    edges = np.array([sample[0] for sample in samples])
    index = int(np.argmin(np.abs(edges - (start + (first + latency) * ui))))
    sampler = samples[index][2]
    if (sampler == first_sampler) == (first % 2 == 0):
        return errors, compared, latency

    # count again with every pair swapped
    swapped = 0
    for bit in range(first, first + count):
        partner = index + (bit ^ 1) - first
        if not 0 <= partner < len(samples):
            raise ValueError(f"bit {bit ^ 1} has no read to pair with bit {bit}")
        swapped += samples[partner][1] != sent[bit]
    return swapped, compared, latency


def offset_ui(latency_ui, aperture_s, centre_s, ui):
    """Return the distance of the sampling instant from the eye centre, in UI.

    The instant is the sampler's clock edge (latency_ui after the bit's launch) plus the sampler's
    aperture delay. The eye centre is in seconds after the bit's launch, in the same reference.
    """
    values = (latency_ui, aperture_s, centre_s, ui)
    if not all(np.isfinite(value) for value in values):
        raise ValueError(f"sampling offset from non-finite values {values}")
    if not ui > 0:
        raise ValueError(f"unit interval {ui} is not positive")
    return abs(latency_ui + aperture_s / ui - centre_s / ui)


def drift(time, values, begin, end):
    """Return the slope of values over begin .. end, in units per second, from a straight-line fit.

    A fit over the whole window reads the slow drift through the ripple that the data leaves.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise ValueError("time and values differ in length")
    if not end > begin:
        raise ValueError(f"window {begin} .. {end} is empty")
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three points in the window")
    if time[inside][0] - begin > 0.01 * (end - begin) or end - time[inside][-1] > 0.01 * (end - begin):
        raise ValueError("the waveform does not cover the window")
    if not np.all(np.isfinite(values[inside])):
        raise ValueError("non-finite values in the window")
    return np.polyfit(time[inside] - begin, values[inside], 1)[0]


def preset_distance(slope, tau, gain=1.0):
    """Return how far a preset sits from its loop's equilibrium, |slope * tau * gain|.

    A first-order loop moves at (equilibrium - value) / tau, so the drift rate times tau is the
    distance. gain refers the distance elsewhere, for example from correction volts to the pad.
    """
    for name, value in (("slope", slope), ("tau", tau), ("gain", gain)):
        if not np.isfinite(value):
            raise ValueError(f"{name} is {value}")
    if not tau > 0:
        raise ValueError(f"time constant {tau} is not positive")
    return abs(slope * tau * gain)
