#!/usr/bin/env python3
"""Plot one PWM cycle of a switching run: IN, the output gates PG and NG, and the switch gate SG."""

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
    parser.add_argument("run", help="run folder holding switching.dat")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="switching at tt")
    parser.add_argument("--start", type=float, default=49.0, help="ns")
    parser.add_argument("--stop", type=float, default=61.0, help="ns")
    args = parser.parse_args()

    wave = measure.read_waveform(Path(args.run) / "switching.dat", measure.REQUIRED["switching"])
    time = wave["time"] * 1e9
    shown = (time >= args.start) & (time <= args.stop)

    figure, (voltages, currents) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=90)
    for name, colour in (("in", "black"), ("pg", "tab:red"), ("ng", "tab:blue"), ("sg", "tab:green")):
        voltages.plot(time[shown], wave[name][shown], label=name.upper(), color=colour)
    voltages.set_ylabel("V")
    voltages.legend(loc="center right", fontsize=8)
    voltages.set_title(args.title)

    for name, label, colour in (("i_pch", "output pMOS channel", "tab:red"),
                                ("i_nch", "output nMOS channel", "tab:blue"),
                                ("i_sg", "into switch gate", "tab:green")):
        currents.plot(time[shown], wave[name][shown] * 1e3, label=label, color=colour)
    currents.set_ylabel("mA")
    currents.set_xlabel("ns")
    currents.legend(loc="upper right", fontsize=8)

    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
