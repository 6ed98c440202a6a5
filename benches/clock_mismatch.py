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
from isspeak import mismatch, offset, spice  # noqa: E402

DECK = ROOT / "benches" / "clock_path.sp"
PERIOD = 125e-12

# cells whose transistors carry mismatch; the transmitter, package and pad stay nominal
MISMATCHED = ("bias", "reference_ladder", "clock_receiver", "strongarm")

# Blocks solved at DC for each seed: the bias and the duty integrator, whose nodes settle over
# nanoseconds. Everything else starts from the nominal path's state.
STATIC = ("bias",)
INTEGRATOR = "integrator_cell"

# integrator offset: held output differences, first input step, secant steps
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
STOP = SETTLE + (PERIODS + 1) * PERIOD + 20e-12
FIRST_SLOPE = 1.6
NOMINAL_RUNS = 5
SEED_RUNS = 6
MIN_RUNS = 2

# A search ends once its input is this close to the integrator's offset, 0.09 ps of each clock's
# half period at 8 GHz; one that ends further out fails.
SETTLED_V = 1e-3

SEARCH = re.compile(r"^search run (\d+) preset (\S+) input (\S+) target (\S+) clk (\S+) clkb (\S+)\s*$")
FIELDS = ("preset", "input", "target", "clk_ps", "clkb_ps")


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
        """Return (fixture lines, fixture instance, receiver instance name): the clock receiver's duty
        integrator in a subcircuit under the receiver's instance name, so its devices keep their paths."""
        receivers = self.instances("clock_receiver")
        if len(receivers) != 1:
            raise ValueError("clock path deck: more than one clock receiver")
        words = receivers[0].split()
        header, body = self.cells["clock_receiver"]
        ports = dict(zip([port.lower() for port in header[1:] if "=" not in port], words[1:]))
        inner = [line for line in body if line.split()[0][0].lower() == "x"
                 and mismatch.instance_cell(line.split(), self.cells) == INTEGRATOR]
        if len(inner) != 1:
            raise ValueError(f"clock receiver: {len(inner)} duty integrators")
        fixture = [".subckt integrator_fixture avg_p avg_n corr_p corr_n vdd vss bias", inner[0],
                   ".ends integrator_fixture"]
        instance = f"{words[0]} avg_p avg_n corr_p corr_n {ports['vdd']} 0 {ports['bias']} integrator_fixture"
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
    """The bias and the duty integrator at DC, with the seed's draws at the clock path's paths.

    The integrator's inputs come through the duty filters' 50 kohm about vdd/2, and its output
    difference is held through 10 kohm at each of HELD_PRESETS while its own common-mode feedback sets
    the common mode. A secant over the input difference finds the offset at which the held outputs
    draw no current, which is where the loop settles. The node voltages of the last operating point
    are printed for the transient runs to start from.
    """
    fixture, instance, _ = circuit.integrator()
    top = "\n".join([*(line for cell in STATIC for line in circuit.instances(cell)), instance])
    if seed is None:
        body = "\n".join([*fixture, top])
    else:
        body, _ = mismatch.mismatched(top, [*circuit.texts(), "\n".join(fixture)], seed)
    control = ["set num_threads=1"]
    for number, held in enumerate(HELD_PRESETS):
        control += [f"alterparam preset = {held}", "let diff_before = 0", "let current_before = 0", "let diff_now = 0"]
        for step in range(OFFSET_STEPS):
            solve = ["alterparam offset_diff = $&diff_now", "reset", "op", "let current_now = v(hold) - v(corr_p)"]
            if step < 2:
                control += solve
            else:
                # Skip a step under 1 uV, because a fresh operating point at ff can fail to converge
                # where the last one did.
                control += ["if abs(diff_now - diff_before) > 1e-6", *(f"  {line}" for line in solve), "else",
                            "  let current_now = current_before", "end"]
            control += [f'echo "offset step {number} {step} $&diff_now $&current_now"']
            if step == 0:
                control += [f"let diff_next = {OFFSET_PROBE}"]
            else:
                control += ["let diff_next = diff_now",
                            "if current_now <> current_before",
                            "  let diff_next = diff_now - current_now * (diff_now - diff_before) / "
                            "(current_now - current_before)",
                            "end"]
            control += ["let diff_before = diff_now", "let current_before = current_now", "let diff_now = diff_next"]
        control += [f'echo "offset_{number} = $&diff_before"']
    return "\n".join([
        *header_lines(f"Clock path's bias and duty integrator{'' if seed is None else f', seed {seed}'}",
                      header, netlist),
        *(line for line in circuit.nominal if line[0].lower() == "v"),
        ".param offset_diff=0 preset=0",
        "Vavg_p avg_source_p 0 {vdd/2+offset_diff/2}",
        "Vavg_n avg_source_n 0 {vdd/2-offset_diff/2}",
        "Ravg_p avg_source_p avg_p {50k*res_scale}",
        "Ravg_n avg_source_n avg_n {50k*res_scale}",
        "Vhold hold corr_n {preset}",
        "Rhold hold corr_p 10k",
        # A 1 Gohm path from each output to 9/14 vdd lets the operating point converge at ff and
        # loads the held difference with 75 pA at most.
        "Vcommon common 0 {9/14*vdd}",
        "Rcommon_p corr_p common 1g",
        "Rcommon_n corr_n common 1g",
        # With the integrator cell's 32-fin stacks, seeds 1 and 4 at ff found no operating point until
        # every node had a 10 Gohm shunt, which leaks under 50 pA and moved seed 4's offset by 4 uV
        # against 100 Gohm.
        ".options rshunt=1e10",
        body,
        ".control", *control, "print all", ".endc", ".end", "",
    ])


def static_state(circuit, log):
    """Return ({node: value} of the bias and the integrator, offsets at HELD_PRESETS) from a static log.

    Each offset must have moved less than 0.1 mV (0.01 ps of duty) over its last secant step. The
    integrator's outputs are given about their common mode at the last operating point, with the
    preset as their difference.
    """
    offsets = []
    for number in range(len(HELD_PRESETS)):
        steps = re.findall(rf"^offset step {number} \d+ (\S+) \S+\s*$", log, re.M)
        if len(steps) != OFFSET_STEPS:
            raise ValueError(f"offset search {number}: {len(steps)} of {OFFSET_STEPS} steps")
        values = [float(value) for value in steps]
        final = spice.figures(log, [f"offset_{number}"])[f"offset_{number}"]
        if abs(values[-1] - values[-2]) > 1e-4 or final != values[-1]:
            raise ValueError(f"offset search {number} did not converge: {values}")
        offsets.append(final)
    _, _, receiver = circuit.integrator()
    instances = [line.split() for cell in STATIC for line in circuit.instances(cell)]
    prefixes = tuple(f"{words[0].lower()}." for words in instances) + (f"{receiver}.",)
    nets = {word.lower() for words in instances for word in words[1:-1] if "=" not in word} - circuit.supplies - {"0"}
    nodes = {}
    for name, value in re.findall(r"^(\S+) = (\S+)\s*$", log, re.M):
        name = name.lower()
        if "#" not in name and (name.startswith(prefixes) or name in nets):
            nodes[name] = float(value)
    if nets - set(nodes) or not any(name.startswith(f"{receiver}.") for name in nodes):
        raise ValueError(f"static blocks: nodes {sorted(nets - set(nodes))} or the integrator's not printed")
    outputs = dict(re.findall(r"^(corr_[pn]) = (\S+)\s*$", log, re.M))
    if len(outputs) != 2:
        raise ValueError("static blocks: integrator outputs not printed")
    common = (float(outputs["corr_p"]) + float(outputs["corr_n"])) / 2
    for side, sign in (("p", "+"), ("n", "-")):
        nodes[f"{receiver}.corr_{side}"] = f"{{{common:.6f}{sign}preset/2}}"
    return nodes, offsets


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


def initial_lines(circuit, nodes, static, offsets):
    """.ic lines: the deck's presets, over them the saved state, the deck's presets that follow the
    integrator's preset, and the seed's DC state of the bias and integrator. The duty filters start at
    vdd/2 about the integrator's offset at the preset, so the integrator starts at rest."""
    slope = (offsets[1] - offsets[0]) / (HELD_PRESETS[1] - HELD_PRESETS[0])
    target = f"({offsets[0]:.6e}+({slope:.6e})*(preset-({HELD_PRESETS[0]})))"
    values = dict(circuit.initial)
    values.update({node: f"{value:.6g}" for node, value in nodes.items()})
    values.update({node: value for node, value in circuit.initial.items() if "preset" in value})
    values.update({node: value if isinstance(value, str) else f"{value:.6g}" for node, value in static.items()})
    filters = [node for node in circuit.initial if re.fullmatch(r".*\.avg_[pn]", node)]
    if len(filters) != 2:
        raise ValueError("clock path deck: duty filter presets not found")
    for node in filters:
        values[node] = f"{{vdd/2{'+' if node.endswith('_p') else '-'}{target}/2}}"
    return [f".ic v({node})={value}" for node, value in values.items()]


def saving_deck(title, circuit, header, netlist, lines, preset, stop):
    """A nominal run of the clock path that writes its last point as an ASCII raw file."""
    return "\n".join([
        *header_lines(title, header, netlist),
        *lines,
        ".options klu",
        ".control",
        "set num_threads=1",
        f"alterparam preset = {preset:.6e}",
        "reset",
        f"tran {TIME_STEP:.3g} {stop:.4g} {stop - 2e-12:.4g} {MAX_STEP:.3g} uic",
        "set filetype=ascii",
        "write state.raw",
        ".endc", ".end", "",
    ])


def search_lines(offsets, runs, first_slope):
    """Control lines of the preset search, whose target is the integrator's offset at the preset.

    The first run is at zero correction, the second steps by first_slope and the rest follow the
    secant. Runs past MIN_RUNS are made only while the last input misses the target by more than
    SETTLED_V. The settled input is the difference of the clocks' means over whole periods, which is
    what the duty filters settle to.
    """
    slope = (offsets[1] - offsets[0]) / (HELD_PRESETS[1] - HELD_PRESETS[0])
    measures = []
    for clock, start in (("clk", f"td={SETTLE:.4g}"), ("clkb", "td=clk_rise_1")):
        for number in range(1, PERIODS + 1):
            measures += [f"  meas tran {clock}_rise_{number} when v({clock})=half rise={number} {start}",
                         f"  meas tran {clock}_fall_{number} when v({clock})=half fall={number} td={clock}_rise_1"]
    high = {clock: " + ".join(f"({clock}_fall_{number} - {clock}_rise_{number})" for number in range(1, PERIODS + 1))
            for clock in ("clk", "clkb")}
    return [
        "let preset_now = 0", "let preset_before = 0", "let miss_before = 0", "let miss_now = 1", "let run = 0",
        f"while run < {runs}",
        f"  if run ge {MIN_RUNS}",
        f"    if abs(miss_now) le {SETTLED_V}",
        "      break",
        "    end",
        "  end",
        "  alterparam preset = $&preset_now",
        "  reset",
        f"  tran {TIME_STEP:.3g} {STOP:.4g} 0 {MAX_STEP:.3g} uic",
        *measures,
        f"  meas tran clk_rise_end when v(clk)=half rise={PERIODS + 1} td={SETTLE:.4g}",
        "  meas tran mean_clk avg v(clk) from=clk_rise_1 to=clk_rise_end",
        "  meas tran mean_clkb avg v(clkb) from=clk_rise_1 to=clk_rise_end",
        f"  let period = (clk_rise_end - clk_rise_1) / {PERIODS}",
        f"  let clk_ps = (({high['clk']}) / {PERIODS} - period / 2) * 1e12",
        f"  let clkb_ps = (({high['clkb']}) / {PERIODS} - period / 2) * 1e12",
        "  let input_now = mean_clk - mean_clkb",
        f"  let target_now = {offsets[0]:.6e} + ({slope:.6e}) * (preset_now - ({HELD_PRESETS[0]}))",
        "  let miss_now = input_now - target_now",
        '  echo "search run $&run preset $&preset_now input $&input_now target $&target_now clk $&clk_ps clkb $&clkb_ps"',
        "  if run = 0",
        f"    let preset_next = preset_now - miss_now / {first_slope:.6e}",
        "  else",
        # Keep a preset that already meets the target within 10 uV, because two such runs can read
        # the same input and the secant would divide by zero.
        "    let preset_next = preset_now",
        "    if abs(miss_now) > 1e-5",
        "      let preset_next = preset_now - miss_now * (preset_now - preset_before) / (miss_now - miss_before)",
        "    end",
        "  end",
        "  let preset_before = preset_now",
        "  let miss_before = miss_now",
        "  let preset_now = preset_next",
        "  let run = run + 1",
        "end",
    ]


def search_deck(circuit, header, netlist, seed, saved, static, offsets, runs, first_slope):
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
        *initial_lines(circuit, nodes, static, offsets),
        ".options klu",
        ".control",
        "set num_threads=1",
        *search_lines(offsets, runs, first_slope),
        *mismatch.readback(devices),
        ".endc", ".end", "",
    ])
    return text, devices


def search_runs(log):
    """Return the search runs of a log in order; raise on a gap, an unparsed line or a first run
    that is not at zero correction."""
    runs = []
    for line in re.findall(r"^search run.*$", log, re.M):
        match = SEARCH.match(line)
        if not match or int(match[1]) != len(runs):
            raise ValueError(f"search line out of order or unparsed: {line!r}")
        try:
            values = [float(match[k]) for k in range(2, 7)]
        except ValueError:
            raise ValueError(f"unparsed search line {line!r}") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"non-finite value in {line!r}")
        runs.append(dict(zip(FIELDS, values)))
    if len(runs) < MIN_RUNS:
        raise ValueError(f"{len(runs)} search runs, at least {MIN_RUNS} expected")
    if runs[0]["preset"] != 0:
        raise ValueError("the first search run is not at zero correction")
    return runs


def settled(runs, limit=SETTLED_V):
    """Return the last run of a search; raise unless its input meets the target within limit."""
    last = runs[-1]
    miss = last["input"] - last["target"]
    if not abs(miss) <= limit:
        raise ValueError(f"search ended {miss * 1e3:.3f} mV from the loop's equilibrium")
    return last


def chord(runs):
    """Slope of the miss from the first run to the last."""
    first, last = runs[0], runs[-1]
    if last["preset"] == first["preset"]:
        raise ValueError("the search did not move the preset")
    return ((last["input"] - last["target"]) - (first["input"] - first["target"])) / (last["preset"] - first["preset"])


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

    # bias and duty integrator at DC
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}: bias and duty integrator at DC, nominal and seeds "
        f"{seeds[0]} to {seeds[-1]}")
    names = {seed: "static_nominal" if seed is None else f"static_seed{seed}" for seed in [None, *seeds]}
    logs = spice.run_all(folder, {names[seed]: static_deck(circuit, header, netlist, seed) for seed in names})
    static = {seed: static_state(circuit, logs[names[seed]]) for seed in names}
    for seed, (nodes, offsets) in static.items():
        say(f"{'nominal' if seed is None else f'seed {seed}'}: nbias {nodes['nbias']:.4f} V, integrator offset "
            + ", ".join(f"{value * 1e3:+.2f}" for value in offsets) + " mV at presets "
            + ", ".join(f"{value:+.2f}" for value in HELD_PRESETS) + " V")

    # nominal state at zero correction
    say(f"nominal path from the deck's presets over {FIRST_STOP * 1e9:.2f} ns")
    lines = [*circuit.nominal, *circuit.varied, *initial_lines(circuit, {}, *static[None])]
    spice.run(folder, "state_first", saving_deck("Clock path, nominal start", circuit, header, netlist, lines, 0.0,
                                                 FIRST_STOP))
    first = state(circuit, read_raw(folder / "state_first" / "state.raw"))

    # nominal search
    say("nominal preset search")
    text, _ = search_deck(circuit, header, netlist, None, first, *static[None], NOMINAL_RUNS, FIRST_SLOPE)
    nominal = search_runs(spice.run(folder, "search_nominal", text))
    nominal_last = settled(nominal)
    slope = chord(nominal)
    say(f"nominal: preset {nominal_last['preset'] * 1e3:+.2f} mV after {len(nominal)} runs, clk "
        f"{nominal_last['clk_ps']:+.3f} ps, clkb {nominal_last['clkb_ps']:+.3f} ps, chord {slope:.3f}")

    # nominal state at the nominal equilibrium
    say(f"nominal path at its equilibrium over {SECOND_STOP * 1e9:.2f} ns")
    lines = [*circuit.started(first[1]), *circuit.varied, *initial_lines(circuit, first[0], *static[None])]
    spice.run(folder, "state_second", saving_deck("Clock path, nominal equilibrium", circuit, header, netlist, lines,
                                                  nominal_last["preset"], SECOND_STOP))
    second = state(circuit, read_raw(folder / "state_second" / "state.raw"))

    # seeds
    say(f"preset search of each seed, {MIN_RUNS} to {SEED_RUNS} runs")
    decks, devices = {}, {}
    for seed in seeds:
        decks[f"search_seed{seed}"], devices[seed] = search_deck(circuit, header, netlist, seed, second, *static[seed],
                                                                 SEED_RUNS, slope)
    logs = spice.run_all(folder, decks)
    before, after, applied = {}, {}, []
    for seed in seeds:
        log = logs[f"search_seed{seed}"]
        runs = search_runs(log)
        before[seed], after[seed] = runs[0], settled(runs)
        applied.append(mismatch.applied(log, len(devices[seed])))
        say(f"seed {seed}: zero correction clk {runs[0]['clk_ps']:+.3f}, clkb {runs[0]['clkb_ps']:+.3f} ps; after "
            f"{len(runs)} runs preset {after[seed]['preset'] * 1e3:+.2f} mV, input "
            f"{(after[seed]['input'] - after[seed]['target']) * 1e3:+.3f} mV from the target, clk "
            f"{after[seed]['clk_ps']:+.3f} ps, clkb {after[seed]['clkb_ps']:+.3f} ps")

    # figures
    for clock in ("clk", "clkb"):
        show(f"duty_error_{clock}_worst_ps", worst(run[f"{clock}_ps"] for run in after.values()))
        show(f"duty_error_{clock}_open_worst_ps", worst(run[f"{clock}_ps"] for run in before.values()))
        show(f"duty_error_{clock}_nominal_ps", abs(nominal_last[f"{clock}_ps"]))
    # The loop nulls the difference of the clocks' duty cycles, so it leaves their common part.
    show("duty_common_worst_ps", worst((run["clk_ps"] + run["clkb_ps"]) / 2 for run in after.values()))
    show("duty_difference_worst_ps", worst((run["clk_ps"] - run["clkb_ps"]) / 2 for run in after.values()))
    show("search_miss_worst_mv", worst(run["input"] - run["target"] for run in after.values()) * 1e3)
    show("integrator_offset_worst_mv", worst(run["target"] for run in after.values()) * 1e3)
    show("samples", len(seeds))
    offsets = np.concatenate([values for values, _ in applied])
    fins = np.concatenate([counts for _, counts in applied])
    show("vt_sigma_one_fin_mv", mismatch.sigma_one_fin(offsets, fins) * 1e3)
    show("devices_per_seed", len(offsets) / len(seeds))
    show("cpu_s", cpu_seconds())


if __name__ == "__main__":
    main()
