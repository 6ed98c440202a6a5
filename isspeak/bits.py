"""Sampler bits against the sent sequence."""

import numpy as np


def crossings(time, signal, level, rising=True):
    """Return the interpolated times at which signal crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    share = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def read_sampler(time, clock, q, qb, vdd, ui, read_share=0.85):
    """Read one sampler's latch once after each rising clock edge.

    The latch holds from one rising edge to the next, two UI at half rate. It is read at read_share
    of that interval, after the decision has settled and before the next one starts. Returns a list
    of (edge time, bit), with None for a latch that is not at full swing.
    """
    edges = crossings(time, clock, vdd / 2)
    if len(edges) < 2:
        raise ValueError("fewer than two rising clock edges")
    samples = []
    for first, edge in enumerate(edges):
        interval = min(edges[first + 1] - edge, 2 * ui) if first + 1 < len(edges) else 2 * ui
        moment = edge + read_share * interval
        if moment > time[-1]:
            break
        difference = np.interp(moment, time, q) - np.interp(moment, time, qb)
        bit = None if abs(difference) < vdd / 2 else int(difference > 0)
        samples.append((edge, bit))
    return samples


def merge(even, odd):
    """Interleave the two samplers' reads by edge time."""
    return sorted(even + odd, key=lambda sample: sample[0])


def compare(samples, sent, start, ui, first, count, latency_bits):
    """Align the samples with the sent bits and count errors over bits first .. first + count - 1.

    Bit n leaves the transmitter at start + n*ui. A sample at time t is a candidate for bit n when
    t - (start + n*ui) lies within latency_bits UI. Every whole-sample shift that keeps all compared
    bits within that window is tried, and the one with the fewest errors is kept. An unresolved
    latch counts as an error, and the compared samples must follow each other one UI apart (within
    half a UI), so a missing or doubled clock edge fails. Returns (errors, compared, latency in UI of the first compared bit).
    """
    if first + count > len(sent):
        raise ValueError(f"only {len(sent)} bits were sent, {first + count} are needed")
    edges = np.array([edge for edge, _ in samples])
    best = None
    for shift in range(-len(samples), len(samples)):
        index = np.arange(first, first + count) + shift
        if index[0] < 0 or index[-1] >= len(samples):
            continue
        latency = edges[index] - (start + np.arange(first, first + count) * ui)
        if np.any(latency < 0) or np.any(latency > latency_bits * ui):
            continue
        steps = np.diff(edges[index])
        if np.any(steps < 0.5 * ui) or np.any(steps > 1.5 * ui):
            continue
        errors = sum(samples[i][1] != sent[n] for i, n in zip(index, range(first, first + count)))
        if best is None or errors < best[0]:
            best = (errors, count, latency[0] / ui)
    if best is None:
        raise ValueError("no alignment puts every compared bit inside the latency window")
    return best
