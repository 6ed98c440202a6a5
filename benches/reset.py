#!/usr/bin/env python3
"""Reset test of the training logic in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODULES = ["prbs_generator", "prbs_checker", "synchronizer", "margin_scan", "word_align", "tap_sequencer",
           "registers", "isspeak_logic"]
BENCH = ROOT / "benches" / "reset_bench.sv"

# outputs of isspeak_logic in the order the bench prints them
OUTPUTS = [("reg_rdata", 16), ("tx_word", 16), ("tap", 2), ("clear", 1), ("hold", 1), ("launch_code", 2),
           ("phase_code", 4), ("offset_code", 4), ("slip", 4), ("trained", 1), ("failed", 1),
           ("reacquire", 1)]
WIDTH = sum(width for _, width in OUTPUTS)
HELD_CYCLES = 8
RELEASED_CYCLES = 40

SAMPLE = re.compile(r"^sample (held|released) (\d+) (\S+)$")


def say(text):
    print(f"reset: {text}", flush=True)


def rtl_sources():
    """Return the logic's source files, failing on a missing one."""
    sources = [ROOT / "rtl" / f"{module}.sv" for module in MODULES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"missing sources: {', '.join(missing)}")
    return sources


def build(sources, top, folder, compiler="iverilog"):
    """Compile sources with Icarus for top and return the executable."""
    if shutil.which(compiler) is None:
        raise RuntimeError(f"{compiler}: not found")
    for path in sources:
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path}: missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / f"{top}.vvp"
    command = [compiler, "-g2012", "-s", top, "-o", str(executable), *[str(path) for path in sources]]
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


def count_unknown(text, width=WIDTH, held=HELD_CYCLES, released=RELEASED_CYCLES):
    """Return (unknown bits, checked bits) from the bench's sample lines.

    Checked bits are output bits times sampled cycles. Every line must parse, every sample must
    have the full width and the bench must have printed its end.
    """
    cycles = {"held": [], "released": []}
    unknown = 0
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line == "done":
            if finished:
                raise ValueError("end printed twice")
            finished = True
            continue
        match = SAMPLE.match(line)
        if match is None:
            raise ValueError(f"unparsed line: {line!r}")
        if finished:
            raise ValueError(f"sample after the end: {line!r}")
        phase, cycle, bits = match.group(1), int(match.group(2)), match.group(3)
        if len(bits) != width or re.fullmatch(r"[01xzXZ]+", bits) is None:
            raise ValueError(f"sample is not {width} bits of 0, 1, x or z: {line!r}")
        cycles[phase].append(cycle)
        unknown += sum(bit in "xzXZ" for bit in bits)
    if not finished:
        raise ValueError("the bench did not reach its end")
    if cycles["held"] != list(range(held)) or cycles["released"] != list(range(released)):
        raise ValueError(f"expected {held} held and {released} released cycles in order")
    return unknown, width * (held + released)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    say("compiling rtl/ and the reset bench with Icarus")
    executable = build(rtl_sources() + [BENCH], "reset_bench", folder)

    say(f"holding reset {HELD_CYCLES} cycles, then {RELEASED_CYCLES} cycles with no training started")
    output = simulate(executable, folder)
    unknown, checked = count_unknown(output)

    say(f"{WIDTH} output bits in each of {HELD_CYCLES + RELEASED_CYCLES} cycles")
    print(f"unknown_outputs = {unknown}")
    print(f"outputs_checked = {checked}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"reset: failed: {error}", file=sys.stderr)
        sys.exit(1)
