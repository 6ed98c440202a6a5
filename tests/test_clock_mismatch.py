"""Clock path mismatch bench measures."""

import importlib.util
import sys
from pathlib import Path

import re

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from isspeak import characterise_decks as decks, spice  # noqa: E402

SPEC = importlib.util.spec_from_file_location("clock_mismatch", ROOT / "benches" / "clock_mismatch.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7
PERIOD_PS = 125.0


def cells():
    return "\n".join(path.read_text() for path in sorted((ROOT / "analog").glob("*.sp")))


def circuit():
    return bench.Circuit(bench.DECK.read_text(), bench.DECK.parent, cells())


# search lines

def line(run, preset, trim, input_v, target, common, common_target, clk, clkb, spacing):
    return (f"search run {run} preset {preset} trim {trim} input {input_v} target {target} common {common} "
            f"common_target {common_target} clk {clk} clkb {clkb} spacing {spacing}")


GOOD = "\n".join([
    "noise = 1",
    line(0, 0, 0, 0.2, 0.01, -0.02, 0.003, 20.5, -19.5, 1.25),
    line(1, -0.1, 0.04, 0.02, 0.008, 0.004, 0.0031, 1.5, -0.5, -0.75),
    line(2, -0.105, 0.05, 0.0085, 0.0082, 0.0034, 0.0032, 0.9, 0.1, 0.4),
    "search slopes 1.9 0.01 -0.02 0.31",
])


def test_search_lines_known_answer():
    print("three search runs in both presets")
    runs = bench.search_runs(GOOD)
    assert len(runs) == 3
    assert runs[1] == {"preset": -0.1, "trim": 0.04, "input": 0.02, "target": 0.008, "common": 0.004,
                       "common_target": 0.0031, "clk_ps": 1.5, "clkb_ps": -0.5, "spacing_ps": -0.75}
    last = bench.settled(runs)
    assert last["clk_ps"] == 0.9 and last["clkb_ps"] == 0.1 and last["spacing_ps"] == 0.4
    assert bench.misses(last) == pytest.approx((0.0003, 0.0002))
    assert bench.slopes(GOOD) == (1.9, 0.01, -0.02, 0.31)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("clkb 0.1", "clkb x0.1"), "unparsed"),
    (GOOD.replace("search run 1", "search run 3"), "out of order"),
    (GOOD.replace("clk 1.5 ", "clk 1.5"), "unparsed"),
    (GOOD.replace("spacing 0.4", "spacing"), "unparsed"),
    ("\n".join(GOOD.splitlines()[:2]), "at least"),
    (GOOD.replace("run 0 preset 0 ", "run 0 preset 0.01 "), "start presets"),
    (GOOD.replace("run 0 preset 0 trim 0 ", "run 0 preset 0 trim 0.01 "), "start presets"),
    (GOOD.replace("input 0.02 ", "input nan "), "non-finite"),
    (GOOD.replace("common 0.004 ", "common inf "), "non-finite"),
    ("", "at least"),
])
def test_search_lines_garbled_or_missing_fail(text, message):
    print(f"garbled search log, expecting {message!r}")
    with pytest.raises(ValueError, match=message):
        bench.search_runs(text)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("search slopes 1.9 0.01 -0.02 0.31", ""), "0 slope lines"),
    (GOOD + "\nsearch slopes 1.9 0.01 -0.02 0.31", "2 slope lines"),
    (GOOD.replace("0.31", "x0.31"), "unparsed"),
    (GOOD.replace("1.9 0.01 -0.02 0.31", "1.9 0.01 -0.02 nan"), "singular or non-finite"),
    (GOOD.replace("1.9 0.01 -0.02 0.31", "1 2 0.5 1"), "singular"),
])
def test_slopes_garbled_or_singular_fail(text, message):
    print(f"slope line, expecting {message!r}")
    with pytest.raises(ValueError, match=message):
        bench.slopes(text)


def test_search_from_given_presets():
    print("a search that starts at the nominal equilibrium's presets")
    text = GOOD.replace("run 0 preset 0 trim 0 ", "run 0 preset -0.0363897 trim 0.135845 ")
    runs = bench.search_runs(text, (-0.03638972, 0.1358451))
    assert runs[0]["trim"] == 0.135845
    with pytest.raises(ValueError, match="start presets"):
        bench.search_runs(text, (-0.0363897, 0.1359))
    with pytest.raises(ValueError, match="start presets"):
        bench.search_runs(GOOD, (-0.0363897, 0.135845))


def run_with(miss, common_miss):
    return {"preset": -0.05, "trim": 0.02, "input": miss, "target": 0.0, "common": common_miss,
            "common_target": 0.0, "clk_ps": 0.2, "clkb_ps": 0.2, "spacing_ps": 0.1}


@pytest.mark.parametrize("miss, common_miss, loop", [
    (0.0011, 0.0, "difference"), (-0.0011, 0.0, "difference"), (float("nan"), 0.0, "difference"),
    (0.0, 0.0006, "common"), (0.0, -0.0006, "common"), (0.0, float("nan"), "common"),
])
def test_unsettled_search_fails(miss, common_miss, loop):
    print(f"last run {miss} V and {common_miss} V from the targets")
    runs = [run_with(0.1, 0.01), run_with(miss, common_miss)]
    with pytest.raises(ValueError, match=f"{loop} loop's equilibrium"):
        bench.settled(runs)


def test_settled_search_within_both_limits():
    runs = [run_with(0.1, 0.01), run_with(0.0009, -0.0004)]
    assert bench.settled(runs) is runs[-1]


@pytest.mark.parametrize("values", [[0.3, -1.2, 0.9], [-1.2, 0.9, 0.3], [0.9, 0.3, -1.2]])
def test_worst_is_the_largest_magnitude_in_any_order(values):
    print(f"worst of {values}")
    assert bench.worst(values) == 1.2


# raw files

RAW = """Title: * state
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(clk)\tvoltage
\t2\tv(n.xa.n1#t)\tvoltage
\t3\ti(l.xtrace.l1)\tcurrent
Values:
 0\t9.98e-10
\t0.1
\t0.2
\t0.003
 1\t1e-09
\t0.65
\t0.25
\t-0.004
"""


def test_raw_last_point_known_answer(tmp_path):
    print("two points, the last is read")
    (tmp_path / "state.raw").write_text(RAW)
    values = bench.read_raw(tmp_path / "state.raw")
    assert values == {"time": 1e-9, "v(clk)": 0.65, "v(n.xa.n1#t)": 0.25, "i(l.xtrace.l1)": -0.004}


@pytest.mark.parametrize("old, new", [("\t-0.004\n", "\n"), ("\t0.65", "\tabc"), ("No. Points: 2", "No. Points: 3"),
                                      (" 1\t1e-09", " 2\t1e-09"), ("Values:", "Data:"), ("\t0.65", "\tnan")])
def test_raw_garbled_fails(tmp_path, old, new):
    print(f"raw file with {old!r} as {new!r}")
    assert old in RAW
    (tmp_path / "state.raw").write_text(RAW.replace(old, new))
    with pytest.raises(ValueError):
        bench.read_raw(tmp_path / "state.raw")


def test_raw_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="no raw file"):
        bench.read_raw(tmp_path / "state.raw")


def test_state_splits_nodes_and_inductor_currents():
    print("node voltages without supplies or device nodes, inductor currents by path")
    vectors = {"time": 1e-9, "v(clk)": 0.6, "v(clkb)": 0.1, "v(vdd_rx)": 0.7, "v(n.xa.n1#t)": 0.3,
               "v(xclock.s1_p)": 0.45, "i(l.xtrace.lt_0)": 0.002, "i(vrx)": -0.001}
    nodes, currents = bench.state(circuit(), vectors)
    assert nodes == {"clk": 0.6, "clkb": 0.1, "xclock.s1_p": 0.45}
    assert currents == {"l.xtrace.lt_0": 0.002}
    with pytest.raises(ValueError, match="clk"):
        bench.state(circuit(), {"v(clk)": 0.6})


# the clock path deck's circuit

def test_circuit_split_from_the_deck():
    print("clock path deck split into nominal and mismatched lines")
    found = circuit()
    varied = {line.split()[0].lower() for line in found.varied}
    nominal = {line.split()[0].lower() for line in found.nominal if line[0].lower() == "x"}
    assert varied == {"xbias", "xladder", "xclock", "xsampler_even", "xsampler_odd"}
    assert nominal == {"xtx", "xtrace", "xpad"}
    assert set(found.initial) == {"nbias", "vref", "xclock.avg_p", "xclock.avg_n", "xclock.mean", "xclock.half",
                                  "xclock.corr_p", "xclock.corr_n", "xclock.trim_p", "xclock.trim_n"}
    assert found.initial["xclock.corr_p"] == "{9/14*vdd+preset/2}"
    assert found.initial["xclock.trim_n"] == "{9/14*vdd-trim/2}"
    assert {"vdd_rx", "vdd_tx", "data0"} <= found.supplies
    assert not any(line.lower().startswith(".control") or line.lower().startswith("tran") for line in found.nominal)


@pytest.mark.parametrize("drop", ["Xbias ", "Xsampler_odd ", "Xclock "])
def test_circuit_without_a_varied_cell_or_integrator_fails(drop):
    print(f"deck without {drop.strip()}")
    text = "\n".join(line for line in bench.DECK.read_text().splitlines() if not line.startswith(drop))
    if drop == "Xsampler_odd ":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("Xsampler_even "))
    with pytest.raises(ValueError, match="no instance"):
        bench.Circuit(text, bench.DECK.parent, cells()).integrator()


def test_integrator_fixture_holds_both_integrators():
    print("fixture of the difference and common integrators under the receiver's name")
    fixture, instance, receiver = circuit().integrator()
    assert receiver == "xclock"
    assert len([entry for entry in fixture if entry.split()[-1].lower() == "integrator_cell"]) == 2
    assert instance.split()[0].lower() == "xclock" and instance.split()[-1] == "integrator_fixture"


def test_receiver_with_one_integrator_fails():
    print("clock receiver without its common integrator")
    found = circuit()
    header, body = found.cells["clock_receiver"]
    found.cells["clock_receiver"] = (header, [entry for entry in body if not entry.lower().startswith("xtrim_")])
    with pytest.raises(ValueError, match="duty integrators"):
        found.integrator()


def test_circuit_with_two_control_sections_fails():
    text = bench.DECK.read_text().replace(".end\n", ".control\n.endc\n.end\n")
    with pytest.raises(ValueError, match="control sections"):
        bench.Circuit(text, bench.DECK.parent, cells())


def test_started_trace_carries_every_inductor_current():
    print("package trace copy with its inductor currents")
    found = circuit()
    header, body = found.cells["package_trace"]
    inductors = [element.split()[0].lower() for element in body if element[0].lower() == "l"]
    currents = {f"l.xtrace.{name}": 1e-3 * (number + 1) for number, name in enumerate(inductors)}
    lines = found.started(currents)
    assert "Xtrace tx_pad pad 0 package_trace__started_xtrace" in lines
    started = [element for element in lines if element.split()[0].lower() in inductors]
    assert len(started) == len(inductors) > 10
    assert started[1].endswith(f"ic={2e-3:.9e}")
    del currents[f"l.xtrace.{inductors[5]}"]
    with pytest.raises(ValueError, match=inductors[5]):
        found.started(currents)


def test_initial_lines_order_and_filter_target():
    print("deck's presets under the saved state, the presets and the DC state; filters about the offsets")
    found = circuit()
    saved = {"nbias": 0.39, "clk": 0.1, "xclock.corr_p": 0.2, "xclock.corr_n": 0.3, "xclock.trim_p": 0.4,
             "xclock.mean": 0.3}
    static = {"nbias": 0.4, "xclock.corr_p": "{0.43+preset/2}", "xclock.trim_p": "{0.44+trim/2}"}
    lines = bench.initial_lines(found, saved, static, (0.002, 0.005), (-0.001, 0.003))
    values = dict(entry[len(".ic v("):].split(")=", 1) for entry in lines)
    assert len(values) == len(lines)
    assert values["nbias"] == "0.4"
    assert values["clk"] == "0.1"
    assert values["vref"] == "{6/7*vdd-0.002}"
    assert values["xclock.corr_p"] == "{0.43+preset/2}"
    assert values["xclock.corr_n"] == "{9/14*vdd-preset/2}"
    assert values["xclock.trim_p"] == "{0.44+trim/2}"
    assert values["xclock.trim_n"] == "{9/14*vdd-trim/2}"
    slope = (0.005 - 0.002) / -0.15
    assert values["xclock.avg_p"] == f"{{vdd/2+(2.000000e-03+({slope:.6e})*(preset-(0.0)))/2}}"
    assert values["xclock.avg_n"].startswith("{vdd/2-(")
    common_slope = (0.003 + 0.001) / -0.15
    assert values["xclock.mean"] == f"{{vdd/2-(-1.000000e-03+({common_slope:.6e})*(trim-(0.0)))}}"
    assert values["xclock.half"] == f"{{vdd*{bench.HALF_SHARE:.6f}}}"
    saved["vref"] = 0.5677
    lines = bench.initial_lines(found, saved, static, (0.002, 0.005), (-0.001, 0.003))
    assert ".ic v(vref)=0.5677" in lines


def test_target_is_linear_in_the_preset():
    print("offset expression at two held presets and between")
    text = bench.target((0.002, 0.005), "p")
    for preset, expected in ((0.0, 0.002), (-0.15, 0.005), (-0.075, 0.0035)):
        assert eval(text.replace("p", f"({preset})")) == pytest.approx(expected, abs=1e-9)


# static state

def static_log(offsets=(0.0124, 0.0076), commons=(-0.0031, 0.0012), moved=(0.0, 0.0), common_moved=(0.0, 0.0),
               missing=None):
    lines = []
    for label, values, shifts in (("offset", offsets, moved), ("common", commons, common_moved)):
        for number, value in enumerate(values):
            steps = [0.0, 0.005, value - 1e-3, value - 5e-5 + shifts[number], value]
            lines += [f"{label} step {number} {step} {diff} 1e-6" for step, diff in enumerate(steps)]
            lines.append(f"{label}_{number} = {value}")
    nodes = {"nbias": 0.39, "xbias.nref": 0.39, "xclock.xintegrator.cm_ref": 0.43, "xclock.xintegrator.n1#t": 0.1,
             "xclock.xtrim_integrator.cm_ref": 0.44, "avg_p": 0.35, "vdd_rx": 0.7, "corr_p": 0.35, "corr_n": 0.49,
             "trim_p": 0.46, "trim_n": 0.42}
    lines += [f"{name} = {value}" for name, value in nodes.items() if name != missing]
    return "\n".join(lines) + "\n"


def test_static_state_known_answer():
    print("offsets of both integrators at both held presets and the nodes to start from")
    nodes, offsets, commons = bench.static_state(circuit(), static_log())
    assert offsets == [0.0124, 0.0076]
    assert commons == [-0.0031, 0.0012]
    assert nodes == {"nbias": 0.39, "xbias.nref": 0.39, "xclock.xintegrator.cm_ref": 0.43,
                     "xclock.xtrim_integrator.cm_ref": 0.44,
                     "xclock.corr_p": "{0.420000+preset/2}", "xclock.corr_n": "{0.420000-preset/2}",
                     "xclock.trim_p": "{0.440000+trim/2}", "xclock.trim_n": "{0.440000-trim/2}"}


@pytest.mark.parametrize("arguments, message", [
    ({"moved": (0.0, 2e-4)}, "offset search 1 did not converge"),
    ({"common_moved": (2e-4, 0.0)}, "common search 0 did not converge"),
    ({"missing": "nbias"}, "not printed"),
    ({"missing": "xclock.xintegrator.cm_ref"}, "not printed"),
    ({"missing": "corr_n"}, "outputs .* not printed"),
    ({"missing": "trim_p"}, "outputs .* not printed"),
])
def test_static_state_unconverged_or_missing_fails(arguments, message):
    print(f"static log with {arguments}")
    with pytest.raises(ValueError, match=message):
        bench.static_state(circuit(), static_log(**arguments))


@pytest.mark.parametrize("label", ["offset", "common"])
def test_static_state_short_search_fails(label):
    text = "\n".join(line for line in static_log().splitlines() if not line.startswith(f"{label} step 1 4 "))
    with pytest.raises(ValueError, match=f"{label} search 1: {bench.OFFSET_STEPS - 1} of {bench.OFFSET_STEPS} steps"):
        bench.static_state(circuit(), text)


def test_reference_share_matches_the_duty_sense():
    print("the bench's reference share against the divider in duty_sense and the clock path decks")
    text = (ROOT / "analog" / "duty_sense.sp").read_text()
    top = float(re.search(r"^Rhalf_top vdd half \{([0-9.]+)k\*res_scale\}", text, re.M)[1])
    bottom = float(re.search(r"^Rhalf_bottom half vss \{([0-9.]+)k\*res_scale\}", text, re.M)[1])
    assert bench.HALF_SHARE == pytest.approx(bottom / (top + bottom), rel=1e-9)
    deck = (ROOT / "benches" / "clock_path.sp").read_text()
    assert deck.count(f"{bench.HALF_SHARE:.6f}") >= 2
    assert decks.HALF_SHARE == bench.HALF_SHARE


# the offset search on stand-in integrators

def offset_stand_in(offset_v, common_v):
    """Two integrators whose differential output currents are 20 uS times (input - offset) with a
    tanh limit, into the held outputs. The difference integrator's offset rises 20 mV and the common
    one's 40 mV for each V that its held difference falls. Each common-mode feedback adds equal
    currents to both outputs."""
    return "\n".join([
        ".param diff_offset=0 common_offset=0 preset=0 trim=0",
        "Vavg_p avg_source_p 0 {vdd/2+diff_offset/2}",
        "Vavg_n avg_source_n 0 {vdd/2-diff_offset/2}",
        "Ravg_p avg_source_p avg_p 50k",
        "Ravg_n avg_source_n avg_n 50k",
        "Vhold hold corr_n {preset}",
        "Rhold hold corr_p 10k",
        "Bcommon_p 0 corr_p I = -10u*((v(corr_p)+v(corr_n))/2-0.45)",
        "Bcommon_n 0 corr_n I = -10u*((v(corr_p)+v(corr_n))/2-0.45)",
        f"Bout_p 0 corr_p I = 1u*tanh((v(avg_p)-v(avg_n)-{offset_v}+0.02*(v(corr_p)-v(corr_n)))/0.05)",
        f"Bout_n 0 corr_n I = -1u*tanh((v(avg_p)-v(avg_n)-{offset_v}+0.02*(v(corr_p)-v(corr_n)))/0.05)",
        "Vhalf half_source 0 {vdd/2+common_offset/2}",
        "Vmean mean_source 0 {vdd/2-common_offset/2}",
        "Rhalf half_source half 50k",
        "Rmean mean_source mean 50k",
        "Vtrim_hold trim_hold trim_n {trim}",
        "Rtrim_hold trim_hold trim_p 10k",
        "Bcommon_trim_p 0 trim_p I = -10u*((v(trim_p)+v(trim_n))/2-0.45)",
        "Bcommon_trim_n 0 trim_n I = -10u*((v(trim_p)+v(trim_n))/2-0.45)",
        f"Btrim_p 0 trim_p I = 1u*tanh((v(half)-v(mean)-{common_v}+0.04*(v(trim_p)-v(trim_n)))/0.05)",
        f"Btrim_n 0 trim_n I = -1u*tanh((v(half)-v(mean)-{common_v}+0.04*(v(trim_p)-v(trim_n)))/0.05)",
    ])


def offset_control():
    deck = bench.static_deck(circuit(), "header.spice", "cells.spice", None)
    control = deck.split(".control", 1)[1].split(".endc")[0]
    return ".control" + control + ".endc"


@pytest.mark.parametrize("offset_v, common_v", [(0.012, -0.004), (-0.02, 0.007)])
def test_offset_search_on_stand_in(tmp_path, offset_v, common_v):
    print(f"stand-in integrators with {offset_v * 1e3:+.0f} and {common_v * 1e3:+.0f} mV offsets")
    text = f"* offset stand-in\n.param vdd={VDD}\n{offset_stand_in(offset_v, common_v)}\n{offset_control()}\n.end\n"
    log = spice.run(tmp_path, "offset", text)
    for label in ("offset", "common"):
        steps = [line for line in log.splitlines() if line.startswith(f"{label} step")]
        assert len(steps) == 2 * bench.OFFSET_STEPS
    values = spice.figures(log, ["offset_0", "offset_1", "common_0", "common_1"])
    assert values["offset_0"] == pytest.approx(offset_v, abs=2e-5)
    assert values["offset_1"] == pytest.approx(offset_v + 0.02 * 0.15, abs=2e-5)
    assert values["common_0"] == pytest.approx(common_v, abs=2e-5)
    assert values["common_1"] == pytest.approx(common_v + 0.04 * 0.15, abs=2e-5)


# the search of both presets on stand-in clocks

COMMON_ERROR_PS = 0.3
SPACING_PS = 0.4


def clock_stand_in(null, gain, trim_null, trim_gain, cross=0.0, stop_clk=False):
    """Clocks whose high times and spacing move with both presets, with 10 ps edges.

    At their half level clk is high 62.5 ps + a*(preset - null) + (c + x)*(trim - trim_null) + 0.3 ps
    and clkb 62.5 ps - a*(preset - null) + c*(trim - trim_null) + 0.3 ps, where a is
    gain * period / (2 * vdd) ps a volt, c is -trim_gain * period / vdd and x is cross, in ps a volt.
    So the mean difference is gain * (preset - null) plus the cross term, and half the supply less
    the mean is trim_gain * (trim - trim_null) less the cross term's half and the 0.3 ps error.
    clkb rises 62.5 ps + 0.4 ps + a*(preset - null) after clk."""
    per_volt = gain * PERIOD_PS / (2 * VDD)
    trim_per_volt = -trim_gain * PERIOD_PS / VDD
    moved = f"{per_volt}*(preset-({null}))"
    common = f"{trim_per_volt}*(trim-({trim_null}))"
    clk_high = f"(62.5 + {moved} + {common} + {cross}*(trim-({trim_null})) + {COMMON_ERROR_PS} - 10) * 1e-12"
    clkb_high = f"(62.5 - {moved} + {common} + {COMMON_ERROR_PS} - 10) * 1e-12"
    clkb_delay = f"(20 + 62.5 + {SPACING_PS} + {moved}) * 1e-12"
    clk = f"Vclk clk 0 pulse(0 {{vdd}} 20p 10p 10p {{{clk_high}}} 125p)"
    clkb = f"Vclkb clkb 0 pulse(0 {{vdd}} {{{clkb_delay}}} 10p 10p {{{clkb_high}}} 125p)"
    if stop_clk:
        clk = "Vclk clk 0 pwl(0 0 20p 0 30p {vdd} 0.3n {vdd} 0.31n 0)"
    return "\n".join([
        ".param preset=0 trim=0",
        ".csparam half={vdd/2}",
        clk,
        clkb,
        "Rclk clk 0 1k",
        "Rclkb clkb 0 1k",
    ])


def search_control(offsets, commons, slopes, runs=bench.SEED_RUNS):
    return "\n".join([".control", "set num_threads=1", *bench.search_lines(offsets, commons, runs, slopes), ".endc"])


def run_search(tmp_path, name, circuit_text, control_text):
    text = f"* {name} stand-in\n.param vdd={VDD}\n{circuit_text}\n{control_text}\n.end\n"
    log = spice.run(tmp_path, name, text)
    return log, bench.search_runs(log)


OFFSETS = (0.008, 0.008 + 0.02 * 0.15)
COMMONS = (-0.002, -0.002 + 0.04 * 0.15)


@pytest.mark.parametrize("gain, trim_gain, cross", [(1.9, 0.3, 0.0), (-1.2, 0.25, 0.0), (1.9, -0.4, 20.0)])
def test_search_settles_on_both_offsets(tmp_path, gain, trim_gain, cross):
    print(f"loop gains {gain} and {trim_gain}, cross term {cross} ps/V, nulls at -80 and +30 mV of preset")
    slopes = (gain * 0.8, 0.0, 0.0, trim_gain * 1.3)
    circuit_text = clock_stand_in(-0.08, gain, 0.03, trim_gain, cross)
    log, runs = run_search(tmp_path, "search", circuit_text, search_control(OFFSETS, COMMONS, slopes))
    assert runs[0]["preset"] == 0 and runs[0]["trim"] == 0
    cross_v = VDD * cross / PERIOD_PS
    assert runs[0]["input"] == pytest.approx(gain * 0.08 - cross_v * 0.03, rel=0.005)
    common_error = VDD * COMMON_ERROR_PS / PERIOD_PS + VDD * (0.5 - bench.HALF_SHARE)
    assert runs[0]["common"] == pytest.approx(-trim_gain * 0.03 + cross_v * 0.03 / 2 - common_error, rel=0.01)
    assert runs[0]["spacing_ps"] == pytest.approx(SPACING_PS + gain * 0.08 * PERIOD_PS / (2 * VDD), abs=0.02)
    last = bench.settled(runs)
    matrix = np.array([[gain + 0.02, cross_v], [0.0, trim_gain - cross_v / 2 + 0.04]])
    right = np.array([0.008 + gain * -0.08 + cross_v * 0.03,
                      -0.002 + common_error + (trim_gain - cross_v / 2) * 0.03])
    preset, trim = np.linalg.solve(matrix, right)
    # the search stops within SETTLED_V and SETTLED_COMMON_V of its targets
    miss = np.linalg.solve(matrix, [bench.SETTLED_V, bench.SETTLED_COMMON_V])
    assert abs(last["preset"] - preset) <= abs(miss[0]) + abs(miss[1]) * abs(cross_v / (gain + 0.02))
    assert abs(last["trim"] - trim) <= abs(miss[1])
    assert last["target"] == pytest.approx(0.008 - 0.02 * last["preset"], abs=1e-6)
    assert last["common_target"] == pytest.approx(-0.002 - 0.04 * last["trim"], abs=1e-6)
    difference = last["input"] * PERIOD_PS / (2 * VDD)
    common = (bench.HALF_SHARE - 0.5) * PERIOD_PS - last["common"] * PERIOD_PS / VDD
    assert last["clk_ps"] == pytest.approx(common + difference, abs=0.02)
    assert last["clkb_ps"] == pytest.approx(common - difference, abs=0.02)
    assert last["spacing_ps"] == pytest.approx(SPACING_PS + gain * (last["preset"] + 0.08) * PERIOD_PS / (2 * VDD),
                                               abs=0.02)
    assert len(runs) <= bench.SEED_RUNS
    assert abs(bench.slopes(log)[3] - (trim_gain - cross_v / 2)) < abs(trim_gain * 0.3)


def test_spacing_sign_follows_the_later_edge(tmp_path):
    print("clkb late by 0.4 ps reads +0.4 ps, early by 0.4 ps reads -0.4 ps")
    slopes = (1.5, 0.0, 0.0, 0.3)
    late = clock_stand_in(0.0, 1.9, 0.0, 0.3)
    _, runs = run_search(tmp_path, "late", late, search_control(OFFSETS, COMMONS, slopes, runs=2))
    assert runs[0]["spacing_ps"] == pytest.approx(SPACING_PS, abs=0.02)
    early = late.replace(f"{SPACING_PS} + ", f"{-SPACING_PS} + ")
    _, runs = run_search(tmp_path, "early", early, search_control(OFFSETS, COMMONS, slopes, runs=2))
    assert runs[0]["spacing_ps"] == pytest.approx(-SPACING_PS, abs=0.02)


# An offset that moves with the preset lets a dead loop settle where the offset alone meets the
# target, so the dead loops run with fixed offsets.
FIXED = (0.008, 0.008)


def test_search_with_a_dead_common_loop_does_not_settle(tmp_path):
    print("a trim that moves nothing")
    with pytest.raises((ValueError, RuntimeError)):
        log, runs = run_search(tmp_path, "dead", clock_stand_in(-0.08, 1.9, 0.03, 0.0),
                               search_control(FIXED, FIXED, (1.5, 0.0, 0.0, 0.3)))
        bench.settled(runs)
        bench.slopes(log)


def test_search_with_a_dead_loop_does_not_settle(tmp_path):
    print("a preset that moves nothing")
    with pytest.raises((ValueError, RuntimeError)):
        log, runs = run_search(tmp_path, "dead", clock_stand_in(-0.08, 0.0, 0.03, 0.3),
                               search_control(FIXED, FIXED, (1.5, 0.0, 0.0, 0.3)))
        bench.settled(runs)
        bench.slopes(log)


def test_search_with_a_stopped_clock_fails(tmp_path):
    print("clk stops before the window")
    with pytest.raises(RuntimeError, match="measure"):
        run_search(tmp_path, "stopped", clock_stand_in(-0.08, 1.9, 0.03, 0.3, stop_clk=True),
                   search_control(OFFSETS, COMMONS, (1.5, 0.0, 0.0, 0.3)))


def test_search_with_a_missing_clock_fails(tmp_path):
    print("no clkb")
    circuit_text = clock_stand_in(-0.08, 1.9, 0.03, 0.3).replace("Vclkb clkb", "Vclkb clk_bar").replace(
        "Rclkb clkb", "Rclkb clk_bar")
    with pytest.raises(RuntimeError):
        run_search(tmp_path, "missing", circuit_text, search_control(OFFSETS, COMMONS, (1.5, 0.0, 0.0, 0.3)))


def test_search_from_the_nominal_presets_settles(tmp_path):
    print("a search that starts at presets near the equilibrium")
    start = (-0.07, 0.02)
    lines = bench.search_lines(OFFSETS, COMMONS, bench.SEED_RUNS, (1.5, 0.0, 0.0, 0.3), start)
    control = "\n".join([".control", "set num_threads=1", *lines, ".endc"])
    text = f"* start stand-in\n.param vdd={VDD}\n{clock_stand_in(-0.08, 1.9, 0.03, 0.3)}\n{control}\n.end\n"
    runs = bench.search_runs(spice.run(tmp_path, "start", text), start)
    assert (runs[0]["preset"], runs[0]["trim"]) == start
    assert bench.settled(runs)["clk_ps"] == pytest.approx(runs[-1]["clk_ps"])
    with pytest.raises(ValueError, match="start presets"):
        bench.search_runs(spice.run(tmp_path, "start", text))
