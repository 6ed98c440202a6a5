"""Reading the flow's floorplan, slack, derate, routing and cell reports."""

import pytest

from isspeak import flow

REPORT = """corner slow setup
Group                                  Slack
--------------------------------------------
asynchronous                          546.27
word_clock                             70.07

corner slow hold
Group                                  Slack
--------------------------------------------
asynchronous                           60.81
word_clock                             44.46

corner fast setup
Group                                  Slack
--------------------------------------------
asynchronous                          676.45
word_clock                            519.50

corner fast hold
Group                                  Slack
--------------------------------------------
asynchronous                          119.91
word_clock                             26.10
"""

SDC = """current_design isspeak_logic
create_clock -name word_clock -period 1000.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

DRC = """violation type: Short
	srcs: net12 net40
	bbox = ( 3.1, 4.2 ) - ( 3.2, 4.3 ) on Layer M2
violation type: Metal Spacing
	srcs: net7
	bbox = ( 1.0, 1.0 ) - ( 1.1, 1.1 ) on Layer M1
"""

FLOORPLAN_LOG = """Running pdn.tcl, stage 2_4_floorplan_pdn
[INFO PDN-0001] Inserting grid: top
==========================================================================
floorplan final report_design_area
--------------------------------------------------------------------------
Design area 948 um^2 38% utilization.
Elapsed time: 0:06.75[h:]min:sec. CPU time: user 6.37 sys 0.34 (99%). Peak memory: 299812KB.
"""

CONFIG = """# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45
"""

LIMITS = """[[spec]]
name = "hold_slack_fast"
figure = "flow.hold_slack_fast_ns"
min = 0

[[spec]]
name = "timing_derate"
figure = "flow.derate_pct"
min = 5
unit = "%"
"""

FINAL_REPORT = """Running final_report.tcl, stage 6_report
Cell type report:                       Count       Area
  Fill cell                               812      31.05
  Tap cell                                557      16.24
  Tie cell                               1092      47.76
  Buffer                                  457      33.71
  Timing Repair Buffer                     45       4.10
  Inverter                                626      27.40
  Sequential cell                        1091     413.58
  Multi-Input combinational cell         3898     409.49
  Total                                  8578     983.33
Report metrics stage 6, finish...
"""

LOG = """[INFO DRT-0199]   Number of violations = 138.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""


def test_slacks_known_report():
    figures = flow.slacks(REPORT)
    assert figures == pytest.approx({"setup_slack_slow_ns": 0.07007, "hold_slack_slow_ns": 0.04446,
                                     "setup_slack_fast_ns": 0.5195, "hold_slack_fast_ns": 0.0261})


def test_slacks_worst_group_in_either_order():
    first = REPORT.replace("546.27", "-12.50")
    second = REPORT.replace("70.07", "-12.50")
    assert flow.slacks(first)["setup_slack_slow_ns"] == pytest.approx(-0.0125)
    assert flow.slacks(second)["setup_slack_slow_ns"] == pytest.approx(-0.0125)


def test_slacks_keep_corners_and_checks_apart():
    swapped = REPORT.replace("corner slow setup", "corner tmp").replace("corner fast setup", "corner slow setup")
    swapped = swapped.replace("corner tmp", "corner fast setup")
    figures = flow.slacks(swapped)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.5195)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.07007)


@pytest.mark.parametrize("text", [
    REPORT.replace("word_clock                             70.07", "word_clock  seventy"),
    REPORT.replace("corner fast hold", "corner fast recovery"),
    REPORT.replace("corner slow hold", "corner typical hold"),
    REPORT.split("corner fast hold")[0],
    REPORT.replace("word_clock                             26.10", ""),
    REPORT + "corner slow setup\nword_clock 1.0\n",
    "word_clock 1.0\n" + REPORT,
    "",
])
def test_slacks_garbled_or_short_report_fails(text):
    with pytest.raises(ValueError):
        flow.slacks(text)


def test_derate_known_sdc():
    assert flow.derate_percent(SDC) == pytest.approx(5.0)


def test_derate_takes_the_smaller_side_in_either_order():
    assert flow.derate_percent(SDC.replace("0.9500", "0.9700")) == pytest.approx(3.0)
    assert flow.derate_percent(SDC.replace("1.0500", "1.0200")) == pytest.approx(2.0)


def test_derate_left_out_reads_zero():
    assert flow.derate_percent(SDC.replace("set_timing_derate -late 1.0500\n", "")) == 0.0
    assert flow.derate_percent(SDC.split("set_timing_derate")[0]) == 0.0


@pytest.mark.parametrize("text", [
    "",
    SDC.replace("create_clock", "create_generated"),
    SDC.replace("-late 1.0500", "-late fast"),
    SDC.replace("-late 1.0500", "-early -late 1.0500"),
    SDC.replace("-late 1.0500", "1.0500"),
])
def test_derate_garbled_sdc_fails(text):
    with pytest.raises(ValueError):
        flow.derate_percent(text)


def test_route_violations_known_report():
    assert flow.route_violations(DRC, LOG) == 2
    assert flow.route_violations("", LOG.replace("= 2.", "= 0.")) == 0


def test_route_violations_disagreeing_or_missing_count_fails():
    with pytest.raises(ValueError):
        flow.route_violations(DRC, LOG.replace("= 2.", "= 0."))
    with pytest.raises(ValueError):
        flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_utilisation_known_log():
    assert flow.utilisation_percent(FLOORPLAN_LOG) == 38.0
    doubled = FLOORPLAN_LOG.replace("948 um^2 38%", "1896 um^2 76%")
    assert flow.utilisation_percent(doubled) == 76.0
    assert flow.utilisation_percent(FLOORPLAN_LOG.replace("38%", "195%")) == 195.0


@pytest.mark.parametrize("text", [
    "",
    FLOORPLAN_LOG.replace("Design area 948 um^2 38% utilization.\n", ""),
    FLOORPLAN_LOG.replace("38%", "thirty-eight%"),
    FLOORPLAN_LOG.replace("38% utilization", "38 utilization"),
    FLOORPLAN_LOG.replace("um^2", "mm^2"),
    FLOORPLAN_LOG + "Design area 948 um^2 38% utilization.\n",
])
def test_utilisation_garbled_or_missing_log_fails(text):
    with pytest.raises(ValueError):
        flow.utilisation_percent(text)


def test_place_density_known_config():
    assert flow.place_density(CONFIG) == pytest.approx(0.45)
    assert flow.place_density(CONFIG.replace("0.45", "0.9")) == pytest.approx(0.9)
    assert flow.place_density("# export PLACE_DENSITY = 0.6\n" + CONFIG) == pytest.approx(0.45)


@pytest.mark.parametrize("text", [
    "",
    CONFIG.replace("export PLACE_DENSITY = 0.45\n", ""),
    CONFIG.replace("0.45", "dense"),
    CONFIG.replace("0.45", ""),
    CONFIG.replace("0.45", "45"),
    CONFIG + "export PLACE_DENSITY = 0.60\n",
])
def test_place_density_garbled_or_missing_config_fails(text):
    with pytest.raises(ValueError):
        flow.place_density(text)


def test_derate_bound_known_limits():
    assert flow.derate_bound(LIMITS) == 5.0
    assert flow.derate_bound(LIMITS.replace("min = 5", "min = 10")) == 10.0


@pytest.mark.parametrize("text", [
    "",
    LIMITS.replace('"timing_derate"', '"derate"'),
    LIMITS.replace("min = 5\n", "max = 5\n"),
    LIMITS.replace("min = 5\n", 'min = "five"\n'),
    LIMITS + '\n[[spec]]\nname = "timing_derate"\nmin = 3\n',
])
def test_derate_bound_garbled_or_missing_limits_fails(text):
    with pytest.raises(ValueError):
        flow.derate_bound(text)


def test_derate_bound_unparsed_limits_fails():
    with pytest.raises(ValueError):
        flow.derate_bound(LIMITS.replace("min = 5", "min = = 5"))


def test_floorplan_faults_at_and_past_each_bound():
    assert flow.floorplan_faults({"core_utilisation_pct": 45, "derate_pct": 5}, 45, 5) == []
    over = flow.floorplan_faults({"core_utilisation_pct": 46, "derate_pct": 5}, 45, 5)
    short = flow.floorplan_faults({"core_utilisation_pct": 45, "derate_pct": 0}, 45, 5)
    both = flow.floorplan_faults({"core_utilisation_pct": 195, "derate_pct": 2.5}, 45, 5)
    assert len(over) == 1 and "utilisation of 46%" in over[0]
    assert len(short) == 1 and "derate by 0%" in short[0]
    assert len(both) == 2


def test_cell_count_known_report():
    assert flow.cell_count(FINAL_REPORT) == 457 + 45 + 626 + 1091 + 3898


def test_cell_count_leaves_out_physical_cells_wherever_they_sit():
    rows = FINAL_REPORT.splitlines()
    moved = "\n".join(rows[:2] + rows[5:10] + rows[2:5] + rows[10:]) + "\n"
    assert flow.cell_count(moved) == flow.cell_count(FINAL_REPORT)
    antenna = FINAL_REPORT.replace("  Total                                  8578",
                                   "  Antenna cell                             10       0.50\n"
                                   "  Total                                  8588")
    assert flow.cell_count(antenna) == flow.cell_count(FINAL_REPORT)


@pytest.mark.parametrize("text", [
    "",
    FINAL_REPORT.replace("Cell type report:", "Cell kinds:"),
    FINAL_REPORT.replace("  Total                                  8578     983.33\n", ""),
    FINAL_REPORT.replace("8578", "8579"),
    FINAL_REPORT.replace("1091", "many"),
    FINAL_REPORT.replace("  Inverter", "\n  Inverter"),
    FINAL_REPORT.replace("  Inverter                                626",
                         "  Buffer                                  626"),
    FINAL_REPORT + FINAL_REPORT,
])
def test_cell_count_garbled_or_missing_report_fails(text):
    with pytest.raises(ValueError):
        flow.cell_count(text)


def test_read_floorplan_missing_output_fails(tmp_path):
    (tmp_path / "2_4_floorplan_pdn.log").write_text(FLOORPLAN_LOG)
    with pytest.raises(FileNotFoundError):
        flow.read_floorplan(tmp_path, tmp_path)
    (tmp_path / "2_floorplan.sdc").write_text(SDC)
    assert flow.read_floorplan(tmp_path, tmp_path) == {"core_utilisation_pct": 38.0, "derate_pct": 5.0}


def test_read_floorplan_without_derate_reads_zero(tmp_path):
    (tmp_path / "2_4_floorplan_pdn.log").write_text(FLOORPLAN_LOG)
    (tmp_path / "2_floorplan.sdc").write_text(SDC.split("set_timing_derate")[0])
    assert flow.read_floorplan(tmp_path, tmp_path)["derate_pct"] == 0.0


def test_read_missing_report_fails(tmp_path):
    (tmp_path / "6_corners.rpt").write_text(REPORT)
    (tmp_path / "6_corners.sdc").write_text(SDC)
    (tmp_path / "5_2_route.log").write_text(LOG)
    (tmp_path / "6_report.log").write_text(FINAL_REPORT)
    with pytest.raises(FileNotFoundError):
        flow.read(tmp_path, tmp_path, tmp_path)
    (tmp_path / "5_route_drc.rpt").write_text(DRC)
    (tmp_path / "6_report.log").unlink()
    with pytest.raises(FileNotFoundError):
        flow.read(tmp_path, tmp_path, tmp_path)
    (tmp_path / "6_report.log").write_text(FINAL_REPORT)
    figures = flow.read(tmp_path, tmp_path, tmp_path)
    assert figures["route_violations"] == 2
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.0261)
    assert figures["cell_count"] == 6117
