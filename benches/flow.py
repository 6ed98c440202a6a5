#!/usr/bin/env python3
"""Logic through the stock flow, with its slack and routing figures."""

import os
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from isspeak import flow  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
LIMITS = ROOT / "signoff" / "isspeak.limits.toml"
# Cap the threads at four, because the detailed router's CPU grows with them (36 CPU-minutes on
# three threads against 62 on eight) while the sign-off runs every bench at once
THREADS = min(len(os.sched_getaffinity(0)), 4)
PLATFORM_FOLDER = Path("asap7") / "isspeak_logic" / "base"

# flow variables that the caller's environment must not set
FLOW_VARIABLES = ("DESIGN_CONFIG", "WORK_HOME", "FLOW_VARIANT", "PLATFORM", "CORNER", "CORNERS")

# routed figures in the order the specification's rows read them
FIGURES = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns", "derate_pct",
           "route_violations", "cell_count"]


def say(text):
    print(f"flow: {text}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(flow_home, folder, environment, target):
    """Run the stock flow up to a target, logging every line and showing each step as it starts."""
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={THREADS}", target]
    log_path = folder / f"flow_{target}.log"
    say(f"running the stock flow to {target} in {folder} on {THREADS} threads")
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                say(line.strip())
        status = process.wait()
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        raise RuntimeError(f"the flow stopped at {target} with status {status}; its log is {log_path}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FileNotFoundError("FLOW_HOME does not hold the stock flow's Makefile")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FileNotFoundError(f"missing tool: {tool}")
    folder.mkdir(parents=True, exist_ok=True)

    # Read the gate's bounds before any run, so that a bad configuration stops at once
    density_pct = round(100.0 * flow.place_density(CONFIG.read_text()), 6)
    derate_min_pct = flow.derate_bound(LIMITS.read_text())
    reports, results, logs = (folder / kind / PLATFORM_FOLDER for kind in ("reports", "results", "logs"))

    # Run every step in a short temporary folder, since Yosys's ABC can hang under a long TMPDIR
    with tempfile.TemporaryDirectory(prefix="flow", dir="/tmp") as scratch:
        environment = {name: value for name, value in os.environ.items() if name not in FLOW_VARIABLES}
        environment.update(TMPDIR=scratch, TERM=os.environ.get("TERM") or "xterm")

        # Floorplan and judge it before placing
        run_flow(flow_home, folder, environment, "floorplan")
        floorplan = flow.read_floorplan(results, logs)
        utilisation, derate = floorplan["core_utilisation_pct"], floorplan["derate_pct"]
        print(f"core_utilisation_pct = {utilisation:g}")
        print(f"floorplan_derate_pct = {derate:g}")
        faults = flow.floorplan_faults(floorplan, density_pct, derate_min_pct)
        if faults:
            print(f"derate_pct = {derate:g}")
            print(f"cpu_s = {cpu_seconds():.1f}")
            say(f"the floorplan was not placed or routed, because {' and '.join(faults)}")
            return
        say(f"floorplan at {utilisation:g}% (density {density_pct:g}%) with a {derate:g}% derate, routing")

        # Stop at finish, because the flow's lvs target fails as installed
        run_flow(flow_home, folder, environment, "finish")

    # Read every figure from the flow's own reports
    figures = flow.read(reports, results, logs)
    for name in FIGURES:
        print(f"{name} = {figures[name]:g}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
