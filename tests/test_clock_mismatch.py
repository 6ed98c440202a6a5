"""Clock path mismatch bench measures."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from isspeak import spice  # noqa: E402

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

def line(run, preset, input_v, target, clk, clkb):
    return f"search run {run} preset {preset} input {input_v} target {target} clk {clk} clkb {clkb}"


GOOD = "\n".join([
    "noise = 1",
    line(0, 0, 0.2, 0.01, 20.5, -19.5),
    line(1, -0.1, 0.02, 0.008, 1.5, -0.5),
    line(2, -0.105, 0.0085, 0.0082, 0.9, 0.1),
])


def test_search_lines_known_answer():
    print("three search runs")
    runs = bench.search_runs(GOOD)
    assert len(runs) == 3
    assert runs[1] == {"preset": -0.1, "input": 0.02, "target": 0.008, "clk_ps": 1.5, "clkb_ps": -0.5}
    last = bench.settled(runs)
    assert last["clk_ps"] == 0.9 and last["clkb_ps"] == 0.1
    assert bench.chord(runs) == pytest.approx((0.0003 - 0.19) / -0.105)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("clkb 0.1", "clkb x0.1"), "unparsed"),
    (GOOD.replace("search run 1", "search run 3"), "out of order"),
    (GOOD.replace("clk 1.5 ", "clk 1.5"), "unparsed"),
    ("\n".join(GOOD.splitlines()[:2]), "at least"),
    (GOOD.replace("run 0 preset 0 ", "run 0 preset 0.01 "), "zero correction"),
    (GOOD.replace("input 0.02 ", "input nan "), "non-finite"),
    ("", "at least"),
])
def test_search_lines_garbled_or_missing_fail(text, message):
    print(f"garbled search log, expecting {message!r}")
    with pytest.raises(ValueError, match=message):
        bench.search_runs(text)


@pytest.mark.parametrize("miss", [0.0011, -0.0011, float("nan")])
def test_unsettled_search_fails(miss):
    print(f"last run {miss} V from the target")
    runs = [{"preset": 0.0, "input": 0.1, "target": 0.0, "clk_ps": 9.0, "clkb_ps": -9.0},
            {"preset": -0.05, "input": miss, "target": 0.0, "clk_ps": 0.2, "clkb_ps": 0.2}]
    with pytest.raises(ValueError, match="equilibrium"):
        bench.settled(runs)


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
    assert set(found.initial) == {"nbias", "vref", "xclock.avg_p", "xclock.avg_n", "xclock.corr_p", "xclock.corr_n"}
    assert found.initial["xclock.corr_p"] == "{9/14*vdd+preset/2}"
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
    print("deck's presets under the saved state, the preset and the DC state; filters about the offset")
    found = circuit()
    saved = {"nbias": 0.39, "clk": 0.1, "xclock.corr_p": 0.2, "xclock.corr_n": 0.3}
    lines = bench.initial_lines(found, saved, {"nbias": 0.4, "xclock.corr_p": "{0.43+preset/2}"}, (0.002, 0.005))
    values = dict(entry[len(".ic v("):].split(")=", 1) for entry in lines)
    assert len(values) == len(lines)
    assert values["nbias"] == "0.4"
    assert values["clk"] == "0.1"
    assert values["vref"] == "{6/7*vdd-0.002}"
    saved["vref"] = 0.5677
    lines = bench.initial_lines(found, saved, {"nbias": 0.4, "xclock.corr_p": "{0.43+preset/2}"}, (0.002, 0.005))
    assert ".ic v(vref)=0.5677" in lines
    assert values["xclock.corr_p"] == "{0.43+preset/2}"
    assert values["xclock.corr_n"] == "{9/14*vdd-preset/2}"
    slope = (0.005 - 0.002) / -0.15
    assert values["xclock.avg_p"] == f"{{vdd/2+(2.000000e-03+({slope:.6e})*(preset-(0.0)))/2}}"
    assert values["xclock.avg_n"].startswith("{vdd/2-(")


# static state

def static_log(offsets=(0.0124, 0.0076), moved=(0.0, 0.0), missing=None):
    lines = []
    for number, value in enumerate(offsets):
        steps = [0.0, 0.005, value - 1e-3, value - 5e-5 + moved[number], value]
        lines += [f"offset step {number} {step} {diff} 1e-6" for step, diff in enumerate(steps)]
        lines.append(f"offset_{number} = {value}")
    nodes = {"nbias": 0.39, "xbias.nref": 0.39, "xclock.xintegrator.cm_ref": 0.43, "xclock.xintegrator.n1#t": 0.1,
             "avg_p": 0.35, "vdd_rx": 0.7, "corr_p": 0.35, "corr_n": 0.49}
    lines += [f"{name} = {value}" for name, value in nodes.items() if name != missing]
    return "\n".join(lines) + "\n"


def test_static_state_known_answer():
    print("offsets at both held presets and the nodes to start from")
    nodes, offsets = bench.static_state(circuit(), static_log())
    assert offsets == [0.0124, 0.0076]
    assert nodes == {"nbias": 0.39, "xbias.nref": 0.39, "xclock.xintegrator.cm_ref": 0.43,
                     "xclock.corr_p": "{0.420000+preset/2}", "xclock.corr_n": "{0.420000-preset/2}"}


@pytest.mark.parametrize("arguments, message", [
    ({"moved": (0.0, 2e-4)}, "converge"),
    ({"missing": "nbias"}, "not printed"),
    ({"missing": "xclock.xintegrator.cm_ref"}, "not printed"),
    ({"missing": "corr_n"}, "outputs not printed"),
])
def test_static_state_unconverged_or_missing_fails(arguments, message):
    print(f"static log with {arguments}")
    with pytest.raises(ValueError, match=message):
        bench.static_state(circuit(), static_log(**arguments))


def test_static_state_short_search_fails():
    text = "\n".join(line for line in static_log().splitlines() if not line.startswith("offset step 1 4 "))
    with pytest.raises(ValueError, match=f"{bench.OFFSET_STEPS - 1} of {bench.OFFSET_STEPS} steps"):
        bench.static_state(circuit(), text)


# the offset search on a stand-in integrator

def offset_stand_in(offset_v):
    """An integrator whose differential output current is 20 uS times (avg_p - avg_n - offset) with
    a tanh limit, into the held outputs, and whose offset rises 20 mV for each V that the held
    difference falls. Its common-mode feedback adds equal currents to both outputs."""
    return "\n".join([
        ".param offset_diff=0 preset=0",
        "Vavg_p avg_source_p 0 {vdd/2+offset_diff/2}",
        "Vavg_n avg_source_n 0 {vdd/2-offset_diff/2}",
        "Ravg_p avg_source_p avg_p 50k",
        "Ravg_n avg_source_n avg_n 50k",
        "Vhold hold corr_n {preset}",
        "Rhold hold corr_p 10k",
        "Bcommon_p 0 corr_p I = -10u*((v(corr_p)+v(corr_n))/2-0.45)",
        "Bcommon_n 0 corr_n I = -10u*((v(corr_p)+v(corr_n))/2-0.45)",
        f"Bout_p 0 corr_p I = 1u*tanh((v(avg_p)-v(avg_n)-{offset_v}+0.02*(v(corr_p)-v(corr_n)))/0.05)",
        f"Bout_n 0 corr_n I = -1u*tanh((v(avg_p)-v(avg_n)-{offset_v}+0.02*(v(corr_p)-v(corr_n)))/0.05)",
    ])


def offset_control():
    deck = bench.static_deck(circuit(), "header.spice", "cells.spice", None)
    control = deck.split(".control", 1)[1].split(".endc")[0]
    return ".control" + control + ".endc"


@pytest.mark.parametrize("offset_v", [0.012, -0.02])
def test_offset_search_on_stand_in(tmp_path, offset_v):
    print(f"stand-in integrator with a {offset_v * 1e3:+.0f} mV offset")
    text = f"* offset stand-in\n.param vdd={VDD}\n{offset_stand_in(offset_v)}\n{offset_control()}\n.end\n"
    log = spice.run(tmp_path, "offset", text)
    steps = [line for line in log.splitlines() if line.startswith("offset step")]
    assert len(steps) == 2 * bench.OFFSET_STEPS
    values = spice.figures(log, ["offset_0", "offset_1"])
    assert values["offset_0"] == pytest.approx(offset_v, abs=2e-5)
    assert values["offset_1"] == pytest.approx(offset_v + 0.02 * 0.15, abs=2e-5)


# the preset search on stand-in clocks

def clock_stand_in(null, gain, offsets, stop_clk=False):
    """Clocks whose high times move with the preset: clk is high 62.5 ps + k*(preset - null) + 0.3 ps
    and clkb 62.5 ps - k*(preset - null) + 0.3 ps at their half level, with 10 ps edges, where k is
    gain * period / (2 * vdd) ps a volt, so the mean difference is gain * (preset - null). clkb rises
    0.3 ps before clk falls and falls as clk rises, as the complementary clocks do."""
    per_volt = gain * PERIOD_PS / (2 * VDD)
    clk_high = f"(62.5 + {per_volt}*(preset-({null})) + 0.3 - 10) * 1e-12"
    clkb_high = f"(62.5 - {per_volt}*(preset-({null})) + 0.3 - 10) * 1e-12"
    clk = f"Vclk clk 0 pulse(0 {{vdd}} 20p 10p 10p {{{clk_high}}} 125p)"
    clkb_delay = f"({clk_high} + 29.7e-12)"
    clkb = f"Vclkb clkb 0 pulse(0 {{vdd}} {{{clkb_delay}}} 10p 10p {{{clkb_high}}} 125p)"
    if stop_clk:
        clk = "Vclk clk 0 pwl(0 0 20p 0 30p {vdd} 0.3n {vdd} 0.31n 0)"
    return "\n".join([
        ".param preset=0",
        ".csparam half={vdd/2}",
        clk,
        clkb,
        "Rclk clk 0 1k",
        "Rclkb clkb 0 1k",
    ])


def search_control(offsets, first_slope=bench.FIRST_SLOPE, runs=bench.SEED_RUNS):
    return "\n".join([".control", "set num_threads=1", *bench.search_lines(offsets, runs, first_slope), ".endc"])


def run_search(tmp_path, name, circuit_text, control_text):
    text = f"* {name} stand-in\n.param vdd={VDD}\n{circuit_text}\n{control_text}\n.end\n"
    log = spice.run(tmp_path, name, text)
    return log, bench.search_runs(log)


@pytest.mark.parametrize("gain", [1.9, -1.2])
def test_search_settles_on_the_offset_either_sign(tmp_path, gain):
    print(f"loop gain {gain}, null at -80 mV of preset, integrator offset 8 mV falling 20 mV a V")
    offsets = (0.008, 0.008 + 0.02 * 0.15)
    log, runs = run_search(tmp_path, "search", clock_stand_in(-0.08, gain, offsets), search_control(offsets, gain * 0.8))
    assert runs[0]["preset"] == 0
    # the mean's window ends on the time point after the edge, so it reads up to 1% long
    assert runs[0]["input"] == pytest.approx(gain * 0.08, rel=0.012)
    assert runs[0]["clk_ps"] == pytest.approx(0.3 + gain * 0.08 * PERIOD_PS / (2 * VDD), abs=0.02)
    last = bench.settled(runs)
    expected = (0.008 - 0.08 * gain) / (gain + 0.02)
    assert last["preset"] == pytest.approx(expected, abs=2e-4)
    assert last["target"] == pytest.approx(0.008 - 0.02 * last["preset"], abs=1e-6)
    share = last["target"] * PERIOD_PS / (2 * VDD)
    assert last["clk_ps"] == pytest.approx(0.3 + share, abs=0.03)
    assert last["clkb_ps"] == pytest.approx(0.3 - share, abs=0.03)
    assert len(runs) <= bench.SEED_RUNS


def test_search_with_a_dead_loop_does_not_settle(tmp_path):
    print("a preset that moves nothing")
    offsets = (0.008, 0.008)
    with pytest.raises((ValueError, RuntimeError)):
        _, runs = run_search(tmp_path, "dead", clock_stand_in(-0.08, 0.0, offsets), search_control(offsets))
        bench.settled(runs)


def test_search_with_a_stopped_clock_fails(tmp_path):
    print("clk stops before the window")
    offsets = (0.0, 0.0)
    with pytest.raises(RuntimeError, match="measure"):
        run_search(tmp_path, "stopped", clock_stand_in(-0.08, 1.9, offsets, stop_clk=True), search_control(offsets))


def test_search_with_a_missing_clock_fails(tmp_path):
    print("no clkb")
    offsets = (0.0, 0.0)
    circuit_text = clock_stand_in(-0.08, 1.9, offsets).replace("Vclkb clkb", "Vclkb clk_bar").replace(
        "Rclkb clkb", "Rclkb clk_bar")
    with pytest.raises(RuntimeError):
        run_search(tmp_path, "missing", circuit_text, search_control(offsets))
