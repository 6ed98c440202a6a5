#!/usr/bin/env python3
"""Sampler-input eye plot."""

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from isspeak.wave import read_table  # noqa: E402

RUN = ROOT / "build/signoff/isspeak.sim.lane/spec/lane/tt"


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).with_name("eye_tt.png")
    print(f"plot_eye: reading {run}")
    facts = json.loads((run / "eye.json").read_text())
    table = read_table(run / "eye.txt", ["time", "sampler"])
    ui, centre = facts["ui"], facts["start"] + facts["centre"]

    # fold two UI around the eye centre, one trace a bit
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=90)
    time, volts = table["time"], table["sampler"] * 1e3
    first = int(np.ceil((time[0] - centre) / ui)) + 1
    last = int(np.floor((time[-1] - centre) / ui)) - 1
    for k in range(first, last + 1):
        inside = (time >= centre + (k - 1) * ui) & (time <= centre + (k + 1) * ui)
        axes.plot((time[inside] - centre - k * ui) / ui, volts[inside], color="tab:blue", linewidth=0.3)

    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("sampler input, differential (mV)")
    axes.set_title(f"lane bench, {facts['corner']}, schematic", fontsize=10)
    axes.text(0.5, 0.5, f"height {facts['height'] * 1e3:.0f} mV\nwidth {facts['width_ui']:.2f} UI",
              transform=axes.transAxes, fontsize=8, ha="center", va="center")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_eye: wrote {output}")


if __name__ == "__main__":
    main()
