#!/usr/bin/env python3
"""Plot the package channel's insertion loss and crosstalk."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from channel import ladder  # noqa: E402

OUTPUT = Path(__file__).with_name("channel_loss.png")


def main():
    print("computing S-parameters of the ladder, 0 to 20 GHz")
    frequency = np.linspace(0.05e9, 20e9, 400)
    values = ladder.build()
    through = ladder.s_parameters(values, frequency)
    crosstalk = ladder.s_parameters(values, frequency, victim=1, aggressor=0)
    loss = -20 * np.log10(abs(ladder.s_parameters(values, [8e9])["s21"][0]))

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(frequency / 1e9, 20 * np.log10(abs(through["s21"])), label="victim |S21|")
    axes.plot(frequency / 1e9, 20 * np.log10(abs(crosstalk["next"])), label="near-end crosstalk, one aggressor")
    axes.plot(frequency / 1e9, 20 * np.log10(abs(crosstalk["fext"])), label="far-end crosstalk, one aggressor")
    axes.axvline(8, color="grey", linewidth=0.8, linestyle=":")
    axes.annotate(f"{loss:.2f} dB at 8 GHz", (8, -loss), xytext=(9.5, -3), arrowprops={"arrowstyle": "->"})
    axes.set_xlim(0, 20)
    axes.set_ylim(-50, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title("Package channel, RLGC ladder computation, 50 ohm ends, pads excluded", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}, victim loss {loss:.3f} dB at 8 GHz")

    print("pulse and crosstalk of one bit, both aggressors in step")
    for name, value in ladder.crosstalk_figures(values).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
