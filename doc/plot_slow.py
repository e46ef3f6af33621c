#!/usr/bin/env python3
"""Plot SG and the VDDO current over one PWM cycle in each mode, from a run of the slow bench."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder holding slow.dat")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="SG in both modes at tt")
    parser.add_argument("--full-cycle", type=int, default=4, help="a cycle with SLOW low")
    parser.add_argument("--slow-cycle", type=int, default=9, help="a cycle with SLOW high")
    args = parser.parse_args()

    wave = measure.read_waveform(Path(args.run) / "slow.dat", measure.REQUIRED["slow"])
    time, vddh = wave["time"], measure.supply(wave)
    rises = measure.crossings(time, wave["in"], vddh / 2, True)
    figure, (voltages, currents) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=90)
    for cycle, label, colour in ((args.full_cycle, "SLOW low", "tab:blue"),
                                 (args.slow_cycle, "SLOW high", "tab:orange")):
        if cycle + 1 >= len(rises):
            raise SystemExit(f"plot_slow: the run holds no whole cycle {cycle}")
        level = wave["slow"][np.searchsorted(time, rises[cycle])]
        if (level > vddh / 2) != (label == "SLOW high"):
            raise SystemExit(f"plot_slow: SLOW is not {label.split()[1]} in cycle {cycle}")
        shown = (time >= rises[cycle] - 1e-9) & (time <= rises[cycle + 1] - 1e-9)
        offset = (time[shown] - rises[cycle]) * 1e9
        voltages.plot(offset, wave["sg"][shown], label=f"SG, {label}", color=colour)
        currents.plot(offset, wave["i_vddo"][shown] * 1e3, label=f"VDDO, {label}", color=colour)
        if label == "SLOW low":
            voltages.plot(offset, wave["in"][shown], label="IN", color="black", linewidth=0.8)
    voltages.set_ylabel("V")
    voltages.legend(loc="center right", fontsize=8)
    voltages.set_title(args.title)
    currents.set_ylabel("mA")
    currents.set_xlabel("ns after IN rises through VDDH/2")
    currents.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
