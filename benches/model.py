#!/usr/bin/env python3
"""Model bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from channel import simulate  # noqa: E402


def say(text):
    print(f"model: {text}", flush=True)


def channel_figures(header, netlist, folder):
    """Victim loss at the 8 GHz Nyquist frequency from ngspice AC on the listed package_channel."""
    loss = simulate.loss_db(netlist, folder / "channel", header=f".include {header}")
    return {"channel_loss_db": loss}


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: missing")

    say("channel loss in ngspice AC")
    figures = channel_figures(header, netlist, folder)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
