"""Eye opening of a differential waveform with the sent bits known."""

import numpy as np


def edges(time, signal, sent, start, ui, first, count, offsets):
    """Return the lowest read of a sent one and the highest read of a sent zero at each offset.

    At offset d the waveform is read at start + n*ui + d for every compared bit n.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal arrays of two or more points")
    if first + count > len(sent):
        raise ValueError(f"only {len(sent)} bits were sent, {first + count} are needed")
    bits = np.array(sent[first:first + count])
    if bits.min() == bits.max():
        raise ValueError("the compared bits are all equal")
    launch = start + np.arange(first, first + count) * ui
    offsets = np.asarray(offsets, dtype=float)
    if launch[0] + offsets.min() < time[0] or launch[-1] + offsets.max() > time[-1]:
        raise ValueError("the waveform does not cover every compared bit at every offset")
    reads = np.interp(launch[None, :] + offsets[:, None], time, signal)
    return reads[:, bits == 1].min(axis=1), reads[:, bits == 0].max(axis=1)


def openings(time, signal, sent, start, ui, first, count, offsets):
    """Return the vertical opening at each offset after launch.

    The opening is the lowest read of a sent one less the highest read of a sent zero, so a
    ones-high eye opens with a positive value and an inverted one reads negative.
    """
    ones, zeros = edges(time, signal, sent, start, ui, first, count, offsets)
    return ones - zeros


def measure(time, signal, sent, start, ui, first, count, latency_bits, steps_per_ui=64):
    """Return the eye height (best offset), its width in UI, the best offset and the open span's centre.

    Offsets from zero to latency_bits UI are scanned. The width is the span of offsets around the
    best one where the opening stays positive, with both ends interpolated; it is zero for a closed
    eye.
    """
    step = ui / steps_per_ui
    offsets = np.arange(0, latency_bits * steps_per_ui + 1) * step
    opening = openings(time, signal, sent, start, ui, first, count, offsets)
    best = int(np.argmax(opening))
    height = opening[best]
    if height <= 0:
        return {"height": height, "width_ui": 0.0, "offset": offsets[best], "centre": offsets[best]}
    low = best
    while low > 0 and opening[low - 1] > 0:
        low -= 1
    high = best
    while high < opening.size - 1 and opening[high + 1] > 0:
        high += 1
    if low == 0 or high == opening.size - 1:
        raise ValueError("the open region reaches the end of the scanned offsets")
    left = offsets[low] - step * opening[low] / (opening[low] - opening[low - 1])
    right = offsets[high] + step * opening[high] / (opening[high] - opening[high + 1])
    return {"height": height, "width_ui": (right - left) / ui, "offset": offsets[best], "centre": (left + right) / 2}


def closure_pct(switching, quiet):
    """Return the share of the quiet eye height that switching aggressors close, in percent."""
    if not quiet > 0:
        raise ValueError(f"quiet eye height {quiet} is not open")
    return 100 * (1 - switching / quiet)
