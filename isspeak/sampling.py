"""Trained sampling instant, bit order and preset drift."""

import numpy as np

from . import bits


def compare_in_order(even, odd, bit_order, sent, start, ui, first, count, latency_bits):
    """Count errors with the two samplers' reads paired in the trained bit order.

    The deserializer puts one sampler's read first in each pair: clk's sampler for bit order 0 and
    clkb's for bit order 1. Its pairs start on the even sent bits, because the TX die's word clock
    launches both the data and the forwarded clock. The reads are first aligned in time order with
    bits.compare. When the even bit falls on the other sampler, the trained order swaps the two
    bits of every pair, and the errors are counted again with each read held against the other
    bit of its pair. Returns (errors, compared, latency in UI of the first compared bit).
    """
    if bit_order not in (0, 1):
        raise ValueError(f"bit order {bit_order} is neither 0 nor 1")
    samples = bits.merge([(edge, bit, 0) for edge, bit in even], [(edge, bit, 1) for edge, bit in odd])
    errors, compared, latency = bits.compare([sample[:2] for sample in samples], sent, start, ui, first,
                                             count, latency_bits)

    # find the read aligned with the first compared bit
    edges = np.array([sample[0] for sample in samples])
    index = int(np.argmin(np.abs(edges - (start + (first + latency) * ui))))
    sampler = samples[index][2]
    if (sampler == bit_order) == (first % 2 == 0):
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
