"""Budget arithmetic tests."""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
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
