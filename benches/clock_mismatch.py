#!/usr/bin/env python3
"""Clock path mismatch bench."""

import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from isspeak import characterise_decks, mismatch, offset, spice  # noqa: E402

DECK = ROOT / "benches" / "clock_path.sp"
PERIOD = 125e-12

# cells whose transistors carry mismatch; the transmitter, package and pad stay nominal
MISMATCHED = ("bias", "reference_ladder", "clock_receiver", "strongarm")

# Blocks solved at DC for each seed: the bias and both duty integrators, whose nodes settle over
# nanoseconds. Everything else starts from the nominal path's state.
STATIC = ("bias",)
INTEGRATOR = "integrator_cell"
DIFFERENCE_OUTPUTS = ("corr_p", "corr_n")
COMMON_OUTPUTS = ("trim_p", "trim_n")

# integrator offsets: held output differences, first input step, secant steps
HELD_PRESETS = (0.0, -0.15)
OFFSET_PROBE = 0.005
OFFSET_STEPS = 5

# Nominal runs whose last point starts later runs: from the deck's presets at zero correction, then
# from that state at the nominal equilibrium for the seeds.
FIRST_STOP = 1.0e-9
SECOND_STOP = 0.75e-9

# search runs; their clock edges are read after SETTLE over PERIODS whole periods
TIME_STEP = 0.5e-12
MAX_STEP = 1e-12
SETTLE = 0.4e-9
PERIODS = 1
STOP = SETTLE + (PERIODS + 1.25) * PERIOD + 20e-12

# slopes of each loop's miss against the difference preset and the trim preset, at the nominal
# search's start; the loops are orthogonal by design
FIRST_SLOPES = (1.6, 0.0, 0.0, 0.05)
NOMINAL_RUNS = 6
SEED_RUNS = 6
MIN_RUNS = 2

# A search ends once each loop's input is this close to its integrator's offset, 0.09 ps of each
# clock's half period at 8 GHz for either loop; one that ends further out fails.
SETTLED_V = 1e-3
SETTLED_COMMON_V = 0.5e-3

# share of vdd at the duty sense's reference, its divider's ratio
HALF_SHARE = 98.3 / 198.3

SEARCH = re.compile(r"^search run (\d+) preset (\S+) trim (\S+) input (\S+) target (\S+) common (\S+) "
                    r"common_target (\S+) clk (\S+) clkb (\S+) spacing (\S+)\s*$")
FIELDS = ("preset", "trim", "input", "target", "common", "common_target", "clk_ps", "clkb_ps", "spacing_ps")
SLOPES = re.compile(r"^search slopes (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


def say(text):
    print(f"clock_mismatch: {time.strftime('%H:%M:%S')} {text}", flush=True)


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Circuit:
    """The clock path deck's circuit: nominal lines, lines that carry mismatch and its .ic presets."""

    def __init__(self, deck_text, deck_folder, netlist_text):
        found = re.findall(r"^\.control\b", deck_text, re.M)
        if len(found) != 1:
            raise ValueError(f"clock path deck: {len(found)} control sections")
        self.parents, self.nominal, self.varied, self.initial = [], [], [], {}
        for line in mismatch.joined(deck_text.split(".control")[0]):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                path = (deck_folder / words[1].strip("\"'")).resolve()
                self.parents.append(path.read_text())
                self.nominal.append(f'.include "{path}"')
            elif keyword == ".ic":
                for node, value in re.findall(r"v\(([^)]+)\)\s*=\s*(\{[^}]*\}|\S+)", line, re.I):
                    self.initial[node.lower()] = value
            elif keyword in (".end", ".title", ".tran", ".op", ".dc", ".ac"):
                raise ValueError(f"clock path deck: {words[0]} before .control")
            elif keyword[0] == "n":
                self.varied.append(line)
            else:
                self.nominal.append(line)
        self.netlist_text = netlist_text
        self.cells = mismatch.definitions(netlist_text, *self.parents)
        self.varied += [line for line in self.nominal if self.cell(line) in MISMATCHED]
        self.nominal = [line for line in self.nominal if self.cell(line) not in MISMATCHED]
        missing = set(MISMATCHED) - {self.cell(line) for line in self.varied}
        if missing:
            raise ValueError(f"clock path deck: no instance of {sorted(missing)}")
        self.supplies = {line.split()[1].lower() for line in self.nominal if line[0].lower() == "v"}

    def cell(self, line):
        words = line.split()
        if words[0][0].lower() != "x":
            return None
        return mismatch.instance_cell(words, self.cells)

    def texts(self):
        return [self.netlist_text, *self.parents]

    def instances(self, cell):
        found = [line for line in self.varied if self.cell(line) == cell]
        if not found:
            raise ValueError(f"clock path deck: no instance of {cell}")
        return found

    def integrator(self):
        """Return (fixture lines, fixture instance, receiver instance name): the clock receiver's two duty
        integrators in a subcircuit under the receiver's instance name, so their devices keep their paths.
        The difference integrator drives corr_p, corr_n from avg_p, avg_n, and the common one trim_p,
        trim_n from half, mean."""
        receivers = self.instances("clock_receiver")
        if len(receivers) != 1:
            raise ValueError("clock path deck: more than one clock receiver")
        words = receivers[0].split()
        header, body = self.cells["clock_receiver"]
        ports = dict(zip([port.lower() for port in header[1:] if "=" not in port], words[1:]))
        inner = [line for line in body if line.split()[0][0].lower() == "x"
                 and mismatch.instance_cell(line.split(), self.cells) == INTEGRATOR]
        outputs = [tuple(word.lower() for word in line.split()[3:5]) for line in inner]
        if len(inner) != 2 or sorted(outputs) != sorted([DIFFERENCE_OUTPUTS, COMMON_OUTPUTS]):
            raise ValueError(f"clock receiver: duty integrators driving {outputs}, expected {DIFFERENCE_OUTPUTS} "
                             f"and {COMMON_OUTPUTS}")
        fixture = [".subckt integrator_fixture avg_p avg_n corr_p corr_n half mean trim_p trim_n vdd vss bias",
                   *inner, ".ends integrator_fixture"]
        instance = (f"{words[0]} avg_p avg_n corr_p corr_n half mean trim_p trim_n {ports['vdd']} 0 {ports['bias']} "
                    "integrator_fixture")
        return fixture, instance, words[0].lower()

    def started(self, currents):
        """Return the nominal lines with each inductor of a top-level instance started at its current
        in currents ({ngspice path: amperes}), through a copy of the instance's subcircuit."""
        lines, copies = [], []
        for line in self.nominal:
            cell = self.cell(line)
            if cell is None or not any(body.split()[0][0].lower() == "l" for body in self.cells[cell][1]):
                lines.append(line)
                continue
            words = line.split()
            header, body = self.cells[cell]
            inner = []
            for element in body:
                name = element.split()[0]
                if name[0].lower() == "l":
                    path = f"l.{words[0]}.{name}".lower()
                    if path not in currents:
                        raise ValueError(f"no current for {path}")
                    element = f"{element} ic={currents[path]:.9e}"
                inner.append(element)
            copy = f"{cell}__started_{words[0].lower()}"
            copies += [" ".join([".subckt", copy, *header[1:]]), *inner, f".ends {copy}"]
            index = max(k for k, word in enumerate(words) if word.lower() == cell)
            lines.append(" ".join(words[:index] + [copy] + words[index + 1:]))
        return copies + lines


def header_lines(title, header, netlist):
    return [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']


def static_deck(circuit, header, netlist, seed):
    """The bias and both duty integrators at DC, with the seed's draws at the clock path's paths.

    Each integrator's inputs come through 50 kohm about vdd/2 (the duty filters, and the mean filter
    and half-supply divider), and its output difference is held through 10 kohm at each of
    HELD_PRESETS while its own common-mode feedback sets the common mode. A secant over each input
    difference finds the offset at which the held outputs draw no current, which is where the loop
    settles; the two secants step together, because the integrators share only the bias. The node
    voltages of the last operating point are printed for the transient runs to start from.
    """
    fixture, instance, _ = circuit.integrator()
    top = "\n".join([*(line for cell in STATIC for line in circuit.instances(cell)), instance])
    if seed is None:
        body = "\n".join([*fixture, top])
    else:
        body, _ = mismatch.mismatched(top, [*circuit.texts(), "\n".join(fixture)], seed)
    control = ["set num_threads=1"]
    loops = (("diff", "offset", "hold", "corr_p"), ("common", "common", "trim_hold", "trim_p"))
    for number, held in enumerate(HELD_PRESETS):
        control += [f"alterparam preset = {held}", f"alterparam trim = {held}"]
        for name, _, _, _ in loops:
            control += [f"let {name}_before = 0", f"let {name}_current_before = 0", f"let {name}_now = 0"]
        for step in range(OFFSET_STEPS):
            solve = [*(f"alterparam {name}_offset = $&{name}_now" for name, _, _, _ in loops),
                     "reset", "op",
                     *(f"let {name}_current_now = v({hold}) - v({output})" for name, _, hold, output in loops)]
            if step < 2:
                control += solve
            else:
                # Skip a step under 1 uV in both, because a fresh operating point at ff can fail to
                # converge where the last one did.
                moved = " or ".join(f"abs({name}_now - {name}_before) > 1e-6" for name, _, _, _ in loops)
                control += [f"if {moved}", *(f"  {line}" for line in solve), "else",
                            *(f"  let {name}_current_now = {name}_current_before" for name, _, _, _ in loops), "end"]
            for name, label, _, _ in loops:
                control += [f'echo "{label} step {number} {step} $&{name}_now $&{name}_current_now"']
                if step == 0:
                    control += [f"let {name}_next = {OFFSET_PROBE}"]
                else:
                    control += [f"let {name}_next = {name}_now",
                                f"if {name}_current_now <> {name}_current_before",
                                f"  let {name}_next = {name}_now - {name}_current_now * ({name}_now - {name}_before) / "
                                f"({name}_current_now - {name}_current_before)",
                                "end"]
                control += [f"let {name}_before = {name}_now", f"let {name}_current_before = {name}_current_now",
                            f"let {name}_now = {name}_next"]
        control += [f'echo "{label}_{number} = $&{name}_before"' for name, label, _, _ in loops]
    return "\n".join([
        *header_lines(f"Clock path's bias and duty integrator{'' if seed is None else f', seed {seed}'}",
                      header, netlist),
        *(line for line in circuit.nominal if line[0].lower() == "v"),
        ".param diff_offset=0 common_offset=0 preset=0 trim=0",
        "Vavg_p avg_source_p 0 {vdd/2+diff_offset/2}",
        "Vavg_n avg_source_n 0 {vdd/2-diff_offset/2}",
        "Ravg_p avg_source_p avg_p {50k*res_scale}",
        "Ravg_n avg_source_n avg_n {50k*res_scale}",
        "Vhold hold corr_n {preset}",
        "Rhold hold corr_p 10k",
        "Vhalf half_source 0 {vdd/2+common_offset/2}",
        "Vmean mean_source 0 {vdd/2-common_offset/2}",
        "Rhalf half_source half {50k*res_scale}",
        "Rmean mean_source mean {50k*res_scale}",
        "Vtrim_hold trim_hold trim_n {trim}",
        "Rtrim_hold trim_hold trim_p 10k",
        # A 1 Gohm path from each output to 9/14 vdd lets the operating point converge at ff and
        # loads the held difference with 75 pA at most.
        "Vcommon common 0 {9/14*vdd}",
        "Rcommon_p corr_p common 1g",
        "Rcommon_n corr_n common 1g",
        "Rcommon_trim_p trim_p common 1g",
        "Rcommon_trim_n trim_n common 1g",
        # With the integrator cell's 32-fin stacks, seeds 1 and 4 at ff found no operating point until
        # every node had a 10 Gohm shunt, which leaks under 50 pA and moved seed 4's offset by 4 uV
        # against 100 Gohm.
        ".options rshunt=1e10",
        body,
        ".control", *control, "print all", ".endc", ".end", "",
    ])


def static_state(circuit, log):
    """Return ({node: value} of the bias and both integrators, offsets of the difference integrator at
    HELD_PRESETS, offsets of the common integrator at HELD_PRESETS) from a static log.

    Each offset must have moved less than 0.1 mV (0.01 ps of duty) over its last secant step. Each
    integrator's outputs are given about their common mode at the last operating point, with its
    preset (preset or trim) as their difference.
    """
    found = {}
    for label in ("offset", "common"):
        found[label] = []
        for number in range(len(HELD_PRESETS)):
            steps = re.findall(rf"^{label} step {number} \d+ (\S+) \S+\s*$", log, re.M)
            if len(steps) != OFFSET_STEPS:
                raise ValueError(f"{label} search {number}: {len(steps)} of {OFFSET_STEPS} steps")
            values = [float(value) for value in steps]
            final = spice.figures(log, [f"{label}_{number}"])[f"{label}_{number}"]
            if abs(values[-1] - values[-2]) > 1e-4 or final != values[-1]:
                raise ValueError(f"{label} search {number} did not converge: {values}")
            found[label].append(final)
    fixture, _, receiver = circuit.integrator()
    integrators = [f"{receiver}.{line.split()[0].lower()}." for line in fixture[1:-1]]
    instances = [line.split() for cell in STATIC for line in circuit.instances(cell)]
    prefixes = tuple(f"{words[0].lower()}." for words in instances) + (f"{receiver}.",)
    nets = {word.lower() for words in instances for word in words[1:-1] if "=" not in word} - circuit.supplies - {"0"}
    nodes = {}
    for name, value in re.findall(r"^(\S+) = (\S+)\s*$", log, re.M):
        name = name.lower()
        if "#" not in name and (name.startswith(prefixes) or name in nets):
            nodes[name] = float(value)
    silent = [prefix for prefix in integrators if not any(name.startswith(prefix) for name in nodes)]
    if nets - set(nodes) or silent:
        raise ValueError(f"static blocks: nodes {sorted(nets - set(nodes))} or those of {silent} not printed")
    for pair, preset in ((DIFFERENCE_OUTPUTS, "preset"), (COMMON_OUTPUTS, "trim")):
        outputs = dict(re.findall(rf"^({pair[0]}|{pair[1]}) = (\S+)\s*$", log, re.M))
        if len(outputs) != 2:
            raise ValueError(f"static blocks: integrator outputs {pair} not printed")
        common = (float(outputs[pair[0]]) + float(outputs[pair[1]])) / 2
        for node, sign in zip(pair, "+-"):
            nodes[f"{receiver}.{node}"] = f"{{{common:.6f}{sign}{preset}/2}}"
    return nodes, found["offset"], found["common"]


def read_raw(path):
    """Return {vector name: value} at the last point of an ASCII raw file of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no raw file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[first:first + count]:
        words = line.split()
        if len(words) != 3 or words[0] != str(len(names)):
            raise ValueError(f"{path}: unparsed variable line {line!r}")
        names.append(words[1])
    tokens = " ".join(lines[start:]).split()
    if points < 1 or len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    try:
        last = [float(token) for token in tokens[-count:]]
    except ValueError:
        raise ValueError(f"{path}: unparsed value") from None
    if tokens[-count - 1] != str(points - 1) or not all(np.isfinite(last)):
        raise ValueError(f"{path}: garbled last point")
    return dict(zip(names, last))


def state(circuit, vectors):
    """Split a raw file's last point into ({node: volts}, {inductor path: amperes}), leaving out the
    supplies and the devices' own nodes."""
    nodes, currents = {}, {}
    for name, value in vectors.items():
        voltage = re.fullmatch(r"v\((.+)\)", name)
        current = re.fullmatch(r"i\((l\..+)\)", name)
        if voltage and "#" not in voltage[1] and voltage[1] not in circuit.supplies:
            nodes[voltage[1]] = value
        elif current:
            currents[current[1]] = value
    if "clk" not in nodes or "clkb" not in nodes:
        raise ValueError("the saved state holds no clk or clkb")
    return nodes, currents


def target(offsets, preset):
    """Expression of an integrator's input offset at the held difference named preset, linear between
    its offsets at HELD_PRESETS."""
    slope = (offsets[1] - offsets[0]) / (HELD_PRESETS[1] - HELD_PRESETS[0])
    return f"({offsets[0]:.6e}+({slope:.6e})*({preset}-({HELD_PRESETS[0]})))"


def initial_lines(circuit, nodes, static, offsets, commons):
    """.ic lines: the deck's presets, over them the saved state, the deck's presets that follow the
    integrators' presets, and the seed's DC state of the bias and integrators. The duty filters
    start at vdd/2 about the difference integrator's offset at its preset, and the mean filter at
    vdd/2 less the common integrator's offset at its preset, so both integrators start at rest."""
    values = dict(circuit.initial)
    values.update({node: f"{value:.6g}" for node, value in nodes.items()})
    values.update({node: value for node, value in circuit.initial.items() if "preset" in value or "trim" in value})
    values.update({node: value if isinstance(value, str) else f"{value:.6g}" for node, value in static.items()})
    filters = [node for node in circuit.initial if re.fullmatch(r".*\.avg_[pn]", node)]
    means = [node for node in circuit.initial if re.fullmatch(r".*\.mean", node)]
    halves = [node for node in circuit.initial if re.fullmatch(r".*\.half", node)]
    if len(filters) != 2 or len(means) != 1 or len(halves) != 1:
        raise ValueError("clock path deck: duty filter, mean or half-supply presets not found")
    for node in filters:
        values[node] = f"{{vdd/2{'+' if node.endswith('_p') else '-'}{target(offsets, 'preset')}/2}}"
    values[means[0]] = f"{{vdd/2-{target(commons, 'trim')}}}"
    values[halves[0]] = f"{{vdd*{HALF_SHARE:.6f}}}"
    return [f".ic v({node})={value}" for node, value in values.items()]


def saving_deck(title, circuit, header, netlist, lines, preset, trim, stop):
    """A nominal run of the clock path that writes its last point as an ASCII raw file."""
    return "\n".join([
        *header_lines(title, header, netlist),
        *lines,
        ".options klu",
        ".control",
        "set num_threads=1",
        f"alterparam preset = {preset:.6e}",
        f"alterparam trim = {trim:.6e}",
        "reset",
        f"tran {TIME_STEP:.3g} {stop:.4g} {stop - 2e-12:.4g} {MAX_STEP:.3g} uic",
        "set filetype=ascii",
        "write state.raw",
        ".endc", ".end", "",
    ])


def search_lines(offsets, commons, runs, slopes, start=(0.0, 0.0)):
    """Control lines of the search in both presets, whose targets are the two integrators' offsets at
    their presets.

    The settled inputs are the difference of the clocks' means (the duty filters') and half the
    supply less their mean (the mean filter's), both over whole periods. Each run's misses from the
    targets set the next presets through a 2 by 2 slope matrix, which starts at slopes (miss of the
    difference loop against preset and trim, then the common loop's) and follows Broyden's update,
    a secant in two dimensions. The first run is at the presets start. Runs past MIN_RUNS are made
    only while a miss exceeds SETTLED_V or SETTLED_COMMON_V. The matrix is printed at the end.
    """
    measures = []
    for clock, delay in (("clk", f"td={SETTLE:.4g}"), ("clkb", "td=clk_rise_1")):
        for number in range(1, PERIODS + 1):
            measures += [f"  meas tran {clock}_rise_{number} when v({clock})=half rise={number} {delay}",
                         f"  meas tran {clock}_fall_{number} when v({clock})=half fall={number} td={clock}_rise_1"]
    high = {clock: " + ".join(f"({clock}_fall_{number} - {clock}_rise_{number})" for number in range(1, PERIODS + 1))
            for clock in ("clk", "clkb")}
    spacing = " + ".join(f"(clkb_rise_{number} - clk_rise_{number})" for number in range(1, PERIODS + 1))
    names = ("slope_pp", "slope_pt", "slope_tp", "slope_tt")
    return [
        *(f"let {name} = {value:.6e}" for name, value in zip(names, slopes)),
        f"let preset_now = {start[0]:.6e}", f"let trim_now = {start[1]:.6e}", "let miss_now = 1",
        "let common_miss_now = 1", "let run = 0",
        "let preset_before = 0", "let trim_before = 0", "let miss_before = 0", "let common_miss_before = 0",
        f"while run < {runs}",
        f"  if run ge {MIN_RUNS}",
        f"    if abs(miss_now) le {SETTLED_V} and abs(common_miss_now) le {SETTLED_COMMON_V}",
        "      break",
        "    end",
        "  end",
        "  alterparam preset = $&preset_now",
        "  alterparam trim = $&trim_now",
        "  reset",
        f"  tran {TIME_STEP:.3g} {STOP:.4g} 0 {MAX_STEP:.3g} uic",
        *measures,
        f"  meas tran clk_rise_end when v(clk)=half rise={PERIODS + 1} td={SETTLE:.4g}",
        f"  let period = (clk_rise_end - clk_rise_1) / {PERIODS}",
        *characterise_decks.CLOCK_AREAS,
        "  let mean_clk = area_clk / period",
        "  let mean_clkb = area_clkb / period",
        f"  let clk_ps = (({high['clk']}) / {PERIODS} - period / 2) * 1e12",
        f"  let clkb_ps = (({high['clkb']}) / {PERIODS} - period / 2) * 1e12",
        f"  let spacing_ps = (({spacing}) / {PERIODS} - period / 2) * 1e12",
        "  let input_now = mean_clk - mean_clkb",
        f"  let common_now = 2 * half * {HALF_SHARE:.6f} - (mean_clk + mean_clkb) / 2",
        f"  let target_now = {target(offsets, 'preset_now')}",
        f"  let common_target_now = {target(commons, 'trim_now')}",
        "  let miss_now = input_now - target_now",
        "  let common_miss_now = common_now - common_target_now",
        '  echo "search run $&run preset $&preset_now trim $&trim_now input $&input_now target $&target_now '
        'common $&common_now common_target $&common_target_now clk $&clk_ps clkb $&clkb_ps spacing $&spacing_ps"',
        "  if run gt 0",
        "    let step_p = preset_now - preset_before",
        "    let step_t = trim_now - trim_before",
        "    let norm = step_p * step_p + step_t * step_t",
        "    if norm gt 0",
        "      let left_p = miss_now - miss_before - slope_pp * step_p - slope_pt * step_t",
        "      let left_t = common_miss_now - common_miss_before - slope_tp * step_p - slope_tt * step_t",
        "      let slope_pp = slope_pp + left_p * step_p / norm",
        "      let slope_pt = slope_pt + left_p * step_t / norm",
        "      let slope_tp = slope_tp + left_t * step_p / norm",
        "      let slope_tt = slope_tt + left_t * step_t / norm",
        "    end",
        "  end",
        "  let preset_before = preset_now",
        "  let trim_before = trim_now",
        "  let miss_before = miss_now",
        "  let common_miss_before = common_miss_now",
        # Keep presets whose misses are both under 10 uV, because two such runs can read the same
        # inputs and the update would divide by zero.
        "  if abs(miss_now) gt 1e-5 or abs(common_miss_now) gt 1e-5",
        "    let determinant = slope_pp * slope_tt - slope_pt * slope_tp",
        "    let preset_now = preset_before - (slope_tt * miss_now - slope_pt * common_miss_now) / determinant",
        "    let trim_now = trim_before - (slope_pp * common_miss_now - slope_tp * miss_now) / determinant",
        "  end",
        "  let run = run + 1",
        "end",
        'echo "search slopes $&slope_pp $&slope_pt $&slope_tp $&slope_tt"',
    ]


def search_deck(circuit, header, netlist, seed, saved, static, offsets, commons, runs, slopes, start=(0.0, 0.0)):
    """The clock path from a saved state, with the seed's draws on every transistor of MISMATCHED."""
    nodes, currents = saved
    if seed is None:
        body, devices = "\n".join(circuit.varied), []
    else:
        body, devices = mismatch.mismatched("\n".join(circuit.varied), circuit.texts(), seed)
    text = "\n".join([
        *header_lines(f"Clock path{'' if seed is None else f' with mismatch, seed {seed}'}", header, netlist),
        *circuit.started(currents),
        body,
        *initial_lines(circuit, nodes, static, offsets, commons),
        ".options klu",
        ".control",
        "set num_threads=1",
        *search_lines(offsets, commons, runs, slopes, start),
        *mismatch.readback(devices),
        ".endc", ".end", "",
    ])
    return text, devices


def search_runs(log, start=(0.0, 0.0)):
    """Return the search runs of a log in order; raise on a gap, an unparsed line or a first run
    that is not at the presets start (within the log's six digits)."""
    runs = []
    for line in re.findall(r"^search run.*$", log, re.M):
        match = SEARCH.match(line)
        if not match or int(match[1]) != len(runs):
            raise ValueError(f"search line out of order or unparsed: {line!r}")
        try:
            values = [float(match[k]) for k in range(2, 2 + len(FIELDS))]
        except ValueError:
            raise ValueError(f"unparsed search line {line!r}") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"non-finite value in {line!r}")
        runs.append(dict(zip(FIELDS, values)))
    if len(runs) < MIN_RUNS:
        raise ValueError(f"{len(runs)} search runs, at least {MIN_RUNS} expected")
    if any(abs(runs[0][name] - value) > 1e-5 * abs(value) + 1e-9 for name, value in zip(("preset", "trim"), start)):
        raise ValueError(f"the first search run is not at the start presets {start}")
    return runs


def misses(run):
    """Return (difference loop's miss, common loop's miss) of a run, in volts."""
    return run["input"] - run["target"], run["common"] - run["common_target"]


def settled(runs, limits=(SETTLED_V, SETTLED_COMMON_V)):
    """Return the last run of a search; raise unless both inputs meet their targets within limits."""
    last = runs[-1]
    for miss, limit, loop in zip(misses(last), limits, ("difference", "common")):
        if not abs(miss) <= limit:
            raise ValueError(f"search ended {miss * 1e3:.3f} mV from the {loop} loop's equilibrium")
    return last


def slopes(log):
    """Return the search's last slope matrix (four numbers, row by row); raise unless printed once and
    finite with a determinant away from zero."""
    found = SLOPES.findall(log)
    if len(found) != 1:
        raise ValueError(f"{len(found)} slope lines in the search log")
    try:
        values = tuple(float(value) for value in found[0])
    except ValueError:
        raise ValueError(f"unparsed slope line {found[0]!r}") from None
    if not all(np.isfinite(values)) or abs(values[0] * values[3] - values[1] * values[2]) < 1e-6:
        raise ValueError(f"singular or non-finite slopes {values}")
    return values


def worst(values):
    """Largest magnitude of the values."""
    return abs(offset.worst(values))


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: missing")
    circuit = Circuit(DECK.read_text(), DECK.parent, netlist.read_text())
    seeds = offset.SEEDS

    # bias and duty integrators at DC
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}: bias and both duty integrators at DC, nominal and seeds "
        f"{seeds[0]} to {seeds[-1]}")
    names = {seed: "static_nominal" if seed is None else f"static_seed{seed}" for seed in [None, *seeds]}
    logs = spice.run_all(folder, {names[seed]: static_deck(circuit, header, netlist, seed) for seed in names})
    static = {seed: static_state(circuit, logs[names[seed]]) for seed in names}
    for seed, (nodes, offsets, commons) in static.items():
        say(f"{'nominal' if seed is None else f'seed {seed}'}: nbias {nodes['nbias']:.4f} V, integrator offsets "
            + ", ".join(f"{value * 1e3:+.2f}" for value in offsets) + " mV (difference) and "
            + ", ".join(f"{value * 1e3:+.2f}" for value in commons) + " mV (common) at presets "
            + ", ".join(f"{value:+.2f}" for value in HELD_PRESETS) + " V")

    # nominal state at zero correction
    say(f"nominal path from the deck's presets over {FIRST_STOP * 1e9:.2f} ns")
    lines = [*circuit.nominal, *circuit.varied, *initial_lines(circuit, {}, *static[None])]
    spice.run(folder, "state_first", saving_deck("Clock path, nominal start", circuit, header, netlist, lines, 0.0,
                                                 0.0, FIRST_STOP))
    first = state(circuit, read_raw(folder / "state_first" / "state.raw"))

    # nominal search
    say("nominal search of both presets")
    text, _ = search_deck(circuit, header, netlist, None, first, *static[None], NOMINAL_RUNS, FIRST_SLOPES)
    log = spice.run(folder, "search_nominal", text)
    nominal = search_runs(log)
    nominal_last = settled(nominal)
    matrix = slopes(log)
    say(f"nominal: preset {nominal_last['preset'] * 1e3:+.2f} mV, trim {nominal_last['trim'] * 1e3:+.2f} mV after "
        f"{len(nominal)} runs, clk {nominal_last['clk_ps']:+.3f} ps, clkb {nominal_last['clkb_ps']:+.3f} ps, spacing "
        f"{nominal_last['spacing_ps']:+.3f} ps, slopes " + " ".join(f"{value:.3f}" for value in matrix))

    # nominal state at the nominal equilibrium
    say(f"nominal path at its equilibrium over {SECOND_STOP * 1e9:.2f} ns")
    lines = [*circuit.started(first[1]), *circuit.varied, *initial_lines(circuit, first[0], *static[None])]
    spice.run(folder, "state_second", saving_deck("Clock path, nominal equilibrium", circuit, header, netlist, lines,
                                                  nominal_last["preset"], nominal_last["trim"], SECOND_STOP))
    second = state(circuit, read_raw(folder / "state_second" / "state.raw"))

    # seeds
    # Each seed starts at the nominal equilibrium, because a step from zero correction can move the
    # converter's trim far enough to stop a mismatched clock.
    start = (nominal_last["preset"], nominal_last["trim"])
    say(f"search of both presets for each seed from the nominal equilibrium, {MIN_RUNS} to {SEED_RUNS} runs")
    decks, devices = {}, {}
    for seed in seeds:
        decks[f"search_seed{seed}"], devices[seed] = search_deck(circuit, header, netlist, seed, second, *static[seed],
                                                                 SEED_RUNS, matrix, start)
    logs = spice.run_all(folder, decks)
    before, after, applied = {}, {}, []
    for seed in seeds:
        log = logs[f"search_seed{seed}"]
        runs = search_runs(log, start)
        before[seed], after[seed] = runs[0], settled(runs)
        applied.append(mismatch.applied(log, len(devices[seed])))
        miss, common_miss = misses(after[seed])
        say(f"seed {seed}: nominal presets clk {runs[0]['clk_ps']:+.3f}, clkb {runs[0]['clkb_ps']:+.3f}, spacing "
            f"{runs[0]['spacing_ps']:+.3f} ps; after {len(runs)} runs preset {after[seed]['preset'] * 1e3:+.2f} mV, "
            f"trim {after[seed]['trim'] * 1e3:+.2f} mV, inputs {miss * 1e3:+.3f} and {common_miss * 1e3:+.3f} mV from "
            f"the targets, clk {after[seed]['clk_ps']:+.3f} ps, clkb {after[seed]['clkb_ps']:+.3f} ps, spacing "
            f"{after[seed]['spacing_ps']:+.3f} ps")

    # figures
    for clock in ("clk", "clkb"):
        show(f"duty_error_{clock}_worst_ps", worst(run[f"{clock}_ps"] for run in after.values()))
        show(f"duty_error_{clock}_start_worst_ps", worst(run[f"{clock}_ps"] for run in before.values()))
        show(f"duty_error_{clock}_nominal_ps", abs(nominal_last[f"{clock}_ps"]))
    show("spacing_error_worst_ps", worst(run["spacing_ps"] for run in after.values()))
    show("spacing_error_start_worst_ps", worst(run["spacing_ps"] for run in before.values()))
    show("spacing_error_nominal_ps", abs(nominal_last["spacing_ps"]))
    show("duty_common_worst_ps", worst((run["clk_ps"] + run["clkb_ps"]) / 2 for run in after.values()))
    show("duty_difference_worst_ps", worst((run["clk_ps"] - run["clkb_ps"]) / 2 for run in after.values()))
    show("search_miss_worst_mv", worst(misses(run)[0] for run in after.values()) * 1e3)
    show("search_common_miss_worst_mv", worst(misses(run)[1] for run in after.values()) * 1e3)
    show("integrator_offset_worst_mv", worst(run["target"] for run in after.values()) * 1e3)
    show("common_integrator_offset_worst_mv", worst(run["common_target"] for run in after.values()) * 1e3)
    show("samples", len(seeds))
    offsets = np.concatenate([values for values, _ in applied])
    fins = np.concatenate([counts for _, counts in applied])
    show("vt_sigma_one_fin_mv", mismatch.sigma_one_fin(offsets, fins) * 1e3)
    show("devices_per_seed", len(offsets) / len(seeds))
    show("cpu_s", cpu_seconds())


if __name__ == "__main__":
    main()
