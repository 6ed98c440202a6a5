#!/usr/bin/env python3
"""Training trace plot."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from isspeak.wave import read_table  # noqa: E402

RUN = ROOT / "build/signoff/isspeak.sim.model/spec/model/ss/model_run"
COLUMNS = ["time_us", "correction_mv", "tap", "launch", "phase", "offset", "hold", "trained"]


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    corner = sys.argv[2] if len(sys.argv) > 2 else "ss"
    output = Path(sys.argv[3]) if len(sys.argv) > 3 else Path(__file__).with_name("training_ss.png")
    print(f"plot_training: reading {run}")
    trace = read_table(run / "training_trace.txt", COLUMNS)

    # keep the training and two microseconds after it
    done = trace["time_us"][trace["trained"] > 0]
    if done.size == 0:
        raise ValueError(f"{run}: the trace never reaches trained")
    keep = trace["time_us"] <= done[0] + 2.0
    trace = {name: values[keep] for name, values in trace.items()}
    time = trace["time_us"]

    # correction above, codes below
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.2), dpi=90,
                                          gridspec_kw={"height_ratios": [1, 1.3]})
    upper.plot(time, trace["correction_mv"], color="tab:blue", linewidth=0.8)
    upper.fill_between(time, 0, 1, where=trace["hold"] > 0, step="post", color="tab:gray", alpha=0.25,
                       transform=upper.get_xaxis_transform(), label="loop held")
    upper.set_ylabel("correction at\nthe pad (mV)")
    upper.legend(loc="upper right", fontsize=7)
    upper.set_title(f"training on the model, {corner}, model bench", fontsize=10)
    for name, color in (("offset", "tab:orange"), ("phase", "tab:green"), ("launch", "tab:red"),
                        ("tap", "tab:purple")):
        lower.step(time, trace[name], where="post", color=color, linewidth=0.8, label=f"{name} code")
    lower.set_ylabel("code")
    lower.set_xlabel("time (µs)")
    lower.legend(loc="upper right", fontsize=7, ncol=4)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_training: wrote {output}")


if __name__ == "__main__":
    main()
