#!/usr/bin/env python3
"""Energy, voltage and timing budgets of the slice, and its error-rate estimate."""

import json
import math
import sys
from pathlib import Path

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


def rate_text(rate):
    return "below 1e-30" if rate < 1e-30 else f"{rate:.2e}"


def table(title, rows):
    width = max(len(name) for name, _ in rows)
    print(f"\n{title}")
    for name, value in rows:
        print(f"  {name:<{width}}  {value}")


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 model/budget.py PARAMS [TRAINED_JSON]", file=sys.stderr)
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
