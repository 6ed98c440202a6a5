#!/usr/bin/env python3
"""Lane bench."""

import json
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from isspeak import bits, deck, energy, eye, wave  # noqa: E402
from isspeak.spice import finish, start  # noqa: E402

# Launch the forwarded clock 9 ps after the data, so the clock edges at the samplers fall on the
# eye centre at delay code 8 at tt.
CLOCK_OFFSET = 9e-12

# The training logic and the real-number model do not drive this bench yet, so the lane runs at
# tap 1, delay code 8 and ladder code 8. The data integrator starts from its loop's own operating
# point with the pad at its mid-level, and the clock's duty integrator from zero correction.

def say(text):
    print(f"lane: {text}", flush=True)


def read_presets(text, nodes):
    """Read the printed node voltages of the operating-point run."""
    values = {}
    for node in nodes:
        match = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", text, re.M | re.I)
        if not match:
            raise RuntimeError(f"operating point: v({node}) not printed")
        values[node] = float(match[1])
    return values


def measure(table, quiet):
    """Return the figures of one transient run."""
    time = table["time"]
    sampler = table[f"v({deck.PROBES['sampler_p']})"] - table[f"v({deck.PROBES['sampler_n']})"]
    tap1 = table[f"v({deck.PROBES['tap1_p']})"] - table[f"v({deck.PROBES['tap1_n']})"]
    args = (deck.VICTIM, deck.START, deck.UI, deck.WARMUP, deck.COMPARED, deck.LATENCY_BITS)
    figures = {"tap1": eye.measure(time, tap1, *args)}
    if quiet:
        return figures
    figures["sampler"] = eye.measure(time, sampler, *args)

    # bits, even on clk and odd on clkb
    vdd = float(os.environ["SIGNOFF_VDD"])
    probe = lambda key: table[f"v({deck.PROBES[key]})"]
    even = bits.read_sampler(time, probe("clk"), probe("q_even"), probe("qb_even"), vdd, deck.UI)
    odd = bits.read_sampler(time, probe("clkb"), probe("q_odd"), probe("qb_odd"), vdd, deck.UI)
    figures["bits"] = bits.compare(bits.merge(even, odd), deck.VICTIM, *args[1:])

    # energy of the victim's data and clock paths over the compared window
    begin = deck.START + deck.WARMUP * deck.UI
    end = begin + deck.COMPARED * deck.UI
    currents = [(vdd, -table[f"i({name})"]) for name in deck.COUNTED]
    figures["energy"] = energy.per_bit(time, currents, begin, end, deck.COMPARED)
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    files = deck.sources(netlist)
    say(f"corner {corner}")

    # Preset the data receiver from the loop's operating point with the pad at its mid-level. The
    # transient starts from these values with uic, because the whole lane has no DC solution that
    # ngspice finds, and a DC solution at the first bit's level would drive the integrator to a rail.
    nodes, clock = deck.presets(files, netlist)
    say("operating point of the data offset loop")
    run, process = start(folder, "operating_point", deck.operating_point(header, netlist, files, nodes))
    values = read_presets(finish(run, process), nodes)
    for node in nodes[:4]:
        say(f"preset {node} {values[node]:.4f} V")
    vdd = float(os.environ["SIGNOFF_VDD"])
    values["clock_bias"] = values["xreceiver.nbias"]
    values["clock_ref"] = values["xreceiver.vref"]
    values.update({node: share * vdd for node, share in clock.items()})

    # run switching and quiet aggressors side by side
    say("transients with switching and quiet aggressors")
    runs = {}
    for name, quiet in (("switching", False), ("quiet", True)):
        waveform = folder / name / "lane.txt"
        text = deck.transient(header, netlist, files, values, CLOCK_OFFSET, quiet, waveform)
        runs[name] = start(folder, name, text)
    for name, (run, process) in runs.items():
        finish(run, process)
        say(f"{name} run done")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    names = ["time"] + [f"v({node})" for node in deck.PROBES.values()] + [f"i({name})" for name in deck.SUPPLIES]
    tables = {name: wave.read_table(folder / name / "lane.txt", names) for name in runs}
    for name, table in tables.items():
        if table["time"][-1] < deck.STOP - deck.STEP:
            raise RuntimeError(f"{name}: waveform ends at {table['time'][-1] * 1e9:.3f} ns")
    switching = measure(tables["switching"], quiet=False)
    quiet = measure(tables["quiet"], quiet=True)
    errors, compared, latency = switching["bits"]
    sampler = switching["sampler"]

    # keep the sampler-input eye for the plot
    table = tables["switching"]
    begin = deck.START + deck.WARMUP * deck.UI
    window = (table["time"] >= begin) & (table["time"] <= begin + (deck.COMPARED + deck.LATENCY_BITS) * deck.UI)
    difference = table[f"v({deck.PROBES['sampler_p']})"] - table[f"v({deck.PROBES['sampler_n']})"]
    wave.write_table(folder / "eye.txt", {"time": table["time"][window][::2], "sampler": difference[window][::2]})
    (folder / "eye.json").write_text(json.dumps({
        "corner": corner, "ui": deck.UI, "start": deck.START, "centre": sampler["centre"],
        "height": sampler["height"], "width_ui": sampler["width_ui"]}, indent=1))

    say(f"eye centre {sampler['centre'] / deck.UI:.3f} UI after launch, samplers at {latency:.3f} UI")
    say(f"cpu {cpu:.0f} s for three ngspice runs")
    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"eye_height_mv = {sampler['height'] * 1e3:.2f}")
    print(f"eye_width_ui = {sampler['width_ui']:.4f}")
    print(f"eye_height_tap1_mv = {switching['tap1']['height'] * 1e3:.2f}")
    print(f"energy_pj_per_bit = {switching['energy'] * 1e12:.4f}")
    print(f"aggressor_closure_pct = {eye.closure_pct(switching['tap1']['height'], quiet['tap1']['height']):.2f}")
    print(f"clock_to_eye_centre_ui = {latency - sampler['centre'] / deck.UI:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        say(f"failed: {error}")
        sys.exit(1)
