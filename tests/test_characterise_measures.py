"""Characterisation measure tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from isspeak import characterise_measures as measures  # noqa: E402

PS = 1e-12


def ramp(rise_at=100 * PS, fall_at=300 * PS, edge=20 * PS, stop=400 * PS):
    """0 to 1 V pulse with linear edges centred on rise_at and fall_at."""
    time = np.arange(0, stop, 0.5 * PS)
    wave = np.interp(time, [0, rise_at - edge / 2, rise_at + edge / 2, fall_at - edge / 2, fall_at + edge / 2, stop],
                     [0, 0, 1, 1, 0, 0])
    return time, wave


def test_crossing_rise_and_fall():
    print("crossings of a pulse at 100 and 300 ps")
    time, wave = ramp()
    assert measures.crossing(time, wave, 0.5, "rise") == pytest.approx(100 * PS, abs=0.1 * PS)
    assert measures.crossing(time, wave, 0.5, "fall") == pytest.approx(300 * PS, abs=0.1 * PS)
    # a quarter of the swing is crossed 5 ps before the centre on the rise, 5 ps after on the fall
    assert measures.crossing(time, wave, 0.25, "rise") == pytest.approx(95 * PS, abs=0.1 * PS)
    assert measures.crossing(time, wave, 0.25, "fall") == pytest.approx(305 * PS, abs=0.1 * PS)


def test_crossing_after_and_missing():
    time, wave = ramp()
    with pytest.raises(ValueError):
        measures.crossing(time, wave, 0.5, "rise", after=150 * PS)
    with pytest.raises(ValueError):
        measures.crossing(time, wave, 2.0, "rise")
    with pytest.raises(ValueError):
        measures.crossing(time, wave, 0.5, "up")
    with pytest.raises(ValueError):
        measures.crossing(time, wave[:-1], 0.5, "rise")
    garbled = wave.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        measures.crossing(time, garbled, 0.5, "rise")


def test_window_mean_and_samples():
    print("mean and samples of a line")
    time = np.linspace(0, 1e-9, 1001)
    wave = 2 * time / 1e-9
    assert measures.window_mean(time, wave, 0.2e-9, 0.4e-9) == pytest.approx(0.6, abs=1e-6)
    samples = measures.sampled(time, wave, 0.1e-9, 0.1e-9, 3, base=0.2)
    assert samples == pytest.approx([0.0, 0.2, 0.4], abs=1e-9)
    with pytest.raises(ValueError):
        measures.window_mean(time, wave, 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        measures.sampled(time, wave, 0.9e-9, 0.1e-9, 3)


def test_zero_crossing_and_slope_near():
    print("line 3*(x - 0.02)")
    x = np.linspace(-0.1, 0.1, 201)
    y = 3 * (x - 0.02)
    assert measures.zero_crossing(x, y) == pytest.approx(0.02, abs=1e-9)
    intercept, gain = measures.slope_near(x, y, 0.02, 0.01)
    assert gain == pytest.approx(3.0, rel=1e-6)
    assert intercept == pytest.approx(0.0, abs=1e-9)
    assert measures.zero_crossing(x, -y) == pytest.approx(0.02, abs=1e-9)
    assert measures.slope_near(x, -y, 0.0, 0.01)[1] == pytest.approx(-3.0, rel=1e-6)
    with pytest.raises(ValueError):
        measures.zero_crossing(x, y + 1)
    with pytest.raises(ValueError):
        measures.slope_near(x, y, 0.5, 0.01)


def test_table_at():
    x = np.linspace(-0.25, 0.25, 51)
    assert measures.table_at(x, x ** 2, [-0.2, 0.0, 0.1]) == pytest.approx([0.04, 0.0, 0.01], abs=1e-3)
    with pytest.raises(ValueError):
        measures.table_at(x, x, [0.3])
    with pytest.raises(ValueError):
        measures.table_at(x[::-1], x, [0.0])


def test_pole():
    print("one pole at 10 GHz with a gain of 2")
    frequency = np.logspace(8, 12, 81)
    magnitude = 2 / np.sqrt(1 + (frequency / 10e9) ** 2)
    assert measures.pole_hz(frequency, magnitude) == pytest.approx(10e9, rel=0.02)
    assert measures.pole_hz(frequency, magnitude * 5) == pytest.approx(10e9, rel=0.02)
    with pytest.raises(ValueError):
        measures.pole_hz(frequency, np.full_like(frequency, 2.0))
    with pytest.raises(ValueError):
        measures.pole_hz(frequency[::-1], magnitude)


def test_gm_over_c_sign():
    print("integrators of gm/C = +-4e6 per second")
    frequency = np.logspace(5, 9, 81)
    for ratio in (4e6, -4e6):
        gain = ratio / (1j * 2 * math.pi * frequency + 1e3)
        assert measures.gm_over_c(frequency, gain.imag, 1e6, 3e7) == pytest.approx(ratio, rel=1e-3)
    with pytest.raises(ValueError):
        measures.gm_over_c(frequency, gain.imag, 1e10, 1e11)


def test_slope():
    time = np.linspace(0, 20e-9, 401)
    assert measures.slope(time, 0.01 - 2e3 * time, 2e-9, 20e-9) == pytest.approx(-2e3, rel=1e-6)
    with pytest.raises(ValueError):
        measures.slope(time, time, 30e-9, 40e-9)


def test_time_constant():
    print("exponential approach with tau 0.4 ns, rising and falling")
    time = np.linspace(0, 5e-9, 2001)
    rising = 0.5 - 0.2 * np.exp(-time / 0.4e-9)
    assert measures.time_constant(time, rising, 0, 5e-9) == pytest.approx(0.4e-9, rel=0.03)
    falling = 0.3 + 0.2 * np.exp(-time / 0.8e-9)
    assert measures.time_constant(time, falling, 0, 5e-9) == pytest.approx(0.8e-9, rel=0.05)
    with pytest.raises(ValueError):
        measures.time_constant(time, np.full_like(time, 0.3), 0, 5e-9)


def test_flip_instant():
    print("decisions flip between 20 and 22 ps")
    steps = np.arange(0, 40, 2) * PS
    decisions = np.where(steps < 21 * PS, 1, -1)
    assert measures.flip_instant(steps, decisions) == pytest.approx(21 * PS)
    assert measures.flip_instant(steps[::-1], decisions[::-1]) == pytest.approx(21 * PS)
    with_undecided = decisions.copy()
    with_undecided[11] = 0
    assert measures.flip_instant(steps, with_undecided) == pytest.approx(22 * PS)
    twice = decisions.copy()
    twice[3] = -1
    with pytest.raises(ValueError):
        measures.flip_instant(steps, twice)
    with pytest.raises(ValueError):
        measures.flip_instant(steps, np.ones_like(decisions))
    with pytest.raises(ValueError):
        measures.flip_instant(steps, decisions * 2)


def test_swing():
    amplitude, middle = measures.swing(np.array([0.3, -0.1, 0.25, -0.05]))
    assert amplitude == pytest.approx(0.2)
    assert middle == pytest.approx(0.1)


def test_threshold_swing():
    print("margin -40 mV at no swing, +20 mV at 0.3 V")
    assert measures.threshold_swing((0.0, 0.3), (-0.04, 0.02)) == pytest.approx(0.2)
    assert measures.threshold_swing((0.3, 0.0), (0.02, -0.04)) == pytest.approx(0.2)
    # extended beyond the points when the margin stays negative
    assert measures.threshold_swing((0.0, 0.1), (-0.04, -0.02)) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        measures.threshold_swing((0.0, 0.1), (-0.02, -0.04))
    with pytest.raises(ValueError):
        measures.threshold_swing((0.1, 0.1), (-0.02, 0.04))


def test_corr_gain_sign():
    print("a correction of +40 mV moves the crossing to -11 mV")
    assert measures.corr_gain(-0.011, 0.011, 0.04) == pytest.approx(0.275)
    assert measures.corr_gain(0.011, -0.011, 0.04) == pytest.approx(-0.275)
    with pytest.raises(ValueError):
        measures.corr_gain(0.0, 0.0, 0.0)


def test_loop_tau():
    print("3.2 pF, 8 cells of -7.4 uA/V, detector 1, amplifier 1.6, correction 0.27")
    tau = measures.loop_tau(3.2e-12, -7.4e-6, 8, 1.0, 1.6, 0.27)
    assert tau == pytest.approx(3.2e-12 / (8 * 7.4e-6 * 1.6 * 0.27), rel=1e-9)
    assert tau == pytest.approx(125e-9, rel=0.01)
    assert measures.loop_tau(3.2e-12, -7.4e-6, 8, 1.0, 1.6, -0.27) < 0
    with pytest.raises(ValueError):
        measures.loop_tau(3.2e-12, 0.0, 8, 1.0, 1.6, 0.27)


def test_flip_bracket():
    steps = np.arange(0, 40, 2) * PS
    decisions = np.where(steps < 21 * PS, 1, -1)
    assert measures.flip_bracket(steps, decisions) == pytest.approx((20 * PS, 22 * PS))
    assert measures.flip_bracket(steps, -decisions) == pytest.approx((20 * PS, 22 * PS))


def test_edge_pulse():
    print("falling edge 100 ps after launch, rising edge 95 ps after, 200 mV")
    ui, step = 62.5 * PS, 62.5 * PS / 8
    time = np.arange(0, 3e-9, 0.25 * PS)
    fall_at, rise_at = 0.5e-9, 1.5e-9
    wave = 0.7 - 0.2 * np.clip((time - fall_at - 100 * PS) / (20 * PS) + 0.5, 0, 1) \
        + 0.2 * np.clip((time - rise_at - 95 * PS) / (20 * PS) + 0.5, 0, 1)
    pulse = np.array(measures.edge_pulse(time, wave, fall_at, rise_at, 0.7, 0.5, ui, step, 192))
    # the mean of the two edges' pulses crosses -0.1 V at 97.5 ps and one UI later
    instants = step * np.arange(192)
    assert measures.crossing(instants, pulse, -0.1, "fall") == pytest.approx(97.5 * PS, abs=0.5 * PS)
    assert measures.crossing(instants, pulse, -0.1, "rise") == pytest.approx(97.5 * PS + ui, abs=0.5 * PS)
    for phase in range(8):
        assert pulse[phase::8].sum() == pytest.approx(-0.2, abs=1e-9)
    with pytest.raises(ValueError):
        measures.edge_pulse(time, wave, rise_at, fall_at, 0.7, 0.5, ui, step, 192)
    with pytest.raises(ValueError):
        measures.edge_pulse(time[time < 2e-9], wave[time < 2e-9], fall_at, rise_at, 0.7, 0.5, ui, step, 192)
