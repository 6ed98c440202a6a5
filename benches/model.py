#!/usr/bin/env python3
"""Model bench."""

import json
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from channel import simulate  # noqa: E402
from isspeak import characterise, offset  # noqa: E402


def say(text):
    print(f"model: {text}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def channel_figures(header, netlist, folder):
    """Victim loss at the 8 GHz Nyquist frequency from ngspice AC on the listed package_channel."""
    loss = simulate.loss_db(netlist, folder / "channel", header=f".include {header}")
    return {"channel_loss_db": loss}


def block_figures(values):
    """Characterised scalars worth a glance, in the units the rows read."""
    launch = values["launch_delay_s"]
    return {
        "loop_tau_tap1_us": values["loop_tau_tap1_s"] * 1e6,
        "data_delay_ps": values["data_delay_s"] * 1e12,
        "clock_delay_code0_ps": values["clock_delay_s"][0] * 1e12,
        "clock_delay_range_ps": (values["clock_delay_s"][15] - values["clock_delay_s"][0]) * 1e12,
        "sampler_aperture_ps": values["sampler_aperture_s"] * 1e12,
        "launch_step_ps": (launch[3] - launch[0]) / 3 * 1e12,
        "clkb_skew_ps": values["clkb_skew_s"] * 1e12,
        "pad_swing_mv": (values["pad_one_v"] - values["pad_zero_v"]) * 1e3,
        "corr_gain": values["corr_gain"],
        "input_pole_ghz": values["input_pole_hz"] * 1e-9,
    }


def error_pct(model, transistor):
    return 100 * (model - transistor) / transistor


def loop_agreement(trained, values):
    """The model's loop time constant on the trained tap 1 against the closed transistor loop's.

    The model's figure is its settle test's 63% time, so it holds every part as the model uses it. The
    time constant from the characterised parts and their errors against the transistor loop's own halves
    (integrator rate, lever from correction to tap 1 and from tap 1 to the peak difference) are printed
    beside it. The model run sees the channel's ISI and crosstalk, the transistor loop clean data.
    """
    if trained["tap"] != 1:
        raise RuntimeError(f"trained at tap {trained['tap']}, and the transistor loop runs on tap 1")
    loop = values["transistor_loop"]
    model_s, parts_s, transistor_s = trained["loop_tau_s"], values["loop_tau_tap1_s"], loop["tau_s"]
    return {
        "loop_tau_model_ns": model_s * 1e9,
        "loop_tau_transistor_ns": transistor_s * 1e9,
        "loop_tau_error_pct": error_pct(model_s, transistor_s),
        "loop_tau_parts_ns": parts_s * 1e9,
        "loop_tau_parts_error_pct": error_pct(parts_s, transistor_s),
        "loop_rate_error_pct": error_pct(loop["parts_rate_per_s"], loop["rate_per_s"]),
        "loop_lever_error_pct": error_pct(loop["parts_lever"], loop["lever"]),
        "loop_amplifier_lever_error_pct": error_pct(loop["parts_amplifier_lever"], loop["amplifier_lever"]),
        "loop_detector_lever_error_pct": error_pct(loop["parts_detector_lever"], loop["detector_lever"]),
        "loop_null_transistor_mv": loop["null_v"] * 1e3,
    }


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: missing")

    say("channel loss in ngspice AC")
    figures = channel_figures(header, netlist, folder)

    # characterise every block at this corner
    before = cpu_seconds()
    values = characterise.characterise(header, netlist, folder / "characterise", say=say)
    figures["characterise_cpu_s"] = cpu_seconds() - before
    params = folder / "params.txt"
    params.write_text((folder / "characterise" / "params.txt").read_text())
    figures.update(block_figures(values))
    say(f"characterised in {figures['characterise_cpu_s']:.0f} CPU-s, parameters in {params}")
    show(figures)

    # train the logic on the model
    from isspeak import model
    say("building the model around the logic")
    executable = model.build(folder / "model_build")
    trained = model.train(executable, params, folder / "model_run")
    (folder / "trained.json").write_text(json.dumps(
        {key: value for key, value in trained.items() if key != "figures"}, indent=1, default=str))
    show({name: trained[name] for name in ("settle_time_us", "run_hold_fraction", "tap", "launch_code", "phase_code",
                                           "slip", "offset_code", "eye_height_tap1_mv", "eye_height_mv", "eye_width_ui",
                                           "cpu_s_per_bit")})

    # settle time on tap 4 at the offset bench's small input
    small = model.settle_small(executable, params, folder / "model_tap4", offset.INPUTS["small"][0])
    show({"settle_time_tap4_us": small["settle_time_us"], "loop_tau_tap4_us": small["loop_tau_s"] * 1e6,
          "run_hold_fraction_tap4": small["run_hold_fraction"], "settle_tap4_cpu_s": small["cpu_s"]})

    # model's loop against the transistor loop
    show(loop_agreement(trained, values))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
