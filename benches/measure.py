#!/usr/bin/env python3
"""Figures of the switching, powerdown and wake benches, read from their saved waveforms."""

import argparse
import os
import sys

import numpy as np

REQUIRED = {
    "switching": ("time", "vddh", "in", "sg", "pg", "ng", "i_vddh", "i_vddo", "i_vsso",
                  "i_sg", "i_pch", "i_nch"),
    "powerdown": ("time", "vddh", "in", "pd", "sg", "i_vddh", "i_vddo"),
    "wake": ("time", "vddh", "in", "pd", "sg", "i_pch", "i_clamp"),
}

FIGURES = {
    "switching": ("cycles_ok", "t_rise_ns", "t_fall_ns", "tpd_rise_ns", "tpd_fall_ns", "tpd_skew_ns",
                  "shoot_rise_pct", "shoot_fall_pct", "shoot_rise_pin_pct", "shoot_fall_pin_pct",
                  "qg_pc", "e_driver_pj", "dead_rise_ps", "dead_fall_ps"),
    "powerdown": ("sg_max_v", "tpd_wake_ns", "i_pd_ua"),
    "wake": ("runt_pulses", "sg_pulses", "pd_cut_pulses", "clamp_crowbar_pc"),
}

COUNTS = {"cycles_ok", "runt_pulses", "sg_pulses", "pd_cut_pulses"}

# the shortest dead time is the worst, being the margin against shoot-through
SWITCHING_SUMMARY = {
    "t_rise_ns": (max, 1e9), "t_fall_ns": (max, 1e9),
    "tpd_rise_ns": (max, 1e9), "tpd_fall_ns": (max, 1e9), "tpd_skew_ns": (max, 1e9),
    "shoot_rise_pct": (max, 100), "shoot_fall_pct": (max, 100),
    "shoot_rise_pin_pct": (max, 100), "shoot_fall_pin_pct": (max, 100),
    "qg_pc": (np.mean, 1e12), "e_driver_pj": (np.mean, 1e12),
    "dead_rise_ps": (min, 1e12), "dead_fall_ps": (min, 1e12),
}

MIN_POINTS = 10
PD_SETTLE = 1e-6
PD_MIN_WINDOW = 100e-9
MATCH_WINDOW = 5e-9
RUNT_TOLERANCE = 1e-9
OPEN_PULSE_GRACE = 5e-9


class MeasureError(Exception):
    pass


# waveform file

def parse_number(token):
    # float() also takes underscores and non-ASCII digits, which ngspice never writes
    if not token.isascii() or "_" in token:
        raise ValueError(token)
    return float(token)


def read_waveform(path, required):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path} is empty")

    header_line, names = numbered[0]
    for name in names:
        try:
            parse_number(name)
        except ValueError:
            continue
        raise MeasureError(f"{path} has no header line (line {header_line} holds the number {name})")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{path}: column {duplicates[0]} appears twice in the header "
                           "(was wr_singlescale set?)")
    absent = [name for name in required if name not in names]
    if absent:
        raise MeasureError(f"{path}: required column missing: {' '.join(absent)}")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
        row = []
        for field in fields:
            try:
                row.append(parse_number(field))
            except ValueError:
                raise MeasureError(f"{path} line {number}: can't read number {field}") from None
        for name, value in zip(names, row):
            if not np.isfinite(value):
                raise MeasureError(f"{path} line {number}: {name} is {value}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds a header and no data")

    data = np.array(rows)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    steps = np.diff(columns["time"])
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        hint = ""
        if steps[first] == 0:
            hint = " (rows of equal time can come from rounding: set numdgt=12)"
        raise MeasureError(f"{path}: time does not increase after "
                           f"{columns['time'][first]:.9g} s{hint}")
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(rows)} time points, at least {MIN_POINTS} needed")
    if np.mean(columns["vddh"]) <= 0:
        raise MeasureError(f"{path}: mean vddh is not positive")
    return columns


def supply(wave):
    return float(np.mean(wave["vddh"]))


# waveform arithmetic

def crossings(time, values, level, rising, start=-np.inf, end=np.inf):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    found = time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)
    return found[(found >= start) & (found <= end)]


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def window(time, start, end, *series):
    inside = (time > start) & (time < end)
    stamps = np.concatenate(([start], time[inside], [end]))
    parts = [np.concatenate(([np.interp(start, time, values)], values[inside],
                             [np.interp(end, time, values)])) for values in series]
    return stamps, parts


def trapezoid(stamps, values):
    return float(np.sum(np.diff(stamps) * (values[1:] + values[:-1]) / 2))


def integrate(time, values, start, end):
    stamps, (part,) = window(time, start, end, values)
    return trapezoid(stamps, part)


def extremes(time, values, start, end):
    _, (part,) = window(time, start, end, values)
    return float(part.min()), float(part.max())


def crowbar_charge(time, first, second, start, end):
    """Integral of max(0, min(first, second)) over [start, end], exact for piecewise-linear input."""
    stamps, (one, two) = window(time, start, end, first, second)

    # add the points where the pointwise minimum bends or changes sign
    extra = []
    for curve in (one - two, one, two):
        index = np.nonzero(curve[:-1] * curve[1:] < 0)[0]
        share = curve[index] / (curve[index] - curve[index + 1])
        extra.append(stamps[index] + share * (stamps[index + 1] - stamps[index]))
    grid = np.unique(np.concatenate([stamps] + extra))

    lower = np.minimum(np.interp(grid, stamps, one), np.interp(grid, stamps, two))
    return trapezoid(grid, np.maximum(lower, 0.0))


def edge_time(time, values, low, high, start, end, rising):
    if rising:
        tops = crossings(time, values, high, True, start, end)
        if not len(tops):
            return None
        bottoms = crossings(time, values, low, True, start, tops[-1])
        return tops[-1] - bottoms[-1] if len(bottoms) else None
    bottoms = crossings(time, values, low, False, start, end)
    if not len(bottoms):
        return None
    tops = crossings(time, values, high, False, start, bottoms[-1])
    return bottoms[-1] - tops[-1] if len(tops) else None


def pulses(time, values, level):
    """(start, end) of every interval above level; end is None for a pulse still open at the end."""
    starts = list(crossings(time, values, level, True))
    ends = list(crossings(time, values, level, False))
    if values[0] > level:
        starts.insert(0, time[0])
    if len(ends) < len(starts):
        ends.append(None)
    return list(zip(starts, ends))


# benches

class Tally:
    def __init__(self):
        self.samples = {}
        self.problems = {}

    def add(self, name, value, reason):
        self.samples.setdefault(name, [])
        if value is None:
            self.problems.setdefault(name, reason)
        else:
            self.samples[name].append(value)

    def result(self, name, combine, scale):
        if name in self.problems:
            return None, self.problems[name]
        return combine(self.samples[name]) * scale, None


def measure_switching(wave, settle=2, cycles=8):
    time, vddh = wave["time"], supply(wave)
    low, half, high = 0.1 * vddh, 0.5 * vddh, 0.9 * vddh
    sg, pg, ng = wave["sg"], wave["pg"], wave["ng"]

    rises = crossings(time, wave["in"], half, True)
    falls = crossings(time, wave["in"], half, False)
    whole = max(len(rises) - 1, 0)
    if whole < settle + cycles:
        raise MeasureError(f"{whole} whole PWM cycles found, {settle} settling and {cycles} "
                           "measured ones needed")

    tally = Tally()
    good = 0
    for cycle in range(settle, settle + cycles):
        rise, next_rise = rises[cycle], rises[cycle + 1]
        fall = falls[(falls > rise) & (falls < next_rise)][0]
        label = f"cycle {cycle}"

        # good cycle
        _, peak = extremes(time, sg, rise, fall)
        trough, _ = extremes(time, sg, fall, next_rise)
        if (value_at(time, sg, rise) < low and peak > high
                and value_at(time, sg, fall) > high and trough < low):
            good += 1

        # edge times
        tally.add("t_rise_ns", edge_time(time, sg, low, high, rise, fall, True),
                  f"{label}: SG has no 10 % to 90 % rise while IN is high")
        tally.add("t_fall_ns", edge_time(time, sg, low, high, fall, next_rise, False),
                  f"{label}: SG has no 90 % to 10 % fall while IN is low")

        # delays
        up = crossings(time, sg, half, True, rise, fall)
        down = crossings(time, sg, half, False, fall, next_rise)
        tpd_rise = up[-1] - rise if len(up) else None
        tpd_fall = down[-1] - fall if len(down) else None
        tally.add("tpd_rise_ns", tpd_rise,
                  f"{label}: SG does not rise through VDDH/2 while IN is high")
        tally.add("tpd_fall_ns", tpd_fall,
                  f"{label}: SG does not fall through VDDH/2 while IN is low")
        skew = abs(tpd_rise - tpd_fall) if tpd_rise is not None and tpd_fall is not None else None
        tally.add("tpd_skew_ns", skew, f"{label}: an SG edge is missing")

        # charges and shoot-through
        charge_rise = integrate(time, wave["i_sg"], rise, fall)
        charge_fall = -integrate(time, wave["i_sg"], fall, next_rise)
        halves = (("rise", rise, fall, charge_rise), ("fall", fall, next_rise, charge_fall))
        for edge, start, end, charge in halves:
            for suffix, first, second in (("", "i_pch", "i_nch"), ("_pin", "i_vddo", "i_vsso")):
                name = f"shoot_{edge}{suffix}_pct"
                if charge <= 0:
                    tally.add(name, None, f"{label}: SG edge charge is {charge:.3g} C")
                    continue
                crowbar = crowbar_charge(time, wave[first], wave[second], start, end)
                tally.add(name, crowbar / charge, "")

        # gate charge and energy
        tally.add("qg_pc", charge_rise, "")
        power = wave["vddh"] * (wave["i_vddh"] + wave["i_vddo"])
        tally.add("e_driver_pj", integrate(time, power, rise, next_rise) - charge_rise * vddh, "")

        # dead times
        ng_off = crossings(time, ng, half, False, rise, fall)
        pg_on = crossings(time, pg, half, False, rise, fall)
        pg_off = crossings(time, pg, half, True, fall, next_rise)
        ng_on = crossings(time, ng, half, True, fall, next_rise)
        tally.add("dead_rise_ps", pg_on[0] - ng_off[0] if len(ng_off) and len(pg_on) else None,
                  f"{label}: NG or PG does not fall through VDDH/2 while IN is high")
        tally.add("dead_fall_ps", ng_on[0] - pg_off[0] if len(pg_off) and len(ng_on) else None,
                  f"{label}: PG or NG does not rise through VDDH/2 while IN is low")

    values = {"cycles_ok": good}
    missing = {}
    for figure in FIGURES["switching"][1:]:
        combine, scale = SWITCHING_SUMMARY[figure]
        value, reason = tally.result(figure, combine, scale)
        if value is None:
            missing[figure] = reason
        else:
            values[figure] = float(value)
    return values, missing


def measure_powerdown(wave):
    time, vddh = wave["time"], supply(wave)
    half = vddh / 2
    pd, sg = wave["pd"], wave["sg"]

    # the last release ends the power-down that the last entry before it began
    releases = crossings(time, pd, half, False)
    if not len(releases):
        raise MeasureError("PD is never released (no fall through VDDH/2)")
    release = releases[-1]
    entries = crossings(time, pd, half, True, end=release)
    if len(entries):
        entry = entries[-1]
    elif pd[0] > half:
        entry = time[0]
    else:
        raise MeasureError("PD never rises through VDDH/2 before its release")

    values, missing = {}, {}

    # wake edge
    edges = crossings(time, wave["in"], half, True, release)
    if not len(edges):
        reason = "IN does not rise through VDDH/2 after the release"
        missing["sg_max_v"] = missing["tpd_wake_ns"] = reason
    else:
        values["sg_max_v"] = extremes(time, sg, time[0], edges[0])[1]
        answers = crossings(time, sg, half, True, edges[0])
        if len(answers):
            values["tpd_wake_ns"] = (answers[0] - edges[0]) * 1e9
        else:
            missing["tpd_wake_ns"] = "SG does not rise through VDDH/2 after the first IN edge"

    # power-down current
    start = entry + PD_SETTLE
    if release - start < PD_MIN_WINDOW:
        missing["i_pd_ua"] = (f"the window from 1 us into power-down to the release is "
                              f"{(release - start) * 1e9:.4g} ns, under 100 ns")
    else:
        drawn = integrate(time, wave["i_vddh"] + wave["i_vddo"], start, release)
        values["i_pd_ua"] = drawn / (release - start) * 1e6
    return values, missing


def partial_excursions(time, values, low, high):
    """(leave, return) of every excursion that leaves one band and comes back without reaching the
    other: above low and back without passing high, or below high and back without passing low."""
    partial = []
    state = "low" if values[0] < low else "high" if values[0] > high else None
    leaving = None
    for stamp, value in zip(time, values):
        if state == "low":
            if value > low and leaving is None:
                leaving = stamp
            if value > high:
                state, leaving = "high", None
            elif value < low and leaving is not None:
                partial.append((leaving, stamp))
                leaving = None
        elif state == "high":
            if value < high and leaving is None:
                leaving = stamp
            if value < low:
                state, leaving = "low", None
            elif value > high and leaving is not None:
                partial.append((leaving, stamp))
                leaving = None
        elif value < low:
            state = "low"
        elif value > high:
            state = "high"
    return partial


def measure_wake(wave):
    time, vddh = wave["time"], supply(wave)
    low, half, high = 0.1 * vddh, 0.5 * vddh, 0.9 * vddh
    inputs = pulses(time, wave["in"], half)
    outputs = pulses(time, wave["sg"], half)
    if not inputs:
        raise MeasureError("IN never rises above VDDH/2")

    values = {"sg_pulses": len(outputs)}
    missing = {}

    # partial excursions are runts whatever their width; the rest are matched to IN by width at VDDH/2
    partial = partial_excursions(time, wave["sg"], low, high)
    record_end = time[-1]
    entries = crossings(time, wave["pd"], half, True)
    matched = set()
    runts, cut = len(partial), 0
    for start, end in outputs:
        if end is None:
            runts += start < record_end - OPEN_PULSE_GRACE
            continue
        # a pulse at VDDH/2 that overlaps a partial excursion (a partial pulse past VDDH/2, or a whole
        # one with a dip) is counted once, as that excursion
        if any(leave <= end and start <= back for leave, back in partial):
            continue

        # power-down asserted during a pulse ends it early on purpose
        if any(start <= entry <= end <= entry + MATCH_WINDOW for entry in entries):
            cut += 1
            continue
        earlier = [index for index, (rise, _) in enumerate(inputs) if rise <= start]
        if not earlier:
            runts += 1
            continue
        index = earlier[-1]
        rise, fall = inputs[index]
        if start - rise > MATCH_WINDOW or index in matched:
            runts += 1
            continue
        matched.add(index)
        # an IN pulse still open at the end is taken as lasting to the end of the record
        width = (record_end if fall is None else fall) - rise
        runts += abs((end - start) - width) > RUNT_TOLERANCE
    values["pd_cut_pulses"] = cut
    if outputs or partial:
        values["runt_pulses"] = int(runts)
    else:
        missing["runt_pulses"] = "SG never rises above VDDH/2 nor makes a partial excursion"

    values["clamp_crowbar_pc"] = crowbar_charge(time, wave["i_pch"], wave["i_clamp"],
                                                time[0], time[-1]) * 1e12
    return values, missing


# command line

def report(bench, values, missing):
    for name in FIGURES[bench]:
        if name in values:
            value = values[name]
            text = str(int(value)) if name in COUNTS else f"{value:.6g}"
            print(f"{name} = {text}")
    for name in FIGURES[bench]:
        if name in missing:
            print(f"measure: {bench}: {name} not computed: {missing[name]}", file=sys.stderr)
    return 1 if missing else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a bench from its saved waveforms.")
    parser.add_argument("bench", choices=sorted(REQUIRED))
    parser.add_argument("--dir", help="run folder holding BENCH.dat (default: $SIGNOFF_DIR)")
    parser.add_argument("--settle", type=int, default=2, help="switching cycles left to settle")
    parser.add_argument("--cycles", type=int, default=8, help="switching cycles measured")
    args = parser.parse_args(argv)
    if args.settle < 0 or args.cycles < 1:
        parser.error("--settle must be 0 or more and --cycles 1 or more")

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: SIGNOFF_DIR is not set and --dir is not given", file=sys.stderr)
        return 2
    path = os.path.join(folder, f"{args.bench}.dat")

    # bad input exits 2, and a figure that can't be computed exits 1 after the others are printed
    try:
        wave = read_waveform(path, REQUIRED[args.bench])
        if args.bench == "switching":
            values, missing = measure_switching(wave, args.settle, args.cycles)
        elif args.bench == "powerdown":
            values, missing = measure_powerdown(wave)
        else:
            values, missing = measure_wake(wave)
    except MeasureError as error:
        print(f"measure: {args.bench}: {error}", file=sys.stderr)
        return 2
    return report(args.bench, values, missing)


if __name__ == "__main__":
    sys.exit(main())
