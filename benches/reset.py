#!/usr/bin/env python3
"""Reset test of the training logic in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from isspeak.model import logic_sources  # noqa: E402

BENCH = ROOT / "benches" / "reset_bench.sv"
DATASHEET = ROOT / "doc" / "datasheet.rst"
OUTPUTS_FILE = "reset_outputs.svh"

# Samples the bench prints, in order, with how many of each. Every phase but the register reads is
# taken with rst_n asserted or within the two edges after its release, so every output must show
# its reset value there.
HELD_CYCLES = 8
RELEASE_CYCLES = 2
READ_CYCLES = 64
PHASES = [("power", HELD_CYCLES), ("power_release", RELEASE_CYCLES), ("read", READ_CYCLES),
          ("scan_assert", 1), ("scan_held", HELD_CYCLES), ("scan_release", RELEASE_CYCLES)]
COMPARED = {"power", "power_release", "scan_assert", "scan_held", "scan_release"}

SAMPLE = re.compile(r"^sample ([a-z_]+) (\d+)((?: [a-z_][a-z0-9_]*=\S+)+)$")
SCAN = re.compile(r"^scan reached ([01]) after (\d+) cycles$")
RETRAIN = re.compile(r"^retrain trained ([01]) failed ([01]) after (\d+) cycles$")
BORDER = re.compile(r"^=+( +=+)+ *$")
UNDERLINE = re.compile(r"^([-=~^])\1{2,}$")
NAME = re.compile(r"^[a-z_][a-z0-9_]*$")
VALUE = re.compile(r"^(0x[0-9a-f]+|\d+)$", re.I)


def say(text):
    print(f"reset: {text}", flush=True)


def build(sources, top, folder, compiler="iverilog", include=()):
    """Compile sources with Icarus for top and return the executable."""
    if shutil.which(compiler) is None:
        raise RuntimeError(f"{compiler}: not found")
    for path in sources:
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path}: missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / f"{top}.vvp"
    command = [compiler, "-g2012", "-s", top, "-o", str(executable)]
    command += [f"-I{path}" for path in include] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not executable.is_file():
        raise RuntimeError(f"{compiler} failed for {top}:\n{result.stderr.strip()}")
    return executable


def simulate(executable, folder, plusargs=(), runner="vvp"):
    """Run a compiled bench and return its output, failing on a non-zero exit or an error line."""
    if shutil.which(runner) is None:
        raise RuntimeError(f"{runner}: not found")
    result = subprocess.run([runner, "-n", str(executable), *plusargs], cwd=folder, capture_output=True, text=True)
    log = Path(folder) / f"{Path(executable).stem}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{runner} exited with {result.returncode}, see {log}")
    if re.search(r"(?im)^\s*(error|fatal|assert)", result.stdout + result.stderr):
        raise RuntimeError(f"{runner} reported an error, see {log}")
    return result.stdout


def section(text, title):
    """Return the lines of a reStructuredText section below its title, up to the next title."""
    lines = text.splitlines()
    titles = [n for n in range(len(lines) - 1)
              if lines[n].strip() and UNDERLINE.match(lines[n + 1]) and len(lines[n + 1]) == len(lines[n])]
    starts = [n for n in titles if lines[n] == title]
    if len(starts) != 1:
        raise ValueError(f"the datasheet has {len(starts)} sections titled {title!r}, not one")
    end = next((n for n in titles if n > starts[0]), len(lines))
    return lines[starts[0] + 2:end]


def cells(line, spans):
    """Split a simple-table row by its columns; text in the gaps between columns is refused."""
    for (_, stop), (start, _) in zip(spans, spans[1:]):
        if line[stop:start].strip():
            raise ValueError(f"text between the table's columns: {line!r}")
    return [line[start:stop if index < len(spans) - 1 else None].strip()
            for index, (start, stop) in enumerate(spans)]


def reset_table(text):
    """Return {output: (bits, reset value)} from the first table of the datasheet's Reset section.

    The table is a simple table whose first three columns are Output, Bits and Reset. Every row must
    name an output once, give a width from 1 to 64 and a value (decimal or 0x hex) that fits in it.
    """
    lines = section(text, "Reset")
    borders = [n for n, line in enumerate(lines) if BORDER.match(line)]
    if len(borders) < 3:
        raise ValueError("the Reset section holds no complete simple table")
    top, below_header, bottom = borders[:3]
    if below_header != top + 2:
        raise ValueError("the reset table's header must be a single line")
    spans = [match.span() for match in re.finditer(r"=+", lines[top])]
    if [match.span() for match in re.finditer(r"=+", lines[below_header])] != spans or \
            [match.span() for match in re.finditer(r"=+", lines[bottom])] != spans:
        raise ValueError("the reset table's borders differ")
    if cells(lines[top + 1], spans)[:3] != ["Output", "Bits", "Reset"]:
        raise ValueError(f"the reset table's header is not Output, Bits, Reset: {lines[top + 1]!r}")

    table = {}
    for line in lines[below_header + 1:bottom]:
        if not line.strip():
            continue
        row = cells(line, spans)
        if len(row) < 3:
            raise ValueError(f"the reset table has fewer than three columns: {line!r}")
        name, bits, value = row[:3]
        if not (name or bits or value) and table:
            continue
        if not NAME.match(name) or not bits.isdigit() or not VALUE.match(value):
            raise ValueError(f"unparsed reset table row: {line!r}")
        width, level = int(bits), int(value, 0)
        if not 1 <= width <= 64 or level >= 1 << width:
            raise ValueError(f"{name}: reset value {value} does not fit in {width} bits")
        if name in table:
            raise ValueError(f"{name}: listed twice in the reset table")
        table[name] = (width, level)
    if not table:
        raise ValueError("the reset table has no rows")
    return table


def outputs_include(table):
    """SystemVerilog for the bench: one signal for each output of the table and a task that prints them."""
    lines = ["// Written by benches/reset.py from the datasheet's reset table; do not edit.", ""]
    for name, (width, _) in table.items():
        lines.append(f"logic [{width - 1}:0] {name};" if width > 1 else f"logic {name};")
    fields = " ".join(f"{name}=%b" for name in table)
    lines += ["", "task automatic sample(input string phase, input int cycle);",
              f'    $display("sample %s %0d {fields}", phase, cycle, {", ".join(table)});', "endtask", ""]
    return "\n".join(lines)


def read_log(text, table, phases=PHASES):
    """Return (samples, scan, retrain) from the bench's output.

    samples is a list of (phase, cycle, {output: bits}), scan is (reached, cycles) and retrain is
    (trained, failed, cycles). Every line must parse, every sample must hold every output of the
    table at its width, the phases must come in order with their counts, and the bench must have
    printed its end.
    """
    samples = []
    scan = retrain = None
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if finished:
            raise ValueError(f"a line after the end: {line!r}")
        if line == "done":
            finished = True
            continue
        match = SCAN.match(line)
        if match and scan is None:
            scan = (int(match[1]), int(match[2]))
            continue
        match = RETRAIN.match(line)
        if match and retrain is None:
            retrain = (int(match[1]), int(match[2]), int(match[3]))
            continue
        match = SAMPLE.match(line)
        if match is None:
            raise ValueError(f"unparsed line: {line!r}")
        values = dict(field.split("=") for field in match[3].split())
        if list(values) != list(table):
            raise ValueError(f"sample does not hold the table's outputs in order: {line!r}")
        for name, bits in values.items():
            if len(bits) != table[name][0] or re.fullmatch(r"[01xz]+", bits, re.I) is None:
                raise ValueError(f"{name} is not {table[name][0]} bits of 0, 1, x or z: {line!r}")
        samples.append((match[1], int(match[2]), values))
    if not finished:
        raise ValueError("the bench did not reach its end")
    expected = [(phase, cycle) for phase, count in phases for cycle in range(count)]
    if [(phase, cycle) for phase, cycle, _ in samples] != expected:
        raise ValueError("the samples are not the expected phases and cycles in order")
    if scan is None or retrain is None:
        raise ValueError("the bench printed no scan or retraining line")
    return samples, scan, retrain


def count(samples, table, compared=COMPARED):
    """Return (unknown bits, checked bits, wrong reset values).

    Unknown and checked bits run over every sample. A wrong reset value is an output, in one sample
    of a compared phase, whose bits differ from the table's value; unknown bits count as wrong.
    """
    unknown = checked = wrong = 0
    for phase, _, values in samples:
        for name, bits in values.items():
            width, level = table[name]
            checked += width
            unknown += sum(bit in "xzXZ" for bit in bits)
            if phase in compared and bits != format(level, f"0{width}b"):
                wrong += 1
    return unknown, checked, wrong


def main(datasheet=DATASHEET):
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    say(f"reading the reset table from {datasheet}")
    table = reset_table(Path(datasheet).read_text())
    (folder / OUTPUTS_FILE).write_text(outputs_include(table))

    say(f"compiling rtl/ and the reset bench with Icarus, {len(table)} outputs")
    executable = build(logic_sources(ROOT) + [BENCH], "reset_bench", folder, include=[folder])

    say(f"reset at power-on and in the middle of a margin scan, {HELD_CYCLES} cycles each, then training again")
    samples, scan, retrain = read_log(simulate(executable, folder), table)
    if not scan[0]:
        raise RuntimeError(f"training never reached the margin scan in {scan[1]} cycles")
    unknown, checked, wrong = count(samples, table)

    say(f"scan reached after {scan[1]} cycles; training again: trained {retrain[0]}, failed {retrain[1]} "
        f"after {retrain[2]} cycles")
    print(f"unknown_outputs = {unknown}")
    print(f"outputs_checked = {checked}")
    print(f"wrong_reset_values = {wrong}")
    print(f"retraining_failures = {0 if retrain[0] == 1 and retrain[1] == 0 else 1}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"reset: failed: {error}", file=sys.stderr)
        sys.exit(1)
