#!/usr/bin/env python3
"""Command bench pulses: single high and low input pulses on the whole driver, and the band of
widths that reach the switch gate part way."""

import sys
from pathlib import Path

import numpy as np

import measure
from run_bench import BenchError, environment, simulate, write_plain_deck

INPUT_EDGE = 0.25e-9
START = 10e-9
SLOT = 8e-9
WIDTHS = tuple(round(0.1e-9 + index * 0.05e-9, 15) for index in range(29))
SWALLOWED = 0.5
FIGURES = ("pulse_high_swallowed_ns", "pulse_high_whole_ns", "pulse_high_band_ns",
           "pulse_low_swallowed_ns", "pulse_low_whole_ns", "pulse_low_band_ns")


def pulse_train(edge, vdd, widths, slot, start):
    """PWL points of high pulses and then low pulses of every width, and the 50 % times of their starts."""
    points, starts = [(0.0, 0.0)], {"high": [], "low": []}
    time = start
    for level, base in (("high", 0.0), ("low", vdd)):
        if level == "low":
            points += [(time - edge / 2, 0.0), (time + edge / 2, vdd)]
            time += slot
        for width in widths:
            starts[level].append(time)
            # a pulse shorter than its edge is a triangle that peaks short of the rail
            top = vdd - base if width > edge else base + (vdd - 2 * base) * (0.5 + width / (2 * edge))
            shape = [(time - edge / 2, base), (time + edge / 2, top), (time + width - edge / 2, top),
                     (time + width + edge / 2, base)]
            points += shape if width > edge else [shape[0], (time + width / 2, top), shape[3]]
            time += slot
    return points, starts, time


def pwl_source(name, node, points):
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def states(time, response, starts, slot, vdd, swallowed=SWALLOWED):
    """For each pulse, with low pulses passed mirrored (VDDH less SG): swallowed when the response
    stays within the swallowed margin of its rail, whole when it passes 90 % and comes back below
    10 % before the next pulse, else partial."""
    found = []
    for start in starts:
        inside = (time >= start) & (time < start + slot)
        if inside.sum() < 2:
            raise BenchError(f"no waveform in the window of the pulse at {start * 1e9:g} ns")
        part = response[inside]
        if part.max() <= swallowed:
            found.append("swallowed")
            continue
        above = np.nonzero(part >= 0.9 * vdd)[0]
        whole = len(above) and part[above[0]:].min() <= 0.1 * vdd
        found.append("whole" if whole else "partial")
    return found


def band(widths, found):
    """The longest width swallowed with every shorter one, and the shortest passed whole with every
    longer one; the longest swallowed is 0 when the shortest of the sweep already gets through."""
    swallowed = 0.0
    for width, state in zip(widths, found):
        if state != "swallowed":
            break
        swallowed = width
    if found[-1] != "whole":
        raise BenchError(f"the longest pulse of the sweep, {widths[-1] * 1e9:g} ns, is {found[-1]}")
    whole = widths[-1]
    for width, state in zip(reversed(widths), reversed(found)):
        if state != "whole":
            break
        whole = width
    return swallowed, whole


def measure_pulses(wave, starts, widths=WIDTHS, slot=SLOT):
    vdd = measure.supply(wave)
    figures = {}
    for level in ("high", "low"):
        response = wave["sg"] if level == "high" else vdd - wave["sg"]
        found = states(wave["time"], response, starts[level], slot, vdd)
        swallowed, whole = band(widths, found)
        figures[f"pulse_{level}_swallowed_ns"] = swallowed * 1e9
        figures[f"pulse_{level}_whole_ns"] = whole * 1e9
        figures[f"pulse_{level}_band_ns"] = (whole - swallowed) * 1e9
    return figures


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        try:
            vdd = float(environment("SIGNOFF_VDD"))
        except ValueError as error:
            raise BenchError(f"SIGNOFF_VDD is not a number: {error}") from None

        points, starts, stop = pulse_train(INPUT_EDGE, vdd, WIDTHS, SLOT, START)
        (folder / "pulse_sources.spice").write_text(pwl_source("vpwm", "pwm_src", points)
                                                    + f"\n.param stop={stop:.6g}\n")
        waveform = folder / "pulses.dat"
        waveform.unlink(missing_ok=True)
        simulate(write_plain_deck("pulses", folder, header, netlist), folder)
        wave = measure.read_waveform(waveform, ("time", "vddh", "in", "sg"))
        figures = measure_pulses(wave, starts)
    except (BenchError, measure.MeasureError) as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 2
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
