#!/usr/bin/env python3
"""Crossed-corner block runs."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from isspeak import spice  # noqa: E402

CONFIG = "signoff/isspeak.toml"

# Crossings inside the specification's ranges, each a locked corner with some of its settings moved
CROSSINGS = [
    ("ss_cold", "ss", {"temp": -20}, "ss transistors at -20 C"),
    ("ff_hot_low", "ff", {"temp": 105, "vdd": 0.665}, "ff transistors at 105 C and 0.665 V"),
    ("ss_low_rc", "ss", {"res_scale": 0.85, "cap_scale": 0.90}, "ss transistors, resistors -15%, capacitors -10%"),
    ("ff_high_rc", "ff", {"res_scale": 1.15, "cap_scale": 1.10}, "ff transistors, resistors +15%, capacitors +10%"),
]

# signoff sim refuses an --at on a parameter that the deck's own text never names, even where its cells use it
REFUSED = re.compile(r"never uses \{(\w+)\}")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
FIGURE_NAME = re.compile(r"^\s*[A-Za-z_]\w*\s*=")
NUMBER_TEXT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?nan|[-+]?inf)\b", re.M | re.I)
VERDICT = re.compile(r"^row (\w+), (met|missed|not measured)\b")
UNJUDGED = ("ngspice direct", "not run")
NOT_JUDGED = "not judged: signoff refused this crossing (see the tool note)"

# Datasheet lines: label, rows that give the limit, bench, figures and their format
DATASHEET = ROOT / "doc" / "datasheet.rst"
MARKER = re.compile(r"\.\. (begin|end) crossed\.py crossings")
DATASHEET_LINES = [
    ("launch step, smallest to largest", ("launch_step_min", "launch_step_max"), "tx_launch",
     ("step_min_ps", "step_max_ps"), "{:.1f} to {:.1f} ps"),
    ("ladder step, smallest to largest", ("ladder_step_min", "ladder_step_max"), "ladder",
     ("step_min_mv", "step_max_mv"), "{:.2f} to {:.2f} mV"),
    ("ladder codes 0 and 15 from its centre", ("ladder_code0", "ladder_code15"), "ladder",
     ("code0_from_centre_mv", "code15_from_centre_mv"), "{:+.2f}, {:+.2f} mV"),
    ("driver swing at the terminated pad", ("driver_swing",), "driver", ("swing_mv",), "{:.0f} mV"),
    ("input stage linearity error", ("input_linearity",), "input_linearity", ("linearity_error_pct",), "{:.1f}%"),
    ("input stage gain at the crossing", (), "input_linearity", ("gain_crossing",), "{:.2f}"),
    ("chain bandwidth, input stage to tap 4", (), "amplifier", ("bandwidth_ghz",), "{:.1f} GHz"),
    ("sat[1], sat[2] at the nominal input", ("saturation_tap1", "saturation_tap2"), "saturation",
     ("sat1", "sat2"), "{:.0f}, {:.0f}"),
    ("data loop time constant at tap 1", (), "offset_loop", ("loop_tau_ns",), "{:.0f} ns"),
    ("correction drift on an idle line", (), "idle_line", ("idle_drift_mv_per_ns",), "{:.3f} mV/ns"),
    ("hold limit of the loop", ("hold_limit",), "hold_droop", ("hold_limit_us",), "{:.3g} µs"),
    ("delay line range over 15 steps", ("delay_range",), "delay_line", ("range_ps",), "{:.1f} ps"),
    ("delay line largest step", ("delay_step",), "delay_line", ("step_max_ps",), "{:.1f} ps"),
    ("StrongARM resolve time, right decisions", (), "strongarm", ("resolve_time_ps", "decisions_correct"),
     "{:.1f} ps, {:.0f}"),
    ("clk and clkb duty error, duty loop closed", ("duty_clk", "duty_clkb"), "clock_path",
     ("duty_error_clk_ps", "duty_error_clkb_ps"), "{:.2f}, {:.2f} ps"),
]
UNIT_TEXT = {"us": "µs", "%": "%"}
SETTING_KEYS = ("temp", "vdd", "res_scale", "cap_scale", "wire_scale")

lock = threading.Lock()


def say(text):
    with lock:
        print(f"crossed: {text}", flush=True)


def load_configuration(path, rows=None):
    """Read a signoff configuration and every file it includes; return its benches and corners, and fill
    rows with its spec rows by name when given."""
    benches, corners = {}, {}
    pending = [path]
    while pending:
        name = pending.pop(0)
        with open(ROOT / name, "rb") as handle:
            data = tomllib.load(handle)
        pending.extend(data.get("include", []))
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        if rows is not None:
            for row in data.get("spec", []):
                rows[row["name"]] = row
    return benches, corners


def crossing_settings(corners, base, moved):
    """Process, temperature, supply and parameters of a crossing from its locked corner."""
    corner = corners[base]
    settings = {"process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"], **corner["params"]}
    for key, value in moved.items():
        if key not in settings:
            raise KeyError(f"{base}: no setting {key} to move")
        settings[key] = value
    return settings


def read_figures(text):
    """Every 'name = number' line of a log, as lists by name; nan, inf or a garbled value raises."""
    bad = NUMBER_TEXT.findall(text)
    if bad:
        raise ValueError(f"non-finite figures {bad[:3]}")
    values = {}
    for line in text.splitlines():
        if not FIGURE_NAME.match(line):
            continue
        figure = FIGURE.match(line)
        if figure is None:
            raise ValueError(f"unparsed figure line: {line.strip()[:120]}")
        values.setdefault(figure.group(1), []).append(float(figure.group(2)))
    return values


def refused_parameter(output):
    """The parameter whose --at signoff refused, or None."""
    refused = REFUSED.search(output)
    return refused.group(1) if refused else None


def read_verdicts(output, ignored=frozenset()):
    """signoff's verdict on each row it printed, leaving out the ignored rows; an unparsed or repeated row
    line raises."""
    verdicts = {}
    for line in output.splitlines():
        if not line.startswith("row "):
            continue
        verdict = VERDICT.match(line)
        if verdict is None:
            raise ValueError(f"unparsed verdict line: {line[:120]}")
        name, word = verdict.groups()
        if name in ignored:
            continue
        if name in verdicts:
            raise ValueError(f"row {name} printed twice")
        verdicts[name] = word
    return verdicts


def ngspice_failed(output, moved=None):
    """Whether signoff reported an ngspice failure of the run at the crossing's settings (of any run when
    moved is None)."""
    for line in output.splitlines():
        place, found, _ = line.partition(": ngspice:")
        if not found:
            continue
        if moved is None or set(re.findall(r"(\w+)=", place)) == set(moved):
            return True
    return False


def run_failure(output, code, log, ignored=frozenset(), moved=None):
    """Why a signoff sim run failed, or None when it ran, whatever signoff said of its rows."""
    bad = spice.failures(log)
    if bad:
        return f"ngspice: {bad[:3]}"

    # signoff exits 1 on a missed row as well, so any other non-zero exit is a failure
    verdicts = read_verdicts(output, ignored)
    if ngspice_failed(output, moved) or "not measured" in verdicts.values():
        return f"signoff exit {code}: {output.strip().splitlines()[0][:300]}"
    # a row with an at of its own may be the one that set the exit code
    if code != 0 and not {"missed", "not measured"} & set(read_verdicts(output).values()):
        tail = " | ".join(output.strip().splitlines()[-3:])
        return f"signoff exit {code} with no missed row: {tail[:300]}"
    return None


def cpu_of(process):
    """Wait for a child and return its exit code and CPU seconds, its own children included."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def settings_of_folder(name):
    """The settings that signoff named in a run folder such as ss_cap_scale_0.9_res_scale_0.85."""
    return {key for key in SETTING_KEYS if re.search(rf"(^|_){key}_", name)}


def run_signoff(bench, crossing, base, moved, logs, ignored=frozenset()):
    """Run one bench at one crossing through signoff sim."""
    name = f"{bench}_{crossing}"
    folder = ROOT / "build" / "signoff" / f"crossed_{name}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", base, "-j", "1", "--out", str(folder.relative_to(ROOT))]
    for key, value in moved.items():
        command += ["--at", f"{key}={value}"]
    started = time.monotonic()
    with open(logs / f"{name}.txt", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        code, cpu = cpu_of(process)
    result = {"bench": bench, "crossing": crossing, "way": "signoff sim", "command": " ".join(command),
              "cpu_s": cpu, "wall_s": time.monotonic() - started}
    return collect_signoff(result, folder, (logs / f"{name}.txt").read_text(errors="replace"), code, moved, ignored)


def collect_signoff(result, folder, output, code, moved=None, ignored=frozenset()):
    """Read the figures of a signoff sim run, and signoff's own verdict on each row. Rows with an at of
    their own (ignored) run at other settings as well, so only the run folder whose settings are the
    crossing's moved ones is read, and their verdicts are left out."""
    bench = result["bench"]
    result.update(folder=str(folder), signoff_exit=code)
    refused = refused_parameter(output)
    if refused:
        return {**result, "way": "refused", "refused": refused}
    try:
        result["verdicts"] = read_verdicts(output, ignored)
    except ValueError as error:
        return {**result, "error": f"signoff output: {error}"}
    runs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if moved is not None:
        runs = [run for run in runs if settings_of_folder(run.parent.name) == set(moved)]
    if len(runs) != 1:
        tail = " | ".join(output.strip().splitlines()[-3:])
        return {**result, "error": f"signoff exit {code}, {len(runs)} run logs: {tail}"}
    result["log"] = str(runs[0])

    # read figures only from a run that did not fail
    text = runs[0].read_text(errors="replace")
    failure = run_failure(output, code, text, ignored, moved)
    if failure:
        return {**result, "error": failure}
    try:
        result["figures"] = read_figures(text)
    except ValueError as error:
        return {**result, "error": str(error)}
    return result


def direct_deck(template, settings, crossing):
    """Swap the corner lines of a deck that signoff assembled for those of a crossing."""
    process = settings["process"].upper()
    text = template.read_text()
    replaced = {}

    def swap(pattern, line):
        nonlocal text
        text, count = re.subn(pattern, line, text, flags=re.M)
        replaced[pattern] = count

    swap(r"^\* run at .*$", f"* run at {crossing}, {settings['vdd']} V, {settings['temp']} C, ngspice direct")
    swap(r"^(\.include \S*/7nm_)(TT|SS|FF)(\.pm)$", rf"\g<1>{process}\g<3>")
    swap(r"^\.temp .*$", f".temp {settings['temp']}")
    for key in ("vdd", "res_scale", "cap_scale", "wire_scale"):
        swap(rf"^\.param {key}=\S+$", f".param {key}={settings[key]}")
    missing = [pattern for pattern, count in replaced.items() if count == 0]
    if missing:
        raise ValueError(f"{template}: no line for {missing}")
    return text


def run_direct(bench, crossing, settings, template, logs):
    """Run one bench at one crossing with ngspice on a deck that signoff assembled at another crossing."""
    name = f"{bench}_{crossing}"
    folder = ROOT / "build" / "crossed" / "direct"
    result = {"bench": bench, "crossing": crossing, "way": "ngspice direct", "folder": str(folder / name),
              "command": f"ngspice -b deck.sp (deck of {template.relative_to(ROOT)} at the crossing's settings)"}
    run = folder / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    shutil.copy(template.parent / "cells.spice", run / "cells.spice")
    shutil.copy(template.parents[3] / "spice" / ".spiceinit", run / ".spiceinit")
    started = time.monotonic()
    try:
        text = direct_deck(template, settings, crossing)
        run_folder, process = spice.start(folder, name, text)
        code, cpu = cpu_of(process)
        result.update(cpu_s=cpu, wall_s=time.monotonic() - started)
        log = (run_folder / "run.log").read_text(errors="replace")
        bad = spice.failures(log)
        if code != 0 or bad:
            raise RuntimeError(f"ngspice exit {code}, {bad[:3]}")
        result["figures"] = read_figures(log)
        result["log"] = str(run_folder / "run.log")
    except (OSError, ValueError, RuntimeError) as error:
        result.setdefault("cpu_s", 0.0)
        result.setdefault("wall_s", time.monotonic() - started)
        result["error"] = str(error)
    (logs / f"{name}_direct.txt").write_text(f"{result['command']}\n{result.get('error', 'ran')}\n")
    return result


def value_text(values):
    if not values:
        return "none"
    if len(values) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.5g} .. {max(values):.5g} ({len(values)} values)"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def figures_text(result):
    if "figures" not in result:
        return cell(f"failed: {result.get('error', 'not run')}")
    return ", ".join(f"{name} = {value_text(values)}" for name, values in result["figures"].items()) or "none printed"


def verdicts_text(result):
    if result["way"] in UNJUDGED or "refused" in result:
        return NOT_JUDGED
    verdicts = result.get("verdicts", {})
    return ", ".join(f"{name} {word}" for name, word in verdicts.items()) or "no row printed"


def tabulate(results, descriptions, path):
    """Write the table of every run, and return the counts of failed runs and of rows signoff did not pass."""
    failed = sum("figures" not in result for result in results)
    missed = sum(word != "met" for result in results if result["way"] not in UNJUDGED
                 for word in result.get("verdicts", {}).values())
    lines = [
        "Generated by benches/crossed.py (make crossed): block benches at crossed corners, transistor schematics.",
        "",
        "| Crossing | Settings |",
        "|---|---|",
    ]
    for crossing, text in descriptions.items():
        lines.append(f"| {crossing} | {text} |")
    lines += ["", "## Runs", "",
              "| Bench | Crossing | Way | Figures | signoff's verdict | CPU s |",
              "|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result['bench']} | {result['crossing']} | {result['way']} | {figures_text(result)} "
                     f"| {verdicts_text(result)} | {result.get('cpu_s', 0.0):.1f} |")
    lines += [
        "",
        f"Failed runs: {failed}. Rows that signoff reported missed or not measured: {missed}.",
        "",
        "## Tool notes",
        "",
        "- tool: `signoff sim --at res_scale=...` (and cap_scale) stops with \"the deck of bench NAME never uses "
        "{res_scale}\" when the deck's own text never names the parameter, even where its cells use it. Those runs "
        "were made with ngspice directly, on the deck that signoff assembled for the same bench and process at "
        "another crossing, with only its corner lines swapped. No verdict is given for them.",
        "- `signoff sim --corner` holds every row of a bench at the corner given, in place of the row's own corners, "
        "so a verdict above can concern a row that the sign-off holds at another corner only.",
        "",
    ]
    path.write_text("\n".join(lines))
    return failed, missed


def limit_text(names, rows):
    """The limit of a datasheet line from its rows, with the corners of a row that names fewer."""
    parts = []
    for name in names:
        row = rows.get(name)
        if row is None:
            raise KeyError(f"no row {name} in {CONFIG}")
        unit = UNIT_TEXT.get(row.get("unit", ""), row.get("unit", ""))
        unit = "" if unit == "flag" else unit
        low, high = row.get("min"), row.get("max")
        if low is not None and high is not None:
            text = f"{low:g} to {high:g}".replace("-", "−")
        elif low is not None:
            text = f"≥ {low:g}".replace("-", "−")
        else:
            text = f"≤ {high:g}".replace("-", "−")
        text = f"{text}%" if unit == "%" else f"{text} {unit}".rstrip()
        if row.get("corners"):
            text += " at " + ", ".join(row["corners"])
        if text not in parts:
            parts.append(text)
    return "; ".join(parts)


def figure_cell(result, figures, form):
    """A datasheet cell from one run: its figures, "failed" for a run with none, or an error."""
    if result is None:
        raise ValueError("no run")
    if "figures" not in result:
        return "failed"
    values = []
    for name in figures:
        printed = result["figures"].get(name)
        if not printed:
            raise ValueError(f"{result['bench']} at {result['crossing']} printed no {name}")
        if len(printed) != 1:
            raise ValueError(f"{result['bench']} at {result['crossing']} printed {name} {len(printed)} times")
        values.append(printed[0])
    return form.format(*values).replace("-", "−")


def rst_table(heading, body):
    widths = [max(len(line[column]) for line in [heading, *body]) for column in range(len(heading))]
    rule = " ".join("=" * width for width in widths)

    def aligned(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, aligned(heading), rule, *[aligned(line) for line in body], rule]


def datasheet_block(results, settings, rows, commit):
    """The datasheet's crossing tables from the saved results of every bench at every crossing."""
    crossings = list(settings)
    found = {(result["bench"], result["crossing"]): result for result in results}
    heading = ["Crossing", "Transistors", "Temperature", "Supply", "res_scale", "cap_scale"]
    body = [[name, values["process"], f"{values['temp']:g} °C".replace("-", "−"), f"{values['vdd']:g} V",
             f"{values['res_scale']:g}", f"{values['cap_scale']:g}"] for name, values in settings.items()]
    figures = []
    for label, names, bench, printed, form in DATASHEET_LINES:
        cells = []
        for crossing in crossings:
            try:
                cells.append(figure_cell(found.get((bench, crossing)), printed, form))
            except ValueError as error:
                raise ValueError(f"{label}: {bench} at {crossing}: {error}") from None
        figures.append([label, limit_text(names, rows), *cells])
    runs = [result for result in results if result["crossing"] in settings]
    failed = sorted(f"{result['bench']} at {result['crossing']}" for result in runs if "figures" not in result)
    direct = sum(result["way"] == "ngspice direct" for result in runs)
    cpu = sum(result.get("cpu_s", 0.0) for result in runs)
    intro = (f"These tables are generated by ``benches/crossed.py`` from the {len(runs)} runs of ``make crossed`` "
             f"on the cells of commit {commit} (schematic, {cpu:.0f} CPU-seconds), {direct} of them with ngspice directly. "
             "\"failed\" marks a run that gave no figures.")
    note = ("Failed runs: " + ", ".join(failed) + "." if failed else "Every run gave its figures.")
    return [intro, "", *rst_table(heading, body), "",
            *rst_table(["Figure", "Limit", *crossings], figures), "", note]


def fill_datasheet(path, block):
    """Put a block between the datasheet's crossed.py markers, which must appear once each, in order."""
    lines = path.read_text(encoding="utf-8").splitlines(keepends=True)
    found = [(index, MARKER.fullmatch(line.rstrip("\r\n")).group(1)) for index, line in enumerate(lines)
             if MARKER.fullmatch(line.rstrip("\r\n"))]
    if [side for _, side in found] != ["begin", "end"]:
        raise ValueError(f"{path}: crossed.py markers {[side for _, side in found]}, not one begin and one end")
    (begin, _), (end, _) = found
    text = "".join(lines[:begin + 1] + ["\n", *[line + "\n" for line in block], "\n"] + lines[end:])
    temporary = path.with_name(f".{path.name}.crossed")
    temporary.write_text(text, encoding="utf-8")
    os.replace(temporary, path)


def write_datasheet(commit, crossings, path=DATASHEET):
    """Fill the datasheet's crossing tables from the saved results of an earlier make crossed."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
        raise SystemExit(f"crossed: commit {commit!r} is not a hash")
    rows = {}
    benches, corners = load_configuration(CONFIG, rows)
    decks = [name for name, bench in benches.items() if "deck" in bench]
    settings = {name: crossing_settings(corners, base, moved) for name, base, moved, _ in crossings}
    saved = ROOT / "build" / "crossed" / "results"
    results = []
    for crossing in settings:
        for bench in decks:
            result = saved / f"{bench}_{crossing}.json"
            if not result.is_file():
                raise SystemExit(f"crossed: no result {result.relative_to(ROOT)}; run make crossed first")
            results.append(json.loads(result.read_text()))
    try:
        block = datasheet_block(results, settings, rows, commit)
        fill_datasheet(path, block)
    except (KeyError, ValueError) as error:
        raise SystemExit(f"crossed: {error}") from None
    say(f"wrote the crossing tables of {path.relative_to(ROOT)} from {len(results)} runs")
    return 0


def main():
    parser = argparse.ArgumentParser(description="block benches at crossed corners")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs at once, at most 2")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--crossing", action="append", help="only these crossings")
    parser.add_argument("--reuse", action="store_true", help="keep the results of earlier runs of this set")
    parser.add_argument("--datasheet", metavar="COMMIT",
                        help="run nothing, and fill the datasheet's tables from the saved results of make crossed "
                             "on this commit")
    arguments = parser.parse_args()
    jobs = max(1, min(arguments.jobs, 2))
    if arguments.datasheet is not None:
        return write_datasheet(arguments.datasheet, CROSSINGS)

    # read benches, corners and the rows that carry an at of their own
    rows = {}
    benches, corners = load_configuration(CONFIG, rows)
    ignored = frozenset(name for name, row in rows.items() if "at" in row)
    decks = [name for name, bench in benches.items() if "deck" in bench]
    if arguments.bench:
        unknown = set(arguments.bench) - set(decks)
        if unknown:
            raise SystemExit(f"crossed: no deck bench {sorted(unknown)}")
        decks = [name for name in decks if name in arguments.bench]
    crossings = [entry for entry in CROSSINGS if not arguments.crossing or entry[0] in arguments.crossing]
    if not decks or not crossings:
        raise SystemExit("crossed: nothing to run")
    settings = {name: crossing_settings(corners, base, moved) for name, base, moved, _ in crossings}
    descriptions = {name: f"{text}: {settings[name]}" for name, _, _, text in crossings}

    out = ROOT / "build" / "crossed"
    logs = out / "logs"
    saved = out / "results"
    logs.mkdir(parents=True, exist_ok=True)
    saved.mkdir(parents=True, exist_ok=True)

    def keep(result):
        path = saved / f"{result['bench']}_{result['crossing']}.json"
        path.write_text(json.dumps(result, indent=1, sort_keys=True))
        return result
    say(f"{len(decks)} benches ({', '.join(decks)}) at {len(crossings)} crossings, {jobs} at once")

    # run every bench through signoff sim
    def first(job):
        bench, (crossing, base, moved, _) = job
        earlier = saved / f"{bench}_{crossing}.json"
        if arguments.reuse and earlier.is_file():
            say(f"{bench} at {crossing}: result of an earlier run kept")
            return json.loads(earlier.read_text())
        say(f"{bench} at {crossing}: signoff sim")
        result = run_signoff(bench, crossing, base, moved, logs, ignored)
        say(f"{bench} at {crossing}: {result.get('error') or result['way']}, {result['cpu_s']:.1f} CPU s")
        return keep(result)

    work = [(bench, entry) for entry in crossings for bench in decks]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(first, work))

    # run what signoff refused on its own assembled deck of the same process
    def second(result):
        if result["way"] != "refused":
            return result
        bench, crossing = result["bench"], result["crossing"]
        process = settings[crossing]["process"]
        templates = [Path(other["log"]).parent for other in results
                     if other["bench"] == bench and "log" in other
                     and settings[other["crossing"]]["process"] == process]
        if not templates:
            say(f"{bench} at {crossing}: refused by signoff ({result['refused']}) and no assembled deck to reuse")
            return keep({**result, "way": "not run",
                         "error": f"signoff refuses --at {result['refused']} and no assembled {process} deck of {bench} ran"})
        say(f"{bench} at {crossing}: signoff refuses --at {result['refused']}, ngspice direct")
        direct = run_direct(bench, crossing, settings[crossing], templates[0] / "run.sp", logs)
        say(f"{bench} at {crossing}: {direct.get('error') or 'ran'}, {direct['cpu_s']:.1f} CPU s")
        return keep({**direct, "refused": result["refused"]})

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(second, results))

    # tabulate
    failed, missed = tabulate(results, descriptions, out / "table.md")
    cpu = sum(result.get("cpu_s", 0.0) for result in results)
    print(f"runs = {len(results)}")
    print(f"failed_runs = {failed}")
    print(f"missed_rows = {missed}")
    print(f"cpu_s = {cpu:.1f}")
    say(f"table in {(out / 'table.md').relative_to(ROOT)}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
