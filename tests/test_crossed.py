"""Crossed-corner runner tests."""

import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

SPEC = importlib.util.spec_from_file_location("crossed", ROOT / "benches" / "crossed.py")
crossed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossed)

FF_HIGH_RC = {"process": "ff", "temp": -20, "vdd": 0.735, "res_scale": 1.15, "cap_scale": 1.1, "wire_scale": 1.0}


def case(name):
    return (CASES / name).read_text()


# read figures from a log

def test_figures_known_answer():
    figures = crossed.read_figures(case("crossed_run_log.txt"))
    assert set(figures) == {"tin_rise", "tout_rise", "plus_early", "step_min_ps", "step_max_ps", "monotonic"}
    assert figures["step_max_ps"] == [pytest.approx(14.6059, rel=1e-9)]
    assert figures["step_min_ps"] == [pytest.approx(14.4432, rel=1e-9)]
    assert figures["monotonic"] == [1.0]

    # an ngspice measure line ends with its window, which is not a figure
    assert figures["plus_early"] == [pytest.approx(10.21857, rel=1e-9)]


def test_figures_repeated_name_keeps_every_value_in_order():
    figures = crossed.read_figures(case("crossed_run_log.txt"))
    assert figures["tin_rise"] == [pytest.approx(4.275572e-10, rel=1e-9), pytest.approx(4.275580e-10, rel=1e-9)]
    assert figures["tout_rise"] == [pytest.approx(4.451071e-10, rel=1e-9), pytest.approx(4.595030e-10, rel=1e-9)]


def test_figures_nan_fails():
    with pytest.raises(ValueError, match="non-finite"):
        crossed.read_figures(case("crossed_nan_log.txt"))


@pytest.mark.parametrize("name", ["crossed_garbled_log.txt", "crossed_empty_log.txt"])
def test_figures_garbled_line_fails(name):
    with pytest.raises(ValueError, match="unparsed figure line"):
        crossed.read_figures(case(name))


def test_value_text_range_in_either_order():
    assert crossed.value_text([2.5e-10, 1.25e-10]) == "1.25e-10 .. 2.5e-10 (2 values)"
    assert crossed.value_text([1.25e-10, 2.5e-10]) == "1.25e-10 .. 2.5e-10 (2 values)"
    assert crossed.value_text([14.6059]) == "14.606"
    assert crossed.value_text([]) == "none"


# read signoff's verdicts

def test_verdicts_of_a_passing_output():
    output = case("crossed_passing.txt")
    assert crossed.refused_parameter(output) is None
    assert crossed.read_verdicts(output) == {
        "launch_monotonic": "met", "launch_step_max": "met", "launch_step_min": "met"}


def test_verdicts_of_a_missed_row():
    output = case("crossed_missed.txt")
    assert crossed.refused_parameter(output) is None
    assert crossed.read_verdicts(output) == {"hold_limit": "missed"}


def test_verdicts_of_a_failed_run():
    assert crossed.read_verdicts(case("crossed_failed.txt")) == {
        "launch_monotonic": "not measured", "launch_step_max": "not measured", "launch_step_min": "not measured"}


def test_refused_output():
    output = case("crossed_refused.txt")
    assert crossed.refused_parameter(output) == "res_scale"
    assert crossed.read_verdicts(output) == {}


def test_garbled_verdict_fails():
    with pytest.raises(ValueError, match="unparsed verdict line"):
        crossed.read_verdicts(case("crossed_garbled_verdict.txt"))


def test_repeated_verdict_fails():
    with pytest.raises(ValueError, match="printed twice"):
        crossed.read_verdicts(case("crossed_repeated_verdict.txt"))


# tell a failed run from a missed row

def test_missed_row_is_not_a_failed_run():
    assert crossed.run_failure(case("crossed_missed.txt"), 1, case("crossed_run_log.txt")) is None
    assert crossed.run_failure(case("crossed_passing.txt"), 0, case("crossed_run_log.txt")) is None


def test_ngspice_errors_fail_the_run():
    failure = crossed.run_failure(case("crossed_failed.txt"), 1, case("crossed_failed_log.txt"))
    assert failure.startswith("ngspice:")
    assert "Transient op failed" in failure

    # the log decides even where signoff printed only a missed row
    assert crossed.run_failure(case("crossed_missed.txt"), 1, case("crossed_failed_log.txt")).startswith("ngspice:")


def test_unmeasured_rows_fail_the_run():
    failure = crossed.run_failure(case("crossed_failed.txt"), 1, case("crossed_run_log.txt"))
    assert failure.startswith("signoff exit 1")


def test_non_zero_exit_without_a_missed_row_fails():
    failure = crossed.run_failure(case("crossed_passing.txt"), 1, case("crossed_run_log.txt"))
    assert "no missed row" in failure


def signoff_folder(tmp_path, log):
    folder = tmp_path / "crossed_hold_droop_ff_hot_low"
    run = folder / "spec" / "hold_droop" / "ff_temp_105.0_vdd_0.665"
    run.mkdir(parents=True)
    if log:
        shutil.copy(CASES / log, run / "run.log")
    return folder


def test_collect_keeps_figures_and_verdict_of_a_missed_row(tmp_path):
    folder = signoff_folder(tmp_path, "crossed_run_log.txt")
    result = crossed.collect_signoff({"bench": "hold_droop", "way": "signoff sim"}, folder,
                                     case("crossed_missed.txt"), 1)
    assert "error" not in result
    assert result["verdicts"] == {"hold_limit": "missed"}
    assert result["figures"]["step_max_ps"] == [pytest.approx(14.6059, rel=1e-9)]


def test_collect_failed_run_has_no_figures(tmp_path):
    folder = signoff_folder(tmp_path, "crossed_failed_log.txt")
    result = crossed.collect_signoff({"bench": "hold_droop", "way": "signoff sim"}, folder,
                                     case("crossed_failed.txt"), 1)
    assert "figures" not in result
    assert result["error"].startswith("ngspice:")


def test_collect_refused_and_missing_log(tmp_path):
    folder = signoff_folder(tmp_path, None)
    refused = crossed.collect_signoff({"bench": "hold_droop", "way": "signoff sim"}, folder,
                                      case("crossed_refused.txt"), 2)
    assert refused["way"] == "refused" and refused["refused"] == "res_scale"
    missing = crossed.collect_signoff({"bench": "hold_droop", "way": "signoff sim"}, folder,
                                      case("crossed_passing.txt"), 0)
    assert "0 run logs" in missing["error"]


def test_collect_garbled_output_fails(tmp_path):
    folder = signoff_folder(tmp_path, "crossed_run_log.txt")
    result = crossed.collect_signoff({"bench": "hold_droop", "way": "signoff sim"}, folder,
                                     case("crossed_garbled_verdict.txt"), 1)
    assert "figures" not in result
    assert "unparsed verdict line" in result["error"]


# build the deck of a direct run

def test_direct_deck_swaps_every_corner_line():
    text = crossed.direct_deck(CASES / "crossed_deck.txt", FF_HIGH_RC, "ff_high_rc")
    lines = text.splitlines()
    assert lines[0] == "* run at ff_high_rc, 0.735 V, -20 C, ngspice direct"
    assert lines[1].endswith("/7nm_FF.pm") and "7nm_SS" not in text
    assert ".temp -20" in lines and ".temp -20.0" not in lines
    assert lines.count(".param vdd=0.735") == 2
    assert lines.count(".param res_scale=1.15") == 2
    assert lines.count(".param cap_scale=1.1") == 2
    assert "Vsource source 0 pulse(0 {vdd} 20p 15p 15p 185p 400p)" in lines


def test_direct_deck_without_a_corner_line_fails():
    with pytest.raises(ValueError, match="temp"):
        crossed.direct_deck(CASES / "crossed_deck_no_temp.txt", FF_HIGH_RC, "ff_high_rc")


# write the table

def test_table_takes_signoff_verdicts_and_leaves_direct_runs_unjudged(tmp_path):
    results = [
        {"bench": "hold_droop", "crossing": "ff_hot_low", "way": "signoff sim", "cpu_s": 34.5,
         "figures": {"hold_limit_us": [5.58283]}, "verdicts": {"hold_limit": "missed"}},
        {"bench": "tx_launch", "crossing": "ss_cold", "way": "signoff sim", "cpu_s": 16.3,
         "error": "ngspice: ['Error: Transient op failed, timestep too small']",
         "verdicts": {"launch_monotonic": "not measured", "launch_step_max": "not measured"}},
        {"bench": "ladder", "crossing": "ss_low_rc", "way": "ngspice direct", "cpu_s": 35.4,
         "figures": {"worst_step_error_mv": [0.206]}},
        {"bench": "strongarm", "crossing": "ss_cold", "way": "signoff sim", "cpu_s": 12.0,
         "figures": {"decisions": [7.0]}, "verdicts": {}},
    ]
    path = tmp_path / "table.md"
    assert crossed.tabulate(results, {"ss_cold": "ss transistors at -20 C"}, path) == (1, 3)
    rows = {line.split(" | ")[0] + " | " + line.split(" | ")[1]: line
            for line in path.read_text().splitlines() if line.startswith("| ") and " | " in line}
    assert "hold_limit_us = 5.5828" in rows["| hold_droop | ff_hot_low"]
    assert "| hold_limit missed |" in rows["| hold_droop | ff_hot_low"]
    assert "failed: ngspice:" in rows["| tx_launch | ss_cold"]
    assert "launch_monotonic not measured" in rows["| tx_launch | ss_cold"]
    assert crossed.NOT_JUDGED in rows["| ladder | ss_low_rc"]
    assert "worst_step_error_mv = 0.206" in rows["| ladder | ss_low_rc"]
    assert "| no row printed |" in rows["| strongarm | ss_cold"]
