#!/usr/bin/env python3
"""Figures of the switching, powerdown, wake and slow-mode benches, read from their saved waveforms."""

import argparse
import os
import sys

import numpy as np

REQUIRED = {
    "switching": ("time", "vddh", "in", "sg", "pg", "ng", "i_vddh", "i_vddo", "i_vsso",
                  "i_sg", "i_pch", "i_nch"),
    "powerdown": ("time", "vddh", "in", "pd", "sg", "i_vddh", "i_vddo"),
    "wake": ("time", "vddh", "in", "pd", "sg", "i_pch", "i_clamp"),
    "slow": ("time", "vddh", "in", "slow", "sg", "i_vddh", "i_vddo", "i_sg", "i_pch", "i_nch"),
    "slow_toggle": ("time", "vddh", "in", "slow", "sg", "i_sg", "i_pch", "i_nch"),
}

FIGURES = {
    "switching": ("cycles_ok", "t_rise_ns", "t_fall_ns", "tpd_rise_ns", "tpd_fall_ns", "tpd_skew_ns",
                  "shoot_rise_pct", "shoot_fall_pct", "shoot_rise_pin_pct", "shoot_fall_pin_pct",
                  "qg_pc", "e_driver_pj", "dead_rise_ps", "dead_fall_ps"),
    "powerdown": ("sg_max_v", "tpd_wake_ns", "i_pd_ua"),
    "wake": ("runt_pulses", "sg_pulses", "pd_cut_pulses", "clamp_crowbar_pc"),
    "slow": ("t_rise_ns", "t_fall_ns", "tpd_rise_ns", "tpd_fall_ns", "shoot_rise_pct", "shoot_fall_pct",
             "i_peak_ratio", "e_driver_pj", "i_peak_fast_ma", "i_peak_slow_ma",
             "t_rise_fast_ns", "t_fall_fast_ns", "tpd_rise_fast_ns", "tpd_fall_fast_ns",
             "shoot_rise_fast_pct", "shoot_fall_fast_pct", "e_driver_fast_pj"),
    "slow_toggle": ("changes_seen", "runt_pulses", "shoot_max_pct"),
}

COUNTS = {"cycles_ok", "runt_pulses", "sg_pulses", "pd_cut_pulses", "changes_seen"}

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
# the power-down current's window ends this long before PD leaves its held level for the release
PD_RELEASE_GUARD = 5e-9
# PD has left its held level once it is this share of VDDH below it
PD_LEAVE = 0.01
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


def levels(wave):
    vddh = supply(wave)
    return 0.1 * vddh, 0.5 * vddh, 0.9 * vddh


def pwm_cycles(wave):
    """IN's rising crossings at VDDH/2 and, for each whole cycle, its (rise, fall, next rise)."""
    time, half = wave["time"], levels(wave)[1]
    rises = crossings(time, wave["in"], half, True)
    falls = crossings(time, wave["in"], half, False)
    cycles = []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > rise) & (falls < next_rise)]
        if not len(inside):
            raise MeasureError(f"IN does not fall between its rises at {rise * 1e9:.4g} ns and "
                               f"{next_rise * 1e9:.4g} ns")
        cycles.append((rise, inside[0], next_rise))
    return rises, cycles


def cycle_good(wave, rise, fall, next_rise):
    time, sg = wave["time"], wave["sg"]
    low, _, high = levels(wave)
    _, peak = extremes(time, sg, rise, fall)
    trough, _ = extremes(time, sg, fall, next_rise)
    return (value_at(time, sg, rise) < low and peak > high
            and value_at(time, sg, fall) > high and trough < low)


def cycle_edges(wave, rise, fall, next_rise, label, tally):
    time, sg = wave["time"], wave["sg"]
    low, half, high = levels(wave)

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


def cycle_shoot(wave, rise, fall, next_rise, label, tally, pairs=(("", "i_pch", "i_nch"),)):
    """Crowbar charge of each half period over the SG charge of its edge; returns the rising
    edge's SG charge."""
    time = wave["time"]
    charge_rise = integrate(time, wave["i_sg"], rise, fall)
    charge_fall = -integrate(time, wave["i_sg"], fall, next_rise)
    halves = (("rise", rise, fall, charge_rise), ("fall", fall, next_rise, charge_fall))
    for edge, start, end, charge in halves:
        for suffix, first, second in pairs:
            name = f"shoot_{edge}{suffix}_pct"
            if charge <= 0:
                tally.add(name, None, f"{label}: SG edge charge is {charge:.3g} C")
                continue
            crowbar = crowbar_charge(time, wave[first], wave[second], start, end)
            tally.add(name, crowbar / charge, "")
    return charge_rise


def cycle_energy(wave, rise, next_rise, charge_rise, tally):
    power = wave["vddh"] * (wave["i_vddh"] + wave["i_vddo"])
    energy = integrate(wave["time"], power, rise, next_rise) - charge_rise * supply(wave)
    tally.add("e_driver_pj", energy, "")


def cycle_dead_times(wave, rise, fall, next_rise, label, tally):
    time, half = wave["time"], levels(wave)[1]
    pg, ng = wave["pg"], wave["ng"]
    ng_off = crossings(time, ng, half, False, rise, fall)
    pg_on = crossings(time, pg, half, False, rise, fall)
    pg_off = crossings(time, pg, half, True, fall, next_rise)
    ng_on = crossings(time, ng, half, True, fall, next_rise)
    tally.add("dead_rise_ps", pg_on[0] - ng_off[0] if len(ng_off) and len(pg_on) else None,
              f"{label}: NG or PG does not fall through VDDH/2 while IN is high")
    tally.add("dead_fall_ps", ng_on[0] - pg_off[0] if len(pg_off) and len(ng_on) else None,
              f"{label}: PG or NG does not rise through VDDH/2 while IN is low")


def summarize(tally, figures, values, missing, rename=lambda name: name):
    for figure in figures:
        combine, scale = SWITCHING_SUMMARY[figure]
        value, reason = tally.result(figure, combine, scale)
        if value is None:
            missing[rename(figure)] = reason
        else:
            values[rename(figure)] = float(value)


def measure_switching(wave, settle=2, cycles=8):
    _, found = pwm_cycles(wave)
    if len(found) < settle + cycles:
        raise MeasureError(f"{len(found)} whole PWM cycles found, {settle} settling and {cycles} "
                           "measured ones needed")

    tally = Tally()
    good = 0
    pairs = (("", "i_pch", "i_nch"), ("_pin", "i_vddo", "i_vsso"))
    for cycle in range(settle, settle + cycles):
        rise, fall, next_rise = found[cycle]
        label = f"cycle {cycle}"
        good += cycle_good(wave, rise, fall, next_rise)
        cycle_edges(wave, rise, fall, next_rise, label, tally)
        charge_rise = cycle_shoot(wave, rise, fall, next_rise, label, tally, pairs)
        tally.add("qg_pc", charge_rise, "")
        cycle_energy(wave, rise, next_rise, charge_rise, tally)
        cycle_dead_times(wave, rise, fall, next_rise, label, tally)

    values = {"cycles_ok": good}
    missing = {}
    summarize(tally, FIGURES["switching"][1:], values, missing)
    return values, missing


# slow mode

def fast_name(figure):
    stem, unit = figure.rsplit("_", 1)
    return f"{stem}_fast_{unit}"


def slow_changes(wave):
    """Every crossing of SLOW through VDDH/2 in time order, each as (time, rising)."""
    time, half = wave["time"], levels(wave)[1]
    changes = [(when, True) for when in crossings(time, wave["slow"], half, True)]
    changes += [(when, False) for when in crossings(time, wave["slow"], half, False)]
    return sorted(changes)


def measure_slow(wave, settle=2, cycles=3):
    time = wave["time"]
    low, half, _ = levels(wave)
    changes = slow_changes(wave)
    if not changes:
        raise MeasureError("SLOW never changes (no crossing of VDDH/2)")
    if wave["slow"][0] > half or len(changes) != 1:
        raise MeasureError(f"SLOW must start low and rise once; it starts "
                           f"{'high' if wave['slow'][0] > half else 'low'} and changes "
                           f"{len(changes)} times")
    change = changes[0][0]
    if value_at(time, wave["in"], change) > low or value_at(time, wave["sg"], change) > low:
        raise MeasureError(f"SLOW rises at {change * 1e9:.4g} ns while IN or SG is above 10 % of VDDH")

    # the cycle that holds the change belongs to neither mode
    _, found = pwm_cycles(wave)
    fast = [cycle for cycle in found if cycle[2] < change]
    slow = [cycle for cycle in found if cycle[0] > change]
    for mode, group in (("low", fast), ("high", slow)):
        if len(group) < settle + cycles:
            raise MeasureError(f"{len(group)} whole PWM cycles with SLOW {mode}, {settle} settling "
                               f"and {cycles} measured ones needed")

    values, missing = {}, {}
    peaks = {}
    figures = ("t_rise_ns", "t_fall_ns", "tpd_rise_ns", "tpd_fall_ns",
               "shoot_rise_pct", "shoot_fall_pct", "e_driver_pj")
    for mode, group, rename in (("fast", fast, fast_name), ("slow", slow, lambda name: name)):
        tally = Tally()
        peaks[mode] = []
        first = found.index(group[0])
        for offset, (rise, fall, next_rise) in enumerate(group[settle:settle + cycles]):
            label = f"cycle {first + settle + offset}"
            cycle_edges(wave, rise, fall, next_rise, label, tally)
            charge_rise = cycle_shoot(wave, rise, fall, next_rise, label, tally)
            cycle_energy(wave, rise, next_rise, charge_rise, tally)
            peaks[mode].append(extremes(time, wave["i_vddo"], rise, next_rise)[1])
        summarize(tally, figures, values, missing, rename)

    # peak VDDO pin current, slow mode over full mode
    fastest, slowest = max(peaks["fast"]), max(peaks["slow"])
    values["i_peak_fast_ma"] = fastest * 1e3
    values["i_peak_slow_ma"] = slowest * 1e3
    if fastest <= 0:
        missing["i_peak_ratio"] = f"the peak VDDO current with SLOW low is {fastest:.3g} A"
    else:
        values["i_peak_ratio"] = slowest / fastest
    return values, missing


def toggle_windows(wave, changes):
    """(rise, fall, next rise) of each change's cycle and of the cycle after it; a change must
    have its own cycle, and the next change must come at least one whole cycle later."""
    rises, found = pwm_cycles(wave)
    windows = []
    last = None
    for when, rising in changes:
        earlier = np.nonzero(rises <= when)[0]
        if not len(earlier):
            raise MeasureError(f"SLOW changes at {when * 1e9:.4g} ns, before IN's first rise")
        cycle = int(earlier[-1])
        if last is not None and cycle < last + 2:
            raise MeasureError(f"SLOW changes at {when * 1e9:.4g} ns in cycle {cycle}, less than "
                               f"one whole cycle after the change in cycle {last}")
        if cycle + 1 >= len(found):
            raise MeasureError(f"the record ends before the cycle after the SLOW change at "
                               f"{when * 1e9:.4g} ns is whole")
        windows.append((when, rising, cycle, found[cycle], found[cycle + 1]))
        last = cycle
    return windows


def measure_slow_toggle(wave, expected=20):
    time = wave["time"]
    changes = slow_changes(wave)
    if not changes:
        raise MeasureError("SLOW never changes (no crossing of VDDH/2)")
    values = {"changes_seen": len(changes)}
    missing = {}
    if len(changes) != expected:
        reason = f"SLOW changes {len(changes)} times, {expected} expected"
        missing["runt_pulses"] = missing["shoot_max_pct"] = reason
        return values, missing

    # crowbar share of every SG edge in the cycle of each change and the cycle after it
    tally = Tally()
    for when, rising, cycle, *pair in toggle_windows(wave, changes):
        for offset, (rise, fall, next_rise) in enumerate(pair):
            label = (f"cycle {cycle + offset}, SLOW {'rising' if rising else 'falling'} at "
                     f"{when * 1e9:.4g} ns")
            cycle_shoot(wave, rise, fall, next_rise, label, tally)
    shares = [tally.result(name, max, 100) for name in ("shoot_rise_pct", "shoot_fall_pct")]
    problems = [reason for value, reason in shares if value is None]
    if problems:
        missing["shoot_max_pct"] = problems[0]
    else:
        values["shoot_max_pct"] = max(value for value, _ in shares)

    runts, _, _ = runt_count(time, supply(wave), wave["in"], wave["sg"])
    if runts is None:
        missing["runt_pulses"] = "SG never rises above VDDH/2 nor makes a partial excursion"
    else:
        values["runt_pulses"] = runts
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

    # power-down current, from 1 us after entry to 5 ns before PD begins to fall for the release,
    # so that no part of the release edge enters the average
    held = float(np.median(pd[(time >= entry) & (time <= release)]))
    leaving = crossings(time, pd, held - PD_LEAVE * vddh, False, entry, release)
    if not len(leaving):
        missing["i_pd_ua"] = "PD does not leave its held level before its release"
        return values, missing
    start, end = entry + PD_SETTLE, leaving[-1] - PD_RELEASE_GUARD
    if end - start < PD_MIN_WINDOW:
        missing["i_pd_ua"] = (f"the window from 1 us into power-down to 5 ns before the release "
                              f"edge begins is {(end - start) * 1e9:.4g} ns, under 100 ns")
    else:
        drawn = integrate(time, wave["i_vddh"] + wave["i_vddo"], start, end)
        values["i_pd_ua"] = drawn / (end - start) * 1e6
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


def runt_count(time, vddh, inputs_wave, outputs_wave, entries=()):
    """(runts, pulses cut by power-down, SG pulses at VDDH/2); runts is None when SG neither passes
    VDDH/2 nor makes a partial excursion."""
    low, half, high = 0.1 * vddh, 0.5 * vddh, 0.9 * vddh
    inputs = pulses(time, inputs_wave, half)
    outputs = pulses(time, outputs_wave, half)
    if not inputs:
        raise MeasureError("IN never rises above VDDH/2")

    # partial excursions are runts whatever their width; the rest are matched to IN by width at VDDH/2
    partial = partial_excursions(time, outputs_wave, low, high)
    record_end = time[-1]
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
    if not outputs and not partial:
        return None, cut, 0
    return int(runts), cut, len(outputs)


def measure_wake(wave):
    time, vddh = wave["time"], supply(wave)
    entries = crossings(time, wave["pd"], vddh / 2, True)
    runts, cut, count = runt_count(time, vddh, wave["in"], wave["sg"], entries)

    values = {"sg_pulses": count, "pd_cut_pulses": cut}
    missing = {}
    if runts is None:
        missing["runt_pulses"] = "SG never rises above VDDH/2 nor makes a partial excursion"
    else:
        values["runt_pulses"] = runts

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
    parser.add_argument("--settle", type=int, default=2,
                        help="switching cycles left to settle (slow: in each mode)")
    parser.add_argument("--cycles", type=int,
                        help="switching cycles measured (default 8; slow: in each mode, default 3)")
    parser.add_argument("--changes", type=int, default=20, help="SLOW changes that slow_toggle expects")
    args = parser.parse_args(argv)
    if args.cycles is None:
        args.cycles = 3 if args.bench == "slow" else 8
    if args.settle < 0 or args.cycles < 1 or args.changes < 1:
        parser.error("--settle must be 0 or more, --cycles and --changes 1 or more")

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
        elif args.bench == "slow":
            values, missing = measure_slow(wave, args.settle, args.cycles)
        elif args.bench == "slow_toggle":
            values, missing = measure_slow_toggle(wave, args.changes)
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
