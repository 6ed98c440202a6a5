"""Supply energy per bit."""

import numpy as np


def per_bit(time, supplies, begin, end, bits):
    """Return the energy drawn from the supplies between begin and end, divided by bits, in joules.

    supplies is a list of (volts, current) pairs, current in amperes flowing out of the supply into
    the circuit, as a scalar or an array over time.
    """
    time = np.asarray(time, dtype=float)
    if not supplies:
        raise ValueError("no supplies")
    if bits <= 0:
        raise ValueError("no bits in the window")
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError(f"window {begin:g} to {end:g} s lies outside the waveform")
    inside = (time > begin) & (time < end)
    grid = np.concatenate([[begin], time[inside], [end]])
    total = 0.0
    for volts, current in supplies:
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise ValueError("a supply current differs in length from the time axis")
        if not np.all(np.isfinite(current)):
            raise ValueError("a supply current is not finite")
        power = volts * np.interp(grid, time, current)
        total += np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))
    return total / bits
