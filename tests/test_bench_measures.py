"""Block bench measure tests."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from isspeak import spice  # noqa: E402

VDD = 0.7
PS = 1e-12


def control(bench):
    """Return the bench's .control to .endc lines, verbatim."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = re.findall(r"^\.control\b.*?^\.endc\b[^\n]*$", text, re.M | re.S)
    assert len(found) == 1, f"{bench}: {len(found)} control sections"
    assert "set num_threads=1" in found[0]
    return found[0]


def netlist_measures(bench):
    """Return the bench's lines from its .tran card up to .end, verbatim."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = re.search(r"^\.tran\b.*?(?=^\.end\b)", text, re.M | re.S)
    assert found and ".meas" in found.group(0), f"{bench}: no .tran card with measures"
    return found.group(0)


def simulate(folder, name, circuit, section, names):
    """Run a stand-in circuit under a bench's section; return its log and figures."""
    text = (f"* {name} stand-in\n"
            f".param vdd={VDD} res_scale=1 cap_scale=1 wire_scale=1\n"
            f"{circuit}\n{section}\n.end\n")
    log = spice.run(folder, name, text)
    return log, spice.figures(log, names)


def trapezoids(low, high, delay, edge, flat, period, stop, rise_shift=0.0, fall_shift=0.0):
    """PWL points, in seconds and volts, of the pulse source with the same arguments."""
    points = []
    start = delay
    while start < stop:
        points += [(start + rise_shift, low), (start + edge + rise_shift, high),
                   (start + edge + flat + fall_shift, high), (start + 2 * edge + flat + fall_shift, low)]
        start += period
    return points


def renamed(circuit, old, new):
    """Replace text that the stand-in must contain."""
    assert old in circuit, old
    return circuit.replace(old, new)


def table(points):
    return ", ".join(f"{time:.6g}, {value:.6g}" for time, value in points)


def delayed(node, points, selector, delays):
    """B source whose output is points shifted by delays[code], code read from selector."""
    lookup = ", ".join(f"{code}, {delay:.6g}" for code, delay in enumerate(delays))
    return f"B{node} {node} 0 V = pwl(time - pwl({selector}, {lookup}), {table(points)})"


# saturation

FLAG_LEVELS = (0.05, 0.65, 0.36, 0.34)
MEANS = {1: (0.50, 0.47), 2: (0.40, 0.42), 3: (0.55, 0.50), 4: (0.45, 0.45)}


def saturation_circuit(droop_mv=12.0, missing=""):
    """Stand-ins for the flags, the saturation means and replicas (mean, replica) and the tap-1 hold node."""
    lines = []
    for tap, level in enumerate(FLAG_LEVELS, 1):
        lines.append(f"Vsat{tap} sat{tap} 0 {level}")
    for tap, (mean, replica) in MEANS.items():
        lines += [f"Vmean{tap} mean{tap} 0 {mean}", f"Vref{tap} ref{tap} 0 {replica}"]
    hold_end = 0.6 - droop_mv / 1000
    lines += [".subckt hold_stand_in",
              f"Vhold high_n 0 pwl(0 0.7 3.8n 0.6 3.85n 0.6 4.19n {hold_end} 4.25n 0.4)",
              ".ends",
              "xpeak1 hold_stand_in"]
    return "\n".join(line for line in lines if not (missing and line.startswith(missing + " ")))


SATURATION = ["sat1", "sat2", "sat3", "sat4", "margin1", "margin2", "margin3", "margin4", "droop1_mv"]


def test_saturation_known_answer(tmp_path):
    print("flags at 0.05, 0.65, 0.36 and 0.34 V against vdd/2, margins of +30, -20, +50 and 0 mV")
    _, values = simulate(tmp_path, "saturation", saturation_circuit(), netlist_measures("saturation"), SATURATION)
    assert [values[f"sat{tap}"] for tap in range(1, 5)] == [0, 1, 1, 0]
    assert values["margin1"] == pytest.approx(30, abs=0.01)
    assert values["margin2"] == pytest.approx(-20, abs=0.01)
    assert values["margin3"] == pytest.approx(50, abs=0.01)
    assert values["margin4"] == pytest.approx(0, abs=0.01)
    assert values["droop1_mv"] == pytest.approx(12, abs=0.01)


def test_saturation_flags_read_late_and_droop_sign(tmp_path):
    print("flags that change at 7.8 and 7.88 ns, and a hold node that rises")
    circuit = saturation_circuit(droop_mv=-5.0)
    circuit = renamed(circuit, "Vsat1 sat1 0 0.05", "Vsat1 sat1 0 pwl(0 0.7 7.8n 0.7 7.81n 0.05)")
    circuit = renamed(circuit, "Vsat2 sat2 0 0.65", "Vsat2 sat2 0 pwl(0 0.05 7.8n 0.05 7.81n 0.65)")
    circuit = renamed(circuit, "Vsat3 sat3 0 0.36", "Vsat3 sat3 0 pwl(0 0.05 7.88n 0.05 7.89n 0.65)")
    _, values = simulate(tmp_path, "saturation", circuit, netlist_measures("saturation"), SATURATION)
    assert [values[f"sat{tap}"] for tap in range(1, 5)] == [0, 1, 0, 0]
    assert values["droop1_mv"] == pytest.approx(-5, abs=0.01)


def test_saturation_margin_window(tmp_path):
    print("replica that steps from 0.30 to 0.50 V at 6.4 ns, halfway through the window")
    circuit = renamed(saturation_circuit(), "Vref4 ref4 0 0.45",
                      "Vref4 ref4 0 pwl(0 0.9 4.89n 0.9 4.9n 0.3 6.399n 0.3 6.401n 0.5)")
    _, values = simulate(tmp_path, "saturation", circuit, netlist_measures("saturation"), SATURATION)
    assert values["margin4"] == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("missing", ["Vsat2", "Vmean3", "Vref1"])
def test_saturation_missing_net_fails(tmp_path, missing):
    print(f"no {missing}")
    # a margin's par() holds its nets in a B source, so a missing one floats and the operating point fails
    with pytest.raises(RuntimeError, match="no such vector|too small"):
        simulate(tmp_path, "saturation", saturation_circuit(missing=missing), netlist_measures("saturation"),
                 SATURATION)


def test_saturation_missing_hold_node_fails(tmp_path):
    print("no xpeak1.high_n")
    circuit = renamed(saturation_circuit(), "Vhold high_n", "Vhold held_n")
    with pytest.raises(RuntimeError, match="no such vector"):
        simulate(tmp_path, "saturation", circuit, netlist_measures("saturation"), SATURATION)


# input_linearity

def linearity_circuit(curve, reference=0.62, common_mode=0.41):
    """Pad halfway between the source and vdd, and s1_p - s1_n = curve(u) with u = v(in) - v(vref)."""
    return "\n".join([
        "Vsupply vdd 0 {vdd}",
        f"Vreference vref 0 {reference}",
        "Vsource source 0 {vdd}",
        "Rsource source in 50",
        "Rpad in vdd 50",
        f"Bout_p s1_p 0 V = {common_mode} + 0.5 * ({curve})",
        f"Bout_n s1_n 0 V = {common_mode} - 0.5 * ({curve})",
    ])


LINEARITY = ["crossing_offset_v", "gain_crossing", "best_line_gain", "linearity_error_pct", "out_swing_mv",
             "out_common_mode_v"]


def expected_linearity(function):
    """Least-squares line through the 1 mV samples over +-150 mV and its worst deviation in percent of the span."""
    u = np.linspace(-0.15, 0.15, 301)
    y = function(u)
    slope, intercept = np.polyfit(u, y, 1)
    span = function(0.15) - function(-0.15)
    return slope, 100 * np.max(np.abs(y - slope * u - intercept)) / span, 1000 * span


def test_linearity_cubic_known_answer(tmp_path):
    print("gain 2 with a cubic bow of -20 V/V^3, crossing 25 mV above vref")
    u = "(v(in) - v(vref) - 0.025)"
    # the cube is written as a product, because ngspice's ** drops the sign of a negative base
    curve = f"2 * {u} - 20 * {u} * {u} * {u}"
    _, values = simulate(tmp_path, "linearity", linearity_circuit(curve), control("input_linearity"), LINEARITY)
    assert values["crossing_offset_v"] == pytest.approx(0.025, abs=1e-4)
    assert values["gain_crossing"] == pytest.approx(2.0, abs=0.01)
    slope, error_pct, swing_mv = expected_linearity(lambda x: 2 * x - 20 * x ** 3)
    assert values["best_line_gain"] == pytest.approx(slope, abs=0.002)
    assert values["linearity_error_pct"] == pytest.approx(error_pct, rel=0.005)
    assert values["out_swing_mv"] == pytest.approx(swing_mv, rel=0.002)
    # the best line over +-a of g*u + c*u^3 has slope g + 3*c*a^2/5 and misses by 2*c*a^3/5 at the ends
    assert values["best_line_gain"] == pytest.approx(2 - 20 * 3 * 0.15 ** 2 / 5, abs=0.005)
    assert values["linearity_error_pct"] == pytest.approx(100 * 0.4 * 20 * 0.15 ** 3 / (2 * (0.3 - 20 * 0.15 ** 3)),
                                                          rel=0.02)
    assert values["out_common_mode_v"] == pytest.approx(0.41, abs=1e-4)


def test_linearity_straight_line(tmp_path):
    print("straight line of gain 3, crossing 30 mV below vref")
    curve = "3 * (v(in) - v(vref) + 0.03)"
    _, values = simulate(tmp_path, "linearity", linearity_circuit(curve), control("input_linearity"), LINEARITY)
    assert values["crossing_offset_v"] == pytest.approx(-0.03, abs=1e-4)
    assert values["best_line_gain"] == pytest.approx(3.0, abs=0.005)
    assert values["linearity_error_pct"] < 0.05
    assert values["out_swing_mv"] == pytest.approx(900, rel=0.005)


@pytest.mark.parametrize("side", [1, -1])
def test_linearity_one_sided_bow(tmp_path, side):
    print(f"gain 2 compressed on the {'positive' if side > 0 else 'negative'} side only")
    u = "(v(in) - v(vref))"
    if side > 0:
        curve = f"2 * {u} - 4 * ({u} > 0 ? {u} * {u} : 0)"
    else:
        curve = f"2 * {u} + 4 * ({u} < 0 ? {u} * {u} : 0)"
    slope, error_pct, swing_mv = expected_linearity(lambda x: 2 * x - side * 4 * np.where(side * x > 0, x, 0) ** 2)
    _, values = simulate(tmp_path, "linearity", linearity_circuit(curve), control("input_linearity"), LINEARITY)
    assert values["best_line_gain"] == pytest.approx(slope, abs=0.002)
    assert values["linearity_error_pct"] == pytest.approx(error_pct, rel=0.005)
    assert values["out_swing_mv"] == pytest.approx(swing_mv, rel=0.002)


def test_linearity_inverted_output_fails(tmp_path):
    print("output that falls with the input")
    curve = "-2 * (v(in) - v(vref))"
    with pytest.raises(RuntimeError, match="exit 1"):
        simulate(tmp_path, "linearity", linearity_circuit(curve), control("input_linearity"), LINEARITY)


def test_linearity_no_crossing_fails(tmp_path):
    print("output that stays positive")
    curve = "0.4 + 0.5 * (v(in) - v(vref))"
    with pytest.raises(RuntimeError, match="exit 1"):
        simulate(tmp_path, "linearity", linearity_circuit(curve), control("input_linearity"), LINEARITY)


def test_linearity_missing_net_fails(tmp_path):
    print("no s1_n")
    circuit = renamed(linearity_circuit("2 * (v(in) - v(vref))"), "Bout_n s1_n", "Bout_n s1_m")
    with pytest.raises(RuntimeError):
        simulate(tmp_path, "linearity", circuit, control("input_linearity"), LINEARITY)


# delay_line

DELAY_LINE = ["delay_code0_ps", "step_min_ps", "step_max_ps", "range_ps", "monotonic"]
DELAY_CODE = f"(v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)) / {VDD}"


def delay_line_circuit(delays_ps, rise_shift_ps=0.0, fall_shift_ps=0.0, inverted=False):
    """8 GHz CML input, and an output that follows it by delays_ps[code]."""
    output = trapezoids(0.4, 0.7, 20 * PS, 15 * PS, 47.5 * PS, 125 * PS, 700 * PS,
                        rise_shift_ps * PS, fall_shift_ps * PS)
    positive, negative = ("out_n", "out_p") if inverted else ("out_p", "out_n")
    return "\n".join([
        "Vsrc_p in_p 0 pulse(0.4 0.7 20p 15p 15p 47.5p 125p)",
        "Vsrc_n in_n 0 pulse(0.7 0.4 20p 15p 15p 47.5p 125p)",
        ".csparam high={vdd}",
        "Vcode3 code3 0 0",
        "Vcode2 code2 0 0",
        "Vcode1 code1 0 0",
        "Vcode0 code0 0 0",
        delayed(positive, output, DELAY_CODE, [delay * PS for delay in delays_ps]),
        f"B{negative} {negative} 0 V = 1.1 - v({positive})",
    ])


def code_delays(log, label):
    return [float(value) for value in re.findall(rf"^code \d+ {label} (\S+)", log, re.M)]


def test_delay_line_known_answer(tmp_path):
    print("3 ps steps from 30 ps with the step into code 9 doubled, rise 2 ps late and fall 2 ps early")
    delays = [30 + 3 * code + (3 if code >= 9 else 0) for code in range(16)]
    log, values = simulate(tmp_path, "delay_line", delay_line_circuit(delays, 2, -2), control("delay_line"),
                           DELAY_LINE)
    assert code_delays(log, "delay") == pytest.approx(delays, abs=0.05)
    assert values["delay_code0_ps"] == pytest.approx(30, abs=0.05)
    assert values["step_min_ps"] == pytest.approx(3, abs=0.05)
    assert values["step_max_ps"] == pytest.approx(6, abs=0.05)
    assert values["range_ps"] == pytest.approx(48, abs=0.05)
    assert values["monotonic"] == 1


def test_delay_line_averages_both_edges(tmp_path):
    print("rising edge 4 ps late, falling edge on time")
    delays = [30 + 3 * code for code in range(16)]
    _, values = simulate(tmp_path, "delay_line", delay_line_circuit(delays, 4, 0), control("delay_line"), DELAY_LINE)
    assert values["delay_code0_ps"] == pytest.approx(32, abs=0.05)
    assert values["range_ps"] == pytest.approx(45, abs=0.05)


@pytest.mark.parametrize("wide, narrow", [(1, 13), (14, 2)])
def test_delay_line_worst_steps_in_both_orders(tmp_path, wide, narrow):
    print(f"a 6 ps step into code {wide} and a 1 ps step into code {narrow}")
    steps = [3.0] * 16
    steps[wide], steps[narrow] = 6.0, 1.0
    delays = list(np.cumsum([30.0] + steps[1:]))
    _, values = simulate(tmp_path, "delay_line", delay_line_circuit(delays), control("delay_line"), DELAY_LINE)
    assert values["step_max_ps"] == pytest.approx(6, abs=0.05)
    assert values["step_min_ps"] == pytest.approx(1, abs=0.05)
    assert values["range_ps"] == pytest.approx(46, abs=0.05)


def test_delay_line_step_back_is_not_monotonic(tmp_path):
    print("delay falls by 1 ps into code 8")
    delays = [30 + 3 * code - (4 if code >= 8 else 0) for code in range(16)]
    _, values = simulate(tmp_path, "delay_line", delay_line_circuit(delays), control("delay_line"), DELAY_LINE)
    assert values["monotonic"] == 0
    assert values["step_min_ps"] == pytest.approx(-1, abs=0.05)


def test_delay_line_wrap_is_not_monotonic(tmp_path):
    print("delay past one clock period from code 9, which reads one period short")
    delays = [100 + 3 * code for code in range(16)]
    log, values = simulate(tmp_path, "delay_line", delay_line_circuit(delays), control("delay_line"), DELAY_LINE)
    assert code_delays(log, "delay")[9] == pytest.approx(2, abs=0.05)
    assert values["monotonic"] == 0


def test_delay_line_inverted_output_reads_half_period_late(tmp_path):
    print("output pair swapped")
    delays = [30 + 3 * code for code in range(16)]
    _, values = simulate(tmp_path, "delay_line", delay_line_circuit(delays, inverted=True), control("delay_line"),
                         DELAY_LINE)
    assert values["delay_code0_ps"] == pytest.approx(92.5, abs=0.05)


def test_delay_line_stuck_code_fails(tmp_path):
    print("output that never crosses at code 7")
    delays = [30 + 3 * code for code in range(16)]
    delays[7] = 1000
    with pytest.raises(RuntimeError, match="measure"):
        simulate(tmp_path, "delay_line", delay_line_circuit(delays), control("delay_line"), DELAY_LINE)


def test_delay_line_missing_net_fails(tmp_path):
    print("no out_n")
    circuit = renamed(delay_line_circuit([30 + 3 * code for code in range(16)]), "Bout_n out_n", "Bout_n out_m")
    with pytest.raises(RuntimeError):
        simulate(tmp_path, "delay_line", circuit, control("delay_line"), DELAY_LINE)


def test_delay_line_missing_code_source_fails(tmp_path):
    print("no Vcode2")
    circuit = renamed(delay_line_circuit([30 + 3 * code for code in range(16)]), "Vcode2 code2 0 0",
                      "Rcode2 code2 0 1k")
    with pytest.raises(RuntimeError):
        simulate(tmp_path, "delay_line", circuit, control("delay_line"), DELAY_LINE)


# tx_launch

LAUNCH = ["delay_code0_ps", "delay_code1_ps", "delay_code2_ps", "delay_code3_ps", "step_min_ps", "step_max_ps",
          "monotonic"]
LAUNCH_CODE = f"(2 * v(sel1_set) + v(sel0_set)) / {VDD}"


def launch_circuit(delays_ps, rise_shift_ps=0.0, fall_shift_ps=0.0, inverted=False):
    """Data with 15 ps edges and a 400 ps period, and a launched copy delayed by delays_ps[code]."""
    low, high = (VDD, 0.0) if inverted else (0.0, VDD)
    output = trapezoids(low, high, 20 * PS, 15 * PS, 185 * PS, 400 * PS, 1400 * PS,
                        rise_shift_ps * PS, fall_shift_ps * PS)
    return "\n".join([
        "Vsource in 0 pulse(0 {vdd} 20p 15p 15p 185p 400p)",
        ".csparam high={vdd}",
        "Vsel1 sel1_set 0 0",
        "Vsel0 sel0_set 0 0",
        delayed("launched", output, LAUNCH_CODE, [delay * PS for delay in delays_ps]),
    ])


def test_launch_known_answer(tmp_path):
    print("15.6 ps steps from 40 ps, rise 3 ps late and fall 3 ps early")
    delays = [40 + 15.6 * code for code in range(4)]
    log, values = simulate(tmp_path, "tx_launch", launch_circuit(delays, 3, -3), control("tx_launch"), LAUNCH)
    assert code_delays(log, "rise") == pytest.approx([delay + 3 for delay in delays], abs=0.05)
    assert [float(value) for value in re.findall(r"^code \d+ rise \S+ ps fall (\S+)", log, re.M)] == \
        pytest.approx([delay - 3 for delay in delays], abs=0.05)
    for code in range(4):
        assert values[f"delay_code{code}_ps"] == pytest.approx(delays[code], abs=0.05)
    assert values["step_min_ps"] == pytest.approx(15.6, abs=0.05)
    assert values["step_max_ps"] == pytest.approx(15.6, abs=0.05)
    assert values["monotonic"] == 1


@pytest.mark.parametrize("steps", [(10, 20, 15), (15, 20, 10)])
def test_launch_worst_steps_in_both_orders(tmp_path, steps):
    print(f"steps of {steps} ps")
    delays = list(np.cumsum((40,) + steps))
    _, values = simulate(tmp_path, "tx_launch", launch_circuit(delays), control("tx_launch"), LAUNCH)
    assert values["step_min_ps"] == pytest.approx(10, abs=0.05)
    assert values["step_max_ps"] == pytest.approx(20, abs=0.05)
    assert values["delay_code3_ps"] == pytest.approx(85, abs=0.05)
    assert values["monotonic"] == 1


def test_launch_step_back_is_not_monotonic(tmp_path):
    print("code 2 launches 2 ps before code 1")
    _, values = simulate(tmp_path, "tx_launch", launch_circuit([40, 55, 53, 68]), control("tx_launch"), LAUNCH)
    assert values["monotonic"] == 0
    assert values["step_min_ps"] == pytest.approx(-2, abs=0.05)


def test_launch_code_bits_in_order(tmp_path):
    print("sel1 alone gives code 2, sel0 alone code 1")
    _, values = simulate(tmp_path, "tx_launch", launch_circuit([40, 50, 70, 100]), control("tx_launch"), LAUNCH)
    assert [values[f"delay_code{code}_ps"] for code in range(4)] == pytest.approx([40, 50, 70, 100], abs=0.05)


def test_launch_inverted_output_reads_half_period_late(tmp_path):
    print("launched data inverted")
    _, values = simulate(tmp_path, "tx_launch", launch_circuit([5, 10, 15, 20], inverted=True),
                         control("tx_launch"), LAUNCH)
    assert values["delay_code0_ps"] == pytest.approx(205, abs=0.05)


def test_launch_stuck_code_fails(tmp_path):
    print("output that never crosses at code 2")
    with pytest.raises(RuntimeError, match="measure"):
        simulate(tmp_path, "tx_launch", launch_circuit([40, 55, 5000, 85]), control("tx_launch"), LAUNCH)


def test_launch_missing_net_fails(tmp_path):
    print("no launched")
    circuit = renamed(launch_circuit([40, 55, 70, 85]), "Blaunched launched", "Blaunched landed")
    with pytest.raises(RuntimeError):
        simulate(tmp_path, "tx_launch", circuit, control("tx_launch"), LAUNCH)


def test_launch_missing_level_fails(tmp_path):
    print("no high level for the code bits")
    circuit = renamed(launch_circuit([40, 55, 70, 85]), ".csparam high={vdd}\n", "")
    with pytest.raises(RuntimeError):
        simulate(tmp_path, "tx_launch", circuit, control("tx_launch"), LAUNCH)


# clock_path

CLOCK_PATH = ["duty_error_clk_ps", "duty_error_clkb_ps", "skew_ps", "delay_code0_ps", "amplifier_delay_ps",
              "clock_path_power_mw", "sampler_power_mw"]
PERIOD = 125.0
GAIN = 1.6
TRIM_GAIN = 0.05
# duty_sense's reference as a share of vdd
SHARE = 98.3 / 198.3


def per_volt(slope):
    """clk high time in ps for each volt of preset, for a settled integrator input that moves by slope."""
    return slope * PERIOD / (2 * VDD)


def clock_circuit(rise_skew_ps, fall_skew_ps, slope=GAIN, null=0.02, clk_stops=False, swapped_amplifier=False,
                  trim_slope=TRIM_GAIN, trim_null=0.1):
    """Clocks whose duty moves with both presets; clkb falls rise_skew_ps after clk rises and rises
    fall_skew_ps after clk falls. The preset moves clk's and clkb's high times apart, and the trim
    shortens both alike, so that the second loop's input (the reference less the clocks' mean) rises
    trim_slope for each volt. The pad crosses vref 55 ps before a clk rise and s4 crosses 20 ps after
    the pad."""
    # clk's half-level high time is pw + 10 ps
    common = f"{trim_slope * PERIOD / VDD} * (trim - {trim_null})"
    high_clk = f"({PERIOD / 2} + {per_volt(slope)} * (preset - {null}) - {common})"
    low_clkb = f"({PERIOD / 2} + {per_volt(slope)} * (preset - {null}) + {common})"
    clk = f"Vclk clk 0 pulse(0 {{vdd}} 20p 10p 10p {{({high_clk} - 10) * 1e-12}} 125p)"
    clkb = (f"Vclkb clkb 0 pulse({{vdd}} 0 {20 + rise_skew_ps}p 10p 10p "
            f"{{({low_clkb} + {fall_skew_ps - rise_skew_ps} - 10) * 1e-12}} 125p)")
    if clk_stops:
        clk = "Vclk clk 0 pwl(0 0 20p 0 30p {vdd} 0.95n {vdd} 0.96n 0)"
    s4_p, s4_n = ("s4_n", "s4_p") if swapped_amplifier else ("s4_p", "s4_n")
    return "\n".join([
        ".param preset=0 trim=0",
        ".csparam half={vdd/2}",
        clk,
        clkb,
        "Vreference vref 0 0.6",
        # pad crosses at 25 - 55 ps mod 125 ps, s4 20 ps later
        "Vpad pad 0 pulse(0.5 0.7 90p 10p 10p 52.5p 125p)",
        ".subckt clock_stand_in",
        "Vavg_p avg_p 0 0.33",
        "Vavg_n avg_n 0 0.37",
        f"Vs4_p {s4_p} 0 pulse(0.4 0.7 110p 10p 10p 52.5p 125p)",
        f"Vs4_n {s4_n} 0 pulse(0.7 0.4 110p 10p 10p 52.5p 125p)",
        ".ends",
        "Xclock clock_stand_in",
        "Vrx vdd_rx 0 {vdd}",
        "Rrx vdd_rx 0 700",
        "Vsampler vdd_sampler 0 {vdd}",
        "Rsampler vdd_sampler 0 350",
    ])


def search_steps(log):
    """(preset, trim, first loop's input, second loop's input) of each search step."""
    return [tuple(float(value) for value in found)
            for found in re.findall(r"^search step \d+ preset (\S+) V trim (\S+) V settled inputs (\S+) V (\S+) V",
                                    log, re.M)]


# With both loops settled, the mean of clk and clkb sits on the reference, so with these linear edges
# each clock's high time misses half the period by the reference's share below one half.
REFERENCE_PS = (SHARE - 0.5) * PERIOD


def expected_skew(rise_skew, fall_skew):
    """Worst of clkb's fall after clk's rise and clkb's rise after clk's fall, once both loops settle.

    The trim shortens clk's high time and lengthens clkb's low time by common ps alike, so clkb's rise
    after clk's fall grows by twice that."""
    common = (rise_skew - fall_skew) / 2 - REFERENCE_PS
    return max(abs(rise_skew), abs(fall_skew + 2 * common))


def signed_duty(log):
    found = re.findall(r"^clk high minus half period (\S+) ps, clkb (\S+) ps", log, re.M)
    assert len(found) == 1
    return tuple(float(value) for value in found[0])


@pytest.mark.parametrize("rise_skew, fall_skew", [(3.0, 2.0), (2.0, 3.0)])
def test_clock_path_duty_known_answer(tmp_path, rise_skew, fall_skew):
    print(f"clkb edges {rise_skew} and {fall_skew} ps behind clk, so each clock's high time is 1 ps off its low time")
    log, values = simulate(tmp_path, "clock_path", clock_circuit(rise_skew, fall_skew), control("clock_path"),
                           CLOCK_PATH)
    sign = 1 if rise_skew > fall_skew else -1
    assert values["duty_error_clk_ps"] == pytest.approx(abs(REFERENCE_PS), abs=0.02)
    assert values["duty_error_clkb_ps"] == pytest.approx(abs(REFERENCE_PS), abs=0.02)
    assert signed_duty(log) == pytest.approx((REFERENCE_PS, REFERENCE_PS), abs=0.02)
    assert values["skew_ps"] == pytest.approx(expected_skew(rise_skew, fall_skew), abs=0.02)
    final_preset, final_trim, final_error, final_common = search_steps(log)[-1]
    assert final_preset == pytest.approx(0.02 + sign * 1.0 / (2 * per_volt(GAIN)), abs=1e-4)
    common_ps = -REFERENCE_PS + sign * 0.5
    assert final_trim == pytest.approx(0.1 + common_ps * VDD / (TRIM_GAIN * PERIOD), abs=1e-3)
    assert abs(final_error) < 1e-4 and abs(final_common) < 1e-4


# Once the trim has settled, clkb's rise after clk's fall is rise_skew + 1.07 ps, so the rise's skew
# is the worst only where clkb falls before clk rises.
@pytest.mark.parametrize("rise_skew, fall_skew, worst", [(1.0, 4.0, 2.072), (-3.0, 1.0, 3.0)])
def test_clock_path_worst_skew_in_both_orders(tmp_path, rise_skew, fall_skew, worst):
    print(f"clkb edges {rise_skew} and {fall_skew} ps behind clk")
    _, values = simulate(tmp_path, "clock_path", clock_circuit(rise_skew, fall_skew), control("clock_path"),
                         CLOCK_PATH)
    assert values["skew_ps"] == pytest.approx(expected_skew(rise_skew, fall_skew), abs=0.02)
    assert values["skew_ps"] == pytest.approx(worst, abs=0.02)
    assert values["duty_error_clk_ps"] == pytest.approx(abs(REFERENCE_PS), abs=0.02)
    assert values["duty_error_clkb_ps"] == pytest.approx(abs(REFERENCE_PS), abs=0.02)


@pytest.mark.parametrize("slope", [GAIN, -0.8])
def test_clock_path_search_finds_null_either_sign(tmp_path, slope):
    print(f"duty loop gain {slope}, null at 20 mV of preset")
    log, values = simulate(tmp_path, "clock_path", clock_circuit(0.0, 0.0, slope=slope), control("clock_path"),
                           CLOCK_PATH)
    steps = search_steps(log)
    assert len(steps) == 5
    assert steps[0][:2] == (0, 0)
    assert steps[0][2] == pytest.approx(-0.02 * slope, rel=0.01)
    assert steps[0][3] == pytest.approx(-0.1 * TRIM_GAIN + VDD * (SHARE - 0.5), rel=0.02)
    assert steps[-1][0] == pytest.approx(0.02, abs=1e-4)
    assert values["duty_error_clk_ps"] == pytest.approx(abs(REFERENCE_PS), abs=0.02)
    assert values["duty_error_clkb_ps"] == pytest.approx(abs(REFERENCE_PS), abs=0.02)


def test_clock_path_delay_and_power(tmp_path):
    print("pad 55 ps before clk, s4 20 ps after the pad, 1 mA from vdd_rx and 2 mA from vdd_sampler")
    _, values = simulate(tmp_path, "clock_path", clock_circuit(2.0, 2.0), control("clock_path"), CLOCK_PATH)
    assert values["delay_code0_ps"] == pytest.approx(55, abs=0.05)
    assert values["amplifier_delay_ps"] == pytest.approx(20, abs=0.05)
    assert values["clock_path_power_mw"] == pytest.approx(0.7, rel=1e-3)
    assert values["sampler_power_mw"] == pytest.approx(1.4, rel=1e-3)


def test_clock_path_swapped_amplifier_reads_half_period_late(tmp_path):
    print("s4 pair swapped")
    _, values = simulate(tmp_path, "clock_path", clock_circuit(2.0, 2.0, swapped_amplifier=True),
                         control("clock_path"), CLOCK_PATH)
    assert values["amplifier_delay_ps"] == pytest.approx(82.5, abs=0.05)
    assert values["delay_code0_ps"] == pytest.approx(180, abs=0.05)


def test_clock_path_stopped_clock_fails(tmp_path):
    print("clk stops before 0.9 ns")
    with pytest.raises(RuntimeError, match="measure"):
        simulate(tmp_path, "clock_path", clock_circuit(2.0, 2.0, clk_stops=True), control("clock_path"), CLOCK_PATH)


@pytest.mark.parametrize("slopes", [(0.0, TRIM_GAIN), (GAIN, 0.0)])
def test_clock_path_dead_loop_fails(tmp_path, slopes):
    print(f"preset or trim that moves nothing, slopes {slopes}")
    with pytest.raises((RuntimeError, ValueError)):
        simulate(tmp_path, "clock_path", clock_circuit(3.0, 2.0, slope=slopes[0], trim_slope=slopes[1]),
                 control("clock_path"), CLOCK_PATH)


@pytest.mark.parametrize("old, new", [("Vclkb clkb", "Vclkb clk_bar"), ("Vavg_p avg_p", "Vavg_p average_p"),
                                      ("Vpad pad", "Vpad pad_in"), ("Vrx vdd_rx", "Vreceiver vdd_rx")])
def test_clock_path_missing_input_fails(tmp_path, old, new):
    print(f"{old} renamed {new}")
    circuit = renamed(clock_circuit(2.0, 2.0), old, new)
    with pytest.raises(RuntimeError):
        simulate(tmp_path, "clock_path", circuit, control("clock_path"), CLOCK_PATH)


def test_clock_path_missing_preset_fails(tmp_path):
    print("no preset parameter")
    circuit = renamed(clock_circuit(2.0, 2.0), ".param preset=0", ".param preset_other=0")
    circuit = renamed(circuit, "preset -", "preset_other -")
    with pytest.raises(RuntimeError):
        simulate(tmp_path, "clock_path", circuit, control("clock_path"), CLOCK_PATH)


# strongarm

STRONGARM = ["resolve_time_ps", "decisions", "decisions_correct", "power_uw"]


def strongarm_circuit(resolves_ps, wrong=()):
    """8 GHz clock and latched outputs that take cycle n's decision resolves_ps[n] after its rising edge;
    even cycles decide q high unless named in wrong."""
    q_high, q_points, qb_points = False, [(0.0, 0.0)], [(0.0, VDD)]
    for cycle, resolve in sorted(resolves_ps.items()):
        decided = (cycle % 2 == 0) != (cycle in wrong)
        if decided == q_high:
            continue
        centre = (27.5 + 125 * (cycle - 1) + resolve) * PS
        q_points += [(centre - 2 * PS, q_high * VDD), (centre + 2 * PS, decided * VDD)]
        qb_points += [(centre - 2 * PS, (not q_high) * VDD), (centre + 2 * PS, (not decided) * VDD)]
        q_high = decided
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "Rload vdd 0 700",
        ".csparam half={vdd/2}",
        "Vclk clk 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)",
        f"Vq q 0 pwl({table(q_points)})",
        f"Vqb qb 0 pwl({table(qb_points)})",
    ])


def resolves(changed=None):
    """Resolve times of cycles 1 to 9, 20 ps unless changed."""
    values = {cycle: 20.0 for cycle in range(1, 10)}
    values.update(changed or {})
    return values


def test_strongarm_known_answer(tmp_path):
    print("every cycle resolves in 20 ps but cycle 4 in 25 ps, 1 mA from vdd")
    log, values = simulate(tmp_path, "strongarm", strongarm_circuit(resolves({4: 25.0})), control("strongarm"),
                           STRONGARM)
    assert values["resolve_time_ps"] == pytest.approx(25, abs=0.05)
    assert (values["decisions"], values["decisions_correct"]) == (7, 7)
    assert values["power_uw"] == pytest.approx(700, rel=1e-3)
    cycles = re.findall(r"^cycle (\d+) resolve (\S+) ps correct (\S+)", log, re.M)
    assert [int(cycle) for cycle, _, _ in cycles] == list(range(2, 9))
    assert [float(resolve) for _, resolve, _ in cycles] == pytest.approx([20, 20, 25, 20, 20, 20, 20], abs=0.05)


@pytest.mark.parametrize("slow", [3, 8])
def test_strongarm_worst_resolve_in_both_orders(tmp_path, slow):
    print(f"cycle {slow} resolves in 30 ps, cycle {11 - slow} in 26 ps")
    _, values = simulate(tmp_path, "strongarm", strongarm_circuit(resolves({slow: 30.0, 11 - slow: 26.0})),
                         control("strongarm"),
                         STRONGARM)
    assert values["resolve_time_ps"] == pytest.approx(30, abs=0.05)
    assert values["decisions_correct"] == 7


def test_strongarm_slow_decision_counts_wrong(tmp_path):
    print("cycle 6 resolves in 110 ps")
    _, values = simulate(tmp_path, "strongarm", strongarm_circuit(resolves({6: 110.0})), control("strongarm"),
                         STRONGARM)
    assert values["resolve_time_ps"] == pytest.approx(110, abs=0.05)
    assert values["decisions_correct"] == 6


def test_strongarm_wrong_decision_counts_wrong(tmp_path):
    print("cycle 5 decides q high")
    # The bench counts toggles, so the missed toggle at cycle 5 also costs cycle 6, and each takes the
    # toggle two cycles on as its resolve time.
    _, values = simulate(tmp_path, "strongarm", strongarm_circuit(resolves(), wrong={5}), control("strongarm"),
                         STRONGARM)
    assert values["decisions_correct"] == 5
    assert values["resolve_time_ps"] == pytest.approx(270, abs=0.05)


def test_strongarm_stuck_output_fails(tmp_path):
    print("outputs stop toggling after cycle 6")
    cycles = {cycle: value for cycle, value in resolves().items() if cycle <= 6}
    with pytest.raises(RuntimeError, match="measure"):
        simulate(tmp_path, "strongarm", strongarm_circuit(cycles), control("strongarm"), STRONGARM)


def test_strongarm_missing_net_fails(tmp_path):
    print("no qb")
    circuit = renamed(strongarm_circuit(resolves()), "Vqb qb", "Vqb q_bar")
    with pytest.raises(RuntimeError):
        simulate(tmp_path, "strongarm", circuit, control("strongarm"), STRONGARM)


# idle_line

IDLE_LINE = ["corr_null_mv", "corr_20ns_mv", "corr_40ns_mv", "idle_drift_mv_per_ns"]


def idle_circuit(slope_mv_per_ns):
    """Correction pair 5 mV apart at the start, moving by slope_mv_per_ns."""
    end = 5 + 40 * slope_mv_per_ns
    return "\n".join([
        "Vcorr_n corr_n 0 0.45",
        f"Vcorr_p corr_p 0 pwl(0 0.455 40n {0.45 + end / 1000})",
    ])


@pytest.mark.parametrize("slope", [-0.1, 0.05])
def test_idle_line_drift_known_answer(tmp_path, slope):
    print(f"correction moving {slope} mV/ns from 5 mV")
    _, values = simulate(tmp_path, "idle_line", idle_circuit(slope), control("idle_line"), IDLE_LINE)
    assert values["corr_null_mv"] == pytest.approx(5 + 0.1 * slope, abs=1e-3)
    assert values["corr_20ns_mv"] == pytest.approx(5 + 20 * slope, abs=1e-3)
    assert values["corr_40ns_mv"] == pytest.approx(5 + 39.9 * slope, abs=1e-3)
    # the bench prints the fall of the correction as a positive drift
    assert values["idle_drift_mv_per_ns"] == pytest.approx(-slope, rel=1e-3)


def test_idle_line_missing_net_fails(tmp_path):
    print("no corr_n")
    circuit = renamed(idle_circuit(-0.1), "Vcorr_n corr_n", "Vcorr_n corr_m")
    with pytest.raises(RuntimeError):
        simulate(tmp_path, "idle_line", circuit, control("idle_line"), IDLE_LINE)


# driver

DRIVER = ["swing_mv", "pad_middle_mv", "fall_ps", "rise_ps", "driver_power_uw", "termination_power_uw", "trace_delay_ps",
          "launch_delay_ps"]


def tran_control(bench):
    """Return the bench's .tran card and its .control to .endc lines, verbatim."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = re.findall(r"^\.tran\b[^\n]*$", text, re.M)
    assert len(found) == 1, f"{bench}: {len(found)} .tran cards"
    return f"{found[0]}\n{control(bench)}"


def source_points(bench, source):
    """PWL points of one of the bench's sources, in seconds and volts."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = re.search(rf"^{source} \S+ \S+ (?:DC \S+ )?PWL\((.*?)\)", text, re.M | re.S)
    assert found, f"{bench}: no PWL source {source}"
    numbers = found.group(1).replace("+", " ").replace("{vdd}", str(VDD)).split()
    values = [float(number[:-1]) * PS if number.endswith("p") else float(number) for number in numbers]
    return list(zip(values[0::2], values[1::2]))


def crossings(points):
    """(centre time, rising) of every change of a two-level PWL."""
    return [((start + end) / 2, high > low)
            for (start, low), (end, high) in zip(points, points[1:]) if high != low]


def follower(points, low, high, delay, rise, fall, inverted=False):
    """PWL points that switch between low and high at the crossings of points plus delay, with full edges rise and
    fall."""
    first = (points[0][1] > VDD / 2) != inverted
    output = [(0.0, high if first else low)]
    for centre, rising in crossings(points):
        rising = rising != inverted
        edge = rise if rising else fall
        start, end = (low, high) if rising else (high, low)
        output += [(centre + delay - edge / 2, start), (centre + delay + edge / 2, end)]
    return output


def low_share(points, start, stop):
    """Time share of a 0 to VDD PWL spent low between start and stop."""
    times = np.linspace(start, stop, 100001)
    level = np.interp(times, *zip(*points))
    return float(np.mean(1 - level / VDD))


DRIVER_DATA = source_points("driver", "Vdata")


def driver_circuit(launch_ps=48.0, trace_ps=92.0, fall_ps=20.0, rise_ps=30.0, inverted=False,
                   driver_ma=2.0, termination_ma=4.0, settled_low=0.498):
    """Bench data, a pad that follows it launch_ps later between 0.5 and 0.7 V, a far end trace_ps after the pad,
    a replica pad between 0.45 and 0.7 V with its own edges, and supply currents that follow the low share of the
    pad and the far end. At the operating point the far end sits between settled_low and 0.7 V as the data's DC
    level sets it."""
    pad = follower(DRIVER_DATA, 0.5, 0.7, launch_ps * PS, 15 * PS, 15 * PS, inverted)
    far = follower(DRIVER_DATA, 0.5, 0.7, (launch_ps + trace_ps) * PS, 15 * PS, 15 * PS, inverted)
    replica = follower(DRIVER_DATA, 0.45, 0.7, launch_ps * PS, rise_ps * PS, fall_ps * PS, inverted)
    share = "(1 - v(data) / 0.7)" if inverted else "v(data) / 0.7"
    return "\n".join([
        f"Vdata data 0 DC 0.7 pwl({table(DRIVER_DATA)})",
        f"Vpad pad 0 pwl({table(pad)})",
        f"Bfar far 0 V = time > 0 ? pwl(time, {table(far)}) : {settled_low} + {0.7 - settled_low:.6g} * {share}",
        f"Vedges pad_replica 0 pwl({table(replica)})",
        "Vtransmit vtransmit 0 {vdd}",
        f"Bdriver vtransmit 0 I = {driver_ma}m * (0.7 - v(pad)) / 0.2",
        "Vreceive vreceive 0 {vdd}",
        f"Btermination vreceive 0 I = {termination_ma}m * (0.7 - v(far)) / 0.2",
        "Vreplica vreplica 0 {vdd}",
    ])


def test_driver_known_answer(tmp_path):
    print("pad 48 ps behind the data, far end 92 ps on, replica falls in 20 ps and rises in 30 ps")
    _, values = simulate(tmp_path, "driver", driver_circuit(), tran_control("driver"), DRIVER)
    # the swing comes from the settled levels, 0.498 and 0.7 V, not from the run's 0.5 and 0.7 V
    assert values["swing_mv"] == pytest.approx(202, abs=0.01)
    assert values["pad_middle_mv"] == pytest.approx(-1, abs=0.01)
    assert values["fall_ps"] == pytest.approx(16, abs=0.01)
    assert values["rise_ps"] == pytest.approx(24, abs=0.01)
    assert values["launch_delay_ps"] == pytest.approx(48, abs=0.01)
    assert values["trace_delay_ps"] == pytest.approx(92, abs=0.01)
    # The window opens at the start of the run's first edge, so it holds 492.5 ps of low level in 1000 ps.
    assert low_share(DRIVER_DATA, 2000 * PS, 3000 * PS) == pytest.approx(0.4925, abs=1e-4)
    assert values["driver_power_uw"] == pytest.approx(0.7 * 2000 * 0.4925, rel=1e-3)
    assert values["termination_power_uw"] == pytest.approx(0.7 * 4000 * 0.4925, rel=1e-3)


@pytest.mark.parametrize("launch, trace", [(20.0, 150.0), (150.0, 20.0)])
def test_driver_power_windows_follow_both_delays(tmp_path, launch, trace):
    print(f"pad {launch} ps behind the data, far end {trace} ps on")
    _, values = simulate(tmp_path, "driver", driver_circuit(launch, trace), tran_control("driver"), DRIVER)
    assert values["launch_delay_ps"] == pytest.approx(launch, abs=0.01)
    assert values["trace_delay_ps"] == pytest.approx(trace, abs=0.01)
    # a receive window left at the launch delay alone would see a low share of 0.44 or 0.47
    assert values["driver_power_uw"] == pytest.approx(0.7 * 2000 * 0.4925, rel=1e-3)
    assert values["termination_power_uw"] == pytest.approx(0.7 * 4000 * 0.4925, rel=1e-3)


@pytest.mark.parametrize("fall, rise", [(20.0, 30.0), (30.0, 20.0)])
def test_driver_edges_in_both_orders(tmp_path, fall, rise):
    print(f"replica falls in {fall} ps and rises in {rise} ps")
    _, values = simulate(tmp_path, "driver", driver_circuit(fall_ps=fall, rise_ps=rise), tran_control("driver"),
                         DRIVER)
    assert values["fall_ps"] == pytest.approx(0.8 * fall, abs=0.01)
    assert values["rise_ps"] == pytest.approx(0.8 * rise, abs=0.01)


def test_driver_inverted_pad_reads_negative_swing(tmp_path):
    print("pad and far end inverted")
    _, values = simulate(tmp_path, "driver", driver_circuit(inverted=True), tran_control("driver"), DRIVER)
    assert values["swing_mv"] == pytest.approx(-202, abs=0.01)
    # the pad's first fall follows the data's first rise, 750 ps after its first fall
    assert values["launch_delay_ps"] == pytest.approx(798, abs=0.01)


def test_driver_stuck_replica_fails(tmp_path):
    print("replica that never rises after its first fall")
    circuit = driver_circuit()
    replica = re.search(r"^Vedges pad_replica 0 .*$", circuit, re.M).group(0)
    circuit = renamed(circuit, replica, "Vedges pad_replica 0 pwl(0 0.7 550p 0.7 570p 0.45)")
    with pytest.raises(RuntimeError, match="measure"):
        simulate(tmp_path, "driver", circuit, tran_control("driver"), DRIVER)


@pytest.mark.parametrize("node", ["data", "pad", "far", "pad_replica"])
def test_driver_missing_node_fails(tmp_path, node):
    print(f"no {node}")
    circuit = re.sub(rf"\b{node}\b", f"{node}_other", driver_circuit())
    # the far end is read first at the operating point, where a missing node is an invalid expression
    with pytest.raises(RuntimeError, match="no such vector|invalid"):
        simulate(tmp_path, "driver", circuit, tran_control("driver"), DRIVER)


@pytest.mark.parametrize("source", ["Vtransmit", "Vreceive"])
def test_driver_missing_supply_fails(tmp_path, source):
    print(f"no {source}")
    circuit = renamed(driver_circuit(), f"{source} ", f"{source}_other ")
    with pytest.raises(RuntimeError, match="no such vector"):
        simulate(tmp_path, "driver", circuit, tran_control("driver"), DRIVER)


# ladder

LADDER = ["centre_mv", "code0_from_centre_mv", "code15_from_centre_mv", "step_min_mv", "step_max_mv",
          "kickback_ripple_mv", "settle_ns", "ladder_power_uw"]
LADDER_CODE = "(v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)) / v(vdd)"
IDEAL_LADDER = [4 * code - 30.0 for code in range(16)]


def ladder_circuit(offsets_mv, tau_ns=0.25, ripple=((0.5, 0.0), (1.0, 1.5), (2.0, -0.5), (3.2, 0.0)),
                   load_ohm=7000):
    """vref = 6/7 vdd + offsets_mv[code] behind an RC of tau_ns, plus a ripple in mV from a PWL in ns, and code 8
    stepping to 7 at 3.5 ns."""
    levels = ", ".join(f"{code}, {offset / 1000:.6g}" for code, offset in enumerate(offsets_mv))
    ripple = [(0.0, 0.0)] + list(ripple)
    return "\n".join([
        "Vsupply vdd 0 {vdd}",
        f"Rload vdd 0 {load_ohm}",
        "Vcode3 code3 0 DC 0 PWL(0 {vdd} 3.5n {vdd} 3.501n 0)",
        "Vcode2 code2 0 DC 0 PWL(0 0 3.5n 0 3.501n {vdd})",
        "Vcode1 code1 0 DC 0 PWL(0 0 3.5n 0 3.501n {vdd})",
        "Vcode0 code0 0 DC 0 PWL(0 0 3.5n 0 3.501n {vdd})",
        f"Blevel level 0 V = v(vdd) * 6 / 7 + pwl({LADDER_CODE}, {levels})",
        "Rsettle level settled 1k",
        f"Csettle settled 0 {tau_ns}p",
        f"Vripple vref settled pwl({', '.join(f'{time}n, {value}m' for time, value in ripple)})",
    ])


def test_ladder_known_answer(tmp_path):
    print("ideal steps with code 7 1 mV high and code 12 0.75 mV low, 2 mV of ripple and a 0.25 ns settle")
    offsets = list(IDEAL_LADDER)
    offsets[7] += 1.0
    offsets[12] -= 0.75
    _, values = simulate(tmp_path, "ladder", ladder_circuit(offsets), tran_control("ladder"), LADDER)
    # the centre is the mean of codes 7 and 8, -1 and +2 mV
    assert values["centre_mv"] == pytest.approx(0.5, abs=1e-3)
    assert values["code0_from_centre_mv"] == pytest.approx(-30.5, abs=1e-3)
    assert values["code15_from_centre_mv"] == pytest.approx(29.5, abs=1e-3)
    # 3 mV from code 7 to 8, 5 mV into code 7, 3.25 and 4.75 mV either side of code 12
    assert values["step_min_mv"] == pytest.approx(3, abs=1e-3)
    assert values["step_max_mv"] == pytest.approx(5, abs=1e-3)
    assert values["kickback_ripple_mv"] == pytest.approx(2, abs=1e-3)
    # 3 mV from code 8 to 7 comes within 0.5 mV after tau * ln(6)
    assert values["settle_ns"] == pytest.approx(0.25 * math.log(6), abs=0.003)
    assert values["ladder_power_uw"] == pytest.approx(70, rel=1e-3)


def test_ladder_gain_error(tmp_path):
    print("4.2 mV steps from -31 mV")
    offsets = [4.2 * code - 31 for code in range(16)]
    _, values = simulate(tmp_path, "ladder", ladder_circuit(offsets), tran_control("ladder"), LADDER)
    assert values["centre_mv"] == pytest.approx(0.5, abs=1e-3)
    assert values["code0_from_centre_mv"] == pytest.approx(-31.5, abs=1e-3)
    assert values["code15_from_centre_mv"] == pytest.approx(31.5, abs=1e-3)
    assert values["step_min_mv"] == pytest.approx(4.2, abs=1e-3)
    assert values["step_max_mv"] == pytest.approx(4.2, abs=1e-3)


@pytest.mark.parametrize("wide, narrow", [(3, 12), (12, 3)])
def test_ladder_extreme_steps_in_both_orders(tmp_path, wide, narrow):
    print(f"a 5.5 mV step into code {wide} and a 1.5 mV step into code {narrow}")
    steps = [4.0] * 16
    steps[wide], steps[narrow] = 5.5, 1.5
    offsets = list(np.cumsum([-30.0] + steps[1:]))
    _, values = simulate(tmp_path, "ladder", ladder_circuit(offsets), tran_control("ladder"), LADDER)
    assert values["step_min_mv"] == pytest.approx(1.5, abs=1e-3)
    assert values["step_max_mv"] == pytest.approx(5.5, abs=1e-3)
    # codes 7 and 8 sit 1.5 mV high when the wide step comes first and 2.5 mV low otherwise, and code 15 at 29 mV
    centre = 1.5 if wide < narrow else -2.5
    assert values["centre_mv"] == pytest.approx(centre, abs=1e-3)
    assert values["code0_from_centre_mv"] == pytest.approx(-30 - centre, abs=1e-3)
    assert values["code15_from_centre_mv"] == pytest.approx(29 - centre, abs=1e-3)


@pytest.mark.parametrize("ripple", [((0.5, 0.0), (1.0, -1.2), (2.0, 0.6), (3.2, 0.0)),
                                    ((0.5, 0.0), (1.0, 0.6), (2.0, -1.2), (3.2, 0.0))])
def test_ladder_ripple_in_both_orders(tmp_path, ripple):
    print("a 0.6 mV bump and a 1.2 mV dip inside the window, a 5 mV dip before it and a 5 mV bump after it")
    spikes = ((0.2, 0.0), (0.3, -5.0), (0.4, 0.0)) + ripple + ((3.3, 0.0), (3.35, 5.0), (3.4, 0.0))
    _, values = simulate(tmp_path, "ladder", ladder_circuit(IDEAL_LADDER, ripple=spikes), tran_control("ladder"),
                         LADDER)
    assert values["kickback_ripple_mv"] == pytest.approx(1.8, abs=1e-3)


@pytest.mark.parametrize("tau", [0.1, 0.4])
def test_ladder_settle_scales_with_tau(tmp_path, tau):
    print(f"ideal ladder behind a {tau} ns RC")
    _, values = simulate(tmp_path, "ladder", ladder_circuit(IDEAL_LADDER, tau_ns=tau), tran_control("ladder"),
                         LADDER)
    # 4 mV from code 8 to 7 comes within 0.5 mV after tau * ln(8)
    assert values["settle_ns"] == pytest.approx(tau * math.log(8), abs=0.003)


def test_ladder_settle_after_undershoot(tmp_path):
    print("vref falls to code 7 in 0.05 ns, then sags to 2 mV below it and comes back by 5 ns")
    ripple = ((3.2, 0.0), (3.6, 0.0), (4.0, -2.0), (4.5, -2.0), (5.0, 0.0))
    _, values = simulate(tmp_path, "ladder", ladder_circuit(IDEAL_LADDER, tau_ns=0.025, ripple=ripple),
                         tran_control("ladder"), LADDER)
    # vref stays more than 0.5 mV below code 7 until 4.875 ns
    assert values["settle_ns"] == pytest.approx(1.375, abs=0.003)


def test_ladder_far_low_reads_every_code(tmp_path):
    print("every code 75 mV low")
    offsets = [offset - 75 for offset in IDEAL_LADDER]
    _, values = simulate(tmp_path, "ladder", ladder_circuit(offsets), tran_control("ladder"), LADDER)
    assert values["centre_mv"] == pytest.approx(-75, abs=1e-3)
    assert values["code0_from_centre_mv"] == pytest.approx(-30, abs=1e-3)
    assert values["code15_from_centre_mv"] == pytest.approx(30, abs=1e-3)
    assert values["step_min_mv"] == pytest.approx(4, abs=1e-3)
    assert values["step_max_mv"] == pytest.approx(4, abs=1e-3)


def test_ladder_rising_step_fails(tmp_path):
    print("codes in falling order, so vref rises from code 8 to 7")
    with pytest.raises(RuntimeError, match="measure"):
        simulate(tmp_path, "ladder", ladder_circuit(IDEAL_LADDER[::-1]), tran_control("ladder"), LADDER)


def test_ladder_code_not_taken_fails(tmp_path):
    print("code bit 2 held low whatever its source")
    circuit = renamed(ladder_circuit(IDEAL_LADDER), "Vcode2 code2 0", "Rcode2 code2 0 1\nVcode2 code2_source 0")
    with pytest.raises(RuntimeError, match="did not take its code"):
        simulate(tmp_path, "ladder", circuit, tran_control("ladder"), LADDER)


@pytest.mark.parametrize("old, new", [("Vcode2 ", "Vbit2 "), ("Vripple vref", "Vripple vref_out"),
                                      ("Vsupply ", "Vpower ")])
def test_ladder_missing_input_fails(tmp_path, old, new):
    print(f"{old.strip()} renamed {new.strip()}")
    circuit = renamed(ladder_circuit(IDEAL_LADDER), old, new)
    with pytest.raises(RuntimeError, match="no such"):
        simulate(tmp_path, "ladder", circuit, tran_control("ladder"), LADDER)


# amplifier

AMPLIFIER = ["pad_minus_vref_mv", "tap1_common_mode_v", "tap4_common_mode_v", "tap4_dc_output_mv", "power_mw",
             "quarter_power_mw", "tap1_gain", "tap2_gain", "tap3_gain", "tap4_gain", "quarter_tap4_gain",
             "correction_range_mv", "bandwidth_ghz", "stage1_bw_ghz", "stage2_bw_ghz", "stage3_bw_ghz",
             "stage4_bw_ghz", "quarter_bandwidth_ghz"]


def pole(name, drive, frequency_ghz):
    """B source of drive into a 1 kohm, C low-pass with its pole at frequency_ghz; output on node name."""
    capacitance = 1 / (2 * math.pi * 1e3 * frequency_ghz * 1e9)
    return [f"B{name}_in {name}_in 0 V = {drive}", f"Rpole_{name} {name}_in {name} 1k",
            f"Cpole_{name} {name} 0 {capacitance:.6g}"]


def differential(positive, negative, node, common_mode):
    return [f"B{positive} {positive} 0 V = {common_mode} + 0.5 * v({node})",
            f"B{negative} {negative} 0 V = {common_mode} - 0.5 * v({node})"]


def amplifier_circuit(gains=(2.0, 1.5, 1.5, 1.2), poles_ghz=(20.0, 30.0, 40.0, 25.0), correction_gain=0.5,
                      input_mv=-4.0, quarter_gain=5.0, quarter_ghz=15.0):
    """Single-pole stages on v(in) - v(vref), tap 1 also moved by correction_gain times the correction pair, common
    modes falling by 10 mV a tap from 0.45 V, and a one-pole quarter chain; 1 mA from vdd_chain and 0.25 mA from
    vdd_quarter."""
    lines = [
        "Vchain vdd_chain 0 {vdd}",
        "Rchain vdd_chain 0 700",
        "Vquarter vdd_quarter 0 {vdd}",
        "Rquarter vdd_quarter 0 2800",
        "Vreference vref 0 0.5",
        f"Vsource in 0 DC {0.5 + input_mv / 1000:.6g} ac 1",
        "Vcorr_p corr_p 0 0.45",
        "Vcorr_n corr_n 0 0.45",
    ]
    drive = f"{gains[0]} * (v(in) - v(vref)) + {correction_gain} * (v(corr_p) - v(corr_n))"
    for tap, (gain, frequency) in enumerate(zip(gains, poles_ghz), 1):
        lines += pole(f"d{tap}", drive, frequency)
        lines += differential(f"s{tap}_p", f"s{tap}_n", f"d{tap}", 0.46 - 0.01 * tap)
        drive = f"{gains[tap] if tap < 4 else 0} * v(d{tap})"
    lines += pole("quarter", f"{quarter_gain} * (v(in) - v(vref))", quarter_ghz)
    lines += differential("q4_p", "q4_n", "quarter", 0.4)
    return "\n".join(lines)


def chain_bandwidth_ghz(poles_ghz):
    """-3 dB frequency of cascaded real poles."""
    polynomial = np.array([1.0])
    for frequency in poles_ghz:
        polynomial = np.polymul(polynomial, [1 / frequency ** 2, 1])
    polynomial[-1] -= 2
    squares = [root.real for root in np.roots(polynomial) if abs(root.imag) < 1e-9 and root.real > 0]
    return math.sqrt(min(squares))


def test_amplifier_known_answer(tmp_path):
    print("gains 2, 1.5, 1.5, 1.2 with poles at 20, 30, 40, 25 GHz, pad 4 mV below vref, quarter chain 5 at 15 GHz")
    _, values = simulate(tmp_path, "amplifier", amplifier_circuit(), control("amplifier"), AMPLIFIER)
    assert values["pad_minus_vref_mv"] == pytest.approx(-4, abs=1e-3)
    assert values["tap1_common_mode_v"] == pytest.approx(0.45, abs=1e-6)
    assert values["tap4_common_mode_v"] == pytest.approx(0.42, abs=1e-6)
    assert values["tap4_dc_output_mv"] == pytest.approx(-21.6, abs=1e-3)
    assert values["power_mw"] == pytest.approx(0.7, rel=1e-4)
    assert values["quarter_power_mw"] == pytest.approx(0.175, rel=1e-4)
    assert [values[f"tap{tap}_gain"] for tap in range(1, 5)] == pytest.approx([2, 3, 4.5, 5.4], rel=1e-4)
    assert values["quarter_tap4_gain"] == pytest.approx(5, rel=1e-4)
    # 0.5 V/V of 160 mV moves tap 1 by 80 mV, which is 40 mV at the input
    assert values["correction_range_mv"] == pytest.approx(40, rel=1e-4)
    assert [values[f"stage{stage}_bw_ghz"] for stage in range(1, 5)] == pytest.approx([20, 30, 40, 25], rel=0.003)
    assert values["bandwidth_ghz"] == pytest.approx(chain_bandwidth_ghz([20, 30, 40, 25]), rel=0.003)
    assert values["bandwidth_ghz"] == pytest.approx(11.49, abs=0.01)
    assert values["quarter_bandwidth_ghz"] == pytest.approx(15, rel=0.003)


def test_amplifier_signs(tmp_path):
    print("pad 3 mV above vref and a correction that pulls tap 1 the other way")
    _, values = simulate(tmp_path, "amplifier", amplifier_circuit(correction_gain=-0.25, input_mv=3.0),
                         control("amplifier"), AMPLIFIER)
    assert values["pad_minus_vref_mv"] == pytest.approx(3, abs=1e-3)
    assert values["tap4_dc_output_mv"] == pytest.approx(16.2, abs=1e-3)
    assert values["correction_range_mv"] == pytest.approx(-20, rel=1e-4)


@pytest.mark.parametrize("poles", [(12.0, 30.0, 40.0, 50.0), (50.0, 40.0, 30.0, 12.0)])
def test_amplifier_stage_bandwidths_in_both_orders(tmp_path, poles):
    print(f"poles at {poles} GHz")
    _, values = simulate(tmp_path, "amplifier", amplifier_circuit(poles_ghz=poles), control("amplifier"), AMPLIFIER)
    assert [values[f"stage{stage}_bw_ghz"] for stage in range(1, 5)] == pytest.approx(poles, rel=0.003)
    assert values["bandwidth_ghz"] == pytest.approx(chain_bandwidth_ghz(poles), rel=0.003)


def test_amplifier_slow_chain_fails(tmp_path):
    print("chain bandwidth below 1 GHz")
    with pytest.raises(RuntimeError, match="chain bandwidth not found"):
        simulate(tmp_path, "amplifier", amplifier_circuit(poles_ghz=(0.5, 1.0, 1.0, 1.0)), control("amplifier"),
                 AMPLIFIER)


@pytest.mark.parametrize("stage", [1, 2, 3, 4, "quarter"])
def test_amplifier_no_corner_in_sweep_fails(tmp_path, stage):
    print(f"stage {stage} with its pole at 1 THz, past the sweep")
    if stage == "quarter":
        circuit = amplifier_circuit(quarter_ghz=1000.0)
    else:
        poles = [20.0, 30.0, 40.0, 25.0]
        poles[stage - 1] = 1000.0
        circuit = amplifier_circuit(poles_ghz=poles)
    with pytest.raises(RuntimeError, match="measure"):
        simulate(tmp_path, "amplifier", circuit, control("amplifier"), AMPLIFIER)


@pytest.mark.parametrize("node", ["vref", "s3_p", "q4_n"])
def test_amplifier_missing_node_fails(tmp_path, node):
    print(f"no {node}")
    circuit = re.sub(rf"\b{node}\b", f"{node}_other", amplifier_circuit())
    with pytest.raises(RuntimeError, match="no such|invalid"):
        simulate(tmp_path, "amplifier", circuit, control("amplifier"), AMPLIFIER)


@pytest.mark.parametrize("source", ["Vcorr_p", "Vchain", "Vquarter"])
def test_amplifier_missing_source_fails(tmp_path, source):
    print(f"no {source}")
    circuit = renamed(amplifier_circuit(), f"{source} ", f"{source}_other ")
    with pytest.raises(RuntimeError, match="no such|invalid"):
        simulate(tmp_path, "amplifier", circuit, control("amplifier"), AMPLIFIER)


# offset_loop

OFFSET_LOOP = ["op_corr_p", "op_corr_n", "op_corr_diff_mv", "corr_first_mv", "corr_second_mv",
               "drift_first_mv_per_ns", "drift_second_mv_per_ns", "peak_diff_first_mv", "peak_diff_second_mv",
               "loop_tau_ns", "loop_integrator_rate_per_ns", "loop_lever", "loop_amplifier_lever",
               "loop_detector_lever", "corr_null_mv"]
PATTERN_NS = 7.9375
WINDOW_NS = (31.88, 39.8175)
PRESETS_MV = (0.0, 40.0)
# tap 1's differential in the stand-in is its peak difference over this detector gain
TAP_TO_PEAK = 0.5


def loop_circuit(null_mv=10.0, tau_ns=40.0, op_null_mv=29.0, lever=0.2, ripple_mv=(2.0, 3.0), creep_mv=0.0):
    """Correction difference that starts at the preset in the transient and reaches null_mv with tau_ns, and
    a tap-1 peak difference of lever times its distance from null_mv plus a creep common to every run,
    each with a sine ripple at the pattern period; op_null_mv at time zero, where the operating points are
    taken."""
    decay = f"exp(-time / {tau_ns}n)"
    ripple = f"sin(2 * pi * (time - 0.13n) / {PATTERN_NS}n)"
    running = "(time > 0 ? 1 : 0)"
    creep = f"{creep_mv} * exp(-time / 20n)"
    return "\n".join([
        ".param preset=0",
        f"Bloop loop 0 V = {null_mv} + ({{preset}} * 1000 - {null_mv}) * {decay}",
        f"Bdiff corr_diff 0 V = (1 - {running}) * {op_null_mv} + {running} * (v(loop) + {ripple_mv[0]} * {ripple})",
        f"Bpeak peak_diff 0 V = {running} * ({lever} * (v(loop) - {null_mv}) + {creep} + {ripple_mv[1]} * {ripple})",
        "Bcorr_p corr_p 0 V = 0.45 + v(corr_diff) / 2000",
        "Bcorr_n corr_n 0 V = 0.45 - v(corr_diff) / 2000",
        "Bpk1_p pk1_p 0 V = 0.4 + v(peak_diff) / 2000",
        "Bpk1_n pk1_n 0 V = 0.4 - v(peak_diff) / 2000",
        f"Bs1_p s1_p 0 V = 0.45 + v(peak_diff) / {2000 * TAP_TO_PEAK}",
        f"Bs1_n s1_n 0 V = 0.45 - v(peak_diff) / {2000 * TAP_TO_PEAK}",
    ])


def window_average(null, tau, preset):
    """Average of the stand-in's loop correction over the measured window."""
    start, stop = WINDOW_NS
    share = tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))
    return null + (preset - null) * share


@pytest.mark.parametrize("null, tau, creep", [(10.0, 40.0, 0.0), (-6.0, 150.0, 0.0), (25.0, 400.0, -3.0)])
def test_offset_loop_known_answer(tmp_path, null, tau, creep):
    print(f"correction settling to {null} mV with a {tau} ns time constant from 0 and 40 mV, "
          f"{creep} mV of common creep, 29 mV at the operating point")
    _, values = simulate(tmp_path, "offset_loop", loop_circuit(null, tau, creep_mv=creep), control("offset_loop"),
                         OFFSET_LOOP)
    assert values["op_corr_p"] == pytest.approx(0.4645, abs=1e-6)
    assert values["op_corr_n"] == pytest.approx(0.4355, abs=1e-6)
    assert values["op_corr_diff_mv"] == pytest.approx(29, abs=1e-3)
    corr = [window_average(null, tau, preset) for preset in PRESETS_MV]
    assert values["corr_first_mv"] == pytest.approx(corr[0], abs=2e-3)
    assert values["corr_second_mv"] == pytest.approx(corr[1], abs=2e-3)
    # the drift over a whole period is the loop's change over it, the ripple's phase being the same
    start, stop = WINDOW_NS
    drift = [(null - preset) * (math.exp(-start / tau) - math.exp(-stop / tau)) / PATTERN_NS for preset in PRESETS_MV]
    assert values["drift_first_mv_per_ns"] == pytest.approx(drift[0], rel=2e-3, abs=1e-6)
    assert values["drift_second_mv_per_ns"] == pytest.approx(drift[1], rel=2e-3, abs=1e-6)
    # a period's change over the period's mean distance reads an exponential's tau exactly
    assert values["loop_tau_ns"] == pytest.approx(tau, rel=2e-3)
    assert values["loop_lever"] == pytest.approx(0.2, rel=1e-3)
    assert values["loop_integrator_rate_per_ns"] * values["loop_lever"] == pytest.approx(
        -1 / values["loop_tau_ns"], rel=1e-3)
    # the split reads the tap's extremes, which the decay within a window moves slightly off its mean
    assert values["loop_detector_lever"] == pytest.approx(TAP_TO_PEAK, rel=5e-3)
    assert values["loop_amplifier_lever"] == pytest.approx(0.2 / TAP_TO_PEAK, rel=5e-3)
    # the correction at zero drift is the loop's own null, not the op's
    assert values["corr_null_mv"] == pytest.approx(null, abs=2e-3)


def test_offset_loop_runaway_reads_negative_tau(tmp_path):
    print("correction running away from a 10 mV null with a 60 ns time constant")
    _, values = simulate(tmp_path, "offset_loop", loop_circuit(tau_ns=-60.0), control("offset_loop"), OFFSET_LOOP)
    assert values["loop_tau_ns"] == pytest.approx(-60, rel=2e-3)
    assert values["corr_null_mv"] == pytest.approx(10, abs=2e-3)


def dead_loop_circuit(ripple_mv):
    """Correction held at zero and the peak difference at -2 mV in both runs, each with its ripple."""
    return renamed(loop_circuit(ripple_mv=ripple_mv), "({preset} * 1000 - 10.0) * exp(-time / 40.0n)", "-10.0")


def test_offset_loop_dead_loop_fails(tmp_path):
    print("correction held at zero and the peak difference at -2 mV, no ripple")
    with pytest.raises(RuntimeError, match="divide"):
        simulate(tmp_path, "offset_loop", dead_loop_circuit((0.0, 0.0)), control("offset_loop"), OFFSET_LOOP)


def test_offset_loop_dead_loop_with_ripple_fails(tmp_path):
    print("correction held at zero and the peak difference at -2 mV, 2 and 3 mV of ripple")
    with pytest.raises((RuntimeError, ValueError)):
        simulate(tmp_path, "offset_loop", dead_loop_circuit((2.0, 3.0)), control("offset_loop"), OFFSET_LOOP)


@pytest.mark.parametrize("node", ["corr_n", "pk1_n"])
def test_offset_loop_missing_node_fails(tmp_path, node):
    print(f"no {node}")
    circuit = re.sub(rf"\b{node}\b", f"{node}_other", loop_circuit())
    with pytest.raises(RuntimeError, match="invalid"):
        simulate(tmp_path, "offset_loop", circuit, control("offset_loop"), OFFSET_LOOP)


