#!/usr/bin/env python3
"""Lane bench."""

import json
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from isspeak import bits, deck, energy, eye, model, sampling, wave  # noqa: E402
from isspeak.characterise import characterise  # noqa: E402
from isspeak.characterise_measures import held_fraction  # noqa: E402
from isspeak.spice import run, run_all  # noqa: E402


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


def measure(table, quiet, trained):
    """Return the figures of one transient run."""
    time = table["time"]
    probe = lambda key: table[f"v({deck.PROBES[key]})"]
    args = (deck.VICTIM, deck.START, deck.UI, deck.WARMUP, deck.COMPARED, deck.LATENCY_BITS)
    figures = {"tap1": eye.measure(time, probe("tap1_p") - probe("tap1_n"), *args)}
    if quiet:
        return figures
    figures["sampler"] = eye.measure(time, probe("sampler_p") - probe("sampler_n"), *args)

    # bits, paired as the trained slip pairs them
    vdd = float(os.environ["SIGNOFF_VDD"])
    even = bits.read_sampler(time, probe("clk"), probe("q_even"), probe("qb_even"), vdd, deck.UI)
    odd = bits.read_sampler(time, probe("clkb"), probe("q_odd"), probe("qb_odd"), vdd, deck.UI)
    figures["bits"] = sampling.compare_at_slip(even, odd, trained["slip"], *args)
    figures["bits_in_time_order"] = bits.compare(bits.merge(even, odd), *args)

    # energy of the victim's data and clock paths over the compared window
    begin = deck.START + deck.WARMUP * deck.UI
    end = begin + deck.COMPARED * deck.UI
    currents = [(vdd, -table[f"i({name})"]) for name in deck.COUNTED]
    figures["energy"] = energy.per_bit(time, currents, begin, end, deck.COMPARED)

    # share of the compared window in which activity_hold holds the loop
    figures["run_hold_fraction"] = held_fraction(time, probe("run_hold"), vdd / 2, begin, end)

    # drift of both integrators over the compared window
    figures["data_drift"] = sampling.drift(time, probe("corr_p") - probe("corr_n"), begin, end)
    figures["duty_drift"] = sampling.drift(time, probe("duty_p") - probe("duty_n"), begin, end)
    return figures


def operating_point(header, netlist, folder, name):
    """Solve the data offset loop with the pad at its mid-level; return its node voltages."""
    files = deck.sources(netlist)
    nodes, _ = deck.presets(files, netlist)
    return read_presets(run(folder, name, deck.operating_point(header, netlist, files, nodes)), nodes)


def run_lane(header, netlist, folder, trained, params, with_quiet=True):
    """Run the transistor lane at the trained codes and presets; return its figures by name.

    with_quiet adds a run with quiet aggressors, from which the aggressors' closure at tap 1 is read.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    files = deck.sources(netlist)
    nodes, clock = deck.presets(files, netlist)
    pairs = deck.integrators(files, netlist)
    say(f"tap {trained['tap']}, launch code {trained['launch_code']}, delay code {trained['phase_code']}, "
        f"slip {trained['slip']}, ladder code {trained['offset_code']}")

    # Preset the detectors from the loop's operating point with the pad at its mid-level, and both
    # integrators at their trained corrections. The transient starts from these values with uic,
    # because the whole lane has no DC solution that ngspice finds.
    say("operating point of the data offset loop")
    operating = operating_point(header, netlist, folder, "operating_point")
    values = deck.start_values(operating, clock, pairs, trained, vdd)
    for node in (*nodes[:2], *pairs[0], *pairs[1]):
        say(f"preset {node} {values[node]:.4f} V")

    # run switching and quiet aggressors, side by side where the bench's share allows
    say("transients with switching" + (" and quiet aggressors" if with_quiet else " aggressors"))
    runs = {}
    for name, quiet in (("switching", False), ("quiet", True))[:2 if with_quiet else 1]:
        waveform = folder / name / "lane.txt"
        runs[name] = deck.transient(header, netlist, files, values, trained, quiet, waveform)
    run_all(folder, runs)
    say("transients done")

    names = ["time"] + [f"v({node})" for node in deck.PROBES.values()] + [f"i({name})" for name in deck.SUPPLIES]
    tables = {name: wave.read_table(folder / name / "lane.txt", names) for name in runs}
    for name, table in tables.items():
        if table["time"][-1] < deck.STOP - deck.STEP:
            raise RuntimeError(f"{name}: waveform ends at {table['time'][-1] * 1e9:.3f} ns")
    switching = measure(tables["switching"], False, trained)
    errors, compared, latency = switching["bits"]
    sampler = switching["sampler"]

    # keep the sampler-input eye for the plot
    table = tables["switching"]
    begin = deck.START + deck.WARMUP * deck.UI
    window = (table["time"] >= begin) & (table["time"] <= begin + (deck.COMPARED + deck.LATENCY_BITS) * deck.UI)
    difference = table[f"v({deck.PROBES['sampler_p']})"] - table[f"v({deck.PROBES['sampler_n']})"]
    wave.write_table(folder / "eye.txt", {"time": table["time"][window][::2], "sampler": difference[window][::2]})
    (folder / "eye.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"), "ui": deck.UI, "start": deck.START,
        "centre": sampler["centre"], "height": sampler["height"], "width_ui": sampler["width_ui"]}, indent=1))

    say(f"eye centre {sampler['centre'] / deck.UI:.3f} UI after launch, samplers at {latency:.3f} UI")
    say(f"{errors} errors paired at slip {trained['slip']}, {switching['bits_in_time_order'][0]} with the "
        f"reads in time order")
    say(f"correction drifts {switching['data_drift'] * 1e-6:+.4f} mV/ns, duty correction "
        f"{switching['duty_drift'] * 1e-6:+.4f} mV/ns")
    figures = {
        "bit_errors": errors,
        "bits_compared": compared,
        "eye_height_mv": sampler["height"] * 1e3,
        "eye_width_ui": sampler["width_ui"],
        "eye_height_tap1_mv": switching["tap1"]["height"] * 1e3,
        "energy_pj_per_bit": switching["energy"] * 1e12,
        "clock_to_eye_centre_ui": latency - sampler["centre"] / deck.UI,
        "sampling_offset_ui": sampling.offset_ui(latency, params["sampler_aperture_s"], sampler["centre"], deck.UI),
        "preset_distance_data_mv": 1e3 * sampling.preset_distance(
            switching["data_drift"], params["loop_tau_s"], params["corr_gain"]),
        "preset_distance_duty_mv": 1e3 * sampling.preset_distance(switching["duty_drift"], params["duty_tau_s"]),
        "run_hold_fraction": switching["run_hold_fraction"],
    }
    if with_quiet:
        quiet = measure(tables["quiet"], True, trained)
        figures["aggressor_closure_pct"] = eye.closure_pct(switching["tap1"]["height"], quiet["tap1"]["height"])
    return figures


def error_pct(model_value, transistor_value):
    """Model against transistors, in percent of the transistors' figure."""
    if not transistor_value > 0:
        raise ValueError(f"transistor eye {transistor_value} is not open")
    return 100 * abs(model_value - transistor_value) / transistor_value


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    say(f"corner {os.environ.get('SIGNOFF_CORNER', 'tt')}")

    # characterise the blocks and train the logic on the model at this corner
    say("characterising the blocks")
    params = characterise(header, netlist, folder / "characterise", say=say, closed_loop=False)
    executable = model.build(folder / "model_build")
    trained = model.train(executable, folder / "characterise" / "params.txt", folder / "model_run")
    # The model has no common duty loop, so the trim preset comes from the closed clock-path run.
    trained["duty_trim_v"] = params["duty_trim_v"]
    say(f"model: tap {trained['tap']}, launch {trained['launch_code']}, phase {trained['phase_code']}, "
        f"ladder {trained['offset_code']}, slip {trained['slip']}, even bits on "
        f"{'clkb' if sampling.even_sampler(trained['slip']) else 'clk'}, "
        f"correction {trained['corr_v'] * 1e3:.2f} mV, duty correction {trained['duty_corr_v'] * 1e3:.2f} mV")

    # The model's duty loop settles with the data loop's time constant at tap 1, so the duty preset's
    # distance uses that time constant too.
    lane_params = {"sampler_aperture_s": params["sampler_aperture_s"], "corr_gain": params["corr_gain"],
                   "loop_tau_s": trained["loop_tau_s"], "duty_tau_s": params["loop_tau_tap1_s"]}
    # The quiet run serves the aggressors' closure, which is judged at tt alone, so it is left out at
    # the other corners to shorten the whole sign-off run.
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    figures = run_lane(header, netlist, folder, trained, lane_params, with_quiet=corner == "tt")
    figures["eye_height_error_pct"] = error_pct(trained["eye_height_mv"], figures["eye_height_mv"])
    figures["eye_height_tap1_error_pct"] = error_pct(trained["eye_height_tap1_mv"], figures["eye_height_tap1_mv"])
    figures["model_eye_height_mv"] = trained["eye_height_mv"]
    figures["model_eye_height_tap1_mv"] = trained["eye_height_tap1_mv"]
    figures["model_eye_width_ui"] = trained["eye_width_ui"]
    (folder / "trained.json").write_text(json.dumps({key: value for key, value in trained.items()
                                                     if key != "figures"}, indent=1))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    say(f"cpu {cpu:.0f} s for the characterisation, the model and the lane")
    formats = {"bit_errors": "d", "bits_compared": "d", "eye_height_mv": ".2f", "eye_width_ui": ".4f",
               "eye_height_tap1_mv": ".2f", "energy_pj_per_bit": ".4f", "aggressor_closure_pct": ".2f",
               "clock_to_eye_centre_ui": ".4f", "sampling_offset_ui": ".4f", "preset_distance_data_mv": ".3f",
               "preset_distance_duty_mv": ".3f", "eye_height_error_pct": ".2f", "eye_height_tap1_error_pct": ".2f",
               "model_eye_height_mv": ".2f", "model_eye_height_tap1_mv": ".2f", "model_eye_width_ui": ".4f",
               "run_hold_fraction": ".4f"}
    for name, value in figures.items():
        print(f"{name} = {value:{formats[name]}}")
    for name in ("tap", "launch_code", "phase_code", "slip", "offset_code"):
        print(f"{name} = {trained[name]}")
    print(f"even_sampler = {sampling.even_sampler(trained['slip'])}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        say(f"failed: {error}")
        sys.exit(1)
