#!/usr/bin/env python3
"""Results tables from a sign-off run."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "isspeak.toml"
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.rst"

COLUMNS = ["row", "where", "value", "unit", "netlist"]
# "configured" for a bench with no cells, "schematic" for one that simulates the listed cells
NETLISTS = {"configured", "schematic"}
VERDICTS = {"PASS", "OPEN", "FAIL"}
COUNTS = {"flag", "errors", "bits", "outputs", "cases", "failures", "violations", "samples", "values", "code"}
UNITS = {"us": "µs"}
DASH = "—"
NO_FIGURE = "no figure"

MARKERS = {
    "md": re.compile(r"<!-- (begin|end) tables\.py ([a-z0-9-]+) -->"),
    "rst": re.compile(r"\.\. (begin|end) tables\.py ([a-z0-9-]+)"),
}


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    stretch: bool
    locked: bool
    no_corners: bool


@dataclass
class Line:
    label: str
    kind: str
    rows: tuple


@dataclass
class Table:
    name: str
    style: str
    columns: list
    lines: list
    absent: str
    first: str = "Figure"


def corner_columns(corners=("tt", "ss", "ff")):
    return [(corner, corner, 0) for corner in corners]


def lines(*entries):
    return [Line(label, kind, (row,) if isinstance(row, str) else tuple(row)) for row, label, kind in entries]


# README results, every row of the configuration
RESULTS = Table("results", "md", corner_columns(), lines(
    ("prbs", "PRBS7 bit errors, both aggressors switching, trained codes", "schematic"),
    ("prbs_bits", "PRBS7 bits compared with those sent", "schematic"),
    ("eye_height", "eye height at the sampler input", "schematic"),
    ("model_agreement", "model against transistors, eye height at the sampler input", "model against schematic"),
    ("model_agreement_tap1", "model against transistors, eye height at tap 1", "model against schematic"),
    ("eye_width", "eye width at the sampler input", "schematic"),
    ("eye_height_tap1", "eye height at tap 1", "schematic"),
    ("model_eye_height", "model's eye height at the sampler input", "model"),
    ("model_eye_height_tap1", "model's eye height at tap 1", "model"),
    ("model_eye_width", "model's eye width at the sampler input", "model"),
    ("sampling_offset", "trained sampling instant from the transistor eye's centre",
     "schematic at the model's codes"),
    ("energy", "energy, driver through samplers with the clock path", "schematic"),
    ("energy_every_corner", "energy at every corner, driver through samplers with the clock path", "schematic"),
    ("aggressor_closure", "eye closed by the aggressors at tap 1", "schematic"),
    ("preset_distance", "data integrator's preset from the loop's equilibrium, at the pad", "schematic"),
    ("preset_distance_duty", "duty integrator's preset from the loop's equilibrium", "schematic"),
    ("trained_tap", "trained tap", "model"),
    ("trained_launch_code", "trained launch code", "model"),
    ("trained_phase_code", "trained phase code", "model"),
    ("trained_slip", "trained slip", "model"),
    ("eye_height_wire2x", "eye height at the sampler input, every wire load doubled", "schematic"),
    ("eye_width_wire2x", "eye width at the sampler input, every wire load doubled", "schematic"),
    ("settle_time", "settle time of a 10 mV input offset step", "model"),
    ("settle_time_tap4", "settle time of a 0.5 mV input offset step on tap 4 at 3% of the swing", "model"),
    ("loop_tau_agreement", "model's loop time constant against the transistor loop's, tap 1",
     "model against schematic"),
    ("loop_tau_tap1", "closed transistor loop's time constant, tap 1", "schematic"),
    ("loop_tau_tap1_ss_cold", "closed transistor loop's time constant, tap 1, ss at −20 °C", "schematic"),
    ("residual_offset", "residual offset after the loop, worst of the seeds, both inputs and both samplers",
     "schematic with mismatch"),
    ("residual_offset_wire2x", "residual offset after the loop, every wire load doubled", "schematic with mismatch"),
    ("mismatch_sigma", "threshold sigma applied, read back and scaled to one fin", "schematic with mismatch"),
    ("offset_systematic", "residual offset with no mismatch", "schematic"),
    ("offset_sigma_full", "sigma of the residual offset, full input on tap 1", "schematic with mismatch"),
    ("offset_term_integrator_full", "integrator's term of the offset at the pad, tap 1", "schematic with mismatch"),
    ("offset_term_chain_full", "chain's and detectors' term of the offset at the pad, tap 1", "schematic with mismatch"),
    ("offset_term_sampler_full", "samplers' term of the offset at the pad, tap 1", "schematic with mismatch"),
    ("offset_sigma_small", "sigma of the residual offset, small input on tap 4", "schematic with mismatch"),
    ("offset_term_integrator_small", "integrator's term of the offset at the pad, tap 4", "schematic with mismatch"),
    ("offset_term_chain_small", "chain's and detectors' term of the offset at the pad, tap 4", "schematic with mismatch"),
    ("offset_term_sampler_small", "samplers' term of the offset at the pad, tap 4", "schematic with mismatch"),
    ("offset_cpu", "offset bench's CPU time", "schematic with mismatch"),
    ("mismatch_samples", "mismatch seeds", "schematic with mismatch"),
    ("duty_clk_mismatch", "clk half-period error over the mismatch seeds, duty loops closed",
     "schematic with mismatch"),
    ("duty_clkb_mismatch", "clkb half-period error over the mismatch seeds, duty loops closed",
     "schematic with mismatch"),
    ("spacing_mismatch", "clk to clkb rising-edge spacing from a UI over the mismatch seeds",
     "schematic with mismatch"),
    ("hold_limit", "hold that keeps the held correction within 1 mV at the pad", "schematic"),
    ("activity_latency_min", "activity hold's idle latency, shorter of the two idle levels", "schematic"),
    ("activity_latency_max", "activity hold's idle latency, longer of the two idle levels", "schematic"),
    ("activity_release_min", "activity hold's release after an idle, shorter of the two", "schematic"),
    ("activity_release_max", "activity hold's release after an idle, longer of the two", "schematic"),
    ("activity_held_fraction", "activity hold high over one PRBS7 period", "schematic"),
    ("activity_disabled", "activity hold's output over an idle with enable low", "schematic"),
    ("activity_supply_current", "activity hold's supply current under PRBS7", "schematic"),
    ("run_hold_fraction", "activity hold high over the lane's compared PRBS7 window", "schematic"),
    ("channel_loss", "victim channel loss at 8 GHz, pads excluded", "ngspice AC"),
    ("driver_swing", "driver's swing at the terminated receive pad", "schematic"),
    ("ladder_step_min", "smallest step of the reference ladder", "schematic"),
    ("ladder_step_max", "largest step of the reference ladder", "schematic"),
    ("ladder_code0", "ladder code 0 from the ladder's centre", "schematic"),
    ("ladder_code15", "ladder code 15 from the ladder's centre", "schematic"),
    ("driver_swing_ss_cold", "driver's swing at the terminated receive pad, ss at −20 °C", "schematic"),
    ("ladder_step_min_ss_cold", "smallest step of the reference ladder, ss at −20 °C", "schematic"),
    ("ladder_step_max_ss_cold", "largest step of the reference ladder, ss at −20 °C", "schematic"),
    ("ladder_code0_ss_cold", "ladder code 0 from the ladder's centre, ss at −20 °C", "schematic"),
    ("ladder_code15_ss_cold", "ladder code 15 from the ladder's centre, ss at −20 °C", "schematic"),
    ("saturation_tap1", "sat[1] at the nominal input", "schematic"),
    ("saturation_tap2", "sat[2] at the nominal input", "schematic"),
    ("input_linearity", "input stage's departure from a straight line over ±150 mV", "schematic"),
    ("saturation_tap1_ss_cold", "sat[1] at the nominal input, ss at −20 °C", "schematic"),
    ("saturation_tap2_ss_cold", "sat[2] at the nominal input, ss at −20 °C", "schematic"),
    ("input_linearity_ss_cold", "input stage's departure from a straight line over ±150 mV, ss at −20 °C",
     "schematic"),
    ("delay_range", "delay line range over 15 steps", "schematic"),
    ("delay_step", "delay line's largest step", "schematic"),
    ("delay_monotonic", "delay line monotonic over its 16 codes", "schematic"),
    ("launch_step_min", "smallest launch delay step", "schematic"),
    ("launch_step_max", "largest launch delay step", "schematic"),
    ("launch_monotonic", "launch delay rising with every code", "schematic"),
    ("launch_step_min_ss_cold", "smallest launch delay step, ss at −20 °C", "schematic"),
    ("launch_step_max_ss_cold", "largest launch delay step, ss at −20 °C", "schematic"),
    ("launch_monotonic_ss_cold", "launch delay rising with every code, ss at −20 °C", "schematic"),
    ("duty_clk", "clk duty error, duty loop closed", "schematic"),
    ("duty_clkb", "clkb duty error, duty loop closed", "schematic"),
    ("logic_bench", "logic bench cases failed", "model at the committed parameter sets"),
    ("logic_cases", "logic bench cases run", "model at the committed parameter sets"),
    ("logic_training", "training cases of the logic bench failed", "model at the committed parameter sets"),
    ("logic_training_cases", "training cases of the logic bench run", "model at the committed parameter sets"),
    ("calibration_failure", "cases that training cannot pass and that the logic flags",
     "model at the committed parameter sets"),
    ("logic_loss_of_signal", "dead-line and beyond-reach cases not flagged", "model at the committed parameter sets"),
    ("logic_loss_of_signal_cases", "dead-line and beyond-reach cases run", "model at the committed parameter sets"),
    ("logic_offset_rail", "railed-offset cases not flagged", "model at the committed parameter sets"),
    ("logic_offset_rail_cases", "railed-offset cases run", "model at the committed parameter sets"),
    ("logic_small_input", "small-input cases that did not train to tap 4", "model at the committed parameter sets"),
    ("logic_small_input_cases", "small-input cases run", "model at the committed parameter sets"),
    ("logic_activity_gaps", "idle-gap cases outside 1 mV of the null", "model at the committed parameter sets"),
    ("logic_activity_gap_cases", "idle-gap cases run", "model at the committed parameter sets"),
    ("logic_reacquire", "re-acquire case outside 1 mV of its null", "model at the committed parameter sets"),
    ("logic_slip", "word-alignment cases failed", "model at the committed parameter sets"),
    ("logic_slip_cases", "word-alignment cases run", "model at the committed parameter sets"),
    ("logic_small_eye", "eye below the minimum opening not flagged", "model at the committed parameter sets"),
    ("reset_unknown", "unknown logic outputs after reset", "Icarus"),
    ("reset_checked", "logic output bits checked after reset", "Icarus"),
    ("reset_values", "logic outputs that differ from the datasheet's reset table", "Icarus"),
    ("reset_retraining", "training that fails after a reset in the middle of a scan", "Icarus"),
    ("core_utilisation", "core utilisation of the logic's floorplan", "floorplan"),
    ("setup_slack_slow", "setup slack of the routed logic, slow Liberty corner", "routed logic"),
    ("setup_slack_fast", "setup slack of the routed logic, fast Liberty corner", "routed logic"),
    ("hold_slack_slow", "hold slack of the routed logic, slow Liberty corner", "routed logic"),
    ("hold_slack_fast", "hold slack of the routed logic, fast Liberty corner", "routed logic"),
    ("timing_derate", "on-chip-variation derate in the flow's timing", "routed logic"),
    ("route_violations", "routing violations of the logic", "routed logic"),
), "Rows whose limit reads \"recorded\" have no bound and gate nothing. The other figures "
   "that the benches print without a row are not in values.csv, and each bench prints them in its log "
   "under `spec/BENCH/` beside values.csv.")

# Rows that judge the same figure as a row of the table
SAME_FIGURE = {"prbs_typical": "prbs", "prbs_typical_bits": "prbs_bits"}

# Datasheet tables
LANE = Table("lane", "rst", corner_columns(), lines(
    ("prbs", "bit errors", "schematic"),
    ("prbs_bits", "bits compared", "schematic"),
    ("eye_height", "eye height at the sampler input", "schematic"),
    ("eye_width", "eye width at the sampler input", "schematic"),
    ("model_agreement", "model against schematic, sampler input", "model against schematic"),
    ("model_agreement_tap1", "model against schematic, tap 1", "model against schematic"),
    ("sampling_offset", "trained instant from the eye centre", "schematic at the model's codes"),
    ("energy", "energy, driver through samplers", "schematic"),
    ("aggressor_closure", "eye closed by the aggressors at tap 1", "schematic"),
    ("preset_distance", "data preset from equilibrium, at the pad", "schematic"),
    ("preset_distance_duty", "duty preset from equilibrium", "schematic"),
    ("eye_height_tap1", "eye height at tap 1", "schematic"),
    ("model_eye_height", "model's eye height at the sampler input", "model"),
    ("model_eye_height_tap1", "model's eye height at tap 1", "model"),
    ("model_eye_width", "model's eye width at the sampler input", "model"),
    ("energy_every_corner", "energy at every corner", "schematic"),
    ("trained_tap", "tap", "model"),
    ("trained_launch_code", "launch code", "model"),
    ("trained_phase_code", "phase code", "model"),
    ("trained_slip", "slip", "model"),
), "The model's figures come from the model trained at each corner's characterisation in the same bench run. "
   "Rows whose limit reads \"recorded\" have no bound and gate nothing. The ``lane`` bench prints its other "
   "figures in its log under ``spec/lane/`` beside values.csv.")

WIRES = Table("wires", "rst", [("single wire", "ss", 0), ("doubled wire", "ss", 1)], lines(
    (("eye_height", "eye_height_wire2x"), "eye height at the sampler input", "schematic"),
    (("eye_width", "eye_width_wire2x"), "eye width at the sampler input", "schematic"),
    (("residual_offset", "residual_offset_wire2x"), "residual offset, worst of the run", "schematic with mismatch"),
), "The limits are given for single and doubled wires. The eye at tap 1, the trained instant, the model's "
   "agreement and the trained codes at the doubled loads are no rows, and the ``lane`` and ``offset`` benches print "
   "them in their logs under ``spec/`` beside values.csv.", first="Figure, ss")

OFFSET = Table("offset", "rst", corner_columns(), lines(
    ("residual_offset", "residual offset, worst of seeds, inputs and samplers", "schematic with mismatch"),
    ("mismatch_samples", "seeds", "schematic with mismatch"),
    ("mismatch_sigma", "threshold sigma read back, scaled to one fin", "schematic with mismatch"),
    ("offset_systematic", "systematic part, no mismatch", "schematic"),
    ("offset_sigma_full", "sigma of the residual, full input, tap 1", "schematic with mismatch"),
    ("offset_term_integrator_full", "integrator term, tap 1", "schematic with mismatch"),
    ("offset_term_chain_full", "chain and detector term, tap 1", "schematic with mismatch"),
    ("offset_term_sampler_full", "sampler term, tap 1", "schematic with mismatch"),
    ("offset_sigma_small", "sigma of the residual, small input, tap 4", "schematic with mismatch"),
    ("offset_term_integrator_small", "integrator term, tap 4", "schematic with mismatch"),
    ("offset_term_chain_small", "chain and detector term, tap 4", "schematic with mismatch"),
    ("offset_term_sampler_small", "sampler term, tap 4", "schematic with mismatch"),
    ("offset_cpu", "bench CPU time", "schematic with mismatch"),
), "Each term is a sigma over the seeds referred to the pad. Rows whose limit reads \"recorded\" have no bound "
   "and gate nothing. Each input's worst and mean, the equilibria without mismatch and the CPU time of each seed "
   "are no rows. The ``offset`` bench prints them in its log under ``spec/offset/`` beside values.csv.")

HOLD = Table("hold", "rst", [("ss", "ss", 0)], lines(
    ("hold_limit", "hold limit, 1 mV at the pad", "schematic"),
), "The correction's drift, its drift referred to the pad and the correction pair's gain are no rows. The "
   "``hold_droop`` bench prints them in its log under ``spec/hold_droop/`` beside values.csv.")

ACTIVITY = Table("activity-hold", "rst", corner_columns(), lines(
    ("activity_latency_min", "idle latency, shorter of the two idle levels", "schematic"),
    ("activity_latency_max", "idle latency, longer of the two idle levels", "schematic"),
    ("activity_release_min", "release, shorter of the two idles", "schematic"),
    ("activity_release_max", "release, longer of the two idles", "schematic"),
    ("activity_held_fraction", "run_hold high over one PRBS7 period", "schematic"),
    ("activity_disabled", "run_hold over an idle with enable low", "schematic"),
    ("activity_supply_current", "supply current under PRBS7", "schematic"),
    ("run_hold_fraction", "run_hold high over the lane's compared window", "schematic"),
), "Each idle level's latency and release in ps and run_hold's highest level over the PRBS7 period are no rows. "
   "The ``activity_hold`` bench prints them in its log under ``spec/activity_hold/`` beside values.csv.")

CLOCK = Table("clock", "rst", corner_columns(), lines(
    ("delay_range", "delay line range over 15 steps", "schematic"),
    ("delay_step", "largest step", "schematic"),
    ("delay_monotonic", "delay line monotonic", "schematic"),
    ("duty_clk", "duty error of clk with both duty loops closed", "schematic"),
    ("duty_clkb", "duty error of clkb", "schematic"),
), "The StrongARM's resolve time has no row, and ``signoff sim signoff/isspeak.toml strongarm --corner tt`` "
   "prints it.")

MISMATCH = Table("clock-mismatch", "rst", corner_columns(), lines(
    ("duty_clk_mismatch", "worst clk half-period error over the seeds", "schematic with mismatch"),
    ("duty_clkb_mismatch", "worst clkb half-period error over the seeds", "schematic with mismatch"),
    ("spacing_mismatch", "worst clk to clkb rising-edge spacing from a UI", "schematic with mismatch"),
), "The parts common to clk and clkb and between them, the errors at the nominal presets, the duty "
   "integrators' offsets and the bench's CPU time are no rows. The ``clock_mismatch`` bench prints them in its log under "
   "``spec/clock_mismatch/`` beside values.csv.")

FLOW = Table("flow", "rst", [("Routed logic", "tt", 0)], lines(
    ("core_utilisation", "core utilisation at the floorplan", "floorplan"),
    ("setup_slack_slow", "setup slack, slow corner", "routed logic"),
    ("hold_slack_slow", "hold slack, slow corner", "routed logic"),
    ("setup_slack_fast", "setup slack, fast corner", "routed logic"),
    ("hold_slack_fast", "hold slack, fast corner", "routed logic"),
    ("timing_derate", "derate in the flow's timing", "routed logic"),
    ("route_violations", "routing violations", "routed logic"),
), "The cell counts, the die's area and utilisation and the flow's CPU time are no rows. They are in the "
   "flow's own reports and log in the ``flow`` bench's folder under ``spec/flow/`` beside values.csv.")

TABLES = {"README": [RESULTS], "datasheet": [LANE, WIRES, OFFSET, HOLD, ACTIVITY, CLOCK, MISMATCH, FLOW]}


@dataclass
class ParameterLine:
    label: str
    entries: tuple
    scale: float
    unit: str
    decimals: int
    separator: str = ", "
    mean_step: bool = False


# Datasheet's model parameters, each entry "name[index]" of the parameter sets
PARAMETER_SETS = [ROOT / "tests" / "cases" / f"params_{corner}.txt" for corner in ("tt", "ss", "ff")]
PARAMETER_TABLE = "parameters"
PARAMETER_LINES = [
    ParameterLine("pad one / zero level", ("pad_one_v[0]", "pad_zero_v[0]"), 1e3, "mV", 1, " / "),
    ParameterLine("launch step, mean of codes 0 to 3", tuple(f"launch_delay_s[{code}]" for code in range(4)),
                  1e12, "ps", 1, mean_step=True),
    ParameterLine("clock delay, phase code 0 / 15", ("clock_delay_s[0]", "clock_delay_s[15]"), 1e12, "ps", 1, " / "),
    ParameterLine("sampler aperture", ("sampler_aperture_s[0]",), 1e12, "ps", 2),
    ParameterLine("pad to sampler input", ("data_delay_s[0]",), 1e12, "ps", 1),
    ParameterLine("duty correction, settled", ("duty_corr_v[0]",), 1e3, "mV", 1),
    ParameterLine("input stage pole", ("input_pole_hz[0]",), 1e-9, "GHz", 1),
    ParameterLine("correction gain at the pad", ("corr_gain[0]",), 1, "", 3),
    ParameterLine("correction limit", ("corr_limit_v[0]",), 1e3, "mV", 0),
    ParameterLine("la_stage gains", tuple(f"la_gain[{stage}]" for stage in range(3)), 1, "", 2),
    ParameterLine("la_stage limits", tuple(f"la_limit_v[{stage}]" for stage in range(3)), 1e3, "mV", 0),
    ParameterLine("detector gains, taps 1 to 4", tuple(f"detector_gain[{tap}]" for tap in range(4)), 1, "", 2),
    ParameterLine("detector offsets under data, taps 1 to 4", tuple(f"detector_offset_v[{tap}]" for tap in range(4)),
                  1e3, "mV", 1),
    ParameterLine("saturation thresholds, taps 1 to 4", tuple(f"sat_threshold_v[{tap}]" for tap in range(4)),
                  1e3, "mV", 0),
    ParameterLine("integrator unit gm, taps 1 to 4", tuple(f"integrator_gm_s[{tap}]" for tap in range(4)),
                  1e6, "µA/V", 1),
    ParameterLine("integrator capacitance", ("integrator_cap_f[0]",), 1e12, "pF", 2),
    ParameterLine("held correction drift", ("integrator_leak_v_per_s[0]",), 1e-3, "mV/µs", 3),
    ParameterLine("loop time constant, tap 1", ("loop_tau_tap1_s[0]",), 1e9, "ns", 0),
]
PARAMETER_ABSENT = ("The launch step is the mean over the four launch codes. The integrator's input level at each "
                    "tap is not in the parameter sets, and the ``model`` bench prints it in ``command.log`` "
                    "under ``spec/model/CORNER/``.")

BUDGET = ROOT / "build" / "budget" / "corners.json"
BUDGET_TABLE = "budget"

# (figure, source, budget figure or values.csv row, decimals); "rate" rows read a Q and an error rate
BUDGET_LINES = [
    ("supply, temperature", "parameter set", None, None),
    ("energy (pJ/bit)", "budget, tt allocation", "energy_pj", 2),
    ("energy (pJ/bit)", "transistor", "energy_every_corner", 2),
    ("pad swing (mV)", "budget", "swing_mv", 1),
    ("worst-case eye at the pad (mV)", "budget", "pad_eye_mv", 1),
    ("eye height at tap 1 (mV)", "budget", "tap1_eye_budget_mv", 1),
    ("eye height at tap 1 (mV)", "model", "model_eye_height_tap1_mv", 1),
    ("eye height at tap 1 (mV)", "transistor", "eye_height_tap1", 1),
    ("eye height at the sampler input (mV)", "model", "model_eye_height_mv", 1),
    ("eye height at the sampler input (mV)", "transistor", "eye_height", 1),
    ("eye width (UI)", "budget", "open_ui", 3),
    ("eye width (UI)", "model", "model_eye_width_ui", 3),
    ("eye width (UI)", "transistor", "eye_width", 3),
    ("sampling error (UI, budget 0.15)", "budget", "sampling_error_ui", 3),
    ("error rate, voltage", "model eye", "voltage", "rate"),
    ("error rate, time", "model eye", "time", "rate"),
    ("bit errors", "transistor", ("prbs", "prbs_bits"), None),
]
# units that the transistor rows must carry in the configuration
BUDGET_UNITS = {"energy_every_corner": "pJ/bit", "eye_height_tap1": "mV", "eye_height": "mV", "eye_width": "UI",
                "prbs": "errors", "prbs_bits": "bits"}


def say(text):
    print(f"tables: {text}", flush=True)


# Parameter sets

def parameter_corner(path):
    match = re.fullmatch(r"(?:\w+_)?params_([a-z]+)", Path(path).stem)
    if not match:
        raise TableError(f"{path}: a parameter set is named params_CORNER.txt")
    return match.group(1)


def whole_lines(path, missing):
    """Return a text file's contents; raise with missing if it is absent, or if it is garbled or cut off."""
    if not path.is_file():
        raise TableError(f"{path}: {missing}")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    if not text.endswith("\n"):
        raise TableError(f"{path}: the last line is cut off")
    return text


def read_parameters(path):
    path = Path(path)
    text = whole_lines(path, "no such parameter set")

    values = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{line_number}"
        if len(words) != 3 or not re.fullmatch(r"[a-z][a-z0-9_]*", words[0]) or not words[1].isdigit():
            raise TableError(f"{where}: unparsed line {line[:80]!r}, not 'name index value'")
        entry = f"{words[0]}[{int(words[1])}]"
        if entry in values:
            raise TableError(f"{where}: {entry} is given twice")
        value = parse_value(words[2], where)
        if value is None:
            raise TableError(f"{where}: {entry} has no value")
        values[entry] = value
    return values


def parameter_cell(line, values, path):
    missing = [entry for entry in line.entries if entry not in values]
    if missing:
        raise TableError(f"{path}: line '{line.label}' needs {', '.join(missing)}, which the set lacks")
    figures = [values[entry] * line.scale for entry in line.entries]
    if line.mean_step:
        figures = [(figures[-1] - figures[0]) / (len(figures) - 1)]
    texts = [f"{figure:.{line.decimals}f}" for figure in figures]
    texts = [text[1:] if float(text) == 0 and text.startswith("-") else text for text in texts]
    unit = f" {line.unit}" if line.unit else ""
    return line.separator.join(texts) + unit


def parameter_block(paths):
    corners = [parameter_corner(path) for path in paths]
    if len(set(corners)) != len(corners):
        raise TableError(f"parameter sets of the same corner: {[str(path) for path in paths]}")
    sets = [read_parameters(path) for path in paths]
    body = [[line.label, *[parameter_cell(line, values, path) for values, path in zip(sets, paths)]]
            for line in PARAMETER_LINES]

    names = [code(relative(path), "rst") for path in paths]
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    intro = f"This table is generated by ``doc/tables.py`` from the parameter sets {listed}."
    return [intro, "", *render(["Parameter", *corners], body, "rst"), "", PARAMETER_ABSENT]


# Budget beside the transistor figures

def read_budget(path, parameter_paths):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file, so run make budget-corners first")
    try:
        record = json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("sets"), list):
        raise TableError(f"{path}: no list of parameter sets")
    for key in ("noise_mv_rms", "jitter_ps_rms"):
        if not isinstance(record.get(key), (int, float)):
            raise TableError(f"{path}: no {key}")

    given = {entry.get("corner"): entry for entry in record["sets"] if isinstance(entry, dict)}
    if len(given) != len(record["sets"]):
        raise TableError(f"{path}: a parameter set is garbled or given twice")
    corners = [parameter_corner(source) for source in parameter_paths]
    if sorted(given) != sorted(corners):
        raise TableError(f"{path}: figures at {sorted(given)}, not at the parameter sets' {sorted(corners)}")

    figures = {}
    for corner, source in zip(corners, parameter_paths):
        entry = given[corner]
        digest = hashlib.sha256(Path(source).read_bytes()).hexdigest()
        if entry.get("sha256") != digest:
            raise TableError(f"{path}: the {corner} figures come from another version of {source}, "
                             "so run make budget-corners again")
        if not isinstance(entry.get("figures"), dict):
            raise TableError(f"{path}: no figures at {corner}")
        figures[corner] = entry["figures"]
    return figures, record["noise_mv_rms"], record["jitter_ps_rms"]


def budget_figure(figures, key, corner, path):
    value = figures.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{path}: {key} at {corner} is {value!r}, not a finite number")
    return float(value)


def budget_cell(line, corner, figures, parameter_set, config, values, path):
    _, source, key, decimals = line
    if source == "parameter set":
        return f"{parameter_set['vdd_v[0]']:.3f} V, {parameter_set['temp_c[0]']:.0f} °C"
    if source == "transistor":
        names = key if isinstance(key, tuple) else (key,)
        if any(corner not in config.rows[name].corners for name in names):
            return DASH
        found = [values.get((name, corner)) for name in names]
        if any(value is None for value in found):
            return NO_FIGURE
        return f"{found[0]:.0f} in {found[1]:.0f}" if len(found) == 2 else f"{found[0]:.{decimals}f}"
    if decimals == "rate":
        rate = budget_figure(figures, f"ber_{key}", corner, path)
        q = budget_figure(figures, f"q_{key}", corner, path)
        text = "below 1e-30" if rate < 1e-30 else f"{rate:.2e}"
        return f"{text} (Q = {q:.1f})"
    return f"{budget_figure(figures, key, corner, path):.{decimals}f}"


def budget_block(path, parameter_paths, config, values, run):
    for name, unit in BUDGET_UNITS.items():
        if name not in config.rows or config.rows[name].unit != unit:
            raise TableError(f"the budget table reads row {name} in {unit}, which {config.path} does not hold")
    figures, noise, jitter = read_budget(path, parameter_paths)
    corners = [parameter_corner(source) for source in parameter_paths]
    sets = {corner: read_parameters(source) for corner, source in zip(corners, parameter_paths)}
    for corner, source in zip(corners, parameter_paths):
        for entry in ("vdd_v[0]", "temp_c[0]"):
            if entry not in sets[corner]:
                raise TableError(f"{source}: the budget table needs {entry}, which the set lacks")
    body = [[line[0], line[1], *[budget_cell(line, corner, figures[corner], sets[corner], config, values, path)
                                 for corner in corners]] for line in BUDGET_LINES]

    names = [code(relative(source), "rst") for source in parameter_paths]
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    command = f"signoff run {config.relative}" + (" --release" if run["release"] else "")
    intro = (f"This table is generated by ``doc/tables.py``. The budget and model figures come from "
             f"``{relative(path)}``, which ``make budget-corners`` wrote from the parameter sets {listed} and the "
             f"model trained on them. The transistor figures come from ``spec/values.csv`` of the whole sign-off "
             f"run (``{command}``) of commit {run['commit']}, made by ``.ci/run`` on a clean clone, which ended in "
             f"SIGNOFF {run['verdict']}, and are schematic figures of the ``lane`` bench.")
    notes = [f"The error rates assume {number(noise)} mV rms of noise at the pad and {number(jitter)} ps rms of "
             "random jitter."]
    if any(DASH in line for line in body):
        notes.append("A dash marks a corner at which the lane's row is not judged, and the ``lane`` bench prints "
                     "that figure in its log under ``spec/lane/`` beside values.csv.")
    if any(NO_FIGURE in line for line in body):
        notes.append(f"\"{NO_FIGURE}\" marks a corner at which the row is judged but the run's values.csv "
                     "holds no figure.")
    return [intro, "", *render(["Figure", "Source", *corners], body, "rst"), "", " ".join(notes)]


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.name


# Configuration and limits

class Config:
    def __init__(self, path):
        self.path = Path(path)
        self.root = self.path.resolve().parent.parent
        self.rows = {}
        self.benches = {}
        self.corners = []
        top = self._load(self.path)
        self.name = top.get("name", self.path.stem)
        self.relative = self.path.resolve().relative_to(self.root).as_posix()
        self._read(self.path, top, set())
        if not self.corners:
            raise TableError(f"{self.path}: no corner in the configuration or its includes")
        for row in self.rows.values():
            if row["bench"] not in self.benches:
                raise TableError(f"row {row['name']}: bench {row['bench']} is not in the configuration")
        self.rows = {name: self._row(spec) for name, spec in self.rows.items()}

    def _load(self, path):
        try:
            return tomllib.loads(path.read_text(encoding="utf-8"))
        except FileNotFoundError:
            raise TableError(f"{path}: no such configuration file") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise TableError(f"{path}: {error}") from None

    def _read(self, path, data, seen):
        if path.resolve() in seen:
            raise TableError(f"{path}: included twice")
        seen.add(path.resolve())
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            included = self.root / include
            self._read(included, self._load(included), seen)

        locked = path.name == f"{self.path.stem}.limits.toml"
        self.corners += [corner["name"] for corner in data.get("corner", [])]
        for bench in data.get("bench", []):
            self.benches[bench["name"]] = bench
        for spec in data.get("spec", []):
            name = spec.get("name")
            if name in self.rows:
                raise TableError(f"{path}: row {name} is defined twice")
            figure = spec.get("figure", "")
            if "." not in figure or "unit" not in spec:
                raise TableError(f"{path}: row {name} has no BENCH.NAME figure or no unit")
            self.rows[name] = dict(spec, bench=figure.split(".")[0], locked=locked)

    def _row(self, spec):
        corners = spec.get("corners", self.corners)
        unknown = [corner for corner in corners if corner not in self.corners]
        if unknown:
            raise TableError(f"row {spec['name']}: unknown corners {unknown}")
        return Row(spec["name"], spec["bench"], spec["unit"], spec.get("min"), spec.get("max"), list(corners),
                   bool(spec.get("stretch", False)), spec["locked"], "no_corners" in self.benches[spec["bench"]])


def number(value, digits=4):
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def quantity(value, unit, digits=4):
    text = number(value, digits)
    if unit in COUNTS:
        return text
    if unit == "%":
        return f"{text}%"
    return f"{text} {UNITS.get(unit, unit)}"


def limit_text(row, corners):
    if row.low is not None and row.high is not None:
        text = f"{number(row.low, 6)} to {quantity(row.high, row.unit, 6)}"
    elif row.high is not None:
        bare = row.unit in COUNTS and row.high == 0
        text = number(row.high, 6) if bare else f"≤ {quantity(row.high, row.unit, 6)}"
    elif row.low is not None:
        bare = row.unit == "flag" and row.low == 1
        text = number(row.low, 6) if bare else f"≥ {quantity(row.low, row.unit, 6)}"
    else:
        # a row with no bound is recorded for the tables and gates nothing
        return "recorded"
    if not row.no_corners and set(row.corners) != set(corners):
        text += " at " + ", ".join(row.corners)

    # the specification's rows come from the locked limits file
    tags = [tag for tag, present in (("project", not row.locked), ("stretch", row.stretch)) if present]
    return f"{text} ({', '.join(tags)})" if tags else text


def met(row, value):
    # The sign-off fails a figure that meets a lone max only by being negative, so the table does too.
    if row.low is None and row.high is not None and value < 0 and -value > row.high:
        return False
    return (row.low is None or value >= row.low) and (row.high is None or value <= row.high)


# Run's values and report

def corner_of(where, corners):
    match = re.match(r"[A-Za-z0-9_]+", where)
    if not match or (len(where) > match.end() and re.match(r"\w", where[match.end()])):
        return None
    return match.group() if match.group() in corners else None


def read_values(path, config):
    path = Path(path)
    text = whole_lines(path, "no such file")

    records = list(csv.reader(text.splitlines()))
    if not records or records[0] != COLUMNS:
        raise TableError(f"{path}: the header is {records[0] if records else 'missing'}, not {COLUMNS}")

    values = {}
    for line_number, record in enumerate(records[1:], start=2):
        where = f"{path}:{line_number}"
        if len(record) != len(COLUMNS):
            raise TableError(f"{where}: {len(record)} fields, not {len(COLUMNS)}")
        name, place, value, unit, netlist = record
        row = config.rows.get(name)
        if row is None:
            raise TableError(f"{where}: row {name!r} is not in {config.path}")
        if unit != row.unit:
            raise TableError(f"{where}: unit {unit!r} of row {name}, whose unit is {row.unit!r}")
        if netlist not in NETLISTS:
            raise TableError(f"{where}: netlist {netlist!r} is none of {sorted(NETLISTS)}")
        corner = corner_of(place, config.corners)
        if corner is None:
            raise TableError(f"{where}: place {place!r} names no corner of {config.corners}")
        if corner not in row.corners:
            raise TableError(f"{where}: row {name} is judged at {row.corners}, not at {corner}")
        if (name, corner) in values:
            raise TableError(f"{where}: row {name} at {corner} is given twice")
        values[name, corner] = parse_value(value, where)
    return values


def parse_value(text, where):
    # an empty, None or NaN value is a row that the run judged without a figure
    if text.strip().lower() in ("", "none", "nan"):
        return None
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: value {text!r} is not finite")
    return value


def read_report(path, config):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    if not isinstance(report, dict):
        raise TableError(f"{path}: not a report")
    if report.get("name") != config.name:
        raise TableError(f"{path}: a run of {report.get('name')!r}, not of {config.name!r}")
    if report.get("verdict") not in VERDICTS:
        raise TableError(f"{path}: verdict {report.get('verdict')!r} is not that of a whole run")
    if report.get("not_run"):
        raise TableError(f"{path}: the run left out {report['not_run']}, so it is not a whole run")
    if not isinstance(report.get("checks"), dict) or "spec" not in report["checks"]:
        raise TableError(f"{path}: the run has no spec check")
    return report["verdict"], bool(report.get("release"))


# Tables

def code(text, style):
    return f"``{text}``" if style == "rst" else f"`{text}`"


def table_rows(table, config, values):
    corners = config.corners
    body = []
    for line in table.lines:
        rows = [config.rows[name] for name in line.rows]
        limits = []
        for row in rows:
            text = limit_text(row, corners)
            if text not in limits:
                limits.append(text)
        cells = []
        for _, corner, index in table.columns:
            row = rows[index]
            if corner not in row.corners:
                cells.append(DASH)
                continue
            value = values.get((row.name, corner))
            if value is None:
                cells.append(NO_FIGURE)
            else:
                cells.append(quantity(value, row.unit) + ("" if met(row, value) else " (open)"))
        benches = ", ".join(dict.fromkeys(code(row.bench, table.style) for row in rows))
        body.append([line.label, " / ".join(limits), *cells, f"{benches} bench, {line.kind}"])
    return body


def render(heading, body, style):
    if style == "md":
        text = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
        text += ["| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |" for line in body]
        return text
    widths = [max(len(line[column]) for line in [heading, *body]) for column in range(len(heading))]
    rule = " ".join("=" * width for width in widths)

    def aligned(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, aligned(heading), rule, *[aligned(line) for line in body], rule]


def block(table, config, values, run):
    style = table.style
    command = f"signoff run {config.relative}" + (" --release" if run["release"] else "")
    intro = (f"This table is generated by {code('doc/tables.py', style)} from {code('spec/values.csv', style)} "
             f"of the whole sign-off run ({code(command, style)}) of commit {run['commit']}, made by "
             f"{code('.ci/run', style)} on a clean clone, which ended in SIGNOFF {run['verdict']}.")
    heading = [table.first, "Limit", *[column[0] for column in table.columns], "Run"]
    body = table_rows(table, config, values)

    notes = []
    if any(DASH in line[2:-1] for line in body):
        notes.append("A dash marks a corner at which the row is not judged.")
    once = dict.fromkeys(config.rows[name].bench for line in table.lines for name in line.rows
                         if config.rows[name].no_corners)
    if once and any(corner == "tt" for _, corner, _ in table.columns) and len(table.columns) > 1:
        names = [code(name, style) for name in once]
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        benches = "bench runs" if len(names) == 1 else "benches run"
        notes.append(f"The {listed} {benches} at no corner, and their figures stand in the tt column.")
    if any(NO_FIGURE in line for line in body):
        notes.append(f"\"{NO_FIGURE}\" marks a corner at which the row is judged but the run's values.csv "
                     "holds no figure.")
    notes.append(table.absent)
    return [intro, "", *render(heading, body, style), "", " ".join(notes)]


def fill(text, blocks, style, path):
    pattern = MARKERS[style]
    lines = text.splitlines(keepends=True)
    found = []
    for index, line in enumerate(lines):
        match = pattern.fullmatch(line.rstrip("\r\n"))
        if match:
            found.append((index, match.group(1), match.group(2)))

    # every block's markers exactly once, begin before end, none nested
    names = [name for _, side, name in found if side == "begin"]
    if len(found) != 2 * len(names) or any(
            (first[1], second[1], first[2]) != ("begin", "end", second[2])
            for first, second in zip(found[::2], found[1::2])):
        raise TableError(f"{path}: markers out of order: {[f'{side} {name}' for _, side, name in found]}")
    if sorted(names) != sorted(blocks) or len(set(names)) != len(names):
        raise TableError(f"{path}: markers for {sorted(names)}, expected exactly one pair each for {sorted(blocks)}")

    output, start = [], 0
    for (begin, _, name), (end, _, _) in zip(found[::2], found[1::2]):
        output += lines[start:begin + 1]
        output += ["\n", *[line + "\n" for line in blocks[name]], "\n"]
        start = end
    output += lines[start:]
    return "".join(output)


def write(path, text):
    temporary = path.with_name(f".{path.name}.tables")
    temporary.write_text(text, encoding="utf-8")
    os.replace(temporary, path)


def check_layout(config):
    listed = {name for line in RESULTS.lines for name in line.rows}
    for table in TABLES["datasheet"]:
        for line in table.lines:
            for name in line.rows:
                if name not in config.rows:
                    raise TableError(f"table {table.name}: row {name} is not in {config.path}")
    missing = [name for name in config.rows if name not in listed and name not in SAME_FIGURE]
    unknown = sorted((listed | set(SAME_FIGURE)) - set(config.rows))
    if missing or unknown:
        raise TableError(f"the results table and {config.path} differ: rows {missing} are in no line, "
                         f"and rows {unknown} are not in the configuration")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results tables of the README and the datasheet "
                                     "from a whole sign-off run.")
    parser.add_argument("run", type=Path, nargs="?", help="the run's folder, build/signoff/isspeak after signoff run")
    parser.add_argument("--commit", help="the commit that the run was made on")
    parser.add_argument("--parameters", type=Path, nargs="+", default=PARAMETER_SETS, metavar="PARAMS",
                        help="the parameter sets of the datasheet's parameter table, params_CORNER.txt each")
    parser.add_argument("--budget", type=Path, default=BUDGET,
                        help="the corners.json that make budget-corners wrote from the same parameter sets")
    parser.add_argument("--parameter-table", action="store_true",
                        help="print the parameter table alone, with no run, and write nothing")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--readme", type=Path, default=README)
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    args = parser.parse_args(argv)

    try:
        if args.parameter_table:
            say(f"reading {len(args.parameters)} parameter sets")
            print("\n".join(parameter_block(args.parameters)))
            return 0
        if args.run is None or args.commit is None:
            raise TableError("give the run's folder and --commit, or --parameter-table alone")
        if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
            raise TableError(f"commit {args.commit!r} is not an abbreviated or full hash")
        say(f"reading {args.config}")
        config = Config(args.config)
        check_layout(config)
        say(f"reading {args.run / 'report.json'} and {args.run / 'spec' / 'values.csv'}")
        verdict, release = read_report(args.run / "report.json", config)
        values = read_values(args.run / "spec" / "values.csv", config)
        present = sum(value is not None for value in values.values())
        say(f"{present} figures for {len(config.rows)} rows, verdict {verdict}")
        say("reading the parameter sets " + ", ".join(str(path) for path in args.parameters))
        parameter_table = parameter_block(args.parameters)
        say(f"reading {args.budget}")
        run = {"commit": args.commit, "verdict": verdict, "release": release}
        budget_table = budget_block(args.budget, args.parameters, config, values, run)

        documents = {"README": (args.readme, "md"), "datasheet": (args.datasheet, "rst")}
        texts = {}
        for key, (path, style) in documents.items():
            try:
                text = path.read_text(encoding="utf-8")
            except FileNotFoundError:
                raise TableError(f"{path}: no such file") from None
            blocks = {table.name: block(table, config, values, run) for table in TABLES[key]}
            if key == "datasheet":
                blocks[PARAMETER_TABLE] = parameter_table
                blocks[BUDGET_TABLE] = budget_table
            texts[path] = fill(text, blocks, style, path)

        # write only once every document has been filled
        for path, text in texts.items():
            write(path, text)
            say(f"wrote {path}")
    except TableError as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
