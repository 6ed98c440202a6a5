"""Offset bench measures."""

import numpy as np
import pytest

from isspeak import offset
from isspeak.prbs import prbs, pwl_points

UI = offset.UI
BITS = prbs(7, 80)


def pad_wave(one, zero, delay=30e-12, bits=BITS):
    """NRZ pad waveform of the bits, launched at START + n*UI and delayed, on a 1 ps grid."""
    points = pwl_points(bits, UI, 15e-12, offset.START + delay, zero, one)
    times = np.arange(0, offset.START + (len(bits) + 6) * UI, 1e-12)
    corners = np.array(points)
    extended = np.vstack([corners, [times[-1], corners[-1, 1]]])
    return times, np.interp(times, extended[:, 0], extended[:, 1])


def test_mid_level_known_levels():
    print("mid-level of a 0.40 / 0.62 V pad")
    times, pad = pad_wave(0.62, 0.40)
    assert offset.mid_level(times, pad, BITS, 8, 60) == pytest.approx(0.51, abs=1e-4)


def test_mid_level_follows_a_late_pad():
    times, pad = pad_wave(0.60, 0.40, delay=70e-12)
    assert offset.mid_level(times, pad, BITS, 8, 60) == pytest.approx(0.50, abs=1e-4)


def test_mid_level_fails_on_an_inverted_or_short_pad():
    times, pad = pad_wave(0.40, 0.60)
    with pytest.raises(ValueError):
        offset.mid_level(times, pad, BITS, 8, 60)
    times, pad = pad_wave(0.60, 0.40)
    with pytest.raises(ValueError):
        offset.mid_level(times[:2000], pad[:2000], BITS, 8, 60)


def test_emf_points_scale_about_mid_from_the_cut():
    cut = offset.START + offset.CUT * UI
    times = np.arange(0, cut + (offset.RUN_BITS + 1) * UI, 1e-12)
    pad = np.where(times < cut + 10e-12, 0.6, 0.4)
    points = offset.emf_points(times, pad, 0.5, 0.5, 0.7)
    assert points[0][0] == 0
    assert points[1][0] - points[0][0] == pytest.approx(offset.EMF_STEP)
    # the pad through 50 ohm into 50 ohm to vdd sits halfway between the source and vdd
    levels = [(emf + 0.7) / 2 for _, emf in points]
    assert levels[0] == pytest.approx(0.55) and levels[-1] == pytest.approx(0.45)
    with pytest.raises(ValueError):
        offset.emf_points(times[:len(times) // 2], pad[:len(times) // 2], 0.5, 1.0, 0.7)


def test_secant_finds_the_target():
    corrections = (0.002, 0.012)
    detector = tuple(0.4 * (value - 0.007) + 0.001 for value in corrections)
    assert offset.secant(corrections, detector, 0.001) == pytest.approx(0.007)
    assert offset.secant(corrections[::-1], detector[::-1], 0.001) == pytest.approx(0.007)
    assert offset.secant(corrections, detector, 0.003) == pytest.approx(0.012)
    with pytest.raises(ValueError):
        offset.secant(corrections, (0.001, 0.001), 0.0)


def test_flip_level_known_crossing_and_sign():
    print("flip level of a chain with gain 20 about 0.500 V")
    pad = np.linspace(0.48, 0.52, 401)
    difference = 20 * (pad - 0.5)
    assert offset.flip_level(pad, difference, 0.01) == pytest.approx(0.5005, abs=1e-6)
    assert offset.flip_level(pad, difference, -0.01) == pytest.approx(0.4995, abs=1e-6)
    assert offset.flip_level(pad, -difference, 0.01) == pytest.approx(0.4995, abs=1e-6)


def test_flip_level_fails_without_a_single_crossing():
    pad = np.linspace(0.48, 0.52, 401)
    with pytest.raises(ValueError):
        offset.flip_level(pad, 20 * (pad - 0.5), 0.5)
    with pytest.raises(ValueError):
        offset.flip_level(pad, np.cos(400 * pad), 0.0)
    with pytest.raises(ValueError):
        offset.flip_level(pad[:1], pad[:1], 0.0)


LOG = """end_high_even = 0.7
end_high_odd = 0.69
end_low_even = 0.0001
end_low_odd = 0.0
sampler_even_v = 0.0041
sampler_odd_v = -0.0023
"""


def test_sampler_offsets_read():
    assert offset.sampler_offsets(LOG) == {"even": pytest.approx(0.0041), "odd": pytest.approx(-0.0023)}


@pytest.mark.parametrize("log", [
    LOG.replace("end_high_odd = 0.69", "end_high_odd = 0.01"),
    LOG.replace("end_low_even = 0.0001", "end_low_even = 0.7"),
    LOG.replace("sampler_odd_v = -0.0023\n", ""),
    LOG.replace("end_low_odd = 0.0\n", ""),
    LOG + "sampler_even_v = 0.0041\n",
])
def test_sampler_offsets_fail_on_a_stuck_sampler_or_missing_line(log):
    with pytest.raises(ValueError):
        offset.sampler_offsets(log)


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert offset.worst([0.001, -0.003, 0.002]) == -0.003
    assert offset.worst([0.002, -0.003, 0.001][::-1]) == -0.003
    assert offset.worst([0.004, -0.003]) == 0.004
    with pytest.raises(ValueError):
        offset.worst([])


def test_receiver_lines_keep_named_instances_and_their_wires():
    lines = offset.receiver_lines(["xbias", "xinput"])
    names = [line.split()[0] for line in lines]
    assert names[:2] == ["xbias", "xinput"]
    assert "Cw_s1_p" in names and "Cw_vref" in names
    assert "Cw_s2_p" not in names and "Cw_pk1_p" not in names
    assert lines[1].split()[1] == "pad"
    with pytest.raises(ValueError):
        offset.receiver_lines(["xnothing"])


def test_sampler_bisection_resolves_a_quarter_millivolt(tmp_path):
    print("sampler deck: bisection rounds, span and time step")
    netlist = tmp_path / "cells.sp"
    netlist.write_text((offset.ROOT / "analog" / "strongarm.sp").read_text()
                       + (offset.ROOT / "analog" / "clock_buffer.sp").read_text())
    text, devices = offset.sampler_deck(tmp_path / "header.sp", netlist, 1)
    assert len(devices) == 58
    assert f"while trial < {offset.SAMPLER_ROUNDS}" in text
    assert 2 * offset.SAMPLER_SPAN / 2 ** offset.SAMPLER_ROUNDS == pytest.approx(0.25e-3)
    assert "let low_odd = -0.064" in text and "let high_odd = 0.064" in text

    # the decision at 345 ps moved by 6 mV of offset at a 2 ps step
    runs = [line.split() for line in text.splitlines() if line.strip().startswith("tran ")]
    assert len(runs) == 3
    assert all(words[-1] == "1p" for words in runs)
