#!/usr/bin/env python3
"""Energy, voltage and timing budgets of the slice, and its error-rate estimate."""

import hashlib
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from isspeak import parameters  # noqa: E402

BIT_RATE = 16e9
ENERGY_LIMIT_PJ = 1.0
SAMPLING_BUDGET_UI = 0.15

# supply power at tt, lane bench of the first whole sign-off run (schematic), in mW
POWER_MW = {
    "data driver with pre-driver": 0.73,
    "data receiver, termination, bias, ladder, amplifier, detectors, comparators, integrator": 4.41,
    "forwarded-clock driver": 0.85,
    "clock receiver, delay line, converter, buffer, duty loop, samplers": 2.53,
}

# input-referred offset sigma at tap 1, pad-referred, from the architecture's offset budget, in mV
OFFSET_SIGMA_MV = {
    "tap-1 detector and integrator": 0.9,
    "la_stage 1": 1.0,
    "la_stage 2": 0.7,
    "la_stage 3": 0.5,
    "samplers": 0.5,
}
OFFSET_SYSTEMATIC_MV = 1.0

# assumptions of the error-rate estimate, stated beside its result
NOISE_MV_RMS = 1.0
JITTER_PS_RMS = 0.5
SAMPLER_SENSITIVITY_MV = 5.0
DUTY_ERROR_PS = 1.0

# transistor lane at each corner, lane bench of the whole sign-off run of commit ee274cd (schematic)
TRANSISTOR_LANE = {
    "tt": {"eye_height_mv": 613.7, "eye_width_ui": 0.830, "eye_height_tap1_mv": 219.7, "energy_pj": 0.53,
           "bit_errors": 0},
    "ss": {"eye_height_mv": 389.1, "eye_width_ui": 0.776, "eye_height_tap1_mv": 142.7, "energy_pj": 0.39,
           "bit_errors": 0},
    "ff": {"eye_height_mv": 691.0, "eye_width_ui": 0.854, "eye_height_tap1_mv": 284.0, "energy_pj": 0.72,
           "bit_errors": 0},
}
TRANSISTOR_BITS = 127


def energy(power_mw=POWER_MW, bit_rate=BIT_RATE):
    """Return rows (block, mW, pJ/bit) and the total row."""
    rows = [(name, mw, mw * 1e-3 / bit_rate * 1e12) for name, mw in power_mw.items()]
    total = sum(mw for _, mw, _ in rows)
    return rows, ("total", total, total * 1e-3 / bit_rate * 1e12)


def cursors(pulse, steps_per_ui):
    """Return (phase, main, the others) of a pulse response sampled every UI/steps_per_ui.

    The main cursor is the largest magnitude; the others are the samples a whole UI away from it.
    """
    if len(pulse) < 2 * steps_per_ui:
        raise ValueError("pulse shorter than two UI")
    phase = max(range(len(pulse)), key=lambda k: abs(pulse[k]))
    others = [pulse[k] for k in range(phase % steps_per_ui, len(pulse), steps_per_ui) if k != phase]
    return phase, pulse[phase], others


def voltage(values):
    """Pad swing, main cursor, ISI and crosstalk at the main cursor's phase, worst-case eye at the pad."""
    steps = parameters.STEPS_PER_UI
    phase, main, others = cursors(values["pulse_victim_v"], steps)
    isi = sum(abs(value) for value in others)
    crosstalk = 0.0
    for name in ("pulse_aggressor1_v", "pulse_aggressor2_v"):
        pulse = values[name]
        crosstalk += sum(abs(pulse[k]) for k in range(phase % steps, len(pulse), steps))
    swing = values["pad_one_v"] - values["pad_zero_v"]
    gain = input_gain(values) * math.prod(values["la_gain"])
    return {
        "swing_v": swing,
        "main_v": abs(main),
        "main_share": abs(main) / swing,
        "isi_v": isi,
        "crosstalk_v": crosstalk,
        "eye_v": abs(main) - isi - crosstalk,
        "phase_ui": phase / steps,
        "offset_sigma_v": math.sqrt(sum(value ** 2 for value in OFFSET_SIGMA_MV.values())) * 1e-3,
        "offset_systematic_v": OFFSET_SYSTEMATIC_MV * 1e-3,
        "sampler_sensitivity_pad_v": SAMPLER_SENSITIVITY_MV * 1e-3 / gain,
    }


def input_gain(values):
    """Small-signal differential gain of the input stage at the table's centre."""
    x = values["input_in_v"]
    y = [p - n for p, n in zip(values["input_out_p_v"], values["input_out_n_v"])]
    middle = len(x) // 2
    return (y[middle + 1] - y[middle - 1]) / (x[middle + 1] - x[middle - 1])


def timing(values):
    """UI less ISI and crosstalk jitter, and the sampling point's error against the 0.15 UI budget."""
    ui = values["ui_s"]
    step = values["step_s"]
    steps = parameters.STEPS_PER_UI
    pulse = values["pulse_victim_v"]
    phase, main, _ = cursors(pulse, steps)
    slope = max(abs(pulse[k + 1] - pulse[k]) for k in range(len(pulse) - 1)) / step
    # distortion at the edge, half a UI before the main cursor, moves the crossing by its size over the slope
    edge = phase - steps // 2
    distortion = sum(abs(pulse[k]) for k in range(edge % steps, len(pulse), steps) if k not in (edge, edge + steps))
    for name in ("pulse_aggressor1_v", "pulse_aggressor2_v"):
        distortion += sum(abs(values[name][k]) for k in range(edge % steps, len(pulse), steps))
    jitter = 2 * distortion / slope
    delays = values["clock_delay_s"]
    half_step = max(b - a for a, b in zip(delays, delays[1:])) / 2
    skew = abs(values["clkb_skew_s"])
    error = half_step + DUTY_ERROR_PS * 1e-12 + skew
    return {
        "ui_s": ui,
        "jitter_s": jitter,
        "open_ui": (ui - jitter) / ui,
        "half_step_s": half_step,
        "duty_error_s": DUTY_ERROR_PS * 1e-12,
        "skew_s": skew,
        "sampling_error_ui": error / ui,
        "sampling_budget_ui": SAMPLING_BUDGET_UI,
    }


def q_ber(q):
    """Error rate of a Gaussian tail at q sigma, one-sided."""
    return 0.5 * math.erfc(q / math.sqrt(2))


def error_rate(trained, values):
    """Error rate from the model's tap-1 eye, referred to the pad, and its eye width, with the stated noise."""
    height_pad = trained["eye_height_tap1_mv"] * 1e-3 / input_gain(values)
    width = trained["eye_width_ui"] * values["ui_s"]
    q_voltage = height_pad / 2 / (NOISE_MV_RMS * 1e-3)
    q_time = width / 2 / (JITTER_PS_RMS * 1e-12)
    return {"eye_tap1_pad_v": height_pad, "q_voltage": q_voltage, "q_time": q_time,
            "ber_voltage": q_ber(q_voltage), "ber_time": q_ber(q_time)}


def q_ber_array(q):
    """q_ber of every element of an array."""
    return 0.5 * np.vectorize(math.erfc, otypes=[float])(np.asarray(q, dtype=float) / math.sqrt(2))


def error_rate_plane(offsets, ones, zeros, instants, thresholds, ui, skew=0.0,
                     noise_v=NOISE_MV_RMS * 1e-3, jitter_s=JITTER_PS_RMS * 1e-12):
    """Error rate at every sampling instant (columns) and threshold (rows), from the eye's edges.

    ones and zeros are the eye's inner edges at each offset after launch (uniform steps), referred to
    where noise_v acts. Half the bits are ones, each failing by the noise's tail beyond its edge, and
    the instant moves by Gaussian jitter. The checker synchronises to whichever bit the sampler reads,
    so an instant takes the lowest rate over whole-UI shifts. Samples alternate between clk at the
    instant and clkb skew later, so the two rates are averaged.
    """
    offsets = np.asarray(offsets, dtype=float)
    ones = np.asarray(ones, dtype=float)
    zeros = np.asarray(zeros, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if not (offsets.ndim == 1 and offsets.shape == ones.shape == zeros.shape and offsets.size >= 2):
        raise ValueError("offsets, ones and zeros must be equal 1-D arrays of two or more points")
    if thresholds.ndim != 1 or instants.ndim != 1 or thresholds.size == 0 or instants.size == 0:
        raise ValueError("thresholds and instants must be non-empty 1-D arrays")
    if not (noise_v > 0 and jitter_s > 0 and ui > 0):
        raise ValueError("noise, jitter and UI must be positive")
    step = offsets[1] - offsets[0]
    if not step > 0 or np.abs(np.diff(offsets) - step).max() > 1e-6 * step:
        raise ValueError("offsets must rise in equal steps")
    if step > jitter_s / 10:
        raise ValueError(f"offset step {step:.3g} s is too coarse for {jitter_s:.3g} s rms jitter")

    # noise at each offset and threshold
    rate = 0.5 * q_ber_array((ones[:, None] - thresholds[None, :]) / noise_v) \
        + 0.5 * q_ber_array((thresholds[None, :] - zeros[:, None]) / noise_v)

    # Jitter spreads each offset's rate over a Gaussian out to eight sigma, which leaves the ends out.
    # Each weight is the Gaussian's integral over its own step, so a wall in the rate between two
    # offsets gives the exact tail.
    reach = int(math.ceil(8 * jitter_s / step))
    if 2 * reach + 1 > offsets.size:
        raise ValueError("the offsets span less than the jitter's reach")
    bounds = (np.arange(-reach, reach + 2) - 0.5) * step / jitter_s
    weights = -np.diff(q_ber_array(bounds))
    weights /= weights.sum()
    kept = offsets.size - 2 * reach
    rate = sum(weight * rate[k:k + kept] for k, weight in enumerate(weights))
    low, high = offsets[reach], offsets[reach + kept - 1]

    def at(instant):
        shifts = np.arange(math.ceil((low - instant) / ui), math.floor((high - instant) / ui) + 1)
        if shifts.size == 0:
            raise ValueError(f"instant {instant:.4g} s is not within one UI of the offsets {low:.4g} .. {high:.4g} s")
        best = None
        for shift in shifts:
            position = (instant + shift * ui - low) / step
            index = min(int(position), kept - 2)
            share = position - index
            value = rate[index] * (1 - share) + rate[index + 1] * share
            best = value if best is None else np.minimum(best, value)
        return best

    return np.array([(at(instant) + at(instant + skew)) / 2 for instant in instants]).T


def corner_label(path):
    """Corner name of a parameter file, from its name (params_ss.txt is ss)."""
    stem = Path(path).stem
    return stem[len("params_"):] if stem.startswith("params_") else stem


def corner_figures(values, trained=None):
    """Budget figures of one corner's parameters, and the model's own where a training result is given."""
    volts = voltage(values)
    times = timing(values)
    _, total = energy()
    figures = {
        "vdd_v": values["vdd_v"],
        "temp_c": values["temp_c"],
        "energy_pj": total[2],
        "swing_mv": volts["swing_v"] * 1e3,
        "pad_eye_mv": volts["eye_v"] * 1e3,
        "tap1_eye_budget_mv": volts["eye_v"] * input_gain(values) * 1e3,
        "open_ui": times["open_ui"],
        "sampling_error_ui": times["sampling_error_ui"],
    }
    if trained is not None:
        rates = error_rate(trained, values)
        figures.update(
            model_eye_height_mv=trained["eye_height_mv"],
            model_eye_height_tap1_mv=trained["eye_height_tap1_mv"],
            model_eye_width_ui=trained["eye_width_ui"],
            q_voltage=rates["q_voltage"],
            q_time=rates["q_time"],
            ber_voltage=rates["ber_voltage"],
            ber_time=rates["ber_time"],
        )
    return figures


# rows of the corner table: (figure, key, source, format); source "transistor" reads TRANSISTOR_LANE
CORNER_ROWS = [
    ("supply, temperature", None, "parameter set", None),
    ("energy (pJ/bit)", "energy_pj", "budget, tt allocation", "{:.2f}"),
    ("energy (pJ/bit)", "energy_pj", "transistor", "{:.2f}"),
    ("pad swing (mV)", "swing_mv", "budget", "{:.1f}"),
    ("worst-case eye at the pad (mV)", "pad_eye_mv", "budget", "{:.1f}"),
    ("eye height at tap 1 (mV)", "tap1_eye_budget_mv", "budget", "{:.1f}"),
    ("eye height at tap 1 (mV)", "model_eye_height_tap1_mv", "model", "{:.1f}"),
    ("eye height at tap 1 (mV)", "eye_height_tap1_mv", "transistor", "{:.1f}"),
    ("eye height at the sampler input (mV)", "model_eye_height_mv", "model", "{:.1f}"),
    ("eye height at the sampler input (mV)", "eye_height_mv", "transistor", "{:.1f}"),
    ("eye width (UI)", "open_ui", "budget", "{:.3f}"),
    ("eye width (UI)", "model_eye_width_ui", "model", "{:.3f}"),
    ("eye width (UI)", "eye_width_ui", "transistor", "{:.3f}"),
    ("sampling error (UI, budget 0.15)", "sampling_error_ui", "budget", "{:.3f}"),
    ("error rate, voltage", "voltage", "model eye", "rate"),
    ("error rate, time", "time", "model eye", "rate"),
    ("bit errors", None, "transistor", None),
]


def corner_rows(columns):
    """Rows (figure, source, cell a corner) of the side-by-side table; columns are (label, figures) pairs."""
    if not columns:
        raise ValueError("no corner to table")
    rows = []
    for name, key, source, form in CORNER_ROWS:
        cells = []
        for label, figures in columns:
            lane = TRANSISTOR_LANE.get(label)
            if name == "supply, temperature":
                cells.append(f"{figures['vdd_v']:.3f} V, {figures['temp_c']:.0f} C")
            elif name == "bit errors":
                cells.append(f"{lane['bit_errors']} in {TRANSISTOR_BITS}" if lane else "")
            elif source == "transistor":
                cells.append(form.format(lane[key]) if lane else "")
            elif form == "rate":
                have = f"ber_{key}" in figures
                cells.append(f"{rate_text(figures[f'ber_{key}'])} (Q = {figures[f'q_{key}']:.1f})" if have else "")
            elif key not in figures:
                cells.append("")
            else:
                cells.append(form.format(figures[key]))
        rows.append((name, source, cells))
    return rows


def rst_table(header, rows):
    """A reStructuredText simple table."""
    table = [header] + [list(row) for row in rows]
    widths = [max(len(str(row[k])) for row in table) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    for row in table[1:]:
        lines.append("  ".join(f"{cell if cell else '..':<{width}}" for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def corners(folder, paths):
    """Train the model on each parameter set and print the side-by-side table; return the columns."""
    from isspeak import model

    folder = Path(folder)
    labels = [corner_label(path) for path in paths]
    if len(set(labels)) != len(labels):
        raise ValueError(f"corner labels repeat: {labels}")
    print(f"budget: building the model into {folder / 'model_build'}")
    executable = model.build(folder / "model_build")
    columns = []
    for label, path in zip(labels, paths):
        values = parameters.read(path)
        print(f"budget: training on {path}")
        trained = model.train(executable, path, folder / label)
        (folder / label / "trained.json").write_text(json.dumps(
            {key: value for key, value in trained.items() if key != "figures"}, indent=1, default=str))
        columns.append((label, corner_figures(values, trained)))
    write_corners(folder / "corners.json", paths, columns)
    print(f"\nBudget beside the transistor figures ({NOISE_MV_RMS} mV rms at the pad and "
          f"{JITTER_PS_RMS} ps rms assumed for the error rate)\n")
    rows = [(name, source, *cells) for name, source, cells in corner_rows(columns)]
    print(rst_table(["Figure", "Source"] + labels, rows))
    return columns


def write_corners(path, paths, columns):
    """Write each corner's figures beside its parameter set's path and hash, for the datasheet's budget table."""
    sets = [{"corner": label, "parameters": str(source),
             "sha256": hashlib.sha256(Path(source).read_bytes()).hexdigest(), "figures": figures}
            for source, (label, figures) in zip(paths, columns)]
    record = {"noise_mv_rms": NOISE_MV_RMS, "jitter_ps_rms": JITTER_PS_RMS, "sets": sets}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
    print(f"budget: wrote {path}")


def rate_text(rate):
    return "below 1e-30" if rate < 1e-30 else f"{rate:.2e}"


def table(title, rows):
    width = max(len(name) for name, _ in rows)
    print(f"\n{title}")
    for name, value in rows:
        print(f"  {name:<{width}}  {value}")


def main(argv):
    if len(argv) >= 3 and argv[0] == "--corners":
        corners(argv[1], argv[2:])
        return 0
    if len(argv) not in (1, 2) or argv[0].startswith("--"):
        print("usage: python3 model/budget.py PARAMS [TRAINED_JSON]\n"
              "       python3 model/budget.py --corners FOLDER PARAMS...", file=sys.stderr)
        return 2
    values = parameters.read(argv[0])
    print(f"budget: parameters from {argv[0]}")

    rows, total = energy()
    table("Energy at tt (lane bench, schematic)",
          [(name, f"{mw:.2f} mW  {pj:.3f} pJ/bit") for name, mw, pj in rows]
          + [("total", f"{total[1]:.2f} mW  {total[2]:.3f} pJ/bit (limit {ENERGY_LIMIT_PJ} pJ/bit)")])

    volts = voltage(values)
    table("Voltage at the victim pad (characterised pulse responses)", [
        ("swing", f"{volts['swing_v'] * 1e3:.1f} mV"),
        ("main cursor", f"{volts['main_v'] * 1e3:.1f} mV ({volts['main_share'] * 100:.0f}% of the swing, "
                        f"{volts['phase_ui']:.3f} UI after launch)"),
        ("ISI, sum of the other cursors", f"{volts['isi_v'] * 1e3:.1f} mV"),
        ("crosstalk, both aggressors", f"{volts['crosstalk_v'] * 1e3:.1f} mV"),
        ("worst-case eye at the pad", f"{volts['eye_v'] * 1e3:.1f} mV"),
        ("offset sigma, pad-referred", f"{volts['offset_sigma_v'] * 1e3:.2f} mV plus "
                                       f"{volts['offset_systematic_v'] * 1e3:.1f} mV systematic"),
        ("sampler sensitivity, pad-referred", f"{volts['sampler_sensitivity_pad_v'] * 1e3:.2f} mV "
                                              f"(assumed {SAMPLER_SENSITIVITY_MV} mV at the sampler)"),
    ])

    times = timing(values)
    table("Timing", [
        ("UI", f"{times['ui_s'] * 1e12:.1f} ps"),
        ("ISI and crosstalk jitter, peak to peak", f"{times['jitter_s'] * 1e12:.1f} ps"),
        ("open after jitter", f"{times['open_ui']:.2f} UI"),
        ("half phase step", f"{times['half_step_s'] * 1e12:.2f} ps"),
        ("duty error (budget)", f"{times['duty_error_s'] * 1e12:.2f} ps"),
        ("clkb skew", f"{times['skew_s'] * 1e12:.2f} ps"),
        ("sampling error", f"{times['sampling_error_ui']:.3f} UI (budget {times['sampling_budget_ui']} UI)"),
    ])

    if len(argv) == 2:
        trained = json.loads(Path(argv[1]).read_text())
        rates = error_rate(trained, values)
        table(f"Error rate from the model's eye, {NOISE_MV_RMS} mV rms at the pad and {JITTER_PS_RMS} ps rms "
              f"(assumed)", [
                  ("tap-1 eye, pad-referred", f"{rates['eye_tap1_pad_v'] * 1e3:.1f} mV"),
                  ("voltage", f"Q = {rates['q_voltage']:.1f}, error rate {rate_text(rates['ber_voltage'])}"),
                  ("time", f"Q = {rates['q_time']:.1f}, error rate {rate_text(rates['ber_time'])}"),
              ])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
