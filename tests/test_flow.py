"""Reading the flow's slack, derate and routing reports."""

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


def test_read_missing_report_fails(tmp_path):
    (tmp_path / "6_corners.rpt").write_text(REPORT)
    (tmp_path / "6_corners.sdc").write_text(SDC)
    (tmp_path / "5_2_route.log").write_text(LOG)
    with pytest.raises(FileNotFoundError):
        flow.read(tmp_path, tmp_path, tmp_path)
    (tmp_path / "5_route_drc.rpt").write_text(DRC)
    figures = flow.read(tmp_path, tmp_path, tmp_path)
    assert figures["route_violations"] == 2
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.0261)
