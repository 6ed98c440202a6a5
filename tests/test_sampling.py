"""Sampler pairing, sampling offset and preset drift tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from isspeak.prbs import prbs  # noqa: E402
from isspeak.sampling import (compare_at_slip, drift, even_sampler, offset_ui, preset_distance,  # noqa: E402
                              slip_sample)

UI = 62.5e-12
START = 100e-12
SENT = prbs(7, 180)
FIRST, COUNT, LATENCY_BITS = 32, 127, 8


def reads(latency_ui=3.4, clk_parity=0, flip=(), last=175):
    """Sampler reads of bit n at latency_ui after its launch, clk's sampler taking bits of clk_parity."""
    even, odd = [], []
    for n in range(last):
        sample = (START + (n + latency_ui) * UI, SENT[n] ^ (n in flip))
        (even if n % 2 == clk_parity else odd).append(sample)
    return even, odd


def swapped_errors():
    return sum(SENT[n ^ 1] != SENT[n] for n in range(FIRST, FIRST + COUNT))


def compare(even, odd, slip):
    return compare_at_slip(even, odd, slip, SENT, START, UI, FIRST, COUNT, LATENCY_BITS)


def test_even_slip_pairs_clk_first():
    print("clk's sampler on even bits, slip 14")
    errors, compared, latency = compare(*reads(), 14)
    assert (errors, compared) == (0, COUNT)
    assert latency == pytest.approx(3.4)


def test_odd_slip_pairs_clkb_first():
    print("clkb's sampler on even bits, slip 13")
    errors, _, latency = compare(*reads(latency_ui=4.4, clk_parity=1), 13)
    assert errors == 0
    assert latency == pytest.approx(4.4)


def test_wrong_parity_swaps_every_pair():
    print("slip of the other parity in both directions")
    expected = swapped_errors()
    assert expected > COUNT // 4
    assert compare(*reads(), 13)[0] == expected
    assert compare(*reads(latency_ui=4.4, clk_parity=1), 0)[0] == expected


def test_flipped_bit_counts_once():
    print("one flipped bit")
    assert compare(*reads(flip={40}), 0)[0] == 1
    assert compare(*reads(flip={41}), 0)[0] == 1


def test_even_sampler_of_each_parity():
    print("even bits on clk for even slips, on clkb for odd ones")
    assert [even_sampler(slip) for slip in (0, 1, 14, 15)] == [0, 1, 0, 1]
    assert even_sampler(np.int64(3)) == 1


@pytest.mark.parametrize("slip", [16, -1, 2.0, "3", None, True])
def test_garbled_slip_fails(slip):
    print(f"slip {slip!r}")
    with pytest.raises(ValueError):
        even_sampler(slip)
    with pytest.raises(ValueError):
        compare(*reads(), slip)


def test_missing_partner_fails():
    print("truncated record")
    with pytest.raises(ValueError):
        compare(*reads(last=FIRST + COUNT), 1)


def test_slip_sample_known_answers():
    print("the sample that reads an even bit at slips 14, 13 and 15")
    clk_instant, skew, centre = 5.084 * UI, 0.02 * UI, 3.088 * UI
    # slip 14 reads each bit two samples before its own index, on clk
    instant, sampler = slip_sample(clk_instant, skew, 14, centre, UI)
    assert (instant, sampler) == (pytest.approx(3.084 * UI), 0)
    # slip 13 reads it three samples before, on clkb, skew later
    instant, sampler = slip_sample(clk_instant, skew, 13, 2.1 * UI, UI)
    assert (instant, sampler) == (pytest.approx(2.104 * UI), 1)
    # a slip one bit off samples a UI from the centre, and the skew's sign shows
    instant, sampler = slip_sample(clk_instant, -skew, 15, centre, UI)
    assert (instant, sampler) == (pytest.approx(4.064 * UI), 1)
    assert abs(instant - centre) / UI == pytest.approx(0.976)


def test_slip_sample_bad_inputs_fail():
    print("slip_sample from a nan, a zero UI and a garbled slip")
    with pytest.raises(ValueError):
        slip_sample(float("nan"), 0.0, 14, 3 * UI, UI)
    with pytest.raises(ValueError):
        slip_sample(5 * UI, 0.0, 14, 3 * UI, 0.0)
    with pytest.raises(ValueError):
        slip_sample(5 * UI, 0.0, 16, 3 * UI, UI)


def test_offset_known_answers():
    print("sampling offset with the aperture in both signs")
    assert offset_ui(3.4, 0.05 * UI, 3.5 * UI, UI) == pytest.approx(0.05)
    assert offset_ui(3.4, -0.05 * UI, 3.5 * UI, UI) == pytest.approx(0.15)
    assert offset_ui(3.6, 0.0, 3.5 * UI, UI) == pytest.approx(0.1)
    assert offset_ui(3.5, 0.0, 3.6 * UI, UI) == pytest.approx(0.1)


def test_offset_missing_input_fails():
    print("sampling offset from a missing value")
    with pytest.raises(ValueError):
        offset_ui(float("nan"), 0.0, 3.5 * UI, UI)
    with pytest.raises(ValueError):
        offset_ui(3.4, 0.0, 3.5 * UI, 0.0)
    with pytest.raises(TypeError):
        offset_ui(None, 0.0, 3.5 * UI, UI)


def test_drift_reads_slope_through_ripple():
    print("drift of a ramp under a data-rate ripple")
    time = np.arange(0, 12e-9, 0.5e-12)
    ripple = 0.5e-3 * np.sin(2 * np.pi * time / (2 * UI))
    for slope in (1e5, -3e5):
        values = 0.006 + slope * time + ripple
        assert drift(time, values, 2e-9, 10e-9) == pytest.approx(slope, rel=0.05)


def test_drift_bad_inputs_fail():
    print("drift outside the record, over an empty window and on a nan")
    time = np.arange(0, 5e-9, 1e-12)
    values = 1e5 * time
    with pytest.raises(ValueError):
        drift(time, values, 2e-9, 10e-9)
    with pytest.raises(ValueError):
        drift(time, values, 3e-9, 3e-9)
    with pytest.raises(ValueError):
        drift(time, values[:-1], 1e-9, 2e-9)
    values[2000] = np.nan
    with pytest.raises(ValueError):
        drift(time, values, 1e-9, 3e-9)


def test_preset_distance_known_answer():
    print("preset distance of 0.1 mV/ns over 126 ns at a gain of 0.31")
    assert preset_distance(1e5, 126e-9, 0.31) == pytest.approx(3.906e-3)
    assert preset_distance(-1e5, 126e-9, 0.31) == pytest.approx(3.906e-3)
    assert preset_distance(1e5, 126e-9, -0.31) == pytest.approx(3.906e-3)
    assert preset_distance(2e5, 63e-9) == pytest.approx(12.6e-3)


def test_preset_distance_bad_inputs_fail():
    print("preset distance with no time constant or a nan gain")
    with pytest.raises(ValueError):
        preset_distance(1e5, 0.0, 0.31)
    with pytest.raises(ValueError):
        preset_distance(1e5, 126e-9, float("nan"))
    with pytest.raises(TypeError):
        preset_distance(1e5, 126e-9, None)
