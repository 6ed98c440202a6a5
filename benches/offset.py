#!/usr/bin/env python3
"""Offset bench."""

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from isspeak import mismatch, offset, spice, wave  # noqa: E402

WORKERS = 2


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def say(text):
    print(f"offset: {time.strftime('%H:%M:%S')} {cpu_seconds():.0f} cpu-s {text}", flush=True)


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def record(written, seed, devices, log):
    """Add the threshold offsets and fin counts that a run read back, once for each device of a seed."""
    values, fins = mismatch.applied(log, len(devices))
    written.update({(seed, path): (value, count) for path, value, count in zip(devices, values, fins)})


def search(log, target):
    """Return the correction where the detector difference meets target, the slope and both corrections
    tried, from a data run."""
    values = spice.figures(log, ["correction_0", "correction_1", "detector_0", "detector_1"])
    corrections = (values["correction_0"], values["correction_1"])
    detector = (values["detector_0"], values["detector_1"])
    found = offset.secant(corrections, detector, target)
    return found, (detector[1] - detector[0]) / (corrections[1] - corrections[0]), corrections


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: missing")

    # channel output at the pad
    say("channel output, three transmitters through the package")
    text, sent = offset.channel(header, netlist)
    spice.run(folder, "channel", text)
    table = wave.read_table(folder / "channel" / "channel", ["time", "v(rx_v)"])
    instants, pad = table["time"], table["v(rx_v)"]
    mid = offset.mid_level(instants, pad, sent, offset.CUT, offset.NOMINAL_WARMUP + offset.PERIOD)
    emf_mid = 2 * mid - vdd
    points = {name: offset.emf_points(instants, pad, mid, share, vdd) for name, (share, _) in offset.INPUTS.items()}
    say(f"pad mid-level {mid:.4f} V")

    # Search without mismatch, at the integrator's common mode, first on the full input from zero
    # correction. The small input starts from the full input's equilibrium: from zero, the chain's
    # offset at tt left tap 4 clipped on one side, and the detector difference hardly moved.
    common = 9 / 14 * vdd
    starts, slopes, presets, detectors, margins = {}, {}, {}, {}, {}
    for name, (share, tap) in offset.INPUTS.items():
        begin = starts.get("full", 0.0)
        say(f"{name} input, tap {tap}: detectors under the channel's output without mismatch, from "
            f"{begin * 1e3:+.2f} mV of correction")
        text, detectors[name] = offset.data_deck(header, netlist, tap, common, begin, points[name])
        log = spice.run(folder, f"data_nominal_{name}", text)
        margins[name] = spice.figures(log, [f"margin{k}" for k in detectors[name]])
        levels = offset.held_levels(log, detectors[name], (begin, begin + offset.SEARCH_STEP), begin)
        first, _, _ = search(log, 0.0)
        spice.run(folder, f"integrator_nominal_{name}", offset.integrator_deck(
            header, netlist, tap, {**levels, "default": levels["pk1_p"]}, emf_mid)[0])
        target, _ = offset.integrator_input(folder / f"integrator_nominal_{name}", first)
        estimate, slope, tried = search(log, target)
        refined = spice.run(folder, f"data_refined_{name}", offset.data_deck(
            header, netlist, tap, common, estimate, points[name], None, target, slope,
            offset.held_levels(log, detectors[name], tried, estimate), offset.REFINE_WARMUP)[0])
        starts[name], slopes[name], tried = search(refined, target)
        presets[name] = offset.held_levels(refined, detectors[name], tried, starts[name])
        say(f"{name} input, tap {tap}: equilibrium under data at {starts[name] * 1e3:+.2f} mV of correction")
        show(f"correction_{name}_mv", starts[name] * 1e3)
        for k in detectors[name]:
            show(f"saturation_margin{k}_{name}_mv", margins[name][f"margin{k}"] * 1e3)

    # seeds: integrator inputs at the nominal equilibrium's correction, sampler offsets
    say(f"integrator inputs and sampler offsets with mismatch, seeds {offset.SEEDS[0]} to {offset.SEEDS[-1]}")
    decks, devices = {}, {}
    for seed in offset.SEEDS:
        for name, (share, tap) in offset.INPUTS.items():
            levels = {**presets[name], "default": presets[name]["pk1_p"]}
            decks[f"seed{seed}_integrator_{name}"], devices[seed, name] = offset.integrator_deck(
                header, netlist, tap, levels, emf_mid, seed)
        decks[f"seed{seed}_samplers"], devices[seed, "samplers"] = offset.sampler_deck(header, netlist, seed)
    logs = spice.run_all(folder, decks, WORKERS)
    written = {}
    for seed in offset.SEEDS:
        for part, key in [*((f"integrator_{name}", name) for name in offset.INPUTS), ("samplers", "samplers")]:
            record(written, seed, devices[seed, key], logs[f"seed{seed}_{part}"])
    targets = {(seed, name): offset.integrator_input(folder / f"seed{seed}_integrator_{name}", starts[name])
               for seed in offset.SEEDS for name in offset.INPUTS}
    samplers = {seed: offset.sampler_offsets(logs[f"seed{seed}_samplers"]) for seed in offset.SEEDS}

    # seeds: equilibrium under data by search from the nominal one
    say("detectors under the channel's output with mismatch, two held corrections a seed and input")
    decks = {}
    for seed in offset.SEEDS:
        for name, (share, tap) in offset.INPUTS.items():
            target, common = targets[seed, name]
            decks[f"seed{seed}_data_{name}"], _ = offset.data_deck(
                header, netlist, tap, common, starts[name], points[name], seed, target, slopes[name], presets[name])
    logs = spice.run_all(folder, decks, WORKERS)
    held = {(seed, name): search(logs[f"seed{seed}_data_{name}"], targets[seed, name][0])[0]
            for seed in offset.SEEDS for name in offset.INPUTS}

    # seeds: flip level with the loop held at the equilibrium
    say("flip levels at DC with the loop held")
    decks, chain = {}, {}
    for seed in offset.SEEDS:
        for name, (share, tap) in offset.INPUTS.items():
            decks[f"seed{seed}_flip_{name}"], chain[seed] = offset.flip_deck(
                header, netlist, tap, targets[seed, name][1], held[seed, name], emf_mid, seed)
    logs = spice.run_all(folder, decks, WORKERS)
    for seed in offset.SEEDS:
        record(written, seed, chain[seed], logs[f"seed{seed}_flip_full"])
    residuals = {name: [] for name in offset.INPUTS}
    for seed in offset.SEEDS:
        for name in offset.INPUTS:
            sweep_pad, difference = offset.read_sweep(folder / f"seed{seed}_flip_{name}" / "flip")
            values = [offset.flip_level(sweep_pad, difference, value) - mid for value in samplers[seed].values()]
            residuals[name] += values
            say(f"seed {seed}, {name} input: correction held at {held[seed, name] * 1e3:+.2f} mV, residual "
                + ", ".join(f"{value * 1e3:+.2f}" for value in values) + " mV (even, odd sampler), sampler offsets "
                + ", ".join(f"{value * 1e3:+.1f}" for value in samplers[seed].values()) + " mV")

    # figures
    for name in offset.INPUTS:
        values = np.array(residuals[name]) * 1e3
        show(f"residual_{name}_worst_mv", abs(offset.worst(values)))
        show(f"residual_{name}_mean_mv", float(np.mean(values)))
        show(f"residual_{name}_sigma_mv", float(np.std(values, ddof=1)))
    every = np.concatenate([np.array(values) for values in residuals.values()]) * 1e3
    show("residual_offset_mv", abs(offset.worst(every)))
    show("samples", len(offset.SEEDS))
    offsets = np.array([value for value, _ in written.values()])
    fins = np.array([count for _, count in written.values()])
    show("vt_sigma_one_fin_mv", mismatch.sigma_one_fin(offsets, fins) * 1e3)
    show("devices_per_seed", len(offsets) / len(offset.SEEDS))
    show("cpu_s", cpu_seconds())


if __name__ == "__main__":
    main()
