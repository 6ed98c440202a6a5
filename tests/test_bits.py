"""Sampler bit reading and comparison tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from isspeak.bits import compare, crossings, merge, read_sampler  # noqa: E402
from isspeak.prbs import prbs  # noqa: E402

UI = 62.5e-12
VDD = 0.7
START = 100e-12
SENT = prbs(7, 180)


def ramp(time, edges, levels, width=10e-12):
    """Piecewise-linear wave that moves to levels[k] over width, centred on edges[k]."""
    points_t, points_v = [time[0]], [levels[0]]
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        points_t += [edge - width / 2, edge + width / 2]
        points_v += [before, after]
    points_t.append(time[-1])
    points_v.append(levels[-1])
    return np.interp(time, points_t, points_v)


def lane(latency_ui=3.4, phase_ui=0.5, flip=(), swap=False, drop_edge=None):
    """Synthetic sampler outputs: received bit n is decided on the clock edge latency_ui after launch."""
    time = np.arange(0, START + 175 * UI, 0.5e-12)
    clock_edges = START + (np.arange(0, 175) + phase_ui) * UI
    received = [bit ^ (n in flip) for n, bit in enumerate(SENT)]
    waves = {}
    for name, parity in (("even", 0), ("odd", 1)):
        rising = clock_edges[parity::2]
        if drop_edge is not None:
            rising = np.array([edge for edge in rising if abs(edge - drop_edge) > UI])
        edges = np.sort(np.concatenate([rising, rising + UI]))
        clock = ramp(time, edges, [0.0] + [VDD, 0.0] * len(rising))
        # decision lands 30 ps after the edge that samples bit round(edge - launch - latency)
        decided = []
        for edge in rising:
            n = int(round((edge - START) / UI - latency_ui))
            decided.append(received[n] if 0 <= n < len(received) else 0)
        q = ramp(time, rising + 30e-12, [0.0] + [VDD * bit for bit in decided])
        qb = VDD - q
        waves[name] = (clock, qb, q) if swap else (clock, q, qb)
    return time, waves


def run(time, waves, latency_bits=6):
    even = read_sampler(time, *waves["even"], VDD, UI)
    odd = read_sampler(time, *waves["odd"], VDD, UI)
    return compare(merge(even, odd), SENT, START, UI, first=32, count=127, latency_bits=latency_bits)


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, wave, 0.5) == pytest.approx([0.5, 2.5])
    assert crossings(time, wave, 0.5, rising=False) == pytest.approx([1.5])


def test_clean_lane_has_no_errors():
    print("clean lane")
    errors, compared, latency = run(*lane())
    assert (errors, compared) == (0, 127)
    assert latency == pytest.approx(3.5, abs=0.3)


def test_flipped_bits_are_counted():
    print("three flipped bits inside the window, one before it")
    errors, compared, _ = run(*lane(flip={10, 40, 41, 100}))
    assert (errors, compared) == (3, 127)


def test_swapped_latch_outputs_fail():
    print("q and qb swapped")
    errors, _, _ = run(*lane(swap=True))
    assert errors > 30


@pytest.mark.parametrize("latency_ui", [2.4, 4.4])
def test_alignment_picks_the_true_latency_in_either_order(latency_ui):
    print(f"latency {latency_ui} UI in a window of 6 UI")
    errors, _, latency = run(*lane(latency_ui=latency_ui))
    assert errors == 0
    assert latency == pytest.approx(latency_ui + 0.1, abs=0.3)


def test_latency_outside_window_reads_errors():
    errors, _, _ = run(*lane(latency_ui=5.4), latency_bits=3)
    assert errors > 30


def test_missing_clock_edge_fails():
    with pytest.raises(ValueError):
        run(*lane(drop_edge=START + 90.5 * UI))


def test_unresolved_latch_counts_as_error():
    time, waves = lane()
    clock, q, qb = waves["even"]
    stuck = (time > START + 80 * UI) & (time < START + 84 * UI)
    q, qb = q.copy(), qb.copy()
    q[stuck] = qb[stuck] = VDD / 2
    waves["even"] = (clock, q, qb)
    errors, _, _ = run(time, waves)
    assert errors == 2


def test_no_clock_fails():
    time, waves = lane()
    flat = np.zeros_like(time)
    with pytest.raises(ValueError):
        read_sampler(time, flat, waves["even"][1], waves["even"][2], VDD, UI)


def test_short_run_fails():
    time, waves = lane()
    short = time < START + 120 * UI
    cut = {name: tuple(wave[short] for wave in parts) for name, parts in waves.items()}
    with pytest.raises(ValueError):
        run(time[short], cut)
