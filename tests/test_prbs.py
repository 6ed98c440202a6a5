"""PRBS tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from isspeak.prbs import prbs, pwl_card, pwl_points  # noqa: E402


def test_prbs7_period_and_balance():
    bits = prbs(7, 254)
    assert bits[:127] == bits[127:]
    assert all(bits[:period] != bits[period:period + 127] for period in (1, 7, 63) if period + 127 <= 254)
    assert sum(bits[:127]) == 64


def test_prbs7_recurrence_and_start():
    bits = prbs(7, 200)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 200))
    # all-ones seed: the first six bits are zero and the seventh is one
    assert bits[:8] == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs9_period():
    bits = prbs(9, 1022)
    assert bits[:511] == bits[511:]
    assert bits[:255] != bits[255:510]
    assert sum(bits[:511]) == 256


def test_prbs5_period_and_runs():
    bits = prbs(5, 62)
    assert bits[:31] == bits[31:]
    assert all(bits[:31] != bits[k:k + 31] for k in range(1, 31))
    assert sum(bits[:31]) == 16
    runs, length = [], 1
    for previous, bit in zip(bits[:31], bits[1:32]):
        if bit == previous:
            length += 1
        else:
            runs.append(length)
            length = 1
    assert max(runs) == 5


def test_seeds_differ():
    assert prbs(7, 127, seed=0x7F) != prbs(7, 127, seed=0x15)


def test_bad_order_and_seed_fail():
    with pytest.raises(ValueError):
        prbs(8, 10)
    with pytest.raises(ValueError):
        prbs(7, 10, seed=0)
    with pytest.raises(ValueError):
        prbs(7, 10, seed=128)


def test_pwl_edges_at_boundaries():
    points = pwl_points([0, 1, 1, 0], ui=62.5e-12, edge=15e-12, start=100e-12, low=0.0, high=0.7)
    assert points[0] == (0.0, 0.0)
    # rising edge centred on 162.5 ps, falling on 287.5 ps
    assert points[1] == pytest.approx((155e-12, 0.0))
    assert points[2] == pytest.approx((170e-12, 0.7))
    assert points[3] == pytest.approx((280e-12, 0.7))
    assert points[4] == pytest.approx((295e-12, 0.0))
    assert len(points) == 5


def test_pwl_rejects_bad_input():
    with pytest.raises(ValueError):
        pwl_points([0, 2], 62.5e-12, 15e-12, 0, 0, 1)
    with pytest.raises(ValueError):
        pwl_points([0, 1], 62.5e-12, 70e-12, 0, 0, 1)


def test_pwl_card_text():
    card = pwl_card("Vdata", "d", "0", [(0.0, 0.0), (1e-11, "vdd")])
    assert card.splitlines()[0] == "Vdata d 0 PWL("
    assert "10.000p {vdd}" in card
    assert card.endswith("+ )")
