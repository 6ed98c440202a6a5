"""Lane decks for ngspice."""

import re
from pathlib import Path

from .prbs import prbs, pwl_card, pwl_points

ROOT = Path(__file__).resolve().parents[1]

LEAF_CELLS = [
    "tx_launch", "tx_driver", "tx_pad", "package_channel", "package_trace", "rx_pad", "bias", "reference_ladder",
    "input_stage", "la_stage", "peak_detector", "sat_comparator", "tap_mux", "activity_hold", "integrator_cell",
    "duty_sense", "delay_line", "cml_to_cmos", "clock_buffer", "strongarm",
]
SHARED_PARENTS = ["transmitter", "integrator", "clock_receiver"]
OWN_PARENTS = ["receiver", "lane"]

UI = 62.5e-12

# The TX die's clock launches the forwarded clock this long after the data. At tt, launch code 1
# and delay code 8 it puts the sampling instant on the eye centre at the sampler input, with clk's
# sampler on the even bits. It was set as the mean of clk's and clkb's instants while the duty
# integrator still started at zero correction and left them 0.1 UI apart.
CLOCK_OFFSET = 59.3e-12
EDGE = 15e-12
START = 100e-12
WARMUP = 32
COMPARED = 127
LATENCY_BITS = 8
SENT_BITS = WARMUP + COMPARED + LATENCY_BITS + 3
STOP = START + (SENT_BITS - 1) * UI
STEP = 0.5e-12

# The logic enables activity_hold only after training, with data at the samplers. Enabled from the
# start, it holds the loop from 0.5 ns, before the first decided bits, and releases it inside the
# compared window, so the lane enables it four bits after the first bits are decided.
ENABLE_AT = START + (LATENCY_BITS + 4) * UI

# victim PRBS7, aggressors PRBS9 from two seeds, all launched in step
VICTIM = prbs(7, SENT_BITS)
AGGRESSOR_1 = prbs(9, SENT_BITS, seed=0x1FF)
AGGRESSOR_2 = prbs(9, SENT_BITS, seed=0x0B5)
CLOCK = [1 - n % 2 for n in range(SENT_BITS)]

SUPPLIES = {"vtx": "vdd_tx", "vrx": "vdd_rx", "vctx": "vdd_ctx", "vcrx": "vdd_crx", "vagg": "vdd_agg"}
COUNTED = ["vtx", "vrx", "vctx", "vcrx"]

PROBES = {
    "sampler_p": "xlane.sa_p", "sampler_n": "xlane.sa_n",
    "tap1_p": "xlane.xreceiver.s1_p", "tap1_n": "xlane.xreceiver.s1_n",
    "pad": "xlane.rx_v", "clock_pad": "xlane.rx_clk",
    "clk": "xlane.clk", "clkb": "xlane.clkb",
    "q_even": "q_even", "qb_even": "qb_even", "q_odd": "q_odd", "qb_odd": "qb_odd",
    "run_hold": "run_hold",
    "corr_p": "xlane.xreceiver.corr_p", "corr_n": "xlane.xreceiver.corr_n",
    "duty_p": "xlane.xclock.corr_p", "duty_n": "xlane.xclock.corr_n",
}


def subcircuits(text):
    """Return the names of the subcircuits defined in a netlist."""
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def sources(netlist):
    """Return the parents to include after the cell netlist.

    Every leaf cell must be in the netlist as a transistor schematic, so a missing one fails.
    """
    defined = subcircuits(Path(netlist).read_text())
    absent = [cell for cell in LEAF_CELLS if cell not in defined]
    if absent:
        raise ValueError(f"leaf cells missing from the netlist: {', '.join(absent)}")
    files = [ROOT / "hierarchy" / f"{parent}.sp" for parent in SHARED_PARENTS + OWN_PARENTS]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"missing netlists {missing}")
    return files


def ports(text, name):
    """Return the port list of a subcircuit, continuation lines and parameters removed."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\s*\.subckt\s+{name}\s+(.*)$", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return [word for word in match[1].split() if "=" not in word and word.lower() != "params:"]


def instance_nets(files, netlist, parent, cell, names):
    """Return the nets that a parent ties to the named ports of its instances of cell."""
    texts = {path.stem: path.read_text() for path in files}
    order = ports(Path(netlist).read_text() + "\n".join(texts.values()), cell)
    body = re.sub(r"\n\+", " ", texts[parent])
    nets = []
    for line in body.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1].lower() == cell:
            nets += [words[1:-1][order.index(name)] for name in names]
    if not nets:
        raise ValueError(f"{parent} holds no {cell}")
    return nets


def presets(files, netlist):
    """Return the receiver nodes whose operating point starts the lane, and the clock receiver's slow nodes
    with their start values as shares of vdd.

    The clock path has no DC solution that ngspice finds, so the lane starts with uic. Every slow
    node is preset: the data receiver's from the operating-point pass, the clock receiver's bias and
    reference alike, its duty, mean and half-supply filters at vdd/2 and its integrators at their
    common mode.
    """
    receiver = ["nbias", "vref", *instance_nets(files, netlist, "receiver", "integrator", ["out_p", "out_n"]),
                *instance_nets(files, netlist, "receiver", "peak_detector", ["peak_p", "peak_n", "peak_ref"])]
    clock = {
        **dict.fromkeys(instance_nets(files, netlist, "clock_receiver", "duty_sense",
                                      ["avg_p", "avg_n", "mean", "half"]), 1 / 2),
        **dict.fromkeys(instance_nets(files, netlist, "clock_receiver", "integrator_cell", ["out_p", "out_n"]), 9 / 14),
    }
    return [f"xreceiver.{net}" for net in receiver], {f"xclock.{net}": value for net, value in clock.items()}


def integrators(files, netlist):
    """Return the output pairs (positive, negative) of the data integrator, the duty integrator and the
    duty trim integrator. The duty integrator's input is the duty sense's avg_p and the trim
    integrator's its half."""
    data = instance_nets(files, netlist, "receiver", "integrator", ["out_p", "out_n"])
    cells = instance_nets(files, netlist, "clock_receiver", "integrator_cell", ["int_p", "out_p", "out_n"])
    cells = {cells[k]: tuple(f"xclock.{net}" for net in cells[k + 1:k + 3]) for k in range(0, len(cells), 3)}
    inputs = instance_nets(files, netlist, "clock_receiver", "duty_sense", ["avg_p", "half"])
    if len(cells) != 2 or set(cells) != set(inputs):
        raise ValueError(f"clock receiver: integrator inputs {sorted(cells)}, expected {inputs}")
    return tuple(f"xreceiver.{net}" for net in data), cells[inputs[0]], cells[inputs[1]]


# activity_hold's timers, started as if a transition had just passed, so run_hold starts low
ACTIVITY_TIMERS = ["xactivity.idle_timer", "xactivity.release_timer"]


def start_values(operating_point, clock, pairs, trained, vdd):
    """Return the lane's start voltages from the operating point and the trained corrections.

    The data integrator's outputs sit at the operating point's common mode, corr_v apart, the duty
    integrator's at its own common mode, duty_corr_v apart, and the trim integrator's duty_trim_v
    apart. The clock receiver's bias and reference take the data receiver's values, and
    activity_hold's timers start at vdd.
    """
    values = dict(operating_point)
    values.update(dict.fromkeys(ACTIVITY_TIMERS, vdd))
    values.update({node: share * vdd for node, share in clock.items()})
    values["clock_bias"] = operating_point["xreceiver.nbias"]
    values["clock_ref"] = operating_point["xreceiver.vref"]
    for (positive, negative), key in zip(pairs, ("corr_v", "duty_corr_v", "duty_trim_v"), strict=True):
        middle = (values[positive] + values[negative]) / 2
        values[positive] = middle + trained[key] / 2
        values[negative] = middle - trained[key] / 2
    return values


def includes(header, netlist, files):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    return "\n".join(lines + [f'.include "{path}"' for path in files])


def supplies():
    return "\n".join(f"V{name[1:]} {net} 0 {{vdd}}" for name, net in SUPPLIES.items())


def controls(tap=1, ladder=8, phase=8, launch=1, activity=True, enable_at=None):
    """Static control levels through 1 kohm from their own supply.

    With activity, activity_hold is enabled as after training, from the start or, with enable_at,
    by an edge at that time. Without it the deck holds no activity_hold, and tap_mux's run_hold
    input is tied low instead.
    """
    ranges = {"tap": (tap, 1, 4), "ladder": (ladder, 0, 15), "phase": (phase, 0, 15), "launch": (launch, 0, 3)}
    for name, (value, low, high) in ranges.items():
        if not (isinstance(value, int) and low <= value <= high):
            raise ValueError(f"{name} code {value!r} outside {low} .. {high}")
    lines = ["Vctl ctl 0 {vdd}"]
    levels = {"tap1": (tap - 1) >> 1 & 1, "tap0": (tap - 1) & 1, "hold": 0, "clear": 0}
    if not activity:
        levels["run_hold"] = 0
    elif enable_at is None:
        levels["activity_enable"] = 1
    else:
        points = [(0.0, 0.0), (enable_at, 0.0), (enable_at + EDGE, "vdd")]
        lines += [pwl_card("Venable", "enable_source", "0", points), "Rctl_activity_enable enable_source activity_enable 1k"]
    levels.update({f"code{k}": ladder >> k & 1 for k in range(4)})
    levels.update({f"phase{k}": phase >> k & 1 for k in range(4)})
    levels.update({f"launch{k}": launch >> k & 1 for k in range(2)})
    for net, level in levels.items():
        lines.append(f"Rctl_{net} {net} {'ctl' if level else '0'} 1k")
    return "\n".join(lines)


def data_source(name, bits, start):
    points = pwl_points(bits, UI, EDGE, start, 0.0, "vdd")
    return pwl_card(f"V{name}", f"src_{name}", "0", points) + f"\nR{name} src_{name} {name} 50"


def transient(header, netlist, files, start_values, trained, quiet, waveform):
    """Return the lane's transient deck at the trained codes."""
    aggressors = ([1] * SENT_BITS, [1] * SENT_BITS) if quiet else (AGGRESSOR_1, AGGRESSOR_2)
    saves = [f"v({node})" for node in PROBES.values()] + [f"i({name})" for name in SUPPLIES]
    lines = [
        "* Lane transient, aggressors " + ("quiet" if quiet else "switching"),
        includes(header, netlist, files),
        "",
        "* supplies, one a domain",
        supplies(),
        "",
        "* data and clock, 50 ohm sources with 15 ps edges",
        data_source("data_v", VICTIM, START),
        data_source("data_a1", aggressors[0], START),
        data_source("data_a2", aggressors[1], START),
        data_source("data_clk", CLOCK, START + CLOCK_OFFSET),
        "",
        f"* tap {trained['tap']}, ladder code {trained['offset_code']}, delay code {trained['phase_code']}, "
        f"launch code {trained['launch_code']}, loop running",
        controls(trained["tap"], trained["offset_code"], trained["phase_code"], trained["launch_code"],
                 enable_at=ENABLE_AT),
        "",
        "xlane data_v data_a1 data_a2 data_clk q_even qb_even q_odd qb_odd tap1 tap0 hold clear",
        "+ activity_enable run_hold",
        "+ code3 code2 code1 code0 phase3 phase2 phase1 phase0 launch1 launch0",
        "+ vdd_tx vdd_rx vdd_ctx vdd_crx vdd_agg 0 lane",
        "",
        "* deserializer inputs on the latch outputs, the logic's status input on run_hold",
        *(f"Cload_{net} {net} 0 {{1.5f*cap_scale}}" for net in ("q_even", "qb_even", "q_odd", "qb_odd", "run_hold")),
        "",
        "* slow nodes preset, the rest start from zero",
        *(f".ic v(xlane.{node})={volts:.6f}" for node, volts in start_values.items()),
        "",
        ".options klu",
        f".tran {STEP * 1e12:g}p {STOP * 1e12:.1f}p 0 1p uic",
        ".control",
        "save " + " ".join(saves),
        "run",
        "linearize",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {waveform} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_point(header, netlist, files, nodes):
    """Return a deck that solves the data offset loop with the pad at its mid-level and prints the nodes.

    The saturation comparators are left out of this pass, because their latches give ngspice three
    DC solutions to choose from and they draw no DC current from the peak nodes.
    """
    body = re.sub(r"\n\+", " ", (ROOT / "hierarchy" / "lane.sp").read_text())
    receiver = [line for line in body.splitlines() if line.split()[:1] == ["xreceiver"]]
    if len(receiver) != 1:
        raise ValueError("the lane holds no single xreceiver instance")
    instance = " ".join("0" if word == "vss" else word for word in receiver[0].split())
    own = (ROOT / "hierarchy" / "receiver.sp").read_text().splitlines()
    lines = [
        "* Data offset loop at the mid-level",
        includes(header, netlist, [path for path in files if path.stem not in OWN_PARENTS]),
        *(line for line in own[1:] if not line.lower().startswith("xsat")),
        "",
        "Vrx vdd_rx 0 {vdd}",
        "",
        "* line held halfway between one and zero, 5/7 vdd behind 50 ohm",
        "Vline_v line_v 0 {5*vdd/7}",
        "Rline_v line_v rx_v 50",
        "xpad_v rx_v vdd_rx 0 rx_pad",
        "",
        controls(activity=False),
        "",
        instance,
        "",
        ".control",
        "op",
        "print " + " ".join(f"v({node})" for node in nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
