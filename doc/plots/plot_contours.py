#!/usr/bin/env python3
"""Margin-scan contours at ss."""

# Builds the model with the logic and runs it on the committed slow-corner parameter set into
# build/contours/ss (or the folder given as the first argument), then plots from that run.

import importlib.util
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from isspeak import contours, deck, eye, model, parameters, wave  # noqa: E402

spec = importlib.util.spec_from_file_location("budget", ROOT / "model" / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

PARAMS = ROOT / "tests/cases/params_ss.txt"
FOLDER = ROOT / "build/contours/ss"
OUTPUT = Path(__file__).with_name("contours_ss.png")
RATES = [1e-12, 1e-9, 1e-6, 1e-3]
FINE = 0.05


def say(text):
    print(f"plot_contours: {text}", flush=True)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else FOLDER
    values = parameters.read(PARAMS)
    ui = values["ui_s"]

    # run the scan on the model
    executable = model.build(folder / "model_build")
    figures = model.margin_scan(executable, PARAMS, folder / "run")
    (folder / "scan.json").write_text(json.dumps(figures, indent=1))
    launch, phase = int(figures["launch_code"]), int(figures["phase_code"])
    offset, slip = int(figures["offset_code"]), int(figures["slip"])
    say(f"trained at launch code {launch}, phase code {phase}, offset code {offset}, slip {slip}")

    # error counts at the trained launch code
    scan = contours.plane(contours.read_scan(figures["scan_table"]), launch)
    bits = scan["bits"]
    shown = np.where(np.isnan(scan["errors"]), bits + 1, scan["errors"])

    # pad-referred eye edges from tap 1, moved to the sampler input's time
    dump = wave.read_table(figures["eye_dump"], ["time", "tap1", "sampler"])
    delay = contours.chain_delay(dump["time"], dump["tap1"], dump["sampler"], 2 * ui)
    gain = budget.input_gain(values)
    say(f"tap 1 leads the sampler input by {delay * 1e12:.2f} ps; input stage gain {gain:.3f}")
    time, level = dump["time"] + delay, dump["tap1"] / gain
    centre = eye.measure(time, level, deck.VICTIM, figures["pattern_start_s"], ui, deck.WARMUP, deck.COMPARED,
                         deck.LATENCY_BITS)["centre"]
    step = budget.JITTER_PS_RMS * 1e-12 / 10
    offsets = np.arange(centre - 1.2 * ui, centre + 1.2 * ui, step)
    ones, zeros = eye.edges(time, level, deck.VICTIM, figures["pattern_start_s"], ui, deck.WARMUP,
                                   deck.COMPARED, offsets)

    # error rate over fractional codes
    codes = np.arange(contours.CODES)
    ladder = np.array(values["ref_v"]) - values["ref_v"][offset]
    fine = np.arange(0, contours.CODES - 1 + FINE / 2, FINE)
    instants = np.interp(fine, codes, scan["instants"])
    thresholds = np.interp(fine, codes, ladder)
    rate = budget.error_rate_plane(offsets, ones, zeros, instants, thresholds, ui, figures["clkb_skew_s"])
    at_points = budget.error_rate_plane(offsets, ones, zeros, scan["instants"], ladder, ui, figures["clkb_skew_s"])

    # compare the scan with the estimate at the scanned points
    locked = ~np.isnan(scan["errors"])
    print(f"clean_points = {int(np.sum(locked & (scan['errors'] == 0)))}")
    print(f"clean_points_above_1e-3 = {int(np.sum(locked & (scan['errors'] == 0) & (at_points > 1e-3)))}")
    print(f"failing_points_below_1e-12 = {int(np.sum(~(locked & (scan['errors'] == 0)) & (at_points < 1e-12)))}")
    print(f"rate_at_trained_point = {at_points[offset, phase]:.3e}")

    # filled error counts, rate lines, trained point
    figure, axes = plt.subplots(figsize=(6.0, 4.2), dpi=90)
    levels = [-0.5, 0.5, 1.5, 3.5, 7.5, 15.5, 31.5, bits + 0.5, bits + 1.5]
    filled = axes.contourf(codes, codes, shown, levels=levels, cmap="magma_r")
    bar = figure.colorbar(filled, ax=axes, pad=0.13, fraction=0.05)
    bar.set_ticks([0, 1, 2.5, 5.5, 11.5, 23.5, (31.5 + bits + 0.5) / 2, bits + 1])
    bar.set_ticklabels(["0", "1", "2-3", "4-7", "8-15", "16-31", f"32-{bits}", "no lock"])
    bar.ax.tick_params(labelsize=7)
    bar.set_label(f"line errors in {bits} bits", fontsize=8)
    lines = axes.contour(fine, fine, np.log10(np.maximum(rate, 1e-300)), levels=np.log10(RATES),
                         colors="tab:blue", linewidths=0.8, linestyles="solid")
    axes.clabel(lines, fmt={level: f"1e{int(round(level))}" for level in lines.levels}, fontsize=6)
    axes.plot(phase, offset, marker="+", color="tab:green", markersize=12, markeredgewidth=2, linestyle="none",
              label="trained")
    axes.legend(loc="lower left", fontsize=7)
    axes.set_xlabel(f"phase code (launch code {launch})")
    axes.set_ylabel("offset code")
    axes.set_xticks(codes[::2])
    axes.set_yticks(codes[::2])
    millivolts = axes.secondary_yaxis("right", functions=(lambda code: np.interp(code, codes, ladder * 1e3),
                                                          lambda mv: np.interp(mv, ladder * 1e3, codes)))
    millivolts.set_yticks([-30, -20, -10, 0, 10, 20])
    millivolts.set_ylabel("ladder at the pad (mV)", fontsize=8)
    axes.set_title(f"Margin scan on the model at ss, {bits} bits a point; lines: error rate from the\n"
                   f"model's eye, {budget.NOISE_MV_RMS:g} mV rms at the pad and {budget.JITTER_PS_RMS:g} ps rms "
                   f"assumed", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    say(f"wrote {OUTPUT} ({OUTPUT.stat().st_size // 1024} KB)")


if __name__ == "__main__":
    main()
