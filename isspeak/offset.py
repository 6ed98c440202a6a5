"""Residual offset of the amplifier and offset loop over threshold mismatch."""

import re
from pathlib import Path

import numpy as np

from . import deck, eye, mismatch, spice, wave
from .characterise_decks import control, lines, package, samplers, wires
from .prbs import prbs, pwl_card

ROOT = Path(__file__).resolve().parents[1]
UI = deck.UI
START = 100e-12

SEEDS = list(range(1, 11))

# inputs: the channel's output at full swing (tap 1), and scaled about its mid-level to a share
# small enough that no tap saturates (tap 4)
INPUTS = {"full": (1.0, 1), "small": (0.03, 4)}

# The victim and both aggressors send PRBS5, the aggressors 10 and 21 bits ahead, so the pad repeats
# every 31 bits once the channel has settled. With PRBS9 aggressors the mean detector difference over
# a period wandered by about 0.8 mV from one period to the next at a fixed correction, more than a
# search can resolve. The receiver's source repeats the channel's second period (SETTLED_PERIOD).
ORDER = 5
PERIOD = 31
AGGRESSOR_SHIFTS = (10, 21)
CUT = 8
CHANNEL_BITS = CUT + 3 * PERIOD + 4
SETTLED_PERIOD = 1
REPEAT = 1e-3

# A data run warms up once for four periods and then searches the held correction within the same
# transient, each row one whole period's window. A move refreshes the detectors before its window
# for REFRESH bits. Tap 1's detectors answered 60% of a 10 mV move within 55 bits at ss (about 45 bits
# of time constant), and the matching-sized tap-4 detector still moved by a tenth of a move 31 bits
# after a 31-bit refresh at tt. A search ends once two windows in a
# row at one correction are within TOLERANCE of the target, so a window read while the detectors are
# still moving is not taken as settled.
WARMUP = 4 * PERIOD
REFRESH = {1: 4 * PERIOD, 4: 3 * PERIOD}
ROWS = 16
HOLDS = ("high_p", "high_n", "low_p", "low_n")
EMF_STEP = 5e-12

# first step of a search without mismatch, and the detector difference at which a search ends
SEARCH_STEP = 0.01
TOLERANCE = 1e-4

# range of a secant's slope against the reference slope, and the smallest change of detector
# difference or of correction between windows whose slope is judged for its sign
SLOPE_RANGE = (0.67, 1.5)
RESOLVED = 4 * TOLERANCE
JUDGED_MOVE = 0.002

# DC sweep of the correction for the small input's null
NULL_SPAN = 0.05
NULL_STEP = 0.005

# flip search: pad span about the mid-level and its step in the DC sweep
FLIP_SPAN = 0.04
FLIP_STEP = 0.0001

# sampler offset: bisection over a differential input of +-SAMPLER_SPAN at the last stage's common
# mode, through the last stage's 500 ohm; seed 2's odd sampler sits beyond -32 mV at ff. Nine rounds
# resolve 0.25 mV.
SAMPLER_SPAN = 0.064
SAMPLER_ROUNDS = 9

RENAME = {"in": "pad", "out_p": "sa_p", "out_n": "sa_n", "vss": "0"}


def receiver_lines(keep):
    """Return the receiver's named instances and their wires at the top level, ports renamed for the bench.

    A wire whose net only dropped instances touched is dropped as well. The ladder is never kept: a
    divider at its code-8 level takes its place (reference()), because its 160 devices would double
    the chain's run time, and an error of the reference is an input offset that the loop removes.
    """
    text = (ROOT / "hierarchy" / "receiver.sp").read_text()
    body = mismatch.joined(text)
    if not body[0].lower().startswith(".subckt receiver") or not body[-1].lower().startswith(".ends"):
        raise ValueError("receiver.sp holds no single receiver subcircuit")
    instances, capacitors, names = [], [], set()
    for line in body[1:-1]:
        words = [RENAME.get(word, word) for word in line.split()]
        kind = words[0][0].lower()
        if kind == "x":
            names.add(words[0].lower())
            if words[0].lower() in keep:
                instances.append(words)
        elif kind == "c":
            capacitors.append(words)
        else:
            raise ValueError(f"receiver line of an unexpected kind: {line}")
    unknown = set(keep) - names
    if unknown:
        raise ValueError(f"the receiver holds no {sorted(unknown)}")
    used = {word for words in instances for word in words[1:] if "=" not in word} | {"vref"}
    kept = [words for words in capacitors if words[1] in used]
    return [" ".join(words) for words in instances + kept]


def reference():
    """A divider at the ladder's code-8 level, 6/7 vdd + 2 mV."""
    return ["Rref_top vdd vref {84*res_scale}", "Rref_bottom vref 0 {516*res_scale}"]


CHAIN = ["xbias", "xinput", "xla1", "xla2", "xla3", "xpeak1", "xpeak2", "xpeak3", "xpeak4"]
LOOP = ["xmux", "xintegrator"]


def data_chain(tap):
    """Instances that the detector difference at a tap depends on: the stages up to it, its detector,
    and the loads of its last stage. Tap 4 takes the whole chain with the samplers."""
    if tap == 4:
        return CHAIN
    return CHAIN[:tap + 2] + [f"xpeak{k}" for k in range(1, tap + 2)]


def controls(tap):
    """Tap pins, loop running and clear released, each through 1 kohm. No deck here holds the samplers'
    activity_hold, so tap_mux's run_hold input is tied low like hold."""
    levels = {"tap1": (tap - 1) >> 1 & 1, "tap0": (tap - 1) & 1, "hold": 0, "run_hold": 0, "clear": 0}
    return ["Vctl ctl 0 {vdd}", *(f"Rctl_{net} {net} {'ctl' if level else '0'} 1k" for net, level in levels.items())]


def corrections(common, correction):
    """The held integrator's outputs, common plus or less half of correction, through 10 kohm.

    Both are plain DC sources, so alter can move them while a transient is paused.
    """
    return [f"Vcorr_p corr_source_p 0 dc {common + correction / 2:.6f}",
            f"Vcorr_n corr_source_n 0 dc {common - correction / 2:.6f}",
            "Rcorr_p corr_source_p corr_p 10k", "Rcorr_n corr_source_n corr_n 10k"]


def moved_lines(common, vector):
    """Control lines that move the held correction to the value of a vector."""
    return [f"let level_p = {common:.6f} + {vector} / 2", f"let level_n = {common:.6f} - {vector} / 2",
            "alter Vcorr_p dc=$&level_p", "alter Vcorr_n dc=$&level_n"]


def included(header, netlist):
    return [f'.include "{header}"', f'.include "{netlist}"',
            f'.include "{ROOT / "hierarchy" / "integrator.sp"}"']


def texts(netlist):
    return [Path(netlist).read_text(), (ROOT / "hierarchy" / "integrator.sp").read_text()]


def channel(header, netlist):
    """Three transmitters through the package into their pads, all sending PRBS5 in step as in the
    lane, the aggressors shifted from the victim."""
    files = [ROOT / "hierarchy" / "transmitter.sp"]
    sequence = prbs(ORDER, CHANNEL_BITS + PERIOD)
    victim = sequence[:CHANNEL_BITS]
    aggressors = [sequence[shift:shift + CHANNEL_BITS] for shift in AGGRESSOR_SHIFTS]
    return lines(
        ["* Channel output for the offset bench", *included(header, netlist), f'.include "{files[0]}"', ""],
        "* supplies",
        "Vtx vdd_tx 0 {vdd}", "Vagg vdd_agg 0 {vdd}", "Vrx vdd_rx 0 {vdd}", "",
        package(victim, *aggressors, files),
        "* KLU runs this deck about a third faster than the default solver",
        ".options klu",
        control(f"tran 0.5p {(START + CHANNEL_BITS * UI) * 1e12:.1f}p 0 1p", "linearize", "wrdata channel v(rx_v)"),
    ), victim


def mid_level(time, pad, sent, first, count):
    """Return the mid-level of the pad's ones and zeros at the instant where their eye opens most.

    Bit n is launched at START + n*UI. The pad is read at the same offset after every launch in the
    compared span, offsets from 0 to 4 UI are scanned, and the mid-level is halfway between the mean
    of the ones and the mean of the zeros at the best offset.
    """
    offsets = np.arange(0, 4 * 64 + 1) * UI / 64
    opening = eye.openings(time, pad, sent, START, UI, first, count, offsets)
    best = offsets[int(np.argmax(opening))]
    if opening.max() <= 0:
        raise ValueError("the pad's eye is closed")
    bits = np.array(sent[first:first + count])
    reads = np.interp(START + np.arange(first, first + count) * UI + best, time, pad)
    return (reads[bits == 1].mean() + reads[bits == 0].mean()) / 2


def period_wave(time, pad):
    """Return one period of the settled pad waveform, the channel's period SETTLED_PERIOD after bit CUT,
    on a grid of about EMF_STEP; raise unless the next period repeats it within REPEAT."""
    time, pad = np.asarray(time, dtype=float), np.asarray(pad, dtype=float)
    length = PERIOD * UI
    begin = START + (CUT + SETTLED_PERIOD * PERIOD) * UI
    if time.size < 2 or time.shape != pad.shape or time[-1] < begin + 2 * length:
        raise ValueError("the channel run ends before its settled periods")
    grid = np.arange(int(np.ceil(length / EMF_STEP))) * length / int(np.ceil(length / EMF_STEP))
    first = np.interp(begin + grid, time, pad)
    change = np.max(np.abs(np.interp(begin + length + grid, time, pad) - first))
    if not np.all(np.isfinite(first)) or not change <= REPEAT:
        raise ValueError(f"the pad changes by {change * 1e3:.3f} mV from one period to the next")
    return grid, first


def emf_points(time, pad, mid, share, vdd):
    """Return PWL points of the source that, through 50 ohm into the terminated pad, repeats the pad's
    settled period for the longest data run, scaled about mid by share. The pad is terminated by 50 ohm to vdd.

    Points are about EMF_STEP apart. Each is a breakpoint that the simulator must land on, and at 1 ps
    they made the data runs 2.5 times longer for a detector difference that moved by 0.1 uV.
    """
    grid, period = period_wave(time, pad)
    step = grid[1] - grid[0]
    count = int(np.ceil(max(map(run_bits, REFRESH)) * UI / step)) + 1
    scaled = mid + share * (period[np.arange(count) % grid.size] - mid)
    return [(float(k * step), float(2 * level - vdd)) for k, level in enumerate(scaled)]


def pad_source(points=None, level=None):
    """The channel's output behind 50 ohm, as a waveform or a DC level, into its rx_pad."""
    if points is not None:
        card = pwl_card("Vsource", "source", "0", points)
    else:
        card = f"Vsource source 0 dc {level:.6f}"
    return [card, "Rsource source pad {50*res_scale}", "xpad pad vdd 0 rx_pad", *wires("pad")]


def integrator_deck(header, netlist, tap, levels, emf_mid, seed=None, span=0.04, step=0.00025):
    """The offset integrator on its tap, its inputs driven through the detectors' 250 kohm summing
    resistance at their levels under data and swept apart at DC, the input stage's correction pair
    as its load. With a seed every transistor carries its threshold offset, read back after the sweep.

    The sweep gives the integrator input at which its output settles to a given correction, the
    loop's target under data. The sweep runs from zero up and from zero down, because at tt an
    operating point with the inputs 40 mV apart and the outputs at a rail did not converge. A closed loop at DC cannot give it on tap 4, where the chain's DC
    offset with mismatch ran the integrator to a rail.
    """
    top = "\n".join(receiver_lines(["xbias", "xinput", "xmux"]) + integrator_cells(tap) + reference())
    body, devices = (top, []) if seed is None else mismatch.mismatched(top, texts(netlist), seed)
    sources = []
    for k in range(1, 5):
        level = (levels[f"pk{k}_p"] + levels[f"pk{k}_n"]) / 2 if f"pk{k}_p" in levels else levels["default"]
        sources += [f"Vpk{k} pk{k}_level 0 {level:.6f}",
                    f"Rpk{k}_p pk{k}_source_p pk{k}_p {{250k*res_scale}}",
                    f"Rpk{k}_n pk{k}_level pk{k}_n {{250k*res_scale}}"]
        # The swept difference rides on the positive input of the tap in use, raised by Vdiff and lowered
        # by Vdown, so both sweeps rise. The other taps' inputs sit at their level.
        if k == tap:
            sources += [f"Vdown{k} pk{k}_level pk{k}_down dc 0", f"Vdiff{k} pk{k}_source_p pk{k}_down dc 0"]
        else:
            sources.append(f"Rtie{k} pk{k}_source_p pk{k}_level 1")
    return lines(
        [f"* Offset integrator on tap {tap}", *included(header, netlist), ""],
        "* loop, its bias and its load", body, "",
        "Vrx vdd 0 {vdd}", *controls(tap), "",
        "* detector outputs", sources, "",
        "* pad at the mid-level", pad_source(level=emf_mid), "",
        control(f"dc Vdiff{tap} 0 {span} {step}",
                f"let swept = v(pk{tap}_p) - v(pk{tap}_n)",
                "wrdata integrator_up swept v(corr_p) v(corr_n)",
                f"dc Vdown{tap} 0 {span} {step}",
                f"let swept = v(pk{tap}_p) - v(pk{tap}_n)",
                "wrdata integrator_down swept v(corr_p) v(corr_n)",
                *mismatch.readback(devices)),
    ), devices


# integrator cell groups that each tap enables (tap_mux)
GROUPS = {1: "abcd", 2: "cd", 3: "ad", 4: "d"}


def integrator_cells(tap):
    """Return the integrator's cells that the tap enables, with their wires, at the top level.

    At tt no operating point was found with disabled cells in the deck, whose off stacks leave inner
    nodes at the level of their leakage, so their share of the loop's target on taps 2 to 4 is not
    measured here.
    """
    body = mismatch.joined((ROOT / "hierarchy" / "integrator.sp").read_text())
    rename = {"out_p": "corr_p", "out_n": "corr_n", "vss": "0", "bias": "nbias"}
    kept = []
    for line in body[1:-1]:
        words = [rename.get(word, word) for word in line.split()]
        if words[0][0].lower() == "x":
            if words[5] not in {f"en_{group}" for group in GROUPS[tap]}:
                continue
            words[0] = f"xintegrator_{words[0][1:].lower()}"
        elif words[0][0].lower() == "c":
            words[0] = f"{words[0]}_integrator"
        else:
            raise ValueError(f"integrator line of an unexpected kind: {line}")
        kept.append(" ".join(words))
    return kept


def integrator_input(folder, correction):
    """Return the integrator input, and the output common mode, at which its output reaches correction,
    from the sweeps up and down in folder."""
    names = ["swept", "v(corr_p)", "v(corr_n)"]
    up = wave.read_table(Path(folder) / "integrator_up", names)
    down = wave.read_table(Path(folder) / "integrator_down", names)
    columns = {name: np.concatenate([down[name][:0:-1], up[name]]) for name in names}
    if np.any(np.diff(columns["swept"]) <= 0):
        raise ValueError(f"{folder}: the integrator's input does not rise across the two sweeps")
    difference = columns["v(corr_p)"] - columns["v(corr_n)"]
    found = flip_level(columns["swept"], difference, correction)
    common = np.interp(found, columns["swept"], (columns["v(corr_p)"] + columns["v(corr_n)"]) / 2)
    return found, common


def run_bits(tap):
    """Return the length of the longest data run on a tap, in bits."""
    return WARMUP + PERIOD + (ROWS - 1) * (REFRESH[tap] + PERIOD)


def data_deck(header, netlist, tap, common, start, points, seed=None, target=0.0, slope=None, presets=None):
    """The stages up to the tap, their detectors and the last stage's loads under the channel's output,
    with the held integrator's correction searched for the detector difference target in one transient.

    The run warms up at start and measures the mean detector difference at the tap over one PRBS5
    period. While the last window misses target by more than TOLERANCE, the correction moves by a
    secant through the last two windows at different corrections (the first move along slope, or
    SEARCH_STEP up without one, even from a window on target) and the next window follows REFRESH
    bits later. A window within
    TOLERANCE is followed at once by a second at the same correction, and the search ends when that
    one is within TOLERANCE too, or after ROWS windows. Every window prints
    "search ROW CORRECTION DIFFERENCE". The first also prints each detector's saturation mean less
    its threshold (the saturation comparator's input, positive when saturated), and the run
    prints the detectors' held extremes and outputs at its end. presets gives start levels of those
    nodes. With a seed every transistor carries its threshold offset.
    """
    keep = data_chain(tap)
    detectors = [int(name[-1]) for name in keep if name.startswith("xpeak")]

    # The samplers load the last stage with their clocks held low. Clocked, their regeneration took
    # time steps that tripled the run.
    loads = ["Rclk clk 0 1k", "Rclkb clkb 0 1k", *samplers("sa_p", "sa_n", "vdd"), *wires("clk", "clkb")] if tap == 4 else []
    top = "\n".join(receiver_lines(keep) + reference() + loads)
    body = top if seed is None else mismatch.mismatched(top, texts(netlist), seed)[0]

    # first window
    first = (WARMUP + PERIOD) * UI
    window = f"from={WARMUP * UI * 1e12:.1f}p to={first * 1e12:.1f}p"
    control_lines = [f"let target = {target:.6e}", f"let correction = {start:.6e}", f"let tolerance = {TOLERANCE:.1e}",
                     f"let stop_time = {first:.6e}", f"stop when time > {first * 1e12:.1f}p",
                     f"tran 0.5p {run_bits(tap) * UI * 1e12:.1f}p 0 1p",
                     f"let difference = v(pk{tap}_p) - v(pk{tap}_n)",
                     f"meas tran detector avg difference {window}",
                     'echo "search 1 $&correction $&detector"']
    for k in detectors:
        control_lines += [f"let margin{k}_wave = v(mean{k}) - v(ref{k})",
                          f"meas tran margin{k} avg margin{k}_wave {window}"]

    # Later windows: a move and a refresh while the last one misses, a second window at once when it
    # does not. The secant runs through the latest window at the last correction. Without a slope the
    # first move is SEARCH_STEP up, whatever the first window reads.
    def next_window(indent):
        return [f"{indent}let row = row + 1",
                f"{indent}let stop_time = stop_time + wait + {PERIOD * UI:.6e}",
                f"{indent}let from_time = stop_time - {PERIOD * UI:.6e}",
                f"{indent}delete all",
                f"{indent}stop when time > $&stop_time",
                f"{indent}resume",
                f"{indent}let difference = v(pk{tap}_p) - v(pk{tap}_n)",
                f"{indent}meas tran detector avg difference from=$&from_time to=$&stop_time",
                f'{indent}echo "search $&row $&correction $&detector"']

    control_lines += ["let row = 1", "let settled = 0"]
    if slope is None:
        control_lines += ["let previous_correction = correction", "let previous_detector = detector",
                          f"let correction = correction + {SEARCH_STEP}", *moved_lines(common, "correction"),
                          f"let wait = {REFRESH[tap] * UI:.6e}", *next_window(""),
                          "let slope = (detector - previous_detector) / (correction - previous_correction)"]
    else:
        control_lines.append(f"let slope = {slope:.6e}")

    # A secant through two windows can read a fraction of the settled slope while the detectors still
    # answer an earlier move, and one such slope sent a seed's search 2.2 mV astray, so each new slope
    # is clamped to SLOPE_RANGE times the slope before it. The tap-4 slope near the equilibrium was 2.7
    # times the first 10 mV move's at tt, so the clamp follows the search and is not fixed.
    low, high = SLOPE_RANGE
    control_lines += ["let reference = slope", f"while row < {ROWS} and settled = 0",
                      "  let previous_correction = correction",
                      "  let previous_detector = detector",
                      "  let moved = 0",
                      "  let wait = 0",
                      "  if abs(detector - target) > tolerance",
                      "    let correction = correction + (target - detector) / slope",
                      *(f"    {line}" for line in moved_lines(common, "correction")),
                      "    let moved = 1",
                      f"    let wait = {REFRESH[tap] * UI:.6e}",
                      "  end",
                      *next_window("  "),
                      "  if moved = 1",
                      "    let ratio = (detector - previous_detector) / (correction - previous_correction) / reference",
                      f"    if ratio > {high}", f"      let ratio = {high}", "    end",
                      f"    if ratio < {low}", f"      let ratio = {low}", "    end",
                      "    let slope = ratio * reference",
                      "    let reference = slope",
                      "  else",
                      "    if abs(detector - target) <= tolerance",
                      "      let settled = 1",
                      "    end",
                      "  end",
                      "end",
                      "let end_time = stop_time - 1e-12",
                      *(f"meas tran end_{node.replace('.', '_')} find v({node}) at=$&end_time"
                        for node in held_nodes(detectors))]
    return lines(
        [f"* Detectors under data on tap {tap}", *included(header, netlist), ""],
        "* amplifier chain to the tap, its detectors and loads", body, "",
        "Vrx vdd 0 {vdd}", "",
        "* the held integrator's outputs", corrections(common, start), "",
        "* channel output", pad_source(points=points), "",
        "* detectors' held levels", *(f".ic v({node})={volts:.6f}" for node, volts in (presets or {}).items()), "",
        "* KLU runs this deck about a third faster than the default solver",
        ".options klu",
        control(*control_lines),
    ), detectors


def null_deck(header, netlist, tap, common, emf_mid):
    """The stages up to the tap and their detectors with the pad at its mid-level, the held correction
    stepped over +-NULL_SPAN at DC. Each point prints "null CORRECTION DIFFERENCE" at the tap."""
    keep = data_chain(tap)
    loads = ["Rclk clk 0 1k", "Rclkb clkb 0 1k", *samplers("sa_p", "sa_n", "vdd"), *wires("clk", "clkb")] if tap == 4 else []
    body = "\n".join(receiver_lines(keep) + reference() + loads)
    count = int(round(2 * NULL_SPAN / NULL_STEP))
    points = []
    for value in np.linspace(-NULL_SPAN, NULL_SPAN, count + 1):
        points += [f"let correction = {value:.6f}", *moved_lines(common, "correction"), "op",
                   f"let null_difference = v(pk{tap}_p) - v(pk{tap}_n)",
                   'echo "null $&correction $&null_difference"']
    return lines(
        [f"* Detectors on tap {tap} at DC", *included(header, netlist), ""],
        "* amplifier chain to the tap, its detectors and loads", body, "",
        "Vrx vdd 0 {vdd}", "",
        "* the held integrator's outputs", corrections(common, 0.0), "",
        "* pad at the mid-level", pad_source(level=emf_mid), "",
        control(*points),
    )


def dc_null(log):
    """Return the correction nearest zero at which the detector difference crosses zero, from a null
    deck's log.

    At DC the tap-4 difference is not monotonic. At ss it rises through zero at -14 mV and folds back
    through zero near +43 mV where the chain limits, and at ff it falls through zero at -7 mV, so the
    crossing's sense is not the loop's under data and only the nearest crossing is taken.
    """
    rows = re.findall(r"^null (\S+) (\S+)\s*$", log, re.M)
    if len(rows) < 2:
        raise ValueError(f"{len(rows)} points in the null sweep")
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError("unparsed point in the null sweep") from None
    if not np.all(np.isfinite(values)) or np.any(np.diff(values[:, 0]) <= 0):
        raise ValueError("the null sweep's points are not finite and rising")
    correction, difference = values[:, 0], values[:, 1]
    found = []
    for k in np.nonzero(((difference[:-1] <= 0) & (difference[1:] > 0)) | ((difference[:-1] >= 0) & (difference[1:] < 0)))[0]:
        found.append(correction[k] + (correction[k + 1] - correction[k]) * difference[k] / (difference[k] - difference[k + 1]))
    if not found:
        raise ValueError("the null sweep does not cross zero")
    found.sort(key=abs)
    if len(found) > 1 and abs(abs(found[1]) - abs(found[0])) < 1e-6:
        raise ValueError(f"two crossings equally near zero, {found[0] * 1e3:+.3f} and {found[1] * 1e3:+.3f} mV")
    return found[0]


def search_steps(log):
    """Read a data run's search steps; return (corrections, detector differences) in step order."""
    rows = re.findall(r"^search (\S+) (\S+) (\S+)\s*$", log, re.M)
    if not rows:
        raise ValueError("no search step in the log")
    try:
        steps = [int(row[0]) for row in rows]
        values = np.array([row[1:] for row in rows], dtype=float)
    except ValueError:
        raise ValueError("unparsed search step") from None
    if steps != list(range(1, len(steps) + 1)):
        raise ValueError(f"search steps {steps} are not 1 to {len(steps)}")
    return values[:, 0], values[:, 1]


def accepted(corrections, detector, target, slope=None, tolerance=TOLERANCE):
    """Return the correction and slope that a search found; raise if it is not to be trusted.

    The search must end with two windows at one correction, both within tolerance of target, and
    every slope between windows at different corrections must have the sign of the first (slope, when
    given, is the one its first move used). A slope is judged only where the detector difference moved
    by RESOLVED or the correction by JUDGED_MOVE or more, because a smaller change after a small move
    can be the detectors' lag behind an earlier one. The correction found is the last one. A further secant
    step is not taken, because a slope through two close windows can be a third of the settled one.
    """
    corrections = np.asarray(corrections, dtype=float)
    detector = np.asarray(detector, dtype=float)
    given = [] if slope is None else [slope]
    if corrections.size == 0 or corrections.shape != detector.shape:
        raise ValueError("the search needs one or more windows of equal arrays")
    if not (np.all(np.isfinite(corrections)) and np.all(np.isfinite(detector)) and np.all(np.isfinite([target, *given]))):
        raise ValueError("a search value is not finite")
    miss = detector[-1] - target
    if abs(miss) > tolerance:
        raise ValueError(f"the search ends {miss * 1e3:+.3f} mV from its target after {corrections.size} windows")
    if corrections.size < 2 or corrections[-1] != corrections[-2] or abs(detector[-2] - target) > tolerance:
        raise ValueError("the search ends without two windows in a row on its target at one correction")
    moves = [k for k in np.nonzero(np.diff(corrections))[0]
             if abs(detector[k + 1] - detector[k]) >= RESOLVED or abs(corrections[k + 1] - corrections[k]) >= JUDGED_MOVE]
    slopes = np.array([*given, *((detector[k + 1] - detector[k]) / (corrections[k + 1] - corrections[k]) for k in moves)])
    if slopes.size == 0:
        raise ValueError("the search has no slope")
    signs = np.sign(slopes)
    if np.any(signs == 0) or np.any(signs != signs[0]):
        raise ValueError("the search's slope changes sign: " + ", ".join(f"{value:.3g}" for value in slopes))
    return corrections[-1], slopes[-1]


def held_nodes(detectors):
    """Return the held extremes and outputs of the given detectors."""
    return [f"xpeak{k}.{node}" for k in detectors for node in HOLDS] + \
        [f"pk{k}{side}" for k in detectors for side in ("_p", "_n")]


def held_levels(log, detectors):
    """Return the held nodes' levels at the end of a data run."""
    names = {node: f"end_{node.replace('.', '_')}" for node in held_nodes(detectors)}
    ends = spice.figures(log, list(names.values()))
    return {node: ends[name] for node, name in names.items()}


def flip_deck(header, netlist, tap, common, correction, emf_mid, seed=None, moved_to=None):
    """The amplifier chain with the loop held at correction, the pad swept at DC about its mid-level
    (written to flip). With a seed every transistor carries its threshold offset. With moved_to the
    sweep is repeated with the correction held there (written to flip_moved)."""
    top = "\n".join(receiver_lines(CHAIN) + reference())
    body, devices = (top, []) if seed is None else mismatch.mismatched(top, texts(netlist), seed)
    span = 2 * FLIP_SPAN
    sweep = f"dc Vsource {emf_mid - span:.6f} {emf_mid + span:.6f} {2 * FLIP_STEP:.6f}"
    runs = [sweep, "wrdata flip v(pad) v(sa_p) v(sa_n)"]
    if moved_to is not None:
        runs += [f"let moved_correction = {moved_to:.6f}", *moved_lines(common, "moved_correction"),
                 sweep, "wrdata flip_moved v(pad) v(sa_p) v(sa_n)"]
    return lines(
        [f"* Chain held on tap {tap}, pad at DC", *included(header, netlist), ""],
        "* amplifier chain and detectors", body, "",
        "Vrx vdd 0 {vdd}", "",
        "* the held integrator's outputs", corrections(common, correction), "",
        "* pad through 50 ohm", pad_source(level=emf_mid), "",
        "* samplers precharged as the last stage's load",
        "Rclk clk 0 1k", "Rclkb clkb 0 1k", samplers("sa_p", "sa_n", "vdd"), *wires("clk", "clkb"), "",
        control(*runs, *mismatch.readback(devices)),
    ), devices


def sampler_deck(header, netlist, seed=None):
    """Both samplers on their clock buffer, each from its own differential source through 500 ohm at
    the last stage's common mode, with a bisection on each input for the level that flips it. With a
    seed every transistor carries its threshold offset."""
    top = "\n".join([
        "xclock_buffer clk_in clkb_in clk clkb vdd 0 clock_buffer",
        "xsampler_even even_p even_n clk q_even qb_even vdd 0 strongarm",
        "xsampler_odd odd_p odd_n clkb q_odd qb_odd vdd 0 strongarm",
    ])
    body, devices = (top + "\n", []) if seed is None else mismatch.mismatched(top, texts(netlist), seed)
    # Vectors that live across runs are made before the first one, in the constant plot, because each
    # run starts a plot of its own.
    start = ["let trial = 0"]
    for name in ("even", "odd"):
        start += [f"let low_{name} = {-SAMPLER_SPAN}", f"let high_{name} = {SAMPLER_SPAN}", f"let middle_{name} = 0"]

    # Each decision is read at 345 ps, after the second rising edge of its clock (clk at 160 ps, clkb
    # at 222 ps) has been resolved and latched. Both ends come first, so a sampler that does not flip
    # within the span fails the run.
    ends = []
    for level, label in ((SAMPLER_SPAN, "high"), (-SAMPLER_SPAN, "low")):
        ends += [f"alterparam diff_even = {level}", f"alterparam diff_odd = {level}", "reset", "tran 0.5p 350p 0 1p",
                 *(f"meas tran end_{label}_{name} find v(q_{name}) at=345p" for name in ("even", "odd")),
                 *(f'echo "end_{label}_{name} = $&end_{label}_{name}"' for name in ("even", "odd"))]

    # bisection on both inputs at once
    rounds = [f"while trial < {SAMPLER_ROUNDS}"]
    for name in ("even", "odd"):
        rounds += [f"  let middle_{name} = (low_{name} + high_{name}) / 2",
                   f"  alterparam diff_{name} = $&middle_{name}"]
    rounds += ["  reset", "  tran 0.5p 350p 0 1p"]
    for name in ("even", "odd"):
        rounds += [f"  meas tran decision_{name} find v(q_{name}) at=345p",
                   f"  if decision_{name} > half",
                   f"    let high_{name} = middle_{name}",
                   "  else",
                   f"    let low_{name} = middle_{name}",
                   "  end"]
    rounds += ["  let trial = trial + 1", "end"]
    for name in ("even", "odd"):
        rounds += [f"let offset_{name} = (low_{name} + high_{name}) / 2", f'echo "sampler_{name}_v = $&offset_{name}"']
    sources = []
    for name in ("even", "odd"):
        sources += [f"V{name}_p {name}_source_p 0 {{vdd-0.15+diff_{name}/2}}",
                    f"V{name}_n {name}_source_n 0 {{vdd-0.15-diff_{name}/2}}",
                    f"R{name}_p {name}_source_p {name}_p {{500*res_scale}}",
                    f"R{name}_n {name}_source_n {name}_n {{500*res_scale}}", *wires(f"{name}_p", f"{name}_n")]
    return lines(
        ["* Sampler offsets", *included(header, netlist), ""],
        "Vsupply vdd 0 {vdd}", "",
        "* clocks and samplers", body,
        "Vclk_source clk_source 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)",
        "Vclkb_source clkb_source 0 pulse({vdd} 0 20p 15p 15p 47.5p 125p)",
        "Rclk_source clk_source clk_in 50", "Rclkb_source clkb_source clkb_in 50", *wires("clk", "clkb"),
        *(f"Cload_{net} {net} 0 {{1.5f*cap_scale}}" for net in ("q_even", "qb_even", "q_odd", "qb_odd")), "",
        "* inputs at the last stage's common mode", ".param diff_even=0 diff_odd=0", ".csparam half={vdd/2}",
        sources, "",
        control(*start, *ends, *rounds, *mismatch.readback(devices)),
    ), devices


def flip_level(pad, difference, offset):
    """Return the pad level at which the chain's output difference crosses the sampler's offset.

    The sweep must cross exactly once, so a chain that limits before the crossing or a sampler
    offset outside the swept output fails.
    """
    pad = np.asarray(pad, dtype=float)
    excess = np.asarray(difference, dtype=float) - offset
    if pad.size < 2 or pad.shape != excess.shape:
        raise ValueError("the sweep needs two or more points of equal arrays")
    # a point exactly on the offset counts once, as the start of its crossing
    rising = (excess[:-1] <= 0) & (excess[1:] > 0)
    falling = (excess[:-1] >= 0) & (excess[1:] < 0)
    changes = np.nonzero(rising | falling)[0]
    if len(changes) != 1:
        raise ValueError(f"the chain's output crosses the sampler offset {len(changes)} times in the sweep")
    k = changes[0]
    return pad[k] + (pad[k + 1] - pad[k]) * excess[k] / (excess[k] - excess[k + 1])


def flip_gain(pad, difference, offset):
    """Return the chain's gain from the pad to its output difference where it crosses the sampler's offset,
    the slope of the sweep's segment that holds the crossing."""
    level = flip_level(pad, difference, offset)
    pad, difference = np.asarray(pad, dtype=float), np.asarray(difference, dtype=float)
    k = min(max(int(np.searchsorted(pad, level)) - 1, 0), pad.size - 2)
    return (difference[k + 1] - difference[k]) / (pad[k + 1] - pad[k])


def sigma(values):
    """Sample standard deviation; raise on fewer than two or non-finite values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a spread needs two or more finite values")
    return float(np.std(values, ddof=1))


def terms(targets, lever, sampler_offsets, gains, residual):
    """Return the spread at the pad of the integrator's and the samplers' terms, and of the rest.

    targets are the seeds' integrator input targets and lever the detector difference that a volt at
    the pad moves. sampler_offsets and gains are each sampler's offset and its chain's gain at the flip,
    and residual the residual offsets over the same seeds. The rest is the root of what the two terms
    leave of the residual's variance, negative when they exceed it.
    """
    if not np.isfinite(lever) or lever == 0:
        raise ValueError(f"lever {lever}")
    gains = np.asarray(gains, dtype=float)
    if gains.shape != np.shape(sampler_offsets) or np.any(gains == 0):
        raise ValueError("each sampler offset needs its own non-zero gain")
    integrator = sigma(np.asarray(targets) / lever)
    sampler = sigma(np.asarray(sampler_offsets) / gains)
    rest = sigma(residual) ** 2 - integrator ** 2 - sampler ** 2
    return integrator, sampler, float(np.sign(rest) * np.sqrt(abs(rest)))


def sampler_offsets(log):
    """Read both samplers' offsets; raise unless each decided one at the top end and zero at the bottom."""
    values = {}
    for name in ("even", "odd"):
        ends = {label: re.findall(rf"^end_{label}_{name} = (\S+)", log, re.M) for label in ("high", "low")}
        if any(len(found) != 1 for found in ends.values()):
            raise ValueError(f"sampler {name}: end decisions missing")
        high, low = (float(ends[label][0]) for label in ("high", "low"))
        if not (high > 0.5 and low < 0.1):
            raise ValueError(f"sampler {name} does not flip within +-{SAMPLER_SPAN * 1e3:.0f} mV")
        found = re.findall(rf"^sampler_{name}_v = (\S+)", log, re.M)
        if len(found) != 1:
            raise ValueError(f"sampler {name}: offset missing")
        values[name] = float(found[0])
    return values


def read_sweep(path):
    columns = wave.read_table(path, ["v(pad)", "v(sa_p)", "v(sa_n)"])
    return columns["v(pad)"], columns["v(sa_p)"] - columns["v(sa_n)"]


def worst(values):
    """Return the value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


# deck kinds whose CPU the bench prints, named as the runs are
KINDS = ("channel", "null", "data", "integrator", "flip", "samplers")


def deck_kind(run):
    """Return the kind of a run from its name (seed7_data_full, integrator_nominal_small, ...)."""
    for word in run.split("_"):
        if word in KINDS:
            return word
    raise ValueError(f"run {run}: no known deck kind in its name")
