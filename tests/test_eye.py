"""Eye measurement tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from isspeak.eye import closure_pct, measure  # noqa: E402
from isspeak.prbs import prbs  # noqa: E402

UI = 62.5e-12
START = 100e-12
SENT = prbs(7, 180)
LATENCY = 3.3 * UI
JITTER = 0.1 * UI


def nrz(amplitude=0.1, weak=None, length=175):
    """Ideal NRZ of +-amplitude with 0.2 UI ramps, each edge moved early or late by 0.1 UI.

    The eye is 2*amplitude high and 0.8 UI wide, centred 0.5 UI after the delayed launch. A weak
    bit (index, level) sits at a lower level than the others.
    """
    time = np.arange(0, START + length * UI, 0.25e-12)
    levels = [amplitude if bit else -amplitude for bit in SENT]
    if weak is not None:
        levels[weak[0]] = weak[1]
    points_t, points_v = [0.0], [levels[0]]
    late = early = 0
    for n in range(1, len(SENT)):
        boundary = START + n * UI + LATENCY
        shift = JITTER if (n * 7) % 3 == 0 else -JITTER
        if SENT[n] != SENT[n - 1]:
            late += shift > 0
            early += shift < 0
        points_t += [boundary + shift - 0.1 * UI, boundary + shift + 0.1 * UI]
        points_v += [levels[n - 1], levels[n]]
    assert late > 10 and early > 10
    return time, np.interp(time, points_t, points_v)


def eye(time, wave, latency_bits=6):
    return measure(time, wave, SENT, START, UI, first=32, count=127, latency_bits=latency_bits)


def test_known_eye():
    print("0.2 V by 0.8 UI eye")
    result = eye(*nrz())
    assert result["height"] == pytest.approx(0.2, abs=0.002)
    assert result["width_ui"] == pytest.approx(0.8, abs=0.01)
    assert 3.4 < result["offset"] / UI < 4.2
    assert result["centre"] / UI == pytest.approx(3.8, abs=0.02)


def test_height_scales_with_amplitude():
    assert eye(*nrz(amplitude=0.05))["height"] == pytest.approx(0.1, abs=0.002)


def test_inverted_eye_reads_closed():
    time, wave = nrz()
    result = eye(time, -wave)
    assert result["height"] < -0.1
    assert result["width_ui"] == 0.0


@pytest.mark.parametrize("index", [40, 150])
def test_weakest_bit_sets_height_in_either_place(index):
    level = 0.06 if SENT[index] else -0.06
    print(f"weak bit at {index}")
    assert eye(*nrz(weak=(index, level)))["height"] == pytest.approx(0.16, abs=0.002)


def test_short_waveform_fails():
    with pytest.raises(ValueError):
        eye(*nrz(length=150))


def test_unequal_arrays_fail():
    time, wave = nrz()
    with pytest.raises(ValueError):
        eye(time, wave[:-5])


def test_constant_bits_fail():
    time, wave = nrz()
    with pytest.raises(ValueError):
        measure(time, wave, [1] * 180, START, UI, 32, 127, 6)


def test_closure_both_orders():
    assert closure_pct(80e-3, 100e-3) == pytest.approx(20)
    assert closure_pct(100e-3, 80e-3) == pytest.approx(-25)


def test_closure_of_closed_quiet_eye_fails():
    with pytest.raises(ValueError):
        closure_pct(0.05, 0.0)
    with pytest.raises(ValueError):
        closure_pct(0.05, float("nan"))
