"""Block characterisation for the real-number model."""

import re
from pathlib import Path

import numpy as np

from . import characterise_decks as decks
from . import deck, parameters, spice, wave
from .characterise_measures import (activity_times, corr_gain, crossing, edge_pulse, flip_bracket, flip_instant,
                                    gm_over_c, loop_tau, pole_hz, sampled, slope, slope_near, swing, table_at,
                                    threshold_swing, time_constant, window_mean, zero_crossing)

UI = decks.UI
STEP = UI / parameters.STEPS_PER_UI
CELLS_TAP1 = 8
EXTRA_CAP = 1e-12
# band in which the integrator's AC gain falls as 1/f, above its pole and below the stacks' own poles
INTEGRATOR_BAND = (1e6, 3e7)


def corner_values(header):
    """Return (vdd, temperature) that a corner header sets; raise if either is missing."""
    text = Path(header).read_text()
    vdd = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", text)
    temp = re.search(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)", text)
    if not vdd or not temp:
        raise ValueError(f"{header}: no .param vdd or .temp line")
    return float(vdd[1]), float(temp[1])


def launch_time(bit):
    return decks.START + bit * UI


def operating_values(text, nodes):
    """Read the node voltages that the operating-point run prints."""
    values = {}
    for node in nodes:
        match = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", text, re.M | re.I)
        if not match:
            raise ValueError(f"operating point: v({node}) not printed")
        values[node] = float(match[1])
    return values


def cut(time, wave_values, begin, end):
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 3:
        raise ValueError(f"no data from {begin:g} to {end:g}")
    return wave_values[inside]


# measures of each run

def pulse_figures(path):
    """Pad levels and the pulse responses at the victim pad.

    The victim's pulse is built from the edges of its zero run (see edge_pulse), because its isolated
    zero bit comes out narrower than a UI and a sum of such bits would not reach pad_zero_v. The
    aggressors' pulses are their isolated bits.
    """
    data = wave.read_table(path, ["time", "v(rx_v)"])
    time, pad = data["time"], data["v(rx_v)"]
    first = launch_time(decks.PULSE_VICTIM)
    one = window_mean(time, pad, first - 2 * UI, first)
    fall, rise = (launch_time(bit) for bit in decks.ZERO_RUN)
    zero = window_mean(time, pad, rise - 2 * UI, rise)
    if not one > zero:
        raise ValueError(f"pad one {one:.4f} V is not above pad zero {zero:.4f} V")
    count = parameters.RESPONSE_STEPS
    return {
        "pad_one_v": one,
        "pad_zero_v": zero,
        "pulse_victim_v": edge_pulse(time, pad, fall, rise, one, zero, UI, STEP, count),
        "pulse_aggressor1_v": sampled(time, pad, launch_time(decks.PULSE_AGGRESSOR_1), STEP, count, one),
        "pulse_aggressor2_v": sampled(time, pad, launch_time(decks.PULSE_AGGRESSOR_2), STEP, count, one),
    }


def edge_skew(path, one, zero):
    """Rising less falling delay of the victim's pad crossings of its mid-level, from the zero run."""
    data = wave.read_table(path, ["time", "v(rx_v)"])
    middle = (one + zero) / 2
    fall, rise = (launch_time(bit) for bit in decks.ZERO_RUN)
    falling = crossing(data["time"], data["v(rx_v)"], middle, "fall", after=fall) - fall
    rising = crossing(data["time"], data["v(rx_v)"], middle, "rise", after=rise) - rise
    return rising - falling


def data_delay_figure(path):
    """Victim pad crossing of its mid-level to the sampler input's zero crossing, mean of a fall and a rise."""
    data = wave.read_table(path, ["time", "v(rx_v)", "v(s4_p)", "v(s4_n)"])
    time, pad = data["time"], data["v(rx_v)"]
    sampler = data["v(s4_p)"] - data["v(s4_n)"]
    fall, rise = (launch_time(bit) for bit in decks.ZERO_RUN)
    one = window_mean(time, pad, fall - 2 * UI, fall)
    zero = window_mean(time, pad, rise - 2 * UI, rise)
    middle = (one + zero) / 2
    delays = []
    for edge, launched in (("fall", fall), ("rise", rise)):
        at_pad = crossing(time, pad, middle, edge, after=launched)
        delays.append(crossing(time, sampler, 0.0, edge, after=at_pad) - at_pad)
    return float(np.mean(delays))


def launch_figures(path, vdd):
    data = wave.read_table(path, ["time", "v(in)", "v(out)"])
    time, signal_in, signal_out = data["time"], data["v(in)"], data["v(out)"]
    delays = []
    for code in range(4):
        base = code * decks.LAUNCH_SEGMENT
        both = []
        for edge, after in (("rise", base + 400e-12), ("fall", base + 600e-12)):
            at_in = crossing(time, signal_in, vdd / 2, edge, after=after)
            both.append(crossing(time, signal_out, vdd / 2, edge, after=at_in) - at_in)
        delays.append(float(np.mean(both)))
    return delays


def code_increments(path, vdd):
    """Delay from the line's input to clk rising at each code, less that at code 0.

    Each delay is chained through the line's output, so that no link of it reaches a clock period.
    """
    data = wave.read_table(path, ["time", "v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)", "v(clk)"])
    time, clock_wave = data["time"], data["v(clk)"]
    signal_in = data["v(in_p)"] - data["v(in_n)"]
    signal_out = data["v(out_p)"] - data["v(out_n)"]
    delays = []
    for code in range(16):
        source_rise = decks.CODE_SETTLE + 27.5e-12 + code * decks.CODE_SEGMENT
        at_in = crossing(time, signal_in, 0.0, "rise", after=source_rise - 20e-12)
        at_out = crossing(time, signal_out, 0.0, "rise", after=at_in)
        delays.append(crossing(time, clock_wave, vdd / 2, "rise", after=at_out) - at_in)
    return [delay - delays[0] for delay in delays]


def clock_figures(path, vdd, ui=UI):
    """Clock source rising crossing to clk rising crossing at code 0, chained through every stage, with
    the skew of clkb and the outputs of the duty integrator and the duty trim integrator."""
    names = ["time", "v(clock_source)", "v(tx_pad)", "v(pad)", "v(vref)", "v(xclock.s4_p)", "v(xclock.s4_n)",
             "v(xclock.d_p)", "v(xclock.d_n)", "v(clk)", "v(clkb)", "v(xclock.corr_p)", "v(xclock.corr_n)",
             "v(xclock.trim_p)", "v(xclock.trim_n)"]
    data = wave.read_table(path, names)
    time = data["time"]
    end = time[-1]
    near = cut(time, data["v(tx_pad)"], end - 0.5e-9, end)
    near_middle = (near.max() + near.min()) / 2
    stages = [
        (data["v(tx_pad)"], near_middle),
        (data["v(pad)"] - data["v(vref)"], 0.0),
        (data["v(xclock.s4_p)"] - data["v(xclock.s4_n)"], 0.0),
        (data["v(xclock.d_p)"] - data["v(xclock.d_n)"], 0.0),
        (data["v(clk)"], vdd / 2),
    ]
    source = crossing(time, data["v(clock_source)"], vdd / 2, "rise", after=end - 0.7e-9)
    now = source
    for signal, level in stages:
        now = crossing(time, signal, level, "rise", after=now)
    clkb = crossing(time, data["v(clkb)"], vdd / 2, "rise", after=now)
    difference = data["v(xclock.corr_p)"] - data["v(xclock.corr_n)"]
    common = (data["v(xclock.corr_p)"] + data["v(xclock.corr_n)"]) / 2
    trim = data["v(xclock.trim_p)"] - data["v(xclock.trim_n)"]
    return {
        "clock_delay_code0_s": now - source,
        "clkb_skew_s": clkb - now - ui,
        "duty_corr_v": window_mean(time, difference, end - 0.5e-9, end),
        "duty_corr_cm_v": window_mean(time, common, end - 0.5e-9, end),
        "duty_trim_v": window_mean(time, trim, end - 0.5e-9, end),
    }


def sampler_point(path, vdd):
    """Return (input step instant, clk rising instant, decision) of one sampler run."""
    data = wave.read_table(path, ["time", "v(in_p)", "v(in_n)", "v(clk)", "v(q)", "v(qb)"])
    time = data["time"]
    step_at = crossing(time, data["v(in_p)"] - data["v(in_n)"], 0.0, "rise", after=50e-12)
    clock_at = crossing(time, data["v(clk)"], vdd / 2, "rise", after=100e-12)
    q, qb = data["v(q)"][-1], data["v(qb)"][-1]
    decision = 1 if q > 0.75 * vdd and qb < 0.25 * vdd else -1 if qb > 0.75 * vdd and q < 0.25 * vdd else 0
    return step_at, clock_at, decision


def sampler_sweep(folder, name, count, vdd):
    points = [sampler_point(Path(folder) / f"{name}_{k}", vdd) for k in range(count)]
    steps, clocks, decisions = (np.array(column) for column in zip(*points))
    return steps, clocks, decisions


CHAIN = ["v(pad)", "v(vref)"] + [f"v(s{k}_{side})" for k in range(1, 5) for side in "pn"] + \
    [f"v({name}{k}{side})" for k in range(1, 5) for name, side in (("pk", "_p"), ("pk", "_n"), ("mean", ""), ("ref", ""))]


def differences(data):
    """Pad less vref, and each tap's and each detector's differential."""
    out = {"x": data["v(pad)"] - data["v(vref)"]}
    for k in range(1, 5):
        out[f"tap{k}"] = data[f"v(s{k}_p)"] - data[f"v(s{k}_n)"]
        out[f"peak{k}"] = data[f"v(pk{k}_p)"] - data[f"v(pk{k}_n)"]
        out[f"margin{k}"] = data[f"v(mean{k})"] - data[f"v(ref{k})"]
    return out


def sweep_table(folder, name, names):
    """Read a DC sweep table; its first column is the swept source, returned as 'sweep'."""
    path = Path(folder) / name
    if not path.is_file():
        raise ValueError(f"{path}: no sweep table")
    scale = path.read_text().split(maxsplit=1)[0]
    data = wave.read_table(path, [scale, *names])
    data["sweep"] = data.pop(scale)
    return data


def table_points():
    """Pad less vref of the input table: 10 mV apart over +-200 mV, then 25 mV apart out to +-450 mV.

    The outer points let the model carry an offset beyond the corrector's reach into a saturated stage.
    """
    inner = np.linspace(-0.2, 0.2, 41)
    outer = np.linspace(0.225, 0.45, 10)
    points = np.concatenate([-outer[::-1], inner, outer])
    if len(points) != parameters.TABLE_POINTS:
        raise ValueError(f"{len(points)} table points, the parameters hold {parameters.TABLE_POINTS}")
    return points


def amplifier_figures(folder):
    """Input table, correction gain, la_stage gains and limits, detector DC gains from the DC sweeps."""
    raw = {name: sweep_table(folder, name, CHAIN) for name in ("coarse", "fine", "plus", "minus")}
    coarse, fine, plus, minus = (differences(raw[name]) for name in ("coarse", "fine", "plus", "minus"))
    points = table_points()
    values = {
        "input_in_v": points.tolist(),
        "input_out_p_v": table_at(coarse["x"], raw["coarse"]["v(s1_p)"], points),
        "input_out_n_v": table_at(coarse["x"], raw["coarse"]["v(s1_n)"], points),
        "corr_gain": corr_gain(zero_crossing(plus["x"], plus["tap1"]), zero_crossing(minus["x"], minus["tap1"]),
                               decks.CORRECTION_STEP),
        "la_gain": [slope_near(fine[f"tap{k}"], fine[f"tap{k + 1}"], 0.0, 0.005)[1] for k in range(1, 4)],
        "la_limit_v": [float(np.max(np.abs(coarse[f"tap{k + 1}"]))) for k in range(1, 4)],
    }
    crossing_x = zero_crossing(fine["x"], fine["tap1"])
    common_modes = [float(np.interp(crossing_x, fine["x"], (raw["fine"][f"v(s{k}_p)"] + raw["fine"][f"v(s{k}_n)"]) / 2))
                    for k in range(1, 4)]
    extra = {"crossing_x": crossing_x, "common_modes": common_modes,
             "source_level": float(np.interp(crossing_x, fine["x"], raw["fine"]["sweep"])), "coarse": coarse}
    return values, extra


def ac_figures(path):
    data = wave.read_table(path, ["frequency", "m1", "m2", "m3", "m4"])
    return {"input_pole_hz": pole_hz(data["frequency"], data["m1"]),
            "la_pole_hz": [pole_hz(data["frequency"], data[f"m{k}"]) for k in range(2, 5)]}


def held_difference(data, k):
    """peak_p - peak_n that the summing resistors settle to, from the four hold nodes of tap k.

    peak_p = (high_p + low_p)/2 and peak_n likewise, so the difference is
    (high_p - high_n + low_p - low_n)/2. The sums' own pole (about 10 ns) is far slower than a run.
    """
    node = lambda name: data[f"v(xpeak{k}.{name})"]
    return (node("high_p") - node("high_n") + node("low_p") - node("low_n")) / 2


def detector_figures(path, taps=(1, 2, 3, 4)):
    """Detector gain and offset under data, attack and held droop at the given taps.

    The run idles at the mid-level, then carries data about it and about it shifted, then holds a one
    (see characterise_decks.detector_pattern).
    """
    nodes = ("high_p", "high_n", "low_p", "low_n")
    names = [name for k in taps for name in (f"v(s{k}_p)", f"v(s{k}_n)", f"v(ref{k})",
                                               *(f"v(xpeak{k}.{node})" for node in nodes))]
    data = wave.read_table(path, ["time", *names])
    time = data["time"]
    begin = decks.START + decks.DETECTOR_IDLE * UI
    first_end = begin + decks.DETECTOR_DATA * UI
    second_end = first_end + decks.DETECTOR_DATA * UI
    windows = [(end - decks.DETECTOR_WINDOW * UI, end) for end in (first_end, second_end)]
    values = {name: [] for name in ("detector_gain", "detector_offset_v", "detector_attack_s",
                                    "detector_droop_v_per_s")}
    for k in taps:
        tap = data[f"v(s{k}_p)"] - data[f"v(s{k}_n)"]
        held = held_difference(data, k)
        levels = [swing(cut(time, tap, *window)) for window in windows]
        peaks = [window_mean(time, held, *window) for window in windows]
        if abs(levels[1][1] - levels[0][1]) < 1e-4:
            raise ValueError(f"tap {k}: the mid-level did not move with the input")
        gain = (peaks[1] - peaks[0]) / (levels[1][1] - levels[0][1])
        values["detector_gain"].append(gain)
        values["detector_offset_v"].append(peaks[0] / gain - levels[0][1])
        high = (data[f"v(xpeak{k}.high_p)"] + data[f"v(xpeak{k}.high_n)"]) / 2
        values["detector_attack_s"].append(time_constant(time, high, begin, first_end))
        values["detector_droop_v_per_s"].append(-slope(time, data[f"v(xpeak{k}.high_n)"], second_end + 4 * UI,
                                                       second_end + (decks.DETECTOR_HOLD - 1) * UI))
    return values


def saturation_thresholds(path, taps=(1, 2, 3, 4)):
    """Tap swing at which each comparator's input, the saturation mean less peak_ref, reaches zero,
    on the line through the idle point and the nominal data window of a detector run."""
    nodes = ("high_p", "high_n", "low_p", "low_n")
    names = [name for k in taps for name in (f"v(s{k}_p)", f"v(s{k}_n)", f"v(ref{k})",
                                               *(f"v(xpeak{k}.{node})" for node in nodes))]
    data = wave.read_table(path, ["time", *names])
    time = data["time"]
    begin = decks.START + decks.DETECTOR_IDLE * UI
    end = begin + decks.DETECTOR_DATA * UI
    window = (end - decks.DETECTOR_WINDOW * UI, end)
    thresholds = []
    for k in taps:
        tap = data[f"v(s{k}_p)"] - data[f"v(s{k}_n)"]
        node = lambda name: data[f"v(xpeak{k}.{name})"]
        # saturation mean from the hold nodes, clear of its network's pole
        mean = (3 * (node("high_p") + node("high_n")) + node("low_p") + node("low_n")) / 8 - data[f"v(ref{k})"]
        idle_amplitude, _ = swing(cut(time, tap, decks.START, begin))
        amplitude, _ = swing(cut(time, tap, *window))
        idle_margin = window_mean(time, mean, decks.START, begin)
        margin = window_mean(time, mean, *window)
        thresholds.append(threshold_swing((idle_amplitude, amplitude), (idle_margin, margin)))
    return thresholds


def integrator_figures(run, others=()):
    """Unit gm at tap 1's input level and at each of others' levels, capacitance, DC limits and held drift.

    run is the full integrator run at tap 1's detector level under data; others are AC-only runs at the
    levels of taps 2 to 4, because the cells' gm follows their input level.
    """
    plain = wave.read_table(Path(run) / "ac_plain", ["frequency", "gain_im"])
    extra = wave.read_table(Path(run) / "ac_extra", ["frequency", "gain_im"])
    ratio = gm_over_c(plain["frequency"], plain["gain_im"], *INTEGRATOR_BAND)
    ratio_extra = gm_over_c(extra["frequency"], extra["gain_im"], *INTEGRATOR_BAND)
    if not abs(ratio_extra) < abs(ratio):
        raise ValueError("the added capacitor did not slow the integrator")
    cap = EXTRA_CAP * ratio_extra / (ratio - ratio_extra)
    ratios = [ratio]
    for other in others:
        table = wave.read_table(Path(other) / "ac_plain", ["frequency", "gain_im"])
        ratios.append(gm_over_c(table["frequency"], table["gain_im"], *INTEGRATOR_BAND))
    log = (Path(run) / "run.log").read_text()
    figures = spice.figures(log, ["corr_cm", "corr_high", "corr_low"])
    held = wave.read_table(Path(run) / "held", ["time", "v(corr_p)", "v(corr_n)"])
    drift = slope(held["time"], held["v(corr_p)"] - held["v(corr_n)"], decks.HELD_SETTLE, held["time"][-1])
    gm = [value * cap / CELLS_TAP1 for value in ratios]
    return {
        "integrator_gm_s": gm if others else gm[0],
        "integrator_cap_f": cap,
        "corr_cm_v": figures["corr_cm"],
        "corr_limit_v": min(abs(figures["corr_high"]), abs(figures["corr_low"])),
        "integrator_leak_v_per_s": drift,
    }


def activity_figures(path, vdd):
    """activity_hold's idle latency and release, in ps, from the decisions and run_hold at half the supply."""
    data = wave.read_table(path, ["time", "v(q_even)", "v(q_odd)", "v(run_hold)"])
    latency, release = activity_times(data["time"], data["v(q_even)"], data["v(q_odd)"], data["v(run_hold)"], vdd / 2)
    return {"activity_latency_ps": latency * 1e12, "activity_release_ps": release * 1e12}


def detector_levels(path, taps):
    """Common mode of each tap's detector outputs, (pk_p + pk_n)/2, over the first data window.

    The integrator's inputs sit at this level under data, which lies well above the level at DC.
    """
    names = [name for k in taps for name in (f"v(pk{k}_p)", f"v(pk{k}_n)")]
    data = wave.read_table(path, ["time", *names])
    end = decks.START + (decks.DETECTOR_IDLE + decks.DETECTOR_DATA) * UI
    window = (end - decks.DETECTOR_WINDOW * UI, end)
    return [window_mean(data["time"], (data[f"v(pk{k}_p)"] + data[f"v(pk{k}_n)"]) / 2, *window) for k in taps]


def transistor_loop(log, values, amplifier_gain):
    """The closed transistor loop's time constant on tap 1 and its two halves, beside the model's parts.

    The rate is the correction's slope per mV of peak difference (per ns), the lever the peak
    difference's change per mV of correction, so tau = -1 / (rate * lever) for either. The lever splits
    at tap 1 into the amplifier's part (correction to tap) and the detector's (tap to peak difference).
    """
    loop = spice.figures(log, ["loop_tau_ns", "loop_integrator_rate_per_ns", "loop_lever", "loop_amplifier_lever",
                               "loop_detector_lever", "corr_null_mv"])
    if not loop["loop_tau_ns"] > 0:
        raise ValueError(f"the transistor loop runs away (tau {loop['loop_tau_ns']:.4g} ns)")
    return {
        "tau_s": loop["loop_tau_ns"] * 1e-9,
        "rate_per_s": loop["loop_integrator_rate_per_ns"] * 1e9,
        "lever": loop["loop_lever"],
        "amplifier_lever": loop["loop_amplifier_lever"],
        "detector_lever": loop["loop_detector_lever"],
        "null_v": loop["corr_null_mv"] * 1e-3,
        "parts_rate_per_s": CELLS_TAP1 * values["integrator_gm_s"][0] / values["integrator_cap_f"],
        "parts_lever": values["detector_gain"][0] * amplifier_gain * values["corr_gain"],
        "parts_amplifier_lever": amplifier_gain * values["corr_gain"],
        "parts_detector_lever": values["detector_gain"][0],
    }


def characterise(header, netlist, folder, say=print, closed_loop=True):
    """Characterise every block at the header's corner and write folder/params.txt; return the values.

    With closed_loop, the offset_loop deck's transistor loop runs as well and its figures are returned
    under transistor_loop; the model has no parameter from it. The duty trim integrator's settled
    output, from the closed clock-path run, is returned under duty_trim_v for the lane's preset and
    is no parameter either.
    """
    header, netlist, folder = Path(header), Path(netlist), Path(folder)
    files = deck.sources(netlist)
    vdd, temp = corner_values(header)
    values = {"ui_s": UI, "step_s": STEP, "vdd_v": vdd, "temp_c": temp, "clock_offset_s": deck.CLOCK_OFFSET}

    say("characterise: operating point, amplifier DC, delay codes, sampler, launch, ladder, activity hold")
    op_text, nodes = decks.operating_point(header, netlist, files)
    first = {
        "operating_point": op_text,
        "amplifier_dc": decks.amplifier_dc(header, netlist, files),
        "delay_codes": decks.delay_codes(header, netlist, files),
        "sampler_coarse": decks.sampler(header, netlist, files, decks.COARSE_STEPS, "coarse"),
        "launch": decks.launch(header, netlist, files),
        "ladder": decks.ladder(header, netlist, files),
        "activity": decks.activity(header, netlist, files),
    }
    logs = spice.run_all(folder, first)

    presets = operating_values(logs["operating_point"], nodes)
    values["launch_delay_s"] = launch_figures(folder / "launch" / "launch", vdd)
    increments = code_increments(folder / "delay_codes" / "codes", vdd)
    levels = spice.figures(logs["ladder"], [f"ref_code_{code}" for code in range(16)])
    values["ref_v"] = [levels[f"ref_code_{code}"] for code in range(16)]
    values.update(activity_figures(folder / "activity" / "activity", vdd))
    say(f"characterise: activity hold latency {values['activity_latency_ps']:.1f} ps, "
        f"release {values['activity_release_ps']:.1f} ps")
    amplifier, extra = amplifier_figures(folder / "amplifier_dc")
    values.update(amplifier)
    sweep_coarse = sampler_sweep(folder / "sampler_coarse", "coarse", len(decks.COARSE_STEPS), vdd)
    low, high = flip_bracket(decks.COARSE_STEPS, sweep_coarse[2])
    fine_steps = np.linspace(low, high, decks.FINE_COUNT + 2)[1:-1].tolist()

    say("characterise: " + ("closed loop, " if closed_loop else "") +
        "pulses, clock path, detectors, amplifier AC, sampler fine sweep")
    correction = [presets[node] for node in nodes if re.search(r"corr_[pn]$", node)]
    if len(correction) != 2:
        raise ValueError(f"operating point: {len(correction)} correction nodes, two expected")
    second = {"loop": decks.offset_loop(header, netlist, files)} if closed_loop else {}
    second.update({
        "pulse": decks.pulse(header, netlist, files, *correction),
        "clock": decks.clock(header, netlist, files, presets["xreceiver.nbias"], presets["xreceiver.vref"]),
        "detector": decks.detector(header, netlist, files, extra["source_level"] / 2 + vdd / 2),
        "detector_cells": decks.detector_cells(header, netlist, files, extra["common_modes"], values["la_gain"]),
        "amplifier_ac": decks.amplifier_ac(header, netlist, files, extra["source_level"]),
        "sampler_fine": decks.sampler(header, netlist, files, fine_steps, "fine"),
    })
    logs.update(spice.run_all(folder, second))

    clock = clock_figures(folder / "clock" / "clock", vdd)
    values["clock_delay_s"] = [clock["clock_delay_code0_s"] + increment for increment in increments]
    values.update({name: clock[name] for name in ("clkb_skew_s", "duty_corr_v", "duty_corr_cm_v")})
    values.update(ac_figures(folder / "amplifier_ac" / "ac"))
    detectors = detector_figures(folder / "detector" / "detector", taps=(1,))
    cells = detector_figures(folder / "detector_cells" / "cells", taps=(2, 3, 4))
    values.update({name: detectors[name] + cells[name] for name in detectors})
    values["sat_threshold_v"] = saturation_thresholds(folder / "detector" / "detector")
    values.update(pulse_figures(folder / "pulse" / "pulse"))
    skew = edge_skew(folder / "pulse" / "pulse", values["pad_one_v"], values["pad_zero_v"])
    say(f"characterise: the victim pad's rising edge lags its falling edge by {skew * 1e12:.2f} ps")
    values["data_delay_s"] = data_delay_figure(folder / "pulse" / "pulse")

    # integrator at each tap's detector level under data
    levels = detector_levels(folder / "detector" / "detector", (1,)) + \
        detector_levels(folder / "detector_cells" / "cells", (2, 3, 4))
    say("characterise: integrator at the detectors' levels under data, " +
        ", ".join(f"{level:.3f}" for level in levels) + " V at taps 1 to 4")
    third = {"integrator": decks.integrator(header, netlist, files, levels[0])}
    third.update({f"integrator_tap{k}": decks.integrator(header, netlist, files, levels[k - 1], full=False)
                  for k in (2, 3, 4)})
    logs.update(spice.run_all(folder, third))
    values.update(integrator_figures(folder / "integrator", [folder / f"integrator_tap{k}" for k in (2, 3, 4)]))
    sweep_fine = sampler_sweep(folder / "sampler_fine", "fine", decks.FINE_COUNT, vdd)
    steps, clocks, decisions = (np.concatenate(columns) for columns in zip(sweep_coarse, sweep_fine))
    values["sampler_aperture_s"] = flip_instant(steps, decisions) - float(np.mean(clocks))

    # tap-1 gain at the data's peaks, the lever of the loop
    swing_pad = values["pad_one_v"] - values["pad_zero_v"]
    coarse = extra["coarse"]
    order = np.argsort(coarse["x"])
    gains = [slope_near(coarse["x"][order], coarse["tap1"][order], extra["crossing_x"] + sign * swing_pad / 2,
                        0.01)[1] for sign in (-1, 1)]
    values["loop_tau_tap1_s"] = loop_tau(values["integrator_cap_f"], values["integrator_gm_s"][0], CELLS_TAP1,
                                         values["detector_gain"][0], float(np.mean(gains)), values["corr_gain"])
    parameters.write(folder / "params.txt", values)
    values["duty_trim_v"] = clock["duty_trim_v"]
    say("characterise: CPU-s a run, " + ", ".join(f"{name} {log.cpu_s:.0f}" for name, log in logs.items()))
    if closed_loop:
        values["transistor_loop"] = transistor_loop(logs["loop"], values, float(np.mean(gains)))
    return values
