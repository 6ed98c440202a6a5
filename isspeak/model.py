"""Real-number lane model around the training logic, in Verilator."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import deck, eye, parameters, sampling, spice, wave

ROOT = Path(__file__).resolve().parents[1]
TOP = "logic_harness"
HARNESS = ROOT / "benches" / "logic_harness.sv"

# packages first, then the blocks, then the module that wires them
MODEL_FILES = [
    "model_parameters", "transmitter", "reference_ladder", "input_stage", "la_stage", "peak_detector",
    "sat_comparator", "integrator", "clock_path", "sampler", "activity_hold", "deserializer", "lane_model",
]

# Lines of a harness log that void a run, besides a non-zero exit
FAILURE = re.compile(r"%Error|%Fatal|Assertion failed|Aborting|Segmentation", re.I)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=(.*)$")


def say(text):
    print(f"model: {text}", flush=True)


def logic_sources(root=ROOT):
    """Return the training logic's files in rtl/; raise when the top module is missing."""
    logic = sorted((Path(root) / "rtl").glob("*.sv"))
    if not any(path.name == "isspeak_logic.sv" for path in logic):
        raise FileNotFoundError(f"{Path(root) / 'rtl' / 'isspeak_logic.sv'}: missing")
    return logic


def sources(root=ROOT):
    """Return the model, logic and harness files in build order; raise on a missing one."""
    root = Path(root)
    files = [root / "model" / f"{name}.sv" for name in MODEL_FILES]
    files += logic_sources(root) + [root / "benches" / "logic_harness.sv"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"missing sources {missing}")
    return files


def build(folder, root=ROOT):
    """Build model, logic and harness into folder with Verilator; return the executable's path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("verilator") is None:
        raise RuntimeError("verilator is not on the PATH")
    objects = folder / "obj"
    files = sources(root)
    command = [
        "verilator", "--binary", "--timing", "--assert", "-Wno-fatal", "--timescale", "1ps/1ps",
        "-j", str(spice.bench_share()), "-MAKEFLAGS", "OPT_FAST=-O2", "--top-module", TOP, "--Mdir", str(objects),
        "-o", "lane_model",
        *map(str, files),
    ]
    say(f"building {len(files)} sources with Verilator into {objects}")
    log = folder / "build.log"
    with open(log, "w") as handle:
        code = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    executable = objects / "lane_model"
    if code != 0 or not executable.is_file():
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise RuntimeError(f"Verilator build failed (exit {code}): " + " | ".join(tail))
    return executable


def failures(text):
    """Return the log lines that void a harness run."""
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def figures(text):
    """Read every 'name = number' line; raise on a repeated, unparsed or non-finite figure."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match[1], match[2].strip()
        if name in values:
            raise ValueError(f"{name}: printed twice")
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{name}: unparsed value {word!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name}: {value}")
        values[name] = value
    return values


def require(values, names):
    """Raise unless every named figure is present."""
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"figures missing from the harness output: {missing}")
    return values


def run_harness(executable, params_path, folder, name, case, **plusargs):
    """Run one harness case; return its figures with the process's own CPU seconds as cpu_s."""
    params_path = Path(params_path).resolve()
    parameters.read(params_path)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(executable), f"+params={params_path}", f"+case={case}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    bad = failures(text)
    if process.returncode != 0 or bad or "harness: done" not in text:
        raise RuntimeError(f"{name}: exit {process.returncode}, {bad[:3] or 'no end line'} (log {log})")
    values = figures(text)
    values["cpu_s"] = usage.ru_utime + usage.ru_stime
    return values


def write_pattern(path):
    """Write the lane's victim and aggressor bits, one line each."""
    lines = ["".join(str(bit) for bit in bits) for bits in (deck.VICTIM, deck.AGGRESSOR_1, deck.AGGRESSOR_2)]
    Path(path).write_text("\n".join(lines) + "\n")


def eyes(dump, sent, start, ui):
    """Eye at the sampler input and at tap 1 over the lane's compared bits, from a harness dump."""
    table = wave.read_table(dump, ["time", "tap1", "sampler"])
    sampler = eye.measure(table["time"], table["sampler"], sent, start, ui, deck.WARMUP, deck.COMPARED,
                          deck.LATENCY_BITS)
    tap1 = eye.measure(table["time"], table["tap1"], sent, start, ui, deck.WARMUP, deck.COMPARED,
                       deck.LATENCY_BITS)
    return sampler, tap1


def settle(stepped, unstepped, step_v=10e-3, limit_v=1e-3, tail=500):
    """Settle time and time constant of the correction after an input offset step.

    stepped and unstepped are the harness's dumps of the pad-referred correction every cycle from the
    step on, from two runs with the same data, one with the step and one without. Their difference
    leaves out the crosstalk's wander. The settled level is the mean of the last tail points, which
    must move by less than a quarter of limit_v across them, and it must lie within half the step of
    the step itself. Returns (settle time,
    time constant) in seconds: the time after which the difference stays within limit_v of its
    settled level, and the time it first reaches 63% of it.
    """
    one = wave.read_table(stepped, ["time", "correction"])
    other = wave.read_table(unstepped, ["time", "correction"])
    time = one["time"]
    if len(time) != len(other["time"]) or abs(time - other["time"]).max() > 1e-15:
        raise ValueError("the stepped and unstepped dumps differ in their time axes")
    if len(time) <= 2 * tail:
        raise ValueError(f"{len(time)} points are too few for a settled tail of {tail}")
    difference = one["correction"] - other["correction"]
    final = difference[-tail:].mean()
    if not 0.5 * step_v < abs(final) < 1.5 * step_v:
        raise ValueError(f"the correction moved {final * 1e3:.2f} mV for a {step_v * 1e3:.1f} mV step")
    outside = abs(difference - final) > limit_v
    if outside[-tail:].any() or abs(difference[-1] - difference[-tail]) > limit_v / 4:
        raise ValueError("the correction is not settled within the dump")
    last = outside.nonzero()[0]
    settled = time[last[-1] + 1] if last.size else time[0]
    reached = (difference / final >= 1 - math.exp(-1)).nonzero()[0]
    return float(settled), float(time[reached[0]])


def train(executable, params_path, folder, offset_mv=0.0):
    """Train the logic on the model, run the lane's patterns and the settle test; return the results."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pattern, dump, trace = folder / "pattern.txt", folder / "lane_window.txt", folder / "training_trace.txt"
    write_pattern(pattern)
    for path in (dump, trace):
        path.unlink(missing_ok=True)
    say(f"training on {Path(params_path).name}, with and without the settle test's step")
    stepped, unstepped = folder / "settle_step.txt", folder / "settle_none.txt"
    with ThreadPoolExecutor(spice.bench_share()) as pool:
        runs = [pool.submit(run_harness, executable, params_path, folder, "train", "train", pattern=pattern,
                            dump=dump, trace=trace, offset_mv=offset_mv, settle_dump=stepped),
                pool.submit(run_harness, executable, params_path, folder, "train_no_step", "train",
                            pattern=pattern, dump=folder / "lane_window_no_step.txt", offset_mv=offset_mv,
                            settle_dump=unstepped, settle_step_mv=0)]
        values, quiet = (run.result() for run in runs)
    require(values, ["trained", "failed", "tap", "launch_code", "phase_code", "slip", "offset_code"])
    if values["trained"] != 1:
        raise RuntimeError(f"training failed on {params_path} (failed = {values['failed']:g})")
    require(quiet, ["simulated_bits"])
    values["cpu_s"] += quiet["cpu_s"]
    values["simulated_bits"] += quiet["simulated_bits"]
    require(values, ["corr_v", "duty_corr_v", "clk_instant_s", "clkb_skew_s", "pattern_start_s",
                     "simulated_bits", "input_range_errors", "pad_range_errors", "correction_clip_steps"])
    settle_s, tau_s = settle(stepped, unstepped)
    values["settle_time_us"], values["loop_tau_s"] = settle_s * 1e6, tau_s
    if values.get("settle_held_cycles") != 0:
        raise RuntimeError("the logic held the loop during the settle test")
    require(values, ["settle_run_hold_fraction", "settle_activity_enabled_steps"])
    if values["settle_activity_enabled_steps"] == 0:
        raise RuntimeError("the activity hold was not enabled during the settle test")
    ui = parameters.read(params_path)["ui_s"]
    sampler, tap1 = eyes(dump, deck.VICTIM, values["pattern_start_s"], ui)
    # the sample that reads an even bit at the trained slip and codes, and its sampler, which the lane pairs first
    slip = int(values["slip"])
    if slip != values["slip"]:
        raise ValueError(f"slip {values['slip']} is not a whole number")
    instant, even_sampler = sampling.slip_sample(values["clk_instant_s"], values["clkb_skew_s"], slip, sampler["centre"],
                                                 ui)
    result = {
        "tap": int(values["tap"]),
        "launch_code": int(values["launch_code"]),
        "phase_code": int(values["phase_code"]),
        "slip": slip,
        "offset_code": int(values["offset_code"]),
        "corr_v": values["corr_v"],
        "duty_corr_v": values["duty_corr_v"],
        "loop_tau_s": values["loop_tau_s"],
        "settle_time_us": values["settle_time_us"],
        "run_hold_fraction": values["settle_run_hold_fraction"],
        "eye_height_tap1_mv": float(tap1["height"]) * 1e3,
        "eye_height_mv": float(sampler["height"]) * 1e3,
        "eye_width_ui": float(sampler["width_ui"]),
        "sampling_instant_ui": instant / ui,
        "even_sampler": even_sampler,
        "eye_centre_ui": float(sampler["centre"]) / ui,
        "cpu_s_per_bit": values["cpu_s"] / values["simulated_bits"],
        "trace": str(trace),
        "figures": values,
    }
    say(f"trained at tap {result['tap']}, launch {result['launch_code']}, phase {result['phase_code']}, "
        f"slip {result['slip']}; eye {result['eye_height_mv']:.0f} mV, {result['eye_width_ui']:.2f} UI; "
        f"settled in {result['settle_time_us']:.3f} us")
    return result


def settle_small(executable, params_path, folder, swing_scale, step_mv=0.5, limit_mv=0.05):
    """Train at a small input, which must reach tap 4, then read the settle time of a step there.

    The step is kept well inside the small input's eye, because at 1 mV the samplers already decided a few
    constant words at ss and the logic held the loop. The band keeps the row's ratio of 1 mV to 10 mV.
    Returns the tap, the settle time in us, the loop's time constant in s and the runs' CPU seconds.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    say(f"settle test at {swing_scale:g} of the swing, {step_mv:g} mV step, on {Path(params_path).name}")
    stepped, unstepped = folder / "settle_step.txt", folder / "settle_none.txt"
    with ThreadPoolExecutor(spice.bench_share()) as pool:
        runs = [pool.submit(run_harness, executable, params_path, folder, "small_step", "train",
                            swing_scale=swing_scale, settle_dump=stepped, settle_step_mv=step_mv),
                pool.submit(run_harness, executable, params_path, folder, "small_no_step", "train",
                            swing_scale=swing_scale, settle_dump=unstepped, settle_step_mv=0)]
        results = [run.result() for run in runs]
    for values in results:
        require(values, ["trained", "tap", "settle_held_cycles", "settle_run_hold_fraction"])
        if values["trained"] != 1 or values["tap"] != 4:
            raise RuntimeError(f"the small input trained {values['trained']:g} at tap {values['tap']:g}, not at tap 4")
        if values["settle_held_cycles"] != 0:
            raise RuntimeError("the logic held the loop during the small input's settle test")
    settle_s, tau_s = settle(stepped, unstepped, step_v=step_mv * 1e-3, limit_v=limit_mv * 1e-3)
    say(f"tap 4 settled in {settle_s * 1e6:.3f} us, time constant {tau_s * 1e9:.0f} ns")
    return {"tap": 4, "settle_time_us": settle_s * 1e6, "loop_tau_s": tau_s,
            "run_hold_fraction": results[0]["settle_run_hold_fraction"],
            "cpu_s": sum(values["cpu_s"] for values in results)}


def run_case(executable, params_path, folder, name, case, **plusargs):
    """Run one of the logic bench's harness cases and return its figures."""
    say(f"{name}: case {case} on {Path(params_path).name}")
    return run_harness(executable, params_path, folder, name, case, **plusargs)


def margin_scan(executable, params_path, folder):
    """Train with the margin scan's points dumped, then run the lane's patterns at the trained codes.

    Returns the harness figures with the paths of the scan table (scan_table) and of the eye dump
    (eye_dump); raises if training or the alignment after it fails.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pattern, dump, table = folder / "pattern.txt", folder / "scan_window.txt", folder / "scan_points.txt"
    write_pattern(pattern)
    for path in (dump, table):
        path.unlink(missing_ok=True)
    say(f"margin scan on {Path(params_path).name}, every point's errors dumped")
    values = run_harness(executable, params_path, folder, "scan_dump", "scan_dump", scan_dump=table,
                         pattern=pattern, dump=dump)
    require(values, ["trained", "tap", "launch_code", "phase_code", "slip", "offset_code",
                     "scan_alignment_found"])
    if values["trained"] != 1 or values["scan_alignment_found"] != 1:
        raise RuntimeError(f"margin scan on {params_path}: trained {values['trained']:g}, "
                           f"alignment found {values['scan_alignment_found']:g}")
    require(values, ["scan_points", "clk_instant_s", "clkb_skew_s", "pattern_start_s"])
    for path in (table, dump):
        if not path.is_file():
            raise RuntimeError(f"margin scan: {path} was not written")
    values["scan_table"], values["eye_dump"] = str(table), str(dump)
    return values
