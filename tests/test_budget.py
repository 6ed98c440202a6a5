"""Budget arithmetic tests."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from isspeak import eye  # noqa: E402

spec = importlib.util.spec_from_file_location("budget", ROOT / "model" / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

UI = 62.5e-12


def values(main=-0.14, isi=(-0.02, -0.01), aggressor=(0.004, 0.0)):
    """A pulse of one main cursor at 3 UI with two post-cursors, and one crosstalk pulse."""
    steps = 8
    pulse = [0.0] * 192
    pulse[3 * steps] = main
    pulse[4 * steps] = isi[0]
    pulse[5 * steps] = isi[1]
    # a ramp into the main cursor
    pulse[3 * steps - 1] = 0.7 * main
    crosstalk = [0.0] * 192
    crosstalk[3 * steps] = aggressor[0]
    crosstalk[4 * steps] = aggressor[1]
    x = [-0.2 + 0.01 * k for k in range(41)]
    return {
        "ui_s": UI, "step_s": UI / 8, "pad_one_v": 0.7, "pad_zero_v": 0.5,
        "pulse_victim_v": pulse, "pulse_aggressor1_v": crosstalk, "pulse_aggressor2_v": list(crosstalk),
        "input_in_v": x, "input_out_p_v": [0.45 + v for v in x], "input_out_n_v": [0.45 - v for v in x],
        "la_gain": [2.0, 2.0, 2.0],
        "clock_delay_s": [100e-12 + 3e-12 * k + (1e-12 if k == 9 else 0.0) for k in range(16)],
        "clkb_skew_s": -0.8e-12,
    }


def test_energy():
    print("8.52 mW at 16 Gb/s is 0.5325 pJ/bit")
    rows, total = budget.energy()
    assert total[1] == pytest.approx(8.52)
    assert total[2] == pytest.approx(0.5325)
    assert rows[0][2] == pytest.approx(0.73e-3 / 16e9 * 1e12)


def test_voltage():
    print("main 140 mV, ISI 30 mV, crosstalk 8 mV")
    result = budget.voltage(values())
    assert result["main_v"] == pytest.approx(0.14)
    assert result["isi_v"] == pytest.approx(0.03)
    assert result["crosstalk_v"] == pytest.approx(0.008)
    assert result["eye_v"] == pytest.approx(0.102)
    assert result["phase_ui"] == pytest.approx(3.0)
    assert result["main_share"] == pytest.approx(0.7)
    # input stage gain 2 and la gains of 2 refer 5 mV at the sampler to 0.3125 mV
    assert result["sampler_sensitivity_pad_v"] == pytest.approx(5e-3 / 16)
    assert result["offset_sigma_v"] == pytest.approx(math.sqrt(0.81 + 1 + 0.49 + 0.25 + 0.25) * 1e-3)


def test_voltage_cursor_sign():
    # a positive main cursor is read by its size as well
    assert budget.voltage(values(main=0.14, isi=(0.02, 0.01)))["eye_v"] == pytest.approx(0.102)


def test_timing():
    print("largest step 4 ps, skew 0.8 ps, duty 1 ps")
    result = budget.timing(values())
    assert result["half_step_s"] == pytest.approx(2e-12)
    assert result["skew_s"] == pytest.approx(0.8e-12)
    assert result["sampling_error_ui"] == pytest.approx(3.8e-12 / UI)
    # the edge half a UI before the main cursor sees no other cursor
    assert result["jitter_s"] == pytest.approx(0.0)


def test_error_rate():
    print("Q of 7 is an error rate of 1.28e-12")
    assert budget.q_ber(7.0) == pytest.approx(1.28e-12, rel=0.01)
    rates = budget.error_rate({"eye_height_tap1_mv": 28.0, "eye_width_ui": 0.8}, values())
    assert rates["eye_tap1_pad_v"] == pytest.approx(0.014)
    assert rates["q_voltage"] == pytest.approx(7.0)
    assert rates["q_time"] == pytest.approx(0.8 * 62.5 / 2 / 0.5)


def test_short_pulse_fails():
    with pytest.raises(ValueError):
        budget.cursors([0.1] * 10, 8)


def flat_edges(one=0.010, zero=-0.006, span=200e-12, step=0.05e-12):
    offsets = np.arange(0.0, span, step)
    return offsets, np.full(offsets.size, one), np.full(offsets.size, zero)


def wall_eye(centre=100e-12, half=20.025e-12, step=0.05e-12):
    """An eye open by 50 mV each side within half of its centre and shut outside, its walls between steps."""
    offsets = np.arange(centre - 1.2 * UI, centre + 1.2 * UI, step)
    inside = np.abs(offsets - centre) < half
    ones = np.where(inside, 0.05, -0.05)
    return offsets, ones, -ones


def test_error_rate_plane_voltage():
    print("flat edges at +10 and -6 mV, 1 mV rms: half of Q(7) at +3 mV, half of Q(3) at -3 mV")
    offsets, ones, zeros = flat_edges()
    rate = budget.error_rate_plane(offsets, ones, zeros, [80e-12, 110e-12], [0.003, -0.003, 0.0], UI)
    assert rate.shape == (3, 2)
    assert rate[0, 0] == pytest.approx(0.5 * budget.q_ber(7.0) + 0.5 * budget.q_ber(9.0), rel=1e-3)
    assert rate[1, 1] == pytest.approx(0.5 * budget.q_ber(3.0), rel=1e-3)
    assert rate[2, 0] == pytest.approx(0.5 * budget.q_ber(10.0) + 0.5 * budget.q_ber(6.0), rel=1e-3)


def test_error_rate_plane_jitter():
    print("an eye shut 3.525 ps after the instant is Q(7.05) at 0.5 ps rms, the same a UI later")
    offsets, ones, zeros = wall_eye()
    instants = [116.5e-12, 116.5e-12 + UI, 83.5e-12, 100e-12]
    rate = budget.error_rate_plane(offsets, ones, zeros, instants, [0.0], UI)
    assert rate[0, 0] == pytest.approx(budget.q_ber(7.05), rel=0.02)
    assert rate[0, 1] == pytest.approx(rate[0, 0], rel=0.02)
    assert rate[0, 2] == pytest.approx(rate[0, 0], rel=0.02)
    assert rate[0, 3] < 1e-30


def test_error_rate_plane_averages_the_samplers():
    print("clkb 0.5 ps late sits at 6.05 sigma, 0.5 ps early at 8.05 sigma")
    offsets, ones, zeros = wall_eye()
    late = budget.error_rate_plane(offsets, ones, zeros, [116.5e-12], [0.0], UI, skew=0.5e-12)
    early = budget.error_rate_plane(offsets, ones, zeros, [116.5e-12], [0.0], UI, skew=-0.5e-12)
    assert late[0, 0] == pytest.approx(0.5 * (budget.q_ber(7.05) + budget.q_ber(6.05)), rel=0.02)
    assert early[0, 0] == pytest.approx(0.5 * (budget.q_ber(7.05) + budget.q_ber(8.05)), rel=0.02)


@pytest.mark.parametrize("change, match", [
    ({"step": 0.1e-12}, "too coarse"),
    ({"offsets": np.arange(900) * 0.05e-12, "instants": [50e-12]}, "not within"),
    ({"ones": np.zeros(5)}, "equal"),
    ({"thresholds": []}, "non-empty"),
    ({"noise_v": 0.0}, "positive"),
])
def test_error_rate_plane_refuses_bad_input(change, match):
    print(f"error_rate_plane: {change}")
    offsets, ones, zeros = wall_eye(step=change.get("step", 0.05e-12))
    if "offsets" in change:
        ones, zeros = np.full(900, 0.05), np.full(900, -0.05)
    arguments = {"offsets": offsets, "ones": ones, "zeros": zeros, "instants": [100e-12], "thresholds": [0.0],
                 "ui": UI}
    arguments.update({key: value for key, value in change.items() if key != "step"})
    with pytest.raises(ValueError, match=match):
        budget.error_rate_plane(**arguments)


def nrz(bits, one, zero, points=16):
    """A waveform that holds each bit's level for one UI from its launch at k*UI."""
    time = np.arange(len(bits) * points) * UI / points
    level = np.array([one if bits[int(k // points)] else zero for k in range(time.size)])
    return time, level


def test_eye_edges_read_each_side():
    print("eye edges: ones at 120 mV, zeros at -80 mV, one weak one at 50 mV")
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0]
    time, level = nrz(bits, 0.12, -0.08)
    level[4 * 16:5 * 16] = 0.05
    ones, zeros = eye.edges(time, level, bits, 0.0, UI, 1, 9, [0.5 * UI])
    assert ones[0] == pytest.approx(0.05)
    assert zeros[0] == pytest.approx(-0.08)
    # read a UI late, each bit sees its successor, so the eye shuts
    ones, zeros = eye.edges(time, level, bits, 0.0, UI, 1, 9, [1.5 * UI])
    assert ones[0] < zeros[0]
    with pytest.raises(ValueError, match="cover"):
        eye.edges(time, level, bits, 0.0, UI, 1, 11, [1.5 * UI])
    with pytest.raises(ValueError, match="all equal"):
        eye.edges(time, level, [1] * 12, 0.0, UI, 1, 9, [0.5 * UI])


def test_corner_rows_put_the_transistor_figures_beside():
    print("corner table: ss budget beside the ss lane, and a corner with no lane figures")
    trained = {"eye_height_tap1_mv": 28.0, "eye_height_mv": 300.0, "eye_width_ui": 0.8}
    figures = budget.corner_figures({**values(), "vdd_v": 0.665, "temp_c": 105.0}, trained)
    assert figures["pad_eye_mv"] == pytest.approx(102.0)
    assert figures["tap1_eye_budget_mv"] == pytest.approx(204.0)
    assert figures["q_voltage"] == pytest.approx(7.0)
    rows = {(name, source): cells for name, source, cells in
            budget.corner_rows([("ss", figures), ("slow_cold", budget.corner_figures(
                {**values(), "vdd_v": 0.665, "temp_c": -20.0}))])}
    assert rows[("eye height at tap 1 (mV)", "transistor")] == ["142.7", ""]
    assert rows[("eye height at tap 1 (mV)", "budget")] == ["204.0", "204.0"]
    assert rows[("eye height at the sampler input (mV)", "model")] == ["300.0", ""]
    assert rows[("supply, temperature", "parameter set")] == ["0.665 V, 105 C", "0.665 V, -20 C"]
    assert rows[("error rate, voltage", "model eye")][0] == "1.28e-12 (Q = 7.0)"
    assert rows[("bit errors", "transistor")] == ["0 in 127", ""]
    assert budget.corner_label("tests/cases/params_ff.txt") == "ff"
    with pytest.raises(ValueError):
        budget.corner_rows([])


def test_rst_table_lines_up():
    print("rst table: rules as wide as the widest cell, empty cells as '..'")
    text = budget.rst_table(["Figure", "tt"], [("eye", "1.0"), ("energy", "")])
    lines = text.splitlines()
    assert lines[0] == "======  ==="
    assert lines[1] == "Figure  tt"
    assert lines[4] == "energy  .."
    assert lines[-1] == lines[0]


def test_main_refuses_a_bad_parameter_file(tmp_path):
    print("budget main: garbled parameter file and bad usage")
    path = tmp_path / "params_tt.txt"
    path.write_text("ui_s 0 6.25e-11\npulse_victim_v zero 1\n")
    with pytest.raises(ValueError):
        budget.main([str(path)])
    assert budget.main(["--corners"]) == 2
    assert budget.main([]) == 2
