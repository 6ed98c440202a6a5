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


def periodic_pad(settle=0.0):
    """A pad that repeats every PRBS5 period, a 0.6 V pulse over its bits 5 to 14 on 0.4 V, after a
    start transient of the given size that decays over 3 ns."""
    times = np.arange(0, offset.START + (offset.CHANNEL_BITS + 1) * UI, 1e-13)
    phase = ((times - offset.START) / UI) % offset.PERIOD
    ramp = np.clip(np.minimum(phase - 5, 15 - phase) / 0.24 + 0.5, 0, 1)
    pad = 0.4 + 0.2 * ramp + settle * np.exp(-times / 3e-9)
    return times, pad


def test_emf_points_repeat_the_settled_period_scaled_about_mid():
    print("source: a periodic pad repeated over the longest data run")
    times, pad = periodic_pad()
    points = offset.emf_points(times, pad, 0.5, 0.5, 0.7)
    step = points[1][0] - points[0][0]
    assert points[0][0] == 0 and step == pytest.approx(offset.EMF_STEP, rel=0.01)
    assert points[-1][0] >= max(map(offset.run_bits, offset.REFRESH)) * UI * (1 - 1e-12)
    # the pad through 50 ohm into 50 ohm to vdd sits halfway between the source and vdd
    levels = np.array([(emf + 0.7) / 2 for _, emf in points])
    assert levels.max() == pytest.approx(0.55) and levels.min() == pytest.approx(0.45)
    per = int(round(offset.PERIOD * UI / step))
    assert np.allclose(levels[per:2 * per], levels[:per])
    # the data run starts at the victim's bit CUT + PERIOD, 15 - CUT bits before the pulse ends
    low = np.nonzero(levels[:per] < 0.5)[0]
    assert levels[0] > 0.5 and low[0] * step == pytest.approx((15 - offset.CUT) * UI, abs=2 * step)


def test_emf_points_fail_on_an_unsettled_or_short_channel():
    times, pad = periodic_pad(settle=2.0)
    with pytest.raises(ValueError, match="one period to the next"):
        offset.emf_points(times, pad, 0.5, 0.5, 0.7)
    times, pad = periodic_pad()
    with pytest.raises(ValueError, match="ends before"):
        offset.emf_points(times[:len(times) // 2], pad[:len(times) // 2], 0.5, 0.5, 0.7)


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


def test_accepted_ends_on_two_windows_on_target():
    print("search: a detector of slope 0.5 reaching 1 mV, then a second window")
    corrections = [0.0, 0.004, 0.0021, 0.0021]
    detector = [-0.00004, 0.00196, 0.00109, 0.00101]
    correction, slope = offset.accepted(corrections, detector, 0.001, 0.45)
    assert slope == pytest.approx((0.00109 - 0.00196) / (0.0021 - 0.004))
    assert correction == 0.0021


def test_accepted_takes_a_first_window_on_target_with_the_given_slope():
    assert offset.accepted([0.003, 0.003], [0.00095, 0.00105], 0.001, -0.5) == (0.003, -0.5)
    with pytest.raises(ValueError, match="no slope"):
        offset.accepted([0.003, 0.003], [0.00095, 0.00105], 0.001)


def test_accepted_refuses_an_unbracketed_search():
    print("search: windows that never reach the target, as at ff without the DC null")
    corrections = [-0.0383, -0.0214, 0.004, 0.014, 0.020, 0.024]
    detector = [-0.0482, -0.0359, -0.0300, -0.0250, -0.0220, -0.0200]
    with pytest.raises(ValueError, match="from its target"):
        offset.accepted(corrections, detector, 0.0)
    with pytest.raises(ValueError, match="from its target"):
        offset.accepted([0.0, 0.01, 0.01], [0.0, 0.00011, 0.00011], 0.0, 0.011)


def test_accepted_refuses_a_window_still_moving_or_alone():
    with pytest.raises(ValueError, match="two windows"):
        offset.accepted([0.0, 0.01, 0.01], [0.0, 0.0003, 0.00005], 0.0, 0.03)
    with pytest.raises(ValueError, match="two windows"):
        offset.accepted([0.0, 0.01], [0.003, 0.00005], 0.0, 0.3)
    with pytest.raises(ValueError, match="two windows"):
        offset.accepted([0.01], [0.00005], 0.0, 0.3)


def test_accepted_refuses_a_slope_that_changes_sign():
    with pytest.raises(ValueError, match="sign"):
        offset.accepted([0.0, 0.01, 0.005, 0.005], [0.0, 0.005, 0.006, 0.006], 0.006)
    with pytest.raises(ValueError, match="sign"):
        offset.accepted([0.005, 0.01, 0.0, 0.0], [0.006, 0.005, 0.0, 0.0], 0.0)
    with pytest.raises(ValueError, match="sign"):
        offset.accepted([0.0, 0.01, 0.01], [0.0, 0.005, 0.005], 0.005, -0.5)
    with pytest.raises(ValueError, match="sign"):
        offset.accepted([0.0, 0.01, 0.02, 0.02], [0.0, 0.005, 0.005, 0.005], 0.005)


def test_accepted_passes_a_lagging_window_after_a_small_move():
    print("a 0.5 mV move whose window still falls 0.2 mV behind an earlier move")
    found, _ = offset.accepted([0.0, 0.01, 0.0105, 0.0105], [0.0, 0.0052, 0.0050, 0.00501], 0.005)
    assert found == pytest.approx(0.0105)
    with pytest.raises(ValueError, match="sign"):
        offset.accepted([0.0, 0.01, 0.0105, 0.0105], [0.0, 0.0060, 0.0050, 0.00501], 0.005)


@pytest.mark.parametrize("corrections, detector, target, slope", [
    ([], [], 0.0, None),
    ([0.0, 0.01], [0.0], 0.0, None),
    ([0.0, float("nan"), float("nan")], [0.0, 0.0, 0.0], 0.0, 0.5),
    ([0.0, 0.01, 0.01], [0.0, float("inf"), 0.0], 0.0, 0.5),
    ([0.0, 0.01, 0.01], [0.0, 0.005, 0.005], float("nan"), None),
    ([0.0, 0.01, 0.01], [0.0, 0.005, 0.005], 0.005, float("nan")),
])
def test_accepted_refuses_missing_or_non_finite_values(corrections, detector, target, slope):
    with pytest.raises(ValueError):
        offset.accepted(corrections, detector, target, slope)


SEARCH = """search 1 -0.002 0.00731
detector = 7.3e-03
search 2 0.012 0.0021
search 3 0.0151 0.00101
"""


def test_search_steps_read_in_order():
    corrections, detector = offset.search_steps(SEARCH)
    assert list(corrections) == [-0.002, 0.012, 0.0151]
    assert list(detector) == [0.00731, 0.0021, 0.00101]


@pytest.mark.parametrize("log", [
    "",
    SEARCH.replace("search 2 ", "search 4 "),
    SEARCH.replace("0.0021", "0.00x21"),
    SEARCH + "search 3 0.0151 0.00101\n",
])
def test_search_steps_fail_on_a_missing_garbled_or_repeated_step(log):
    with pytest.raises(ValueError):
        offset.search_steps(log)


def test_dc_null_finds_the_zero_crossing():
    print("null sweep: difference 0.3 * (correction + 6.8 mV)")
    rows = [f"null {value:.4f} {0.3 * (value + 0.0068):.6g}" for value in np.arange(-0.05, 0.0501, 0.005)]
    assert offset.dc_null("\n".join(rows)) == pytest.approx(-0.0068, abs=1e-7)
    falling = [f"null {value:.4f} {-0.3 * (value - 0.004):.6g}" for value in np.arange(-0.05, 0.0501, 0.005)]
    assert offset.dc_null("\n".join(falling)) == pytest.approx(0.004, abs=1e-7)


def test_dc_null_takes_the_crossing_nearest_zero():
    print("null sweep: the tap-4 difference of the ss run, folding back beyond +20 mV, in both orders")
    folded = [-3.566, -3.625, -3.450, -3.069, -2.514, -1.820, -1.028, -0.180, 0.678, 1.501, 2.244, 2.865, 3.324,
              3.585, 3.616, 3.389, 2.875, 2.047, 0.874, -0.669, -2.590]
    rows = [f"null {value:.3f} {level * 1e-3:.6g}" for value, level in zip(np.arange(-0.05, 0.0501, 0.005), folded)]
    expected = -0.015 + 0.005 * 0.180 / (0.180 + 0.678)
    assert offset.dc_null("\n".join(rows)) == pytest.approx(expected, abs=1e-7)
    mirrored = [f"null {value:.3f} {level * 1e-3:.6g}" for value, level in zip(np.arange(-0.05, 0.0501, 0.005), folded[::-1])]
    assert offset.dc_null("\n".join(mirrored)) == pytest.approx(-expected, abs=1e-7)


@pytest.mark.parametrize("log", [
    "null 0.0 0.001\n",
    "null -0.01 0.001\nnull 0.01 0.002\n",
    "null -0.01 -0.001\nnull 0.0 0.001\nnull 0.01 -0.001\n",
    "null -0.01 -0.001\nnull 0.01 nan\n",
    "null 0.01 -0.001\nnull -0.01 0.001\n",
    "null -0.01 -0.001\nnull 0.0x1 0.001\n",
])
def test_dc_null_fails_without_a_single_crossing_or_on_garbled_points(log):
    with pytest.raises(ValueError):
        offset.dc_null(log)


def test_flip_gain_known_slope_and_sign():
    pad = np.linspace(0.48, 0.52, 401)
    assert offset.flip_gain(pad, 20 * (pad - 0.5), 0.01) == pytest.approx(20)
    assert offset.flip_gain(pad, -12 * (pad - 0.5), 0.01) == pytest.approx(-12)
    limited = np.tanh(40 * (pad - 0.5))
    assert offset.flip_gain(pad, limited, 0.0) == pytest.approx(40, rel=0.01)
    assert offset.flip_gain(pad, limited, 0.5) == pytest.approx(30, rel=0.01)
    with pytest.raises(ValueError):
        offset.flip_gain(pad, 20 * (pad - 0.5), 0.5)


def test_terms_known_spreads():
    print("terms: targets of 1 mV sigma over a lever of 0.5, samplers of 20 mV over a gain of 10")
    targets = [0.001, -0.001, 0.001, -0.001]
    sampler_offsets = [0.02, -0.02, 0.02, -0.02]
    base = np.sqrt(4 / 3)
    integrator, sampler, rest = offset.terms(targets, 0.5, sampler_offsets, [10.0] * 4,
                                             [0.005, -0.005, 0.005, -0.005])
    assert integrator == pytest.approx(0.002 * base)
    assert sampler == pytest.approx(0.002 * base)
    assert rest == pytest.approx(np.sqrt(0.005 ** 2 - 2 * 0.002 ** 2) * base)
    assert offset.terms(targets, -0.5, sampler_offsets, [-10.0] * 4, [0.001] * 3 + [0.0])[2] < 0
    with pytest.raises(ValueError):
        offset.terms(targets, 0.0, sampler_offsets, [10.0] * 4, targets)
    with pytest.raises(ValueError):
        offset.terms(targets, 0.5, sampler_offsets, [10.0] * 3, targets)
    with pytest.raises(ValueError):
        offset.terms(targets, 0.5, sampler_offsets, [10.0] * 4, [0.001])
    with pytest.raises(ValueError):
        offset.terms(targets[:3] + [float("nan")], 0.5, sampler_offsets, [10.0] * 4, targets)


def test_data_deck_carries_one_search_through_pauses(tmp_path):
    print("data deck: one warm-up, then windows a period long after a refresh or at once")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("")
    points = [(0.0, 0.1), (offset.run_bits(1) * UI, 0.1)]
    text, detectors = offset.data_deck(tmp_path / "header.sp", netlist, 1, 0.45, 0.002, points, None,
                                       0.0005, 0.4, {"pk1_p": 0.3})
    assert detectors == [1, 2]
    assert text.count("\ntran ") == 1 and "reset" not in text and "alterparam" not in text
    assert f"stop when time > {(offset.WARMUP + offset.PERIOD) * UI * 1e12:.1f}p" in text
    assert f"from={offset.WARMUP * UI * 1e12:.1f}p" in text
    assert f"while row < {offset.ROWS} and settled = 0" in text
    assert f"let wait = {offset.REFRESH[1] * UI:.6e}" in text
    assert f"let stop_time = stop_time + wait + {offset.PERIOD * UI:.6e}" in text
    assert "alter Vcorr_p dc=$&level_p" in text and "resume" in text
    assert "Vcorr_p corr_source_p 0 dc 0.451000" in text and "Vcorr_n corr_source_n 0 dc 0.449000" in text
    assert "let slope = 4.000000e-01" in text and ".ic v(pk1_p)=0.300000" in text
    assert offset.run_bits(1) == offset.WARMUP + offset.PERIOD + (offset.ROWS - 1) * (offset.REFRESH[1] + offset.PERIOD)
    assert all(bits % offset.PERIOD == 0 for bits in offset.REFRESH.values())
    text, _ = offset.data_deck(tmp_path / "header.sp", netlist, 4, 0.45, 0.0, points)
    before, loop = text.split("\nwhile ")
    assert f"let correction = correction + {offset.SEARCH_STEP}" in before and "search $&row" in before
    assert before.index("let slope = (detector - previous_detector)") > before.index("resume")


def test_flip_level_counts_a_point_on_the_offset_once():
    pad = np.array([0.49, 0.50, 0.51])
    assert offset.flip_level(pad, np.array([-1.0, 0.0, 1.0]), 0.0) == 0.50
    assert offset.flip_level(pad, np.array([1.0, 0.0, -1.0]), 0.0) == 0.50
    with pytest.raises(ValueError):
        offset.flip_level(np.append(pad, 0.52), np.array([-1.0, 0.0, -1.0, 1.0]), 0.0)


def test_deck_kind_from_run_names():
    print("offset: the bench's runs are counted by deck kind")
    assert offset.deck_kind("seed10_data_small") == "data"
    assert offset.deck_kind("data_refined_full") == "data"
    assert offset.deck_kind("seed3_integrator_full") == "integrator"
    assert offset.deck_kind("flip_nominal_small") == "flip"
    assert offset.deck_kind("samplers_nominal") == "samplers"
    assert offset.deck_kind("null_small") == "null"
    assert offset.deck_kind("channel") == "channel"
    with pytest.raises(ValueError):
        offset.deck_kind("seed1_lane")
