"""Activity-hold measures, decks and the generated bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from isspeak import activity, characterise, deck  # noqa: E402
from isspeak import characterise_measures as measures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
UI = 62.5 * PS
VDD = 0.7
STEP = 0.5 * PS


def levels(time, edges, start, edge=10 * PS):
    """0/VDD wave that starts at start and toggles at each edge time, with linear edges."""
    points_t, points_v, level = [0.0], [start], start
    for moment in edges:
        points_t += [moment - edge / 2, moment + edge / 2]
        points_v += [level, VDD - level]
        level = VDD - level
    points_t.append(time[-1] + 1e-9)
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def decisions(bits, time, delay=40 * PS):
    """q_even and q_odd of two half-rate samplers: bit n appears on its sampler delay after n*UI."""
    waves = []
    for parity in (0, 1):
        own = bits[parity::2]
        moments = [delay + (parity + 2 * k) * UI for k in range(1, len(own)) if own[k] != own[k - 1]]
        waves.append(levels(time, moments, VDD * own[0]))
    return waves


def hold_case(level=1, latency=600 * PS, release=1500 * PS, delay=40 * PS):
    """Data, an idle at level from bit 20 to bit 52, data again; run_hold rises latency after the
    decision of bit 20 and falls release after the decision of bit 52."""
    bits = [0, 1] * 9 + [1 - level, 1 - level] + [level] * 32 + [1 - level, level] * 12
    time = np.arange(0, (len(bits) + 4) * UI, STEP)
    q_even, q_odd = decisions(bits, time, delay)
    rise = delay + 20 * UI + latency
    fall = delay + 52 * UI + release
    return time, q_even, q_odd, levels(time, [rise, fall], 0.0)


def test_held_fraction_known_answer():
    print("run_hold high for 1 of the 3 ns window, and half of it inside a window that starts at 1.5 ns")
    time = np.arange(0, 4e-9, STEP)
    wave = levels(time, [1e-9, 2e-9], 0.0)
    assert measures.held_fraction(time, wave, VDD / 2, 0.5e-9, 3.5e-9) == pytest.approx(1 / 3, abs=1e-4)
    assert measures.held_fraction(time, wave, VDD / 2, 1.5e-9, 3.5e-9) == pytest.approx(0.25, abs=1e-4)
    assert measures.held_fraction(time, wave, VDD / 2, 1.2e-9, 1.8e-9) == pytest.approx(1.0, abs=1e-4)
    assert measures.held_fraction(time, np.zeros_like(time), VDD / 2, 0.5e-9, 3.5e-9) == 0


def test_held_fraction_refuses_bad_input():
    time = np.arange(0, 4e-9, STEP)
    wave = levels(time, [1e-9, 2e-9], 0.0)
    with pytest.raises(ValueError):
        measures.held_fraction(time, wave, VDD / 2, 0.5e-9, 5e-9)
    with pytest.raises(ValueError):
        measures.held_fraction(time, wave, VDD / 2, 3e-9, 2e-9)
    wave[100] = np.nan
    with pytest.raises(ValueError):
        measures.held_fraction(time, wave, VDD / 2, 0.5e-9, 3.5e-9)


@pytest.mark.parametrize("level", [1, 0])
def test_activity_times_known_answer(level):
    print(f"idle at {level}: latency 600 ps and release 1500 ps come back from the waves")
    time, q_even, q_odd, run_hold = hold_case(level)
    latency, release = measures.activity_times(time, q_even, q_odd, run_hold, VDD / 2)
    assert latency == pytest.approx(600 * PS, abs=1 * PS)
    assert release == pytest.approx(1500 * PS, abs=1 * PS)


def test_activity_times_tells_latency_from_release():
    print("latency 300 ps and release 1200 ps, so a factor of two or a swap of the two shows")
    time, q_even, q_odd, run_hold = hold_case(latency=300 * PS, release=1200 * PS)
    latency, release = measures.activity_times(time, q_even, q_odd, run_hold, VDD / 2)
    assert latency == pytest.approx(300 * PS, abs=1 * PS)
    assert release == pytest.approx(1200 * PS, abs=1 * PS)


def test_activity_times_refuses_a_swapped_edge():
    time, q_even, q_odd, run_hold = hold_case()
    with pytest.raises(ValueError):
        measures.activity_times(time, q_even, q_odd, VDD - run_hold, VDD / 2)


def test_activity_times_refuses_a_release_before_the_data():
    print("run_hold falls in the idle, before any transition")
    time, q_even, q_odd, _ = hold_case()
    early = levels(time, [40 * PS + 20 * UI + 600 * PS, 40 * PS + 40 * UI], 0.0)
    with pytest.raises(ValueError):
        measures.activity_times(time, q_even, q_odd, early, VDD / 2)


def test_activity_times_refuses_missing_or_garbled_input():
    time, q_even, q_odd, run_hold = hold_case()
    with pytest.raises(ValueError):
        measures.activity_times(time, q_even, q_odd, np.zeros_like(time), VDD / 2)
    with pytest.raises(ValueError):
        measures.activity_times(time, q_even, q_odd[:-5], run_hold, VDD / 2)
    garbled = run_hold.copy()
    garbled[2000] = np.inf
    with pytest.raises(ValueError):
        measures.activity_times(time, q_even, q_odd, garbled, VDD / 2)
    with pytest.raises(ValueError):
        measures.activity_times(time, q_even, q_even, run_hold, VDD / 2)


def test_activity_figures_from_a_table(tmp_path):
    print("the characterisation reads the run's table and gives ps")
    time, q_even, q_odd, run_hold = hold_case()
    path = tmp_path / "activity"
    rows = zip(time, q_even, q_odd, run_hold)
    path.write_text("time v(q_even) v(q_odd) v(run_hold)\n" + "\n".join(" ".join(f"{v:.9e}" for v in row)
                                                                        for row in rows) + "\n")
    values = characterise.activity_figures(path, VDD)
    assert values["activity_latency_ps"] == pytest.approx(600, abs=1)
    assert values["activity_release_ps"] == pytest.approx(1500, abs=1)
    path.write_text("time v(q_even) v(q_odd)\n0 0 0\n1e-12 0 0\n2e-12 0 0\n")
    with pytest.raises(ValueError):
        characterise.activity_figures(path, VDD)
    with pytest.raises(ValueError):
        characterise.activity_figures(tmp_path / "missing", VDD)


def test_patterns_end_data_on_a_moving_decision():
    print("each idle's first bit differs from the bit before it and the one two before it")
    bits, marks = activity.bench_pattern()
    for name, parity in (("ones", 0), ("zeros", 1)):
        first, again = marks[f"idle_{name}"], marks[f"resume_{name}"]
        assert first % 2 == parity
        assert bits[first] != bits[first - 1] and bits[first] != bits[first - 2]
        assert len(set(bits[first:again])) == 1 and bits[again] != bits[again - 1]
    assert marks["window_end"] - marks["window"] == 127
    window = bits[marks["window"]:marks["window_end"]]
    runs = [len(run) for run in "".join(map(str, window)).replace("01", "0 1").replace("10", "1 0").split()]
    assert max(runs) == 7
    bits, marks = activity.characterisation_pattern()
    assert bits[marks["idle"]] != bits[marks["idle"] - 2] and bits[marks["resume"]] != bits[marks["resume"] - 1]


def test_bench_deck_is_the_generated_one():
    print("benches/activity_hold.sp equals what isspeak.activity generates")
    assert (ROOT / "benches" / "activity_hold.sp").read_text() == activity.bench_deck()


def test_lane_controls_enable_the_hold():
    text = deck.controls()
    assert "Rctl_activity_enable activity_enable ctl 1k" in text and "run_hold" not in text
    text = deck.controls(activity=False)
    assert "Rctl_run_hold run_hold 0 1k" in text and "activity_enable" not in text


def test_lane_enables_the_hold_after_the_first_decided_bits():
    print("the lane transient raises activity_enable by an edge after the first decided bits")
    text = deck.controls(enable_at=deck.ENABLE_AT)
    assert "Venable enable_source 0 PWL(" in text
    assert "Rctl_activity_enable enable_source activity_enable 1k" in text
    assert f"{deck.ENABLE_AT * 1e12:.3f}p 0" in text and "{vdd}" in text
    assert deck.ENABLE_AT > deck.START + deck.LATENCY_BITS * deck.UI
    assert deck.ENABLE_AT < deck.START + deck.WARMUP * deck.UI
