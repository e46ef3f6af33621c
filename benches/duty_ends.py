#!/usr/bin/env python3
"""Command bench duty_ends: the macro at 10 % and 90 % duty, 100 MHz, with VPX at 0 and at VDDH.
Each short pulse is split at SG's extreme into its two edges; each edge's output-stage overlap is
read over that edge's SG charge, and the extreme over VDDH."""

import sys

import numpy as np

import measure
import probes
from run_bench import BenchError, signoff_run, simulate, write_deck

PERIOD = 10e-9
MEASURED = 3
RUNS = {"vpx0": "duty_ends_vpx0.dat", "vpxh": "duty_ends_vpx100.dat"}
REQUIRED = ("time", "vddh", "in", "sg", "i_sg", "i_pch", "i_nch", "i_clamp")

# per run: the high pulse's rising and falling edge and SG's peak, then the low pulse's falling
# and rising edge and SG's trough
SHAPES = (("d10", "high", ("rise", "fall"), "peak"), ("d90", "low", ("fall", "rise"), "trough"))
FIGURES = tuple(f"{duty}_{name}_{run}_pct" for run in RUNS for duty, _, edges, extreme in SHAPES
                for name in (*(f"{edge}_shoot" for edge in edges), extreme))


def short_pulses(time, values, level, half, period=PERIOD):
    """Start and end, at VDDH/2, of every pulse of IN at the given level shorter than half a period;
    a low pulse is a high pulse of the inverted input."""
    sign = 1.0 if level == "high" else -1.0
    return [(float(start), float(end)) for start, end in measure.pulses(time, sign * values, sign * half)
            if end is not None and end - start < period / 2]


def pulse_edges(wave, start, level, period=PERIOD):
    """The two edges of the SG pulse that answers an IN pulse starting at start: (leading overlap,
    leading charge, trailing overlap, trailing charge, SG's extreme). The window runs a period from
    the start, or to the end of the record, and splits at SG's extreme in it."""
    time, sg = wave["time"], wave["sg"]
    end = min(start + period, time[-1])
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3:
        raise BenchError(f"no waveform in the window of the pulse at {start * 1e9:.4g} ns")
    stamps, part = time[inside], sg[inside]
    index = int(np.argmax(part) if level == "high" else np.argmin(part))
    turn, extreme = float(stamps[index]), float(part[index])
    if not start < turn < end:
        raise BenchError(f"SG's {'peak' if level == 'high' else 'trough'} after the pulse at "
                         f"{start * 1e9:.4g} ns lies at an end of its window")

    # the SG charge of an edge is taken in the direction that the edge moves SG
    sign = 1.0 if level == "high" else -1.0
    pulled = wave["i_nch"] + wave["i_clamp"]
    result = []
    for first, last, direction in ((start, turn, sign), (turn, end, -sign)):
        charge = direction * measure.integrate(time, wave["i_sg"], first, last)
        overlap = measure.crowbar_charge(time, wave["i_pch"], pulled, first, last)
        result += [overlap, charge]
    return (*result, extreme)


def measure_run(wave, run, count=MEASURED, period=PERIOD):
    """The worst of the last count short pulses of each level: each edge's overlap over its SG
    charge, the lowest peak of the high pulses and the highest trough of the low ones, in % of VDDH."""
    vddh = measure.supply(wave)
    figures = {}
    for duty, level, edges, extreme_name in SHAPES:
        found = short_pulses(wave["time"], wave["in"], level, vddh / 2, period)
        if len(found) < count:
            raise BenchError(f"{run}: {len(found)} short {level} pulses of IN, {count} needed")
        shares = {edge: [] for edge in edges}
        extremes = []
        for start, _ in found[-count:]:
            lead_overlap, lead_charge, trail_overlap, trail_charge, extreme = pulse_edges(wave, start, level, period)
            for edge, overlap, charge in ((edges[0], lead_overlap, lead_charge), (edges[1], trail_overlap, trail_charge)):
                if charge <= 0:
                    raise BenchError(f"{run}: the {edge} edge of the {level} pulse at {start * 1e9:.4g} ns "
                                     f"carries {charge:.3g} C of SG charge")
                shares[edge].append(overlap / charge * 100)
            extremes.append(extreme / vddh * 100)
        for edge in edges:
            figures[f"{duty}_{edge}_shoot_{run}_pct"] = max(shares[edge])
        worst = min(extremes) if level == "high" else max(extremes)
        figures[f"{duty}_{extreme_name}_{run}_pct"] = worst
    return figures


def main():
    try:
        folder, header, netlist, text = signoff_run()
        found = probes.find(text, netlist, top="astgate_driver")

        # waveforms left from an earlier run must not pass for this one
        for name in RUNS.values():
            (folder / name).unlink(missing_ok=True)
        simulate(write_deck("duty_ends", folder, header, netlist, found, prefix="xdut"), folder)
        figures = {}
        for run, name in RUNS.items():
            if not (folder / name).exists():
                raise BenchError(f"ngspice wrote no {name}")
            figures.update(measure_run(measure.read_waveform(folder / name, REQUIRED), run))
    except (BenchError, probes.ProbeError, measure.MeasureError) as error:
        print(f"duty_ends: {error}", file=sys.stderr)
        return 2
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
