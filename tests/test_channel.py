"""Package channel: ngspice against the RLGC computation."""

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from channel import generate, ladder, simulate  # noqa: E402

NETLIST = ROOT / "analog" / "package_channel.sp"
CASES = ROOT / "tests" / "cases"
STEP = 0.25e-12
# 62.5 ps between the half-swing points, 15 ps edges
PULSE = [(0, 0), (20e-12, 0), (35e-12, 1), (82.5e-12, 1), (97.5e-12, 0)]


@pytest.fixture(scope="module")
def responses(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pulse")
    print(f"running the channel pulse in ngspice in {folder}")
    time, spice = simulate.pulse_response(NETLIST, folder, PULSE, stop=2e-9, step=STEP)
    print("computing the same pulse from the ladder's S21")
    _, computed = ladder.pulse_response(ladder.build(), PULSE, STEP, 16384)
    computed = computed[: len(time)]
    return time, spice, {"a1_far": computed[:, 0], "v_far": computed[:, 1], "a2_far": computed[:, 2]}


def test_generated_netlists_are_current():
    assert generate.main(["--check"]) == 0


def test_victim_pulse_matches_inverse_fft(responses):
    time, spice, computed = responses
    peak = computed["v_far"].max()
    error = np.abs(spice["v_far"] - computed["v_far"]).max() / peak
    print(f"victim peak {peak:.4f} V at {time[np.argmax(computed['v_far'])] * 1e12:.2f} ps, worst error {error:.2%}")
    # a 1 ps shift of this pulse is a 3.8% error
    assert error < 0.01
    assert abs(time[np.argmax(spice["v_far"])] - time[np.argmax(computed["v_far"])]) <= 0.5e-12
    assert 0.3 < peak < 0.4


def test_crosstalk_pulse_matches_inverse_fft(responses):
    _, spice, computed = responses
    peak = computed["v_far"].max()
    for trace in ("a1_far", "a2_far"):
        error = np.abs(spice[trace] - computed[trace]).max() / peak
        print(f"{trace}: worst error {error:.3%} of the victim peak")
        assert error < 0.005
    assert np.abs(computed["a1_far"]).max() > 0.01


def test_victim_loss_at_nyquist(tmp_path):
    loss = simulate.loss_db(NETLIST, tmp_path)
    print(f"victim loss at 8 GHz from ngspice AC: {loss:.3f} dB")
    assert 5.0 <= loss <= 5.5
    computed = -20 * np.log10(abs(ladder.s_parameters(ladder.build(), [8e9])["s21"][0]))
    assert abs(loss - computed) < 0.01


def test_loss_of_a_known_divider(tmp_path):
    # 50 ohm in series between 50 ohm ends passes 100/150 of the unloaded level, 3.52 dB
    loss = simulate.loss_db(CASES / "channel_divider.sp", tmp_path)
    print(f"divider loss {loss:.4f} dB")
    assert loss == pytest.approx(20 * np.log10(1.5), abs=1e-3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        simulate.loss_db(tmp_path / "absent.sp", tmp_path)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises((RuntimeError, ValueError)):
        simulate.loss_db(CASES / "channel_garbled.sp", tmp_path)


def test_netlist_without_channel_fails(tmp_path):
    with pytest.raises(ValueError):
        simulate.loss_db(ROOT / "analog" / "package_trace.sp", tmp_path)


def test_branch_fit_known_weights():
    basis = np.array([[1.0, 0.0], [0.0, 1.0], [1.0, 1.0]])
    assert ladder.nonnegative_fit(basis, basis @ [2.0, 0.5]) == pytest.approx([2.0, 0.5])
    # the unconstrained answer has a negative weight, which must be clamped
    assert ladder.nonnegative_fit(basis, np.array([1.0, -1.0, 0.0])) == pytest.approx([0.5, 0.0])


def test_crosstalk_figures_of_uncoupled_traces():
    values = ladder.build()
    diagonal = dataclasses.replace(values, inductance=np.diag(np.diag(values.inductance)),
                                   capacitance=np.diag(np.diag(values.capacitance)))
    figures = ladder.crosstalk_figures(diagonal)
    print(f"uncoupled: {figures}")
    assert abs(figures["crosstalk_at_sample"]) < 1e-9
    assert figures["crosstalk_cursor_sum"] < 1e-9
    assert figures["main_cursor"] == pytest.approx(ladder.crosstalk_figures(values)["main_cursor"], rel=0.05)


def test_crosstalk_figures_of_the_channel():
    figures = ladder.crosstalk_figures(ladder.build())
    print(f"channel: {figures}")
    assert 0.75 < figures["main_cursor"] < 0.95
    assert 0.02 < figures["crosstalk_at_sample"] < 0.15
    assert figures["crosstalk_cursor_sum"] > abs(figures["crosstalk_at_sample"])
