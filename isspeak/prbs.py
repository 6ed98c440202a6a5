"""PRBS sequences and their PWL sources."""

# feedback taps (polynomial exponents)
TAPS = {5: (5, 3), 7: (7, 6), 9: (9, 5), 11: (11, 9), 15: (15, 14)}


def prbs(order, count, seed=None):
    """Return count bits of the Fibonacci LFSR x^order + x^tap + 1, starting from seed."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}")
    high, low = TAPS[order]
    mask = (1 << order) - 1
    state = mask if seed is None else seed
    if not 0 < state <= mask:
        raise ValueError(f"seed {seed} is outside 1..{mask}")
    bits = []
    for _ in range(count):
        new = ((state >> (high - 1)) ^ (state >> (low - 1))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return bits


def pwl_points(bits, ui, edge, start, low, high):
    """Return (time, volts) corners of an NRZ waveform whose bit n spans start + n*ui.

    Each transition is a linear ramp of length edge centred on the bit boundary.
    """
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge} must lie between 0 and the UI {ui}")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    level = [low, high]
    points = [(0.0, level[bits[0]])]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            boundary = start + n * ui
            points.append((boundary - edge / 2, level[bits[n - 1]]))
            points.append((boundary + edge / 2, level[bits[n]]))
    return points


def pwl_card(name, positive, negative, points):
    """Return an ngspice PWL voltage source line; a level given as text is a parameter expression."""
    words = []
    for time, volts in points:
        level = f"{{{volts}}}" if isinstance(volts, str) else f"{volts:.6g}"
        words.append(f"{time * 1e12:.3f}p {level}")
    lines = [f"{name} {positive} {negative} PWL("]
    for first in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[first:first + 6]))
    lines.append("+ )")
    return "\n".join(lines)
