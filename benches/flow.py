#!/usr/bin/env python3
"""Logic through the stock flow, with its slack and routing figures."""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from isspeak import flow  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
THREADS = min(os.cpu_count() or 1, 8)
PLATFORM_FOLDER = Path("asap7") / "isspeak_logic" / "base"

# flow variables that the caller's environment must not set
FLOW_VARIABLES = ("DESIGN_CONFIG", "WORK_HOME", "FLOW_VARIANT", "PLATFORM", "CORNER", "CORNERS")

# figures in the order the specification's rows read them
FIGURES = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns", "derate_pct",
           "route_violations"]


def say(text):
    print(f"flow: {text}", flush=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FileNotFoundError("FLOW_HOME does not hold the stock flow's Makefile")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FileNotFoundError(f"missing tool: {tool}")
    folder.mkdir(parents=True, exist_ok=True)

    # Run every step in a short temporary folder, since Yosys's ABC can hang under a long TMPDIR
    with tempfile.TemporaryDirectory(prefix="flow", dir="/tmp") as scratch:
        environment = {name: value for name, value in os.environ.items() if name not in FLOW_VARIABLES}
        environment.update(TMPDIR=scratch, TERM=os.environ.get("TERM") or "xterm")

        # Stop at finish, because the flow's lvs target fails as installed
        command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                   f"WORK_HOME={folder}", f"NUM_CORES={THREADS}", "finish"]
        say(f"running the stock flow in {folder}")
        with open(folder / "flow.log", "w") as log:
            process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, errors="replace")
            for line in process.stdout:
                log.write(line)
                if line.startswith("Running "):
                    say(line.strip())
            status = process.wait()
    if status != 0:
        tail = (folder / "flow.log").read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        raise RuntimeError(f"the flow stopped with status {status}; its log is {folder / 'flow.log'}")

    # Read every figure from the flow's own reports
    figures = flow.read(folder / "reports" / PLATFORM_FOLDER, folder / "results" / PLATFORM_FOLDER,
                        folder / "logs" / PLATFORM_FOLDER)
    for name in FIGURES:
        print(f"{name} = {figures[name]:g}")


if __name__ == "__main__":
    main()
