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


# write the datasheet's crossing tables

SETTINGS = {
    "ss_cold": {"process": "ss", "temp": -20, "vdd": 0.665, "res_scale": 1.15, "cap_scale": 1.1, "wire_scale": 1.0},
    "ff_hot_low": {"process": "ff", "temp": 105, "vdd": 0.665, "res_scale": 0.85, "cap_scale": 0.9,
                   "wire_scale": 1.0},
}


def every_result(scale, crossing):
    """One run of every bench that the datasheet reads, each figure its line's index times scale."""
    results = {}
    for index, (_, _, bench, figures, _) in enumerate(crossed.DATASHEET_LINES):
        result = results.setdefault(bench, {"bench": bench, "crossing": crossing, "way": "signoff sim",
                                             "cpu_s": 10.0, "figures": {}})
        for offset, name in enumerate(figures):
            result["figures"][name] = [scale * (index + 1) + offset]
    return list(results.values())


def configuration_rows():
    rows = {}
    crossed.load_configuration(crossed.CONFIG, rows)
    return rows


def figure_lines(block):
    """Lines of the figure table by label, cut at the column rules."""
    rule = [line for line in block if line.startswith("=")][-1]
    starts = [index for index, character in enumerate(rule) if character == "=" and (
        index == 0 or rule[index - 1] == " ")]
    table = block[block.index(rule) - 2:]
    cells = {}
    for line in table:
        if line.startswith("=") or not line.strip() or line.startswith("Figure"):
            continue
        parts = [line[start:end].strip() for start, end in zip(starts, starts[1:] + [None])]
        cells[parts[0]] = parts[1:]
    return cells


def test_datasheet_cells_known_answer():
    print("crossed: datasheet tables from two crossings of known figures")
    results = every_result(1.0, "ss_cold") + every_result(-10.0, "ff_hot_low")
    block = crossed.datasheet_block(results, SETTINGS, configuration_rows(), "abc1234")
    cells = figure_lines(block)
    launch = crossed.DATASHEET_LINES[0][0]
    assert cells[launch] == ["≥ 8.5 ps; ≤ 37.2 ps", "1.0 to 2.0 ps", "−10.0 to −9.0 ps"]
    hold = next(index for index, line in enumerate(crossed.DATASHEET_LINES) if line[2] == "hold_droop")
    assert cells[crossed.DATASHEET_LINES[hold][0]][0] == "≥ 10 µs at ss"
    assert cells[crossed.DATASHEET_LINES[hold][0]][1] == f"{hold + 1:.3g} µs"
    assert cells["input stage linearity error"][0] == "≤ 5%"
    assert block[0].startswith("These tables are generated by ``benches/crossed.py`` from the")
    assert "on the cells of commit abc1234" in block[0]
    assert "| " not in "".join(block)
    assert any(line.startswith("ss_cold ") and "−20 °C" in line and "0.665 V" in line for line in block)
    assert block[-1] == "Every run gave its figures."


def test_datasheet_marks_a_failed_run():
    results = every_result(1.0, "ss_cold") + every_result(2.0, "ff_hot_low")
    ladder = next(result for result in results if result["bench"] == "ladder" and result["crossing"] == "ss_cold")
    del ladder["figures"]
    ladder["error"] = "ngspice: ['Error: Transient op failed, timestep too small']"
    block = crossed.datasheet_block(results, SETTINGS, configuration_rows(), "abc1234")
    cells = figure_lines(block)
    assert cells["ladder step, smallest to largest"][1:] == ["failed", "4.00 to 5.00 mV"]
    assert block[-1] == "Failed runs: ladder at ss_cold."


@pytest.mark.parametrize("change, message", [
    (lambda figures: figures.pop("swing_mv"), "printed no swing_mv"),
    (lambda figures: figures["swing_mv"].append(3.0), "printed swing_mv 2 times"),
])
def test_datasheet_missing_or_repeated_figure_fails(change, message):
    results = every_result(1.0, "ss_cold") + every_result(2.0, "ff_hot_low")
    driver = next(result for result in results if result["bench"] == "driver" and result["crossing"] == "ss_cold")
    change(driver["figures"])
    with pytest.raises(ValueError, match=message):
        crossed.datasheet_block(results, SETTINGS, configuration_rows(), "abc1234")


def test_datasheet_missing_run_fails():
    results = [result for result in every_result(1.0, "ss_cold") + every_result(2.0, "ff_hot_low")
               if (result["bench"], result["crossing"]) != ("strongarm", "ff_hot_low")]
    with pytest.raises(ValueError, match="strongarm at ff_hot_low: no run"):
        crossed.datasheet_block(results, SETTINGS, configuration_rows(), "abc1234")


def test_datasheet_unknown_row_fails():
    with pytest.raises(KeyError, match="no row launch_step_min"):
        crossed.limit_text(("launch_step_min",), {})


def test_fill_replaces_only_between_markers(tmp_path):
    print("crossed: fill a datasheet between its markers")
    path = tmp_path / "datasheet.rst"
    path.write_text("Title\n\n.. begin crossed.py crossings\n\nold table\n\n.. end crossed.py crossings\n\nAfter.\n")
    crossed.fill_datasheet(path, ["new line one", "new line two"])
    assert path.read_text() == ("Title\n\n.. begin crossed.py crossings\n\nnew line one\nnew line two\n\n"
                                ".. end crossed.py crossings\n\nAfter.\n")


@pytest.mark.parametrize("text", [
    "no markers\n",
    ".. end crossed.py crossings\n.. begin crossed.py crossings\n",
    ".. begin crossed.py crossings\n.. end crossed.py crossings\n.. begin crossed.py crossings\n",
])
def test_fill_with_missing_or_disordered_markers_fails(tmp_path, text):
    path = tmp_path / "datasheet.rst"
    path.write_text(text)
    with pytest.raises(ValueError, match="markers"):
        crossed.fill_datasheet(path, ["table"])
    assert path.read_text() == text


# rows with an at of their own

LOW_RC = {"res_scale": 0.85, "cap_scale": 0.9}
OWN_AT = frozenset({"input_linearity_ss_cold"})


def two_settings_folder(tmp_path):
    """A signoff sim folder with the crossing's run and a second run that a row's own at added."""
    folder = tmp_path / "crossed_input_linearity_ss_low_rc"
    for name, log in (("ss_cap_scale_0.9_res_scale_0.85", "crossed_run_log.txt"),
                      ("ss_cap_scale_0.9_res_scale_0.85_temp_-20", "crossed_nan_log.txt")):
        run = folder / "spec" / "input_linearity" / name
        run.mkdir(parents=True)
        shutil.copy(CASES / log, run / "run.log")
    return folder


def test_settings_of_folder():
    assert crossed.settings_of_folder("ss_cap_scale_0.9_res_scale_0.85") == {"cap_scale", "res_scale"}
    assert crossed.settings_of_folder("ss_cap_scale_0.9_res_scale_0.85_temp_-20") == {
        "cap_scale", "res_scale", "temp"}
    assert crossed.settings_of_folder("ff_temp_105.0_vdd_0.665") == {"temp", "vdd"}


def test_collect_reads_the_crossing_run_and_leaves_out_own_at_rows(tmp_path):
    print("crossed: a crossing's run beside a run that a row's own at added")
    folder = two_settings_folder(tmp_path)
    result = crossed.collect_signoff({"bench": "input_linearity", "way": "signoff sim"}, folder,
                                     case("crossed_two_settings.txt"), 1, LOW_RC, OWN_AT)
    assert "error" not in result
    assert result["log"].endswith("ss_cap_scale_0.9_res_scale_0.85/run.log")
    assert result["verdicts"] == {"input_linearity": "met"}
    assert result["figures"]["step_max_ps"] == [pytest.approx(14.6059, rel=1e-9)]


def test_collect_without_moved_settings_refuses_two_runs(tmp_path):
    folder = two_settings_folder(tmp_path)
    result = crossed.collect_signoff({"bench": "input_linearity", "way": "signoff sim"}, folder,
                                     case("crossed_two_settings.txt"), 1)
    assert "2 run logs" in result["error"]


def test_failure_at_another_setting_is_not_the_crossing_s():
    output = case("crossed_other_setting_failed.txt")
    assert crossed.ngspice_failed(output, LOW_RC) is False
    assert crossed.ngspice_failed(output, {"res_scale": 0.85, "cap_scale": 0.9, "temp": -20}) is True
    assert crossed.ngspice_failed(output) is True
    assert crossed.run_failure(output, 1, case("crossed_run_log.txt"), OWN_AT, LOW_RC) is None

    # the same output fails the run when the row is the crossing's own
    assert crossed.run_failure(output, 1, case("crossed_run_log.txt"), frozenset(), LOW_RC).startswith(
        "signoff exit 1")


def test_exit_with_only_own_at_rows_met_fails():
    output = case("crossed_two_settings.txt").replace("missed on the schematic", "met on the schematic")
    failure = crossed.run_failure(output, 1, case("crossed_run_log.txt"), OWN_AT, LOW_RC)
    assert "no missed row" in failure
