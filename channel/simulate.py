"""ngspice runs on the channel netlist."""

import re
import subprocess
from pathlib import Path

import numpy as np

LOG_FAILURES = re.compile(r"error|fatal|aborted|timestep too small|singular matrix|unknown subckt|"
                          r"could not find|no such|unable to", re.IGNORECASE)
TRACES = ("a1", "v", "a2")


def terminations(driven):
    """50 ohm at every far end and at every near end but the driven one, which the source drives."""
    lines = [f"Rsource source {driven} 50"]
    for trace in TRACES:
        lines.append(f"Rfar_{trace} {trace}_far 0 50")
        if trace != driven:
            lines.append(f"Rnear_{trace} {trace} 0 50")
    return "\n".join(lines)


def run(deck, folder, name, timeout=300):
    """Run one ngspice deck in folder and return its log; raise on any sign of failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    text = log.read_text() if log.is_file() else ""
    text += result.stdout + result.stderr
    if result.returncode != 0:
        raise RuntimeError(f"{path}: ngspice exited with {result.returncode}\n{text[-2000:]}")
    bad = [line for line in text.splitlines() if LOG_FAILURES.search(line)]
    if bad:
        raise RuntimeError(f"{path}: ngspice reported: {bad[:5]}")
    return text


def netlist_text(netlist):
    """Text of a netlist file; raise if it is missing or holds no package_channel."""
    path = Path(netlist)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such netlist")
    text = path.read_text()
    if not re.search(r"^\.subckt\s+package_channel\s", text, re.IGNORECASE | re.MULTILINE):
        raise ValueError(f"{path}: no package_channel subcircuit")
    return text


def figure(log, name):
    """Value of one 'name = number' line of a log; raise if it is absent or not a number."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} values in the log")
    value = float(found[0])
    if not np.isfinite(value):
        raise ValueError(f"{name}: {value}")
    return value


def loss_db(netlist, folder, frequency=8e9, header=""):
    """Victim insertion loss in dB from ngspice AC, 50 ohm source and loads, aggressors terminated."""
    deck = f"""* Channel loss
{header}
{netlist_text(netlist)}
Vsource source 0 dc 0 ac 1
{terminations("v")}
Xchannel a1 v a2 a1_far v_far a2_far 0 package_channel
.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
let gain = 2 * abs(v(v_far))
let loss = -20 * log10(gain)
echo loss_db = $&loss
.endc
.end
"""
    return figure(run(deck, folder, "loss"), "loss_db")


def pulse_response(netlist, folder, waveform, stop=2e-9, step=0.25e-12, header="", driven="v"):
    """Far-end voltages of every trace for a source EMF, a list of (time, volt), behind 50 ohm on one trace.

    Returns the time axis and a dict of far-end voltages on a uniform grid of the given step.
    """
    points = " ".join(f"{time:.6g} {volt:.6g}" for time, volt in waveform)
    deck = f"""* Channel pulse
{header}
{netlist_text(netlist)}
Vsource source 0 PWL({points})
{terminations(driven)}
Xchannel a1 v a2 a1_far v_far a2_far 0 package_channel
.control
set num_threads=1
set wr_singlescale
tran {step:g} {stop:g} 0 {step:g}
linearize v(a1_far) v(v_far) v(a2_far)
wrdata pulse.txt v(a1_far) v(v_far) v(a2_far)
.endc
.end
"""
    run(deck, folder, "pulse")
    table = np.loadtxt(Path(folder) / "pulse.txt", skiprows=0)
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 10:
        raise ValueError(f"{folder}: pulse table has shape {table.shape}")
    return table[:, 0], {"a1_far": table[:, 1], "v_far": table[:, 2], "a2_far": table[:, 3]}
