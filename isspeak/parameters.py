"""Parameters that the characterisation hands to the real-number model."""

import math
from pathlib import Path

UI = 62.5e-12
STEPS_PER_UI = 8
RESPONSE_STEPS = 24 * STEPS_PER_UI
TABLE_POINTS = 61

# name: (count, unit, meaning); a count of 1 is a scalar, written with index 0
NAMES = {
    # timing of the grid
    "ui_s": (1, "s", "unit interval"),
    "step_s": (1, "s", "step of every sampled response, ui_s / 8"),
    "vdd_v": (1, "V", "supply of the corner"),
    "temp_c": (1, "degC", "temperature of the corner"),

    # transmitters and package, at the victim's receive pad
    "pad_one_v": (1, "V", "victim pad with every bit a one"),
    "pad_zero_v": (1, "V", "victim pad after a long run of zeros"),
    "pulse_victim_v": (RESPONSE_STEPS, "V", "victim pad less pad_one_v for one zero bit launched at t = 0, every step_s"),
    "pulse_aggressor1_v": (RESPONSE_STEPS, "V", "victim pad less pad_one_v for one zero bit on aggressor 1 at t = 0"),
    "pulse_aggressor2_v": (RESPONSE_STEPS, "V", "victim pad less pad_one_v for one zero bit on aggressor 2 at t = 0"),

    # launch offset and the forwarded clock
    "launch_delay_s": (4, "s", "tx_launch delay at each code, in to out"),
    "clock_offset_s": (1, "s", "fixed offset of the clock source behind the data source, set by the bench"),
    "clock_delay_s": (16, "s", "clock source crossing to clk rising crossing at each phase code, launch code 0"),
    "clkb_skew_s": (1, "s", "clkb rising less (clk rising + ui_s), duty loop settled"),
    "sampler_aperture_s": (1, "s", "clk rising crossing to the StrongARM's sampling instant"),
    "data_delay_s": (1, "s", "victim pad crossing to the sampler input's zero crossing, transistors"),
    "duty_corr_v": (1, "V", "duty integrator's settled differential output"),
    "duty_corr_cm_v": (1, "V", "duty integrator's output common mode"),

    # reference ladder
    "ref_v": (16, "V", "vref at each ladder code"),

    # input stage, a DC table of its two unequal sides
    "input_in_v": (TABLE_POINTS, "V", "pad less vref at each table point"),
    "input_out_p_v": (TABLE_POINTS, "V", "s1_p at each table point, correction at zero"),
    "input_out_n_v": (TABLE_POINTS, "V", "s1_n at each table point, correction at zero"),
    "input_pole_hz": (1, "Hz", "input stage's pole with its loads"),
    "corr_gain": (1, "V/V", "pad-referred offset per volt of corr_p - corr_n, signed"),
    "corr_cm_v": (1, "V", "data integrator's output common mode"),
    "corr_limit_v": (1, "V", "largest |corr_p - corr_n| the integrator reaches"),

    # limiting stages 1 to 3 (index 0 to 2)
    "la_gain": (3, "V/V", "small-signal differential gain"),
    "la_limit_v": (3, "V", "largest differential output"),
    "la_pole_hz": (3, "Hz", "pole with its loads"),

    # detectors and comparators at taps 1 to 4 (index 0 to 3)
    "detector_gain": (4, "V/V", "peak_p - peak_n per volt of the tap's differential mid-level"),
    "detector_offset_v": (4, "V", "peak_p - peak_n under balanced PRBS data less its DC value, tap-referred"),
    "detector_attack_s": (4, "s", "time constant of the peaks following a larger swing"),
    "detector_droop_v_per_s": (4, "V/s", "held peak's droop with no transition"),
    "sat_threshold_v": (4, "V", "tap's differential peak swing at which sat rises"),

    # integrator
    "integrator_gm_s": (4, "A/V", "unit cell's output current per volt of int_p - int_n at each tap's detector level"),
    "integrator_cap_f": (1, "F", "capacitance on each output, all cells"),
    "integrator_leak_v_per_s": (1, "V/s", "held correction's drift at the corner's temperature"),
    "loop_tau_tap1_s": (1, "s", "loop time constant at tap 1, transistors"),

    # activity hold on the samplers' decisions
    "activity_latency_ps": (1, "ps", "last transition of the decided bits to run_hold high"),
    "activity_release_ps": (1, "ps", "first transition after an idle to run_hold low"),
}


def write(path, values):
    """Write every parameter as 'name index value' lines; raise on a missing, extra or bad value."""
    extra = sorted(set(values) - set(NAMES))
    missing = sorted(set(NAMES) - set(values))
    if extra or missing:
        raise ValueError(f"parameters missing {missing}, unknown {extra}")
    lines = []
    for name, (count, unit, _) in NAMES.items():
        value = values[name]
        items = [value] if count == 1 and not isinstance(value, (list, tuple)) else list(value)
        if len(items) != count:
            raise ValueError(f"{name}: {len(items)} values, {count} expected")
        for index, item in enumerate(items):
            item = float(item)
            if not math.isfinite(item):
                raise ValueError(f"{name}[{index}]: {item}")
            lines.append(f"{name} {index} {item:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Read a parameter file back, skipping # lines; raise on a missing file, an unparsed line or a missing value."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such parameter file")
    values = {name: [None] * count for name, (count, _, _) in NAMES.items()}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3 or words[0] not in NAMES:
            raise ValueError(f"{path}:{number}: unparsed line {line[:80]!r}")
        name, index, value = words[0], int(words[1]), float(words[2])
        if not 0 <= index < NAMES[name][0] or not math.isfinite(value):
            raise ValueError(f"{path}:{number}: bad entry {line[:80]!r}")
        values[name][index] = value
    absent = [f"{name}[{k}]" for name, items in values.items() for k, item in enumerate(items) if item is None]
    if absent:
        raise ValueError(f"{path}: missing {absent[:5]}")
    return {name: items[0] if NAMES[name][0] == 1 else items for name, items in values.items()}
