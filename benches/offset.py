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

# correction step of the chain's second sweep without mismatch, for the correction's gain to the pad
LEVER_STEP = 0.005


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


def found(log, target, slope, label):
    """Return the correction and slope that a data run's search found, and its windows' corrections and
    detector differences."""
    corrections, detector = offset.search_steps(log)
    rows = " ".join(f"{value * 1e3:+.3f}/{difference * 1e3:+.3f}" for value, difference in zip(corrections, detector))
    say(f"{label}: correction/detector difference {rows} mV, target {target * 1e3:+.3f} mV, {log.cpu_s:.0f} cpu-s")
    try:
        correction, measured = offset.accepted(corrections, detector, target, slope)
    except ValueError as error:
        raise ValueError(f"{label}: search refused, {error}") from None
    return correction, measured, corrections, detector


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: missing")
    cpu = {}

    def execute(name, text):
        log = spice.run(folder, name, text)
        cpu[name] = log.cpu_s
        return log

    def execute_all(decks):
        logs = spice.run_all(folder, decks)
        cpu.update({name: log.cpu_s for name, log in logs.items()})
        return logs

    # channel output at the pad
    say("channel output, three transmitters through the package")
    text, sent = offset.channel(header, netlist)
    execute("channel", text)
    table = wave.read_table(folder / "channel" / "channel", ["time", "v(rx_v)"])
    instants, pad = table["time"], table["v(rx_v)"]
    mid = offset.mid_level(instants, pad, sent, offset.CUT + offset.SETTLED_PERIOD * offset.PERIOD, offset.PERIOD)
    emf_mid = 2 * mid - vdd
    points = {name: offset.emf_points(instants, pad, mid, share, vdd) for name, (share, _) in offset.INPUTS.items()}
    say(f"pad mid-level {mid:.4f} V")

    # Search without mismatch at the integrator's common mode, first for a zero detector difference and
    # then for the integrator's input target, starting SEARCH_STEP / 2 above the first. The seeds' first
    # move takes the slope between the first search's last window and the second's first, both settled.
    # The full input starts from zero correction, the small input from its own DC null on tap 4.
    common = 9 / 14 * vdd
    starts, slopes, presets, nominal = {}, {}, {}, {}
    for name, (share, tap) in offset.INPUTS.items():
        begin = 0.0
        if tap == 4:
            begin = offset.dc_null(execute(f"null_{name}", offset.null_deck(header, netlist, tap, common, emf_mid)))
            say(f"{name} input, tap {tap}: DC null at {begin * 1e3:+.2f} mV of correction")
        say(f"{name} input, tap {tap}: detectors under the channel's output without mismatch, from "
            f"{begin * 1e3:+.2f} mV of correction")
        text, detectors = offset.data_deck(header, netlist, tap, common, begin, points[name])
        log = execute(f"data_nominal_{name}", text)
        first, slope, tried, measured = found(log, 0.0, None, f"{name} input, zero difference")
        levels = offset.held_levels(log, detectors)
        execute(f"integrator_nominal_{name}", offset.integrator_deck(
            header, netlist, tap, {**levels, "default": levels["pk1_p"]}, emf_mid)[0])
        target, _ = offset.integrator_input(folder / f"integrator_nominal_{name}", first)
        moved = first + offset.SEARCH_STEP / 2
        log = execute(f"data_refined_{name}", offset.data_deck(
            header, netlist, tap, common, moved, points[name], None, target, slope, levels)[0])
        starts[name], _, _, detector = found(log, target, slope, f"{name} input, integrator target")
        slopes[name] = (detector[0] - measured[-1]) / (moved - tried[-1])
        if np.sign(slopes[name]) != np.sign(slope):
            raise ValueError(f"{name} input: the settled slope {slopes[name]:.3g} and the search's {slope:.3g} differ in sign")
        presets[name] = offset.held_levels(log, detectors)
        nominal[name] = offset.integrator_input(folder / f"integrator_nominal_{name}", starts[name])
        margins = spice.figures(log, [f"margin{k}" for k in detectors])
        say(f"{name} input, tap {tap}: equilibrium under data at {starts[name] * 1e3:+.2f} mV of correction, "
            f"settled slope {slopes[name]:.4f}")
        show(f"correction_{name}_mv", starts[name] * 1e3)
        show(f"slope_{name}", slopes[name])
        for k in detectors:
            show(f"saturation_margin{k}_{name}_mv", margins[f"margin{k}"] * 1e3)

    # seeds: integrator inputs at the nominal equilibrium's correction, sampler offsets; and the chain
    # and samplers without mismatch
    say(f"integrator inputs and sampler offsets with mismatch, seeds {offset.SEEDS[0]} to {offset.SEEDS[-1]}, "
        "and the chain held at the equilibria without mismatch")
    decks, devices = {}, {}
    for name, (share, tap) in offset.INPUTS.items():
        decks[f"flip_nominal_{name}"], _ = offset.flip_deck(
            header, netlist, tap, nominal[name][1], starts[name], emf_mid, moved_to=starts[name] + LEVER_STEP)
    decks["samplers_nominal"], _ = offset.sampler_deck(header, netlist)
    for seed in offset.SEEDS:
        for name, (share, tap) in offset.INPUTS.items():
            levels = {**presets[name], "default": presets[name]["pk1_p"]}
            decks[f"seed{seed}_integrator_{name}"], devices[seed, name] = offset.integrator_deck(
                header, netlist, tap, levels, emf_mid, seed)
        decks[f"seed{seed}_samplers"], devices[seed, "samplers"] = offset.sampler_deck(header, netlist, seed)
    logs = execute_all(decks)
    written = {}
    for seed in offset.SEEDS:
        for part, key in [*((f"integrator_{name}", name) for name in offset.INPUTS), ("samplers", "samplers")]:
            record(written, seed, devices[seed, key], logs[f"seed{seed}_{part}"])
    targets = {(seed, name): offset.integrator_input(folder / f"seed{seed}_integrator_{name}", starts[name])
               for seed in offset.SEEDS for name in offset.INPUTS}
    samplers = {seed: offset.sampler_offsets(logs[f"seed{seed}_samplers"]) for seed in offset.SEEDS}
    unmatched = offset.sampler_offsets(logs["samplers_nominal"])

    # without mismatch: residual and the correction's gain to the pad's flip level
    systematic, levers = {}, {}
    for name in offset.INPUTS:
        sweep_pad, difference = offset.read_sweep(folder / f"flip_nominal_{name}" / "flip")
        systematic[name] = [offset.flip_level(sweep_pad, difference, value) - mid for value in unmatched.values()]
        moved_pad, moved_difference = offset.read_sweep(folder / f"flip_nominal_{name}" / "flip_moved")
        gain = (offset.flip_level(moved_pad, moved_difference, 0.0) - offset.flip_level(sweep_pad, difference, 0.0)) / LEVER_STEP
        levers[name] = slopes[name] / gain
        say(f"{name} input without mismatch: residual " + ", ".join(f"{value * 1e3:+.3f}" for value in systematic[name])
            + " mV (even, odd sampler), sampler offsets " + ", ".join(f"{value * 1e3:+.2f}" for value in unmatched.values())
            + f" mV, correction to pad {gain:+.3f}, pad to detector difference {levers[name]:+.3f}")
        show(f"systematic_{name}_mv", offset.worst(systematic[name]) * 1e3)
        show(f"correction_gain_{name}", gain)
        show(f"lever_{name}", levers[name])

    # seeds: equilibrium under data by search from the nominal one
    say("detectors under the channel's output with mismatch, one carried search a seed and input")
    decks = {}
    for seed in offset.SEEDS:
        for name, (share, tap) in offset.INPUTS.items():
            target, common = targets[seed, name]
            decks[f"seed{seed}_data_{name}"], _ = offset.data_deck(
                header, netlist, tap, common, starts[name], points[name], seed, target, slopes[name], presets[name])
    logs = execute_all(decks)
    held, steps, refused = {}, {name: [] for name in offset.INPUTS}, []
    for seed in offset.SEEDS:
        for name in offset.INPUTS:
            try:
                held[seed, name], _, tried, _ = found(logs[f"seed{seed}_data_{name}"], targets[seed, name][0],
                                                      slopes[name], f"seed {seed}, {name} input")
                steps[name].append(len(tried))
            except ValueError as error:
                say(str(error))
                refused.append(str(error))

    # seeds: flip level with the loop held at the equilibrium, for every search accepted
    say("flip levels at DC with the loop held")
    decks, chain = {}, {}
    for (seed, name), correction in held.items():
        tap = offset.INPUTS[name][1]
        decks[f"seed{seed}_flip_{name}"], chain[seed] = offset.flip_deck(
            header, netlist, tap, targets[seed, name][1], correction, emf_mid, seed)
    logs = execute_all(decks)
    for seed in {seed for seed, _ in held}:
        name = next(name for name in offset.INPUTS if (seed, name) in held)
        record(written, seed, chain[seed], logs[f"seed{seed}_flip_{name}"])
    residuals = {name: [] for name in offset.INPUTS}
    gains = {name: [] for name in offset.INPUTS}
    for (seed, name), correction in held.items():
        sweep_pad, difference = offset.read_sweep(folder / f"seed{seed}_flip_{name}" / "flip")
        values = [offset.flip_level(sweep_pad, difference, value) - mid for value in samplers[seed].values()]
        residuals[name] += values
        gains[name] += [offset.flip_gain(sweep_pad, difference, value) for value in samplers[seed].values()]
        say(f"seed {seed}, {name} input: correction held at {correction * 1e3:+.2f} mV, residual "
            + ", ".join(f"{value * 1e3:+.2f}" for value in values) + " mV (even, odd sampler), sampler offsets "
            + ", ".join(f"{value * 1e3:+.1f}" for value in samplers[seed].values()) + " mV")

    # Figures. With a search refused they are printed over the accepted ones under names of their own,
    # and the bench fails.
    prefix = "accepted_" if refused else ""
    show("refused_searches", len(refused))
    for name in offset.INPUTS:
        accepted = [seed for seed in offset.SEEDS if (seed, name) in held]
        values = np.array(residuals[name]) * 1e3
        show(f"{prefix}residual_{name}_worst_mv", abs(offset.worst(values)))
        show(f"{prefix}residual_{name}_mean_mv", float(np.mean(values)))
        show(f"{prefix}residual_{name}_sigma_mv", offset.sigma(values))
        show(f"{prefix}search_windows_{name}_max", max(steps[name]))
        integrator, sampler, rest = offset.terms(
            [targets[seed, name][0] for seed in accepted], levers[name],
            [value for seed in accepted for value in samplers[seed].values()], gains[name], residuals[name])
        show(f"{prefix}sigma_integrator_{name}_mv", integrator * 1e3)
        show(f"{prefix}sigma_sampler_{name}_mv", sampler * 1e3)
        show(f"{prefix}sigma_chain_{name}_mv", rest * 1e3)
    every = np.concatenate([np.array(values) for values in residuals.values()]) * 1e3
    show(f"{prefix}residual_offset_mv", abs(offset.worst(every)))
    show("systematic_offset_mv", abs(offset.worst([value for values in systematic.values() for value in values])) * 1e3)
    show(f"{prefix}samples", len({seed for seed, _ in held}) if refused else len(offset.SEEDS))
    offsets = np.array([value for value, _ in written.values()])
    fins = np.array([count for _, count in written.values()])
    show(f"{prefix}vt_sigma_one_fin_mv", mismatch.sigma_one_fin(offsets, fins) * 1e3)
    show(f"{prefix}devices_per_seed", len(offsets) / len({seed for seed, _ in written}))
    for seed in offset.SEEDS:
        show(f"cpu_seed{seed}_s", sum(value for run, value in cpu.items() if run.startswith(f"seed{seed}_")))
    for kind in offset.KINDS:
        show(f"cpu_{kind}_s", sum(value for run, value in cpu.items() if offset.deck_kind(run) == kind))
    show("cpu_runs_s", sum(cpu.values()))
    show("cpu_s", cpu_seconds())
    if refused:
        raise RuntimeError(f"{len(refused)} searches refused: " + "; ".join(refused))


if __name__ == "__main__":
    main()
