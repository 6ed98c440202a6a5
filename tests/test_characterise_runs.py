"""Figures of the characterisation runs, from synthetic waveform tables."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from isspeak import characterise  # noqa: E402
from isspeak import characterise_decks as decks  # noqa: E402

UI = decks.UI
PS = 1e-12
VDD = 0.7


def write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
                    + "\n")
    return path


def square(time, period, delay, low=0.0, high=VDD, edge=10 * PS):
    """Clock of the given period whose rising crossings sit at delay + k*period."""
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge + 0.5, 0, 1)
    falling = np.clip((phase - period / 2) / edge + 0.5, 0, 1)
    return low + (high - low) * (rising - falling)


def test_pulse_and_data_delay(tmp_path):
    print("pad dips 140 mV 3 UI after the victim's zero bit; zero run at 0.5 V; sampler 25 and 20 ps late")
    time = np.arange(0, decks.START + decks.PULSE_BITS * UI, 0.5 * PS)
    pad = np.full_like(time, 0.7)
    victim = characterise.launch_time(decks.PULSE_VICTIM)
    pad -= 0.14 * np.clip(1 - np.abs(time - victim - 3 * UI) / UI, 0, None)
    aggressor = characterise.launch_time(decks.PULSE_AGGRESSOR_1)
    pad += 0.004 * np.clip(1 - np.abs(time - aggressor - 2 * UI) / UI, 0, None)
    fall, rise = (characterise.launch_time(bit) for bit in decks.ZERO_RUN)
    pad -= 0.2 * np.clip((time - fall - 100 * PS) / (20 * PS) + 0.5, 0, 1)
    pad += 0.2 * np.clip((time - rise - 100 * PS) / (20 * PS) + 0.5, 0, 1)
    sampler = 0.3 * np.where(time < fall + 125 * PS, 1.0, np.where(time < rise + 120 * PS, -1.0, 1.0))
    path = write(tmp_path / "pulse", {"time": time, "v(rx_v)": pad, "v(s4_p)": 0.55 + sampler / 2,
                                      "v(s4_n)": 0.55 - sampler / 2})
    values = characterise.pulse_figures(path)
    assert values["pad_one_v"] == pytest.approx(0.7, abs=1e-6)
    assert values["pad_zero_v"] == pytest.approx(0.5, abs=1e-6)
    # the victim's pulse comes from the zero run's edges, 100 ps after launch and one UI wide
    victim_pulse = np.array(values["pulse_victim_v"])
    assert len(victim_pulse) == 192
    assert victim_pulse.min() == pytest.approx(-0.2, abs=1e-3)
    assert np.nonzero(victim_pulse < -0.1)[0][[0, -1]].tolist() == [13, 20]
    assert victim_pulse[::8].sum() == pytest.approx(-0.2, abs=1e-6)
    assert characterise.edge_skew(path, 0.7, 0.5) == pytest.approx(0.0, abs=0.2 * PS)
    crosstalk = np.array(values["pulse_aggressor1_v"])
    assert crosstalk.max() == pytest.approx(0.004, abs=1e-4)
    assert crosstalk.argmax() == 16
    assert np.abs(values["pulse_aggressor2_v"]).max() < 1e-9
    assert characterise.data_delay_figure(path) == pytest.approx(22.5 * PS, abs=0.3 * PS)


def test_pulse_needs_a_swing(tmp_path):
    time = np.arange(0, decks.START + decks.PULSE_BITS * UI, 1 * PS)
    path = write(tmp_path / "pulse", {"time": time, "v(rx_v)": np.full_like(time, 0.7)})
    with pytest.raises(ValueError):
        characterise.pulse_figures(path)


def test_launch(tmp_path):
    print("launch delays 20, 35, 50 and 65 ps")
    time = np.arange(0, 4 * decks.LAUNCH_SEGMENT, 0.25 * PS)
    signal_in = square(time, decks.LAUNCH_PERIOD, 50 * PS)
    delays = np.array([20, 35, 50, 65]) * PS
    code = np.minimum((time // decks.LAUNCH_SEGMENT).astype(int), 3)
    signal_out = np.array([np.interp(t - delays[c], time, signal_in) for t, c in zip(time, code)])
    path = write(tmp_path / "launch", {"time": time, "v(in)": signal_in, "v(out)": signal_out})
    assert characterise.launch_figures(path, VDD) == pytest.approx(delays.tolist(), abs=0.3 * PS)
    inverted = write(tmp_path / "inverted", {"time": time, "v(in)": signal_in, "v(out)": VDD - signal_out})
    with pytest.raises(ValueError):
        characterise.launch_figures(inverted, VDD)


def test_launch_past_an_eighth_of_a_nanosecond(tmp_path):
    print("launch delays 35, 65, 95 and 126 ps, the last past an 8 GHz period")
    time = np.arange(0, 4 * decks.LAUNCH_SEGMENT, 0.25 * PS)
    signal_in = square(time, decks.LAUNCH_PERIOD, 50 * PS)
    delays = np.array([35, 65, 95, 126]) * PS
    code = np.minimum((time // decks.LAUNCH_SEGMENT).astype(int), 3)
    signal_out = np.array([np.interp(t - delays[c], time, signal_in) for t, c in zip(time, code)])
    path = write(tmp_path / "launch", {"time": time, "v(in)": signal_in, "v(out)": signal_out})
    assert characterise.launch_figures(path, VDD) == pytest.approx(delays.tolist(), abs=0.3 * PS)


def test_code_increments(tmp_path):
    print("line 40 ps plus 5 ps a code, then 50 ps to clk, beyond a clock period at the top codes")
    time = np.arange(0, decks.CODE_SETTLE + 16 * decks.CODE_SEGMENT, 0.5 * PS)
    signal_in = square(time, 125 * PS, 35 * PS, low=-0.3, high=0.3)
    # each code starts 60 ps before its input edge and lasts until 60 ps before the next code's
    code = np.clip(((time - decks.CODE_SETTLE - 27.5 * PS + 60 * PS) // decks.CODE_SEGMENT).astype(int), 0, 15)
    line = 40 * PS + 5 * PS * code
    signal_out = np.interp(time - line, time, signal_in)
    clock = np.interp(time - line - 50 * PS, time, square(time, 125 * PS, 35 * PS))
    path = write(tmp_path / "codes", {"time": time, "v(in_p)": signal_in / 2, "v(in_n)": -signal_in / 2,
                                      "v(out_p)": signal_out / 2, "v(out_n)": -signal_out / 2, "v(clk)": clock})
    increments = characterise.code_increments(path, VDD)
    assert increments == pytest.approx([5 * PS * k for k in range(16)], abs=0.3 * PS)


def test_clock(tmp_path):
    print("clock source to clk 212 ps through five stages, clkb 0.8 ps late")
    time = np.arange(0, 1.25e-9, 0.5 * PS)
    period = 2 * UI
    stages = {"v(tx_pad)": 40 * PS, "pad": 120 * PS, "s4": 150 * PS, "d": 180 * PS, "v(clk)": 212 * PS}
    columns = {"time": time, "v(clock_source)": square(time, period, 27.5 * PS)}
    columns["v(tx_pad)"] = square(time, period, 27.5 * PS + stages["v(tx_pad)"], low=0.5, high=0.7)
    columns["v(pad)"] = square(time, period, 27.5 * PS + stages["pad"], low=0.5, high=0.7)
    columns["v(vref)"] = np.full_like(time, 0.6)
    for name, node in (("s4", "s4"), ("d", "d")):
        differential = square(time, period, 27.5 * PS + stages[name], low=-0.3, high=0.3)
        columns[f"v(xclock.{node}_p)"] = 0.55 + differential / 2
        columns[f"v(xclock.{node}_n)"] = 0.55 - differential / 2
    columns["v(clk)"] = square(time, period, 27.5 * PS + stages["v(clk)"])
    columns["v(clkb)"] = square(time, period, 27.5 * PS + stages["v(clk)"] + UI + 0.8 * PS)
    columns["v(xclock.corr_p)"] = np.full_like(time, 0.47)
    columns["v(xclock.corr_n)"] = np.full_like(time, 0.43)
    columns["v(xclock.trim_p)"] = np.full_like(time, 0.44)
    columns["v(xclock.trim_n)"] = np.full_like(time, 0.465)
    values = characterise.clock_figures(write(tmp_path / "clock", columns), VDD)
    assert values["clock_delay_code0_s"] == pytest.approx(212 * PS, abs=0.3 * PS)
    assert values["clkb_skew_s"] == pytest.approx(0.8 * PS, abs=0.3 * PS)
    assert values["duty_corr_v"] == pytest.approx(0.04)
    assert values["duty_corr_cm_v"] == pytest.approx(0.45)
    assert values["duty_trim_v"] == pytest.approx(-0.025)

    # clk inverted: its rising crossing sits half a period later
    columns["v(clk)"] = VDD - columns["v(clk)"]
    inverted = characterise.clock_figures(write(tmp_path / "inverted", columns), VDD)
    assert inverted["clock_delay_code0_s"] == pytest.approx(212 * PS + UI, abs=1 * PS)

    # a clock that stops fails
    columns["v(clk)"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        characterise.clock_figures(write(tmp_path / "stopped", columns), VDD)

    # a missing column fails
    del columns["v(clkb)"]
    with pytest.raises(ValueError):
        characterise.clock_figures(write(tmp_path / "short", columns), VDD)


def integrator_run(folder, gm, cap=3.2e-12, extra=True):
    """AC tables of eight cells of gm on cap a side, and with 1 pF more when extra."""
    folder.mkdir(exist_ok=True)
    frequency = np.logspace(5, 9, 81)
    for name, load in (("ac_plain", cap), ("ac_extra", cap + 1e-12))[:2 if extra else 1]:
        gain = 8 * gm / load / (1j * 2 * np.pi * frequency + 2e5)
        write(folder / name, {"frequency": frequency, "gain_im": gain.imag})
    return folder


def test_integrator(tmp_path):
    print("8 cells of -10 uA/V on 3.2 pF a side, limits +-0.48 V, held drift -50 V/s after a relaxation")
    integrator_run(tmp_path, -10e-6)
    (tmp_path / "run.log").write_text("corr_cm = 0.472\ncorr_high = -0.48\ncorr_low = 0.47\n")
    time = np.linspace(0, decks.HELD_STOP, 1201)
    # the off stacks' relaxation, 30 ns and 2 mV, stays out of the drift's window
    relax = 0.002 * np.exp(-time / 30e-9)
    write(tmp_path / "held", {"time": time, "v(corr_p)": 0.482 - 25 * time + relax, "v(corr_n)": 0.462 + 25 * time})
    values = characterise.integrator_figures(tmp_path)
    assert values["integrator_gm_s"] == pytest.approx(-10e-6, rel=0.01)
    assert values["integrator_cap_f"] == pytest.approx(3.2e-12, rel=0.01)
    assert values["corr_cm_v"] == pytest.approx(0.472)
    assert values["corr_limit_v"] == pytest.approx(0.47)
    assert values["integrator_leak_v_per_s"] == pytest.approx(-50, rel=0.01)

    # other taps' runs give their own gm on the same capacitor, in tap order
    others = [integrator_run(tmp_path / f"tap{k}", gm, extra=False) for k, gm in ((2, -14e-6), (3, -20e-6), (4, -7e-6))]
    values = characterise.integrator_figures(tmp_path, others)
    assert values["integrator_gm_s"] == pytest.approx([-10e-6, -14e-6, -20e-6, -7e-6], rel=0.01)
    with pytest.raises(ValueError):
        characterise.integrator_figures(tmp_path, [tmp_path / "absent"])

    # the larger capacitor must slow the integrator
    frequency = np.logspace(5, 9, 81)
    gain = 8 * -10e-6 / 2.2e-12 / (1j * 2 * np.pi * frequency)
    write(tmp_path / "ac_extra", {"frequency": frequency, "gain_im": gain.imag})
    with pytest.raises(ValueError):
        characterise.integrator_figures(tmp_path)

    # a missing figure in the log fails
    (tmp_path / "run.log").write_text("corr_cm = 0.472\ncorr_high = -0.48\n")
    with pytest.raises(ValueError):
        characterise.integrator_figures(tmp_path)


def test_detector_levels(tmp_path):
    print("detector outputs about 0.40 V at tap 1 and 0.35 V at tap 2 in the first data window, 0.30 V before")
    time = np.arange(0, decks.START + (decks.DETECTOR_IDLE + 2 * decks.DETECTOR_DATA) * UI, 1 * PS)
    begin = decks.START + decks.DETECTOR_IDLE * UI
    columns = {"time": time}
    for k, level in ((1, 0.40), (2, 0.35)):
        common = np.where(time >= begin, level, 0.30)
        columns[f"v(pk{k}_p)"] = common + 0.004
        columns[f"v(pk{k}_n)"] = common - 0.004
    path = write(tmp_path / "detector", columns)
    assert characterise.detector_levels(path, (1, 2)) == pytest.approx([0.40, 0.35], abs=1e-6)
    with pytest.raises(ValueError):
        characterise.detector_levels(path, (3,))


def test_transistor_loop():
    print("tau 95 ns, rate -0.045 per ns and lever 0.236 beside parts of 8 x -10 uA/V on 3.2 pF, 0.6 x 1.5 x 0.3")
    log = ("loop_tau_ns = 94.5\nloop_integrator_rate_per_ns = -0.045\nloop_lever = 0.236\n"
           "loop_amplifier_lever = 0.472\nloop_detector_lever = 0.5\ncorr_null_mv = 27.9\n")
    values = {"integrator_gm_s": [-10e-6, 0, 0, 0], "integrator_cap_f": 3.2e-12, "detector_gain": [0.6, 0, 0, 0],
              "corr_gain": 0.3}
    loop = characterise.transistor_loop(log, values, 1.5)
    assert loop["tau_s"] == pytest.approx(94.5e-9)
    assert loop["rate_per_s"] == pytest.approx(-4.5e7)
    assert loop["lever"] == pytest.approx(0.236)
    assert loop["null_v"] == pytest.approx(0.0279)
    assert loop["parts_rate_per_s"] == pytest.approx(-2.5e7)
    assert loop["parts_lever"] == pytest.approx(0.27)
    assert loop["amplifier_lever"] == pytest.approx(0.472)
    assert loop["detector_lever"] == pytest.approx(0.5)
    assert loop["parts_amplifier_lever"] == pytest.approx(0.45)
    assert loop["parts_detector_lever"] == pytest.approx(0.6)

    # a loop that runs away, and a missing figure, fail
    with pytest.raises(ValueError):
        characterise.transistor_loop(log.replace("94.5", "-94.5"), values, 1.5)
    with pytest.raises(ValueError):
        characterise.transistor_loop(log.replace("loop_lever = 0.236\n", ""), values, 1.5)


def test_offset_loop_deck_takes_the_bench_text(tmp_path):
    print("the bench's circuit and control with the run's includes, and a bench without its include refused")
    header, netlist = tmp_path / "header.sp", tmp_path / "cells.sp"
    text = decks.offset_loop(header, netlist, [tmp_path / "integrator.sp"])
    bench = decks.OFFSET_LOOP.read_text()
    assert text.startswith("* Offset loop")
    assert "../hierarchy/integrator.sp" not in text
    assert f'.include "{tmp_path / "integrator.sp"}"' in text
    assert bench[bench.index(".control"):] in text
    broken = tmp_path / "broken.sp"
    broken.write_text(bench.replace(".include ../hierarchy/integrator.sp", ""))
    with pytest.raises(ValueError):
        decks.offset_loop(header, netlist, [], bench=broken)


def test_detector(tmp_path):
    print("detector gain 0.5, offset 2 mV at the tap, attack 0.3 ns, droop 1e5 V/s, threshold 0.133 V")
    time = np.arange(0, decks.START + (decks.DETECTOR_IDLE + 2 * decks.DETECTOR_DATA + decks.DETECTOR_HOLD) * UI,
                     1 * PS)
    begin = decks.START + decks.DETECTOR_IDLE * UI
    first_end = begin + decks.DETECTOR_DATA * UI
    second_end = first_end + decks.DETECTOR_DATA * UI
    data = time >= begin
    middle = np.where(time >= first_end, 0.01, 0.0)
    tap = np.where(data, middle + 0.2 * np.sign(np.sin(2 * np.pi * time / (4 * UI)) + 1e-9), 0.0)
    tap = np.where(time >= second_end, middle + 0.2, tap)
    high_n = np.where(data, 0.5 - 0.05 * np.exp(-(time - begin) / 0.3e-9), 0.45)
    high_n = np.where(time >= second_end, high_n - 1e5 * (time - second_end), high_n)
    high_p = high_n + 2 * (0.5 * middle + 0.001)
    low = np.full_like(time, 0.3)
    mean = (3 * (high_p + high_n) + 2 * low) / 8
    reference = mean - np.where(data, 0.02, -0.04)
    columns = {"time": time, "v(pad)": np.full_like(time, 0.6), "v(vref)": np.full_like(time, 0.6)}
    for k in range(1, 5):
        columns[f"v(s{k}_p)"] = 0.45 + tap / 2
        columns[f"v(s{k}_n)"] = 0.45 - tap / 2
        columns[f"v(pk{k}_p)"] = mean
        columns[f"v(pk{k}_n)"] = mean
        columns[f"v(ref{k})"] = reference
        columns[f"v(xpeak{k}.high_p)"] = high_p
        columns[f"v(xpeak{k}.high_n)"] = high_n
        columns[f"v(xpeak{k}.low_p)"] = low
        columns[f"v(xpeak{k}.low_n)"] = low
    values = characterise.detector_figures(write(tmp_path / "detector", columns))
    assert values["detector_gain"] == pytest.approx([0.5] * 4, rel=0.02)
    assert values["detector_offset_v"] == pytest.approx([0.002] * 4, abs=2e-4)
    assert values["detector_attack_s"] == pytest.approx([0.3e-9] * 4, rel=0.05)
    assert values["detector_droop_v_per_s"] == pytest.approx([1e5] * 4, rel=0.01)
    thresholds = characterise.saturation_thresholds(tmp_path / "detector")
    assert thresholds == pytest.approx([0.2 / 1.5] * 4, rel=0.02)

    # a tap whose mid-level does not follow the pad fails
    for k in range(1, 5):
        columns[f"v(s{k}_p)"] = 0.45 + np.where(data, 0.2 * np.sign(np.sin(2 * np.pi * time / (4 * UI)) + 1e-9), 0) / 2
        columns[f"v(s{k}_n)"] = 0.45 - np.where(data, 0.2 * np.sign(np.sin(2 * np.pi * time / (4 * UI)) + 1e-9), 0) / 2
    with pytest.raises(ValueError):
        characterise.detector_figures(write(tmp_path / "flat", columns))
