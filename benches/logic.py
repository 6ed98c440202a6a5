#!/usr/bin/env python3
"""Logic bench around the lane model."""

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from isspeak import alignment, model, offset, parameters, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
SAMPLING_LIMIT_UI = 0.15
CORRECTION_LIMIT_MV = 1.0
PHASE_RANGE = (3, 13)
OFFSET_MV = 30.0
SCAN_HOLDS = 64 * 16
PLANTED_SLIPS = (0, 1, 15)
PLANTED_LATENCIES = (0, 8)
SMALL_EYE_SWING = 0.4
SMALL_EYE_OPENING = 16

# cases of the training sequence and scan, against those of the activity hold (idle, gaps, long hold)
TRAINING_CASES = ("nominal_tt", "nominal_ss", "nominal_ff", "offset_ff", "reach_tt", "scan_ss")

# lines that carry no signal the slice can take, each of which training must flag
STUCK_CASES = {f"stuck_{level}_{corner}": (corner, level) for corner in CORNERS for level in ("zero", "one")}
SIGNAL_CASES = (*STUCK_CASES, "reach_tt", "reach_negative_tt")
RAIL_CASES = ("rail_positive_tt", "rail_negative_tt")

# the offset bench's small input, at offsets of either size on every corner's parameters
SMALL_SHARE, SMALL_TAP = offset.INPUTS["small"]
SMALL_OFFSETS_MV = (15.0, 30.0)
SMALL_CASES = tuple(f"small_{size:g}_{corner}" for corner in CORNERS for size in SMALL_OFFSETS_MV)

# word alignment at each planted slip and latency
SLIP_CASES = {f"slip{slip}_latency{latency}_tt": (slip, latency)
              for slip in PLANTED_SLIPS for latency in PLANTED_LATENCIES}

# idle stretches of a drawn length at drawn bit positions, and whole idle words, at every corner
GAP_KINDS = {"bits": "stretches of 6 to 48 bits at drawn positions", "words": "whole idle words, 1 to 3"}
GAP_BITS = (6, 48)
GAP_CASES = tuple(f"gaps_{kind}_{corner}" for corner in CORNERS for kind in GAP_KINDS)

REACQUIRE_RAISE_SLACK = 16
RESETTLE_SLACK = 4


def say(text):
    print(f"logic: {text}", flush=True)


def clean(figures):
    """Reasons a run left a model range, empty when none did."""
    names = ("input_range_errors", "pad_range_errors", "correction_clip_steps")
    return [f"{name} {figures.get(name, 'missing')}" for name in names if figures.get(name) != 0]


def crosstalk_peak_v(values, sign=1):
    """Largest excursion of the victim pad beyond its level that the two aggressors can cause together.

    sign 1 gives the rise above pad_one, sign -1 the fall below pad_zero, both as positive volts.
    """
    steps = parameters.STEPS_PER_UI
    total = 0.0
    for name in ("pulse_aggressor1_v", "pulse_aggressor2_v"):
        pulse = values[name]
        total += max(sum(max(0.0, sign * level) for level in pulse[phase::steps]) for phase in range(steps))
    return total


def beyond_reach_mv(values, sign=1, share=1.0):
    """Pad offset of the given sign beyond the correction's reach, in mV with its sign.

    The correction stops at corr_limit_v and the scan's ladder can move the threshold by its own
    span. Past both, share of the pad's half swing is left over. With share 1 the threshold lies
    beyond the pad's extreme level at every ladder code, so the eye is closed whatever the ISI.
    ISI takes only about a quarter of the half swing on this channel, so with share 0.5 an eye is
    left open at the ladder's far codes while the code-8 eye is closed. The offset must also keep
    the input stage inside its table while the integrator is cleared, at the aggressors' worst
    crosstalk, or the model would leave its range instead.
    """
    reach = values["corr_limit_v"] * abs(values["corr_gain"])
    ladder = max(abs(level - values["ref_v"][8]) for level in values["ref_v"])
    half = (values["pad_one_v"] - values["pad_zero_v"]) / 2
    offset = reach + ladder + share * half
    if sign > 0:
        room = max(values["input_in_v"]) - (values["pad_one_v"] - values["ref_v"][8]) - crosstalk_peak_v(values)
    else:
        room = (values["pad_zero_v"] - values["ref_v"][8]) - min(values["input_in_v"]) - crosstalk_peak_v(values, -1)
    if offset > room:
        raise ValueError(f"an offset of {offset * 1e3:.1f} mV beyond reach would leave the input stage's "
                         f"table, which has room for {room * 1e3:.1f} mV")
    return (offset if sign > 0 else -offset) * 1e3


def nominal(executable, params, folder):
    result = model.train(executable, params, folder)
    error = abs(result["sampling_instant_ui"] - result["eye_centre_ui"])
    problems = clean(result["figures"])
    if error > SAMPLING_LIMIT_UI:
        problems.append(f"sampling instant {error:.3f} UI from the eye centre")
    if not PHASE_RANGE[0] <= result["phase_code"] <= PHASE_RANGE[1]:
        problems.append(f"phase code {result['phase_code']} outside {PHASE_RANGE}")
    detail = (f"tap {result['tap']}, launch {result['launch_code']}, phase {result['phase_code']}, "
              f"slip {result['slip']}, instant {result['sampling_instant_ui']:.3f} UI against centre "
              f"{result['eye_centre_ui']:.3f} UI, settle {result['settle_time_us']:.3f} us")
    return problems, detail, result["figures"]


def offset_case(executable, params, nominal_tap, folder):
    figures = model.run_case(executable, params, folder, "offset", "train", offset_mv=OFFSET_MV, no_settle=1)
    problems = clean(figures)
    if figures["trained"] != 1:
        problems.append("training failed")
    if figures["first_tap"] != 1:
        problems.append(f"first settle on tap {figures['first_tap']:g}, not tap 1")
    if nominal_tap is not None and figures["tap"] != nominal_tap:
        problems.append(f"ended on tap {figures['tap']:g}, nominal training picked tap {nominal_tap}")
    return problems, f"{OFFSET_MV:g} mV, first tap {figures['first_tap']:g}, final tap {figures['tap']:g}", figures


def flagged_case(executable, params, folder, name, **plusargs):
    """Train on a line that the slice cannot take; training must flag it and never end trained."""
    figures = model.run_case(executable, params, folder, name, "train", no_settle=1, **plusargs)
    problems = [] if figures["input_range_errors"] == 0 else ["the input stage left its table"]
    if figures["training_hung"] != 0:
        problems.append("training neither ended nor failed")
    if figures["failed"] != 1 or figures["trained"] != 0:
        problems.append("the failure was not flagged")
    detail = (f"failed {figures['failed']:g}, trained {figures['trained']:g} after {figures['training_cycles']:g} "
              f"cycles, reason {figures['failure_reason']:g}")
    return problems, detail, figures


def reach_case(executable, params, sign, share, folder):
    offset_mv = beyond_reach_mv(parameters.read(params), sign, share)
    problems, detail, figures = flagged_case(executable, params, folder, "reach", offset_mv=offset_mv)
    return problems, f"{offset_mv:.1f} mV, {detail}", figures


def stuck_case(executable, params, level, folder):
    problems, detail, figures = flagged_case(executable, params, folder, "stuck", victim=f"stuck_{level}")
    return problems, f"line stuck at {level}, {detail}", figures


def small_case(executable, params, offset_mv, folder):
    """The offset bench's small input with an offset larger than its half swing; training must reach its tap."""
    figures = model.run_case(executable, params, folder, "small", "train", swing_scale=SMALL_SHARE,
                             offset_mv=offset_mv, no_settle=1)
    problems = clean(figures)
    if figures["trained"] != 1 or figures["failed"] != 0:
        problems.append(f"training failed with reason {figures['failure_reason']:g}")
    if figures["first_tap"] != 1:
        problems.append(f"first settle on tap {figures['first_tap']:g}, not tap 1")
    if figures["tap"] != SMALL_TAP:
        problems.append(f"ended on tap {figures['tap']:g}, not tap {SMALL_TAP}")
    detail = (f"{SMALL_SHARE:.0%} swing, {offset_mv:g} mV, tap {figures['tap']:g}, launch {figures['launch_code']:g}, "
              f"phase {figures['phase_code']:g} after {figures['training_cycles']:g} cycles, "
              f"reason {figures['failure_reason']:g}")
    return problems, detail, figures


def idle_case(executable, params, folder):
    """Both idle cases from one run: (long idle outcome, gaps outcome)."""
    figures = model.run_case(executable, params, folder, "idle", "idle")
    common = clean(figures)
    if figures.get("alignment_found") != 1:
        common.append("received words never matched the sent ones")
    if figures.get("data_word_errors", -1) != 0:
        common.append(f"{figures.get('data_word_errors')} wrong words outside idle")
    outcomes = []
    for name, label in (("idle_long_error_mv", "1 us idle, then data"), ("idle_gaps_error_mv", "gaps of 1 to 3 words")):
        problems = list(common)
        error = figures.get(name, 1e9)
        if error > CORRECTION_LIMIT_MV:
            problems.append(f"correction {error:.3f} mV from its null")
        detail = (f"{label}: wrong words {figures.get('data_word_errors', -1):g}, correction within "
                  f"{error:.3f} mV of its null")
        outcomes.append((problems, detail, figures))
    return outcomes


def gaps_case(executable, params, folder):
    """Both gap kinds from one run: {kind: outcome}, each judged on the correction's worst distance from its null."""
    figures = model.run_case(executable, params, folder, "gaps", "gaps")
    common = clean(figures)
    if figures.get("trained") != 1:
        common.append("training failed")
    outcomes = {}
    for kind, label in GAP_KINDS.items():
        problems = list(common)
        names = [f"gap_{kind}_{name}" for name in ("error_mv", "shortest_bits", "longest_bits", "run_holds")]
        if any(name not in figures for name in names + ["gap_count"]):
            problems.append("gap figures missing")
            outcomes[kind] = (problems, f"{label}: no figures", figures)
            continue
        error, shortest, longest, holds = (figures[name] for name in names)
        if error > CORRECTION_LIMIT_MV:
            problems.append(f"correction {error:.3f} mV from its null")
        if kind == "bits" and not (shortest == GAP_BITS[0] and longest == GAP_BITS[1]):
            problems.append(f"drawn stretches spanned {shortest:g} to {longest:g} bits, not {GAP_BITS[0]} to {GAP_BITS[1]}")
        detail = (f"{figures['gap_count']:g} {label} ({shortest:g} to {longest:g} bits), run_hold raised "
                  f"{holds:g} times, correction within {error:.3f} mV of its null")
        outcomes[kind] = (problems, detail, figures)
    return outcomes


def reacquire_case(executable, params, folder):
    """Two holds past the limit, back to back, the first re-settling cut by an idle gap."""
    figures = model.run_case(executable, params, folder, "reacquire", "reacquire")
    names = ["raised_cycle", "drift_mv", "dropped", "data_words", "unheld_words", "error_mv"]
    model.require(figures, ["hold_limit_cycles", "resettle_words", "gap_after_words"] +
                  [f"hold{number}_{name}" for number in (1, 2) for name in names])
    problems = clean(figures)
    limit, resettle = figures["hold_limit_cycles"], figures["resettle_words"]
    notes = []
    for number in (1, 2):
        hold = {name: figures[f"hold{number}_{name}"] for name in names}
        if not limit <= hold["raised_cycle"] <= limit + REACQUIRE_RAISE_SLACK:
            problems.append(f"hold {number}: request raised at cycle {hold['raised_cycle']:g} of a {limit:g}-cycle hold")
        if hold["dropped"] != 1:
            problems.append(f"hold {number}: request never dropped")
        elif not resettle <= hold["unheld_words"] <= resettle + RESETTLE_SLACK:
            problems.append(f"hold {number}: request dropped after {hold['unheld_words']:g} unheld words, "
                            f"not {resettle:g}")
        if number == 1 and hold["data_words"] < figures["gap_after_words"] + resettle:
            problems.append("the idle gap did not restart the count")
        if abs(hold["drift_mv"]) > CORRECTION_LIMIT_MV:
            problems.append(f"hold {number}: held correction drifted {hold['drift_mv']:.3f} mV")
        if abs(hold["error_mv"]) > CORRECTION_LIMIT_MV:
            problems.append(f"hold {number}: correction {hold['error_mv']:.3f} mV from its null at the drop")
        notes.append(f"hold {number}: request at cycle {hold['raised_cycle']:g}, drift {hold['drift_mv']:.3f} mV, "
                     f"dropped after {hold['data_words']:g} data words, {hold['error_mv']:.3f} mV from the null")
    return problems, f"limit {limit:g}, re-settle {resettle:g} words; " + "; ".join(notes), figures


def scan_case(executable, params, folder):
    figures = model.run_case(executable, params, folder, "scan", "scan")
    problems = clean(figures)
    if figures.get("scan_trained") != 1:
        problems.append("training failed")
    if figures.get("scan_holds") != SCAN_HOLDS:
        problems.append(f"{figures.get('scan_holds', 0):g} scan holds, {SCAN_HOLDS} expected")
    for name in ("scan_hold_drift_mv", "scan_reacquire_error_mv"):
        if figures.get(name, 1e9) > CORRECTION_LIMIT_MV:
            problems.append(f"{name} {figures.get(name):.3f}")
    detail = (f"{figures.get('scan_holds', 0):g} holds in {figures.get('scan_training_cycles', 0):g} cycles, drift "
              f"{figures.get('scan_hold_drift_mv', float('nan')):.4f} mV a hold, correction within "
              f"{figures.get('scan_reacquire_error_mv', float('nan')):.4f} mV of its null at every hold")
    return problems, detail, figures


def slip_case(executable, params, slip, latency, folder):
    """Train at a planted slip and latency; the received words must then equal the sent ones whole words later."""
    dump = Path(folder) / "words.txt"
    dump.unlink(missing_ok=True)
    figures = model.run_case(executable, params, folder, "slip", "slip", planted_slip=slip, planted_latency=latency,
                             slip_dump=dump)
    problems = clean(figures)
    if figures.get("failed") == 1 and figures.get("failure_reason") == 5:
        return problems, f"planted {slip} bits, {latency} words: flagged, no word alignment", figures
    if figures.get("trained") != 1:
        problems.append(f"training failed with reason {figures.get('failure_reason', -1):g}")
        return problems, f"planted {slip} bits, {latency} words", figures
    # The words lag by the deserializer's latency or one word less, and the search must span 8 lags at most
    latency_words = int(figures["slip_latency_words"])
    lag, errors, compared = alignment.word_shift(*alignment.read_words(dump), range(latency_words - 2, latency_words + 6))
    if lag is None:
        problems.append(f"no whole-word shift matches, {errors} of {compared} bits wrong at best")
    detail = (f"planted {slip} bits, {latency} words: slip {figures['slip']:g}, received words "
              f"{lag if lag is not None else 'never'} words behind, {errors} of {compared} bits wrong")
    return problems, detail, figures


def small_eye_case(executable, params, folder):
    """An eye narrower than the minimum opening must be flagged with no eye and never trained."""
    figures = model.run_case(executable, params, folder, "small_eye", "train", swing_scale=SMALL_EYE_SWING,
                             min_opening=SMALL_EYE_OPENING, no_settle=1)
    problems = clean(figures)
    if figures.get("training_hung") != 0:
        problems.append("training neither ended nor failed")
    if figures.get("trained") != 0 or figures.get("failed") != 1 or figures.get("failure_reason") != 2:
        problems.append(f"not flagged as no eye (trained {figures.get('trained', -1):g}, "
                        f"reason {figures.get('failure_reason', -1):g})")
    detail = (f"swing {SMALL_EYE_SWING:g} of nominal, minimum opening {SMALL_EYE_OPENING} codes: failed "
              f"{figures.get('failed', -1):g} after {figures.get('training_cycles', 0):g} cycles, reason "
              f"{figures.get('failure_reason', -1):g}")
    return problems, detail, figures


def record(outcomes, name, outcome):
    """Keep a case's outcome and report it."""
    outcomes[name] = outcome
    problems, detail, _ = outcome
    say(f"case {name}: {'FAIL' if problems else 'pass'} ({detail}{'; ' + '; '.join(problems) if problems else ''})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases"),
                        help="folder that holds params_tt.txt, params_ss.txt and params_ff.txt")
    arguments = parser.parse_args()
    if "SIGNOFF_DIR" not in os.environ:
        raise RuntimeError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    params = {corner: Path(arguments.params).resolve() / f"params_{corner}.txt" for corner in CORNERS}
    for path in params.values():
        parameters.read(path)

    started = time.process_time()
    say("building the model, the logic and the harness")
    executable = model.build(folder / "build")

    # Each case: (name, function, arguments); a case that raises counts as failed.
    cases = [(f"nominal_{corner}", nominal, (params[corner],)) for corner in CORNERS]
    cases += [
        ("reach_tt", reach_case, (params["tt"], 1, 1.0)),
        ("scan_ss", scan_case, (params["ss"],)),
        ("reacquire_ss", reacquire_case, (params["ss"],)),
        ("reach_negative_tt", reach_case, (params["tt"], -1, 1.0)),
        ("rail_positive_tt", reach_case, (params["tt"], 1, 0.5)),
        ("rail_negative_tt", reach_case, (params["tt"], -1, 0.5)),
        ("small_eye_tt", small_eye_case, (params["tt"],)),
    ]
    cases += [(name, stuck_case, (params[corner], level)) for name, (corner, level) in STUCK_CASES.items()]
    cases += [(f"small_{size:g}_{corner}", small_case, (params[corner], size))
              for corner in CORNERS for size in SMALL_OFFSETS_MV]
    cases += [(name, slip_case, (params["tt"], *planted)) for name, planted in SLIP_CASES.items()]
    outcomes = {}

    def attempt(name, function, extra):
        try:
            return name, function(executable, *extra, folder / name)
        except Exception as error:  # a case that cannot finish is a failure and stays in the count
            return name, ([f"{type(error).__name__}: {error}"], "did not finish", None)

    with ThreadPoolExecutor(max_workers=spice.bench_share()) as pool:
        for name, outcome in pool.map(lambda case: attempt(*case), cases):
            record(outcomes, name, outcome)

    # one idle run judges the long idle and the gaps as two cases
    try:
        pair = idle_case(executable, params["tt"], folder / "idle_tt")
    except Exception as error:  # a case that cannot finish is a failure and stays in the count
        pair = [([f"{type(error).__name__}: {error}"], "did not finish", None)] * 2
    for name, outcome in zip(("idle_tt", "gaps_tt"), pair):
        record(outcomes, name, outcome)

    # one run at each corner judges both gap kinds
    def gaps(corner):
        try:
            return corner, gaps_case(executable, params[corner], folder / f"gaps_{corner}")
        except Exception as error:  # a case that cannot finish is a failure and stays in the count
            return corner, {kind: ([f"{type(error).__name__}: {error}"], "did not finish", None) for kind in GAP_KINDS}

    worst = {kind: 0.0 for kind in GAP_KINDS}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for corner, pair in pool.map(gaps, CORNERS):
            for kind, outcome in pair.items():
                record(outcomes, f"gaps_{kind}_{corner}", outcome)
                figures = outcome[2] or {}
                worst[kind] = max(worst[kind], figures.get(f"gap_{kind}_error_mv", float("inf")))

    # the offset case compares its final tap with the fast corner's nominal training
    nominal_ff = outcomes["nominal_ff"][2]
    name, outcome = attempt("offset_ff", offset_case, (params["ff"], int(nominal_ff["tap"]) if nominal_ff else None))
    record(outcomes, name, outcome)

    def failed(group):
        return sum(1 for name, (problems, _, _) in outcomes.items() if problems and name in group)

    def ran(group):
        return sum(1 for name in outcomes if name in group)

    failures = sum(1 for problems, _, _ in outcomes.values() if problems)
    training = failed(TRAINING_CASES)
    flagged = 1 if not outcomes["reach_tt"][0] else 0
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime
    print(f"failures = {failures}")
    print(f"cases = {len(outcomes)}")
    print(f"training_failures = {training}")
    print(f"training_cases = {ran(TRAINING_CASES)}")
    print(f"calibration_failures_flagged = {flagged}")
    print(f"loss_of_signal_failures = {failed(SIGNAL_CASES)}")
    print(f"loss_of_signal_cases = {ran(SIGNAL_CASES)}")
    print(f"offset_rail_failures = {failed(RAIL_CASES)}")
    print(f"offset_rail_cases = {ran(RAIL_CASES)}")
    print(f"small_input_failures = {failed(SMALL_CASES)}")
    print(f"small_input_cases = {ran(SMALL_CASES)}")
    print(f"activity_gap_failures = {failed(GAP_CASES)}")
    print(f"activity_gap_cases = {ran(GAP_CASES)}")
    # a run without its figure leaves the worst unprinted, so a row on it fails
    for kind in GAP_KINDS:
        if worst[kind] != float("inf"):
            print(f"gap_{kind}_worst_error_mv = {worst[kind]:.4f}")
    print(f"reacquire_failures = {failed(('reacquire_ss',))}")
    print(f"slip_failures = {failed(SLIP_CASES)}")
    print(f"slip_cases = {ran(SLIP_CASES)}")
    print(f"small_eye_failures = {failed(('small_eye_tt',))}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"logic: failed: {error}", file=sys.stderr)
        sys.exit(1)
