"""Energy and waveform table tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from isspeak.energy import per_bit  # noqa: E402
from isspeak.wave import read_table, write_table  # noqa: E402

UI = 62.5e-12
CASES = Path(__file__).parent / "cases"


def test_constant_current():
    print("1 mA from 0.7 V over 127 bits")
    time = np.linspace(0, 200 * UI, 4001)
    energy = per_bit(time, [(0.7, np.full_like(time, 1e-3))], 32 * UI, 159 * UI, 127)
    assert energy == pytest.approx(0.7e-3 * UI, rel=1e-6)


def test_supplies_add_and_window_cuts():
    print("a step of current inside the window, two supplies")
    time = np.linspace(0, 200 * UI, 4001)
    step = np.where(time < 100 * UI, 0.0, 2e-3)
    energy = per_bit(time, [(0.7, step), (0.7, np.full_like(time, 1e-3))], 50 * UI, 150 * UI, 100)
    assert energy == pytest.approx(0.7 * (1e-3 + 2e-3 / 2) * UI, rel=1e-3)


def test_returned_current_lowers_energy():
    time = np.linspace(0, 10 * UI, 101)
    assert per_bit(time, [(0.7, np.full_like(time, -1e-3))], 0, 10 * UI, 10) < 0


def test_window_outside_waveform_fails():
    time = np.linspace(0, 10 * UI, 101)
    with pytest.raises(ValueError):
        per_bit(time, [(0.7, np.ones_like(time))], 5 * UI, 11 * UI, 6)


def test_bad_current_fails():
    time = np.linspace(0, 10 * UI, 101)
    with pytest.raises(ValueError):
        per_bit(time, [(0.7, np.ones(50))], 0, 10 * UI, 10)
    current = np.ones_like(time)
    current[3] = np.nan
    with pytest.raises(ValueError):
        per_bit(time, [(0.7, current)], 0, 10 * UI, 10)
    with pytest.raises(ValueError):
        per_bit(time, [], 0, 10 * UI, 10)


def test_table_reads_columns():
    table = read_table(CASES / "wave_good.txt", ["time", "i(vdd)"])
    assert table["time"] == pytest.approx([0, 1e-12, 2e-12])
    assert table["i(vdd)"] == pytest.approx([-1e-3] * 3)


@pytest.mark.parametrize("name", ["wave_short_row.txt", "wave_nan.txt", "wave_garbled.txt", "wave_absent.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(ValueError):
        read_table(CASES / name, ["time", "v(a)"])


def test_missing_column_fails():
    with pytest.raises(ValueError):
        read_table(CASES / "wave_good.txt", ["time", "v(b)"])


def test_table_round_trip(tmp_path):
    write_table(tmp_path / "out.txt", {"time": [0.0, 1e-12], "v(a)": [0.1, 0.2]})
    assert read_table(tmp_path / "out.txt", ["v(a)"])["v(a)"] == pytest.approx([0.1, 0.2])
