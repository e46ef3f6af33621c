#!/usr/bin/env python3
"""Plot a wake run: PWM at IN, PD and the switch gate SG through releases and entries of power-down."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder holding wake.dat")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="power-down and wake at tt")
    args = parser.parse_args()

    wave = measure.read_waveform(Path(args.run) / "wake.dat", measure.REQUIRED["wake"])
    time = wave["time"] * 1e9

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5), dpi=90)
    for axis, name, colour in zip(axes, ("in", "pd", "sg"), ("black", "tab:orange", "tab:green")):
        axis.plot(time, wave[name], color=colour)
        axis.set_ylabel(f"{name.upper()} (V)")
    axes[0].set_title(args.title)
    axes[-1].set_xlabel("ns")

    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
