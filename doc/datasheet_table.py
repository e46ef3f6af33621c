#!/usr/bin/env python3
"""Write the datasheet's table of electrical characteristics from the values.csv of signoff runs."""

import argparse
import csv
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# row, parameter, conditions, netlist
ROWS = [
    ("function", "PWM cycles reproduced rail to rail, of 8", "100 MHz, 50 % duty", "extracted blocks"),
    ("rise_time", "SG rise time, 10 % to 90 %", "100 MHz into the switch", "extracted blocks"),
    ("fall_time", "SG fall time, 90 % to 10 %", "100 MHz into the switch", "extracted blocks"),
    ("delay_rise", "propagation delay, rising", "IN 50 % to SG 50 %", "extracted blocks"),
    ("delay_fall", "propagation delay, falling", "IN 50 % to SG 50 %", "extracted blocks"),
    ("delay_skew", "rise-to-fall delay difference", "", "extracted blocks"),
    ("delay_skew_mismatch", "rise-to-fall delay difference", "20 mismatch samples a corner", "extracted blocks"),
    ("shoot_rise", "shoot-through, rising edge", "share of the SG charge", "extracted blocks"),
    ("shoot_fall", "shoot-through, falling edge", "share of the SG charge", "extracted blocks"),
    ("energy", "driver energy per cycle", "less Qg times VDDH", "extracted blocks"),
    ("gate_charge", "switch-gate charge Qg", "rising half period", "extracted blocks"),
    ("vth_range", "VTH range, VPX 0 to VDDH", "30 mismatch samples a corner", "extracted blocks"),
    ("vth_headroom", "VDDH less the highest VTH", "VDDH 3.0 V, 30 samples a corner", "extracted blocks"),
    ("vtl_span", "VTL spread over VPX", "30 mismatch samples a corner", "extracted blocks"),
    ("pd_gate_low", "highest SG in power-down and wake", "PWM low", "extracted blocks"),
    ("wake_delay", "wake edge delay", "PWM rising 5 ns after release", "extracted blocks"),
    ("pd_current_stretch", "supply current in power-down", "100 C", "extracted blocks"),
    ("wake_runts", "runt pulses on wake and power-down entry",
     "PWM toggling, PD asserted with PWM low or after SG has risen", "extracted blocks"),
    ("pulse_band_high", "band of high pulses reaching SG part way", "0.1 ns to 1.5 ns, 50 ps steps", "extracted blocks"),
    ("pulse_band_low", "band of low pulses reaching SG part way", "0.1 ns to 1.5 ns, 50 ps steps", "extracted blocks"),
    ("duty10_shoot_rise_vpx0", "overlap, rising edge of a 1 ns high pulse", "10 % duty, VPX 0", "extracted macro"),
    ("duty10_shoot_fall_vpx0", "overlap, falling edge after a 1 ns high pulse", "10 % duty, VPX 0", "extracted macro"),
    ("duty10_peak_vpx0", "SG's peak in a 1 ns high pulse, of VDDH", "10 % duty, VPX 0", "extracted macro"),
    ("duty10_shoot_rise_vpxh", "overlap, rising edge of a 1 ns high pulse", "10 % duty, VPX VDDH", "extracted macro"),
    ("duty10_shoot_fall_vpxh", "overlap, falling edge after a 1 ns high pulse", "10 % duty, VPX VDDH", "extracted macro"),
    ("duty10_peak_vpxh", "SG's peak in a 1 ns high pulse, of VDDH", "10 % duty, VPX VDDH", "extracted macro"),
    ("duty90_shoot_fall_vpx0", "overlap, falling edge of a 1 ns low pulse", "90 % duty, VPX 0", "extracted macro"),
    ("duty90_shoot_rise_vpx0", "overlap, rising edge after a 1 ns low pulse", "90 % duty, VPX 0", "extracted macro"),
    ("duty90_trough_vpx0", "SG's trough in a 1 ns low pulse, of VDDH", "90 % duty, VPX 0", "extracted macro"),
    ("duty90_shoot_fall_vpxh", "overlap, falling edge of a 1 ns low pulse", "90 % duty, VPX VDDH", "extracted macro"),
    ("duty90_shoot_rise_vpxh", "overlap, rising edge after a 1 ns low pulse", "90 % duty, VPX VDDH", "extracted macro"),
    ("duty90_trough_vpxh", "SG's trough in a 1 ns low pulse, of VDDH", "90 % duty, VPX VDDH", "extracted macro"),
    ("model_delay", "model delay against the transistors", "worse edge", "model, extracted blocks"),
    ("core_edge_time", "core edge time, the core alone", "DRV into the switch", "extracted core"),
]

# parameter, row with SLOW low, row with SLOW high; the slow mode's rows come from the bench slow,
# whose peak currents are unbounded stretch rows
MODE_ROWS = [
    ("SG rise time, 10 % to 90 %", "rise_time", "slow_rise_time"),
    ("SG fall time, 90 % to 10 %", "fall_time", "slow_fall_time"),
    ("propagation delay, rising", "delay_rise", "slow_delay_rise"),
    ("propagation delay, falling", "delay_fall", "slow_delay_fall"),
    ("peak VDDO current", "peak_vddo_full", "peak_vddo_slow"),
    ("driver energy per cycle", "energy", "slow_energy"),
    ("shoot-through, rising edge", "shoot_rise", "slow_shoot_rise"),
    ("shoot-through, falling edge", "shoot_fall", "slow_shoot_fall"),
]


def limits():
    rows = {}
    for path in ("signoff/astgate.limits.toml", "signoff/astgate.toml", "signoff/astgate_core.limits.toml",
                 "signoff/astgate_driver.toml"):
        with open(ROOT / path, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def read_values(paths):
    """Values of each row; a row found in a later file replaces that row of the earlier files."""
    values = {}
    for path in paths:
        found = {}
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise SystemExit(f"datasheet_table: {path} has no row, where, value and unit columns")
            for record in reader:
                if not record["value"]:
                    continue
                try:
                    value = float(record["value"])
                except ValueError:
                    raise SystemExit(f"datasheet_table: {path}: {record['row']} at {record['where']} "
                                     f"has no number: {record['value']!r}") from None
                found.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
        values.update(found)
    return values


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts) or "reported"
    return text + (" (stretch)" if spec.get("stretch") else "")


def spread(found):
    """Least, typical and largest value of a row over its corners, each extreme with its corner."""
    numbers = [value for _, value, _ in found]
    typical = [value for where, value, _ in found if where == "tt"]
    if not typical:
        typical = [statistics.median(value for where, value, _ in found if where.startswith("tt"))]
    least = min(found, key=lambda item: item[1])
    most = max(found, key=lambda item: item[1])
    if min(numbers) == max(numbers):
        return number(least[1]), number(typical[0]), number(most[1])
    return f"{number(least[1])} ({least[0]})", number(typical[0]), f"{number(most[1])} ({most[0]})"


def mode_table(values):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - SLOW low: min", "     - typ", "     - max",
             "     - SLOW high: min", "     - typ", "     - max", "     - Unit"]
    for parameter, full, slow in MODE_ROWS:
        missing = [row for row in (full, slow) if row not in values]
        if missing:
            raise SystemExit(f"datasheet_table: no value of row {', '.join(missing)} in the runs given")
        if values[full][0][2] != values[slow][0][2]:
            raise SystemExit(f"datasheet_table: rows {full} and {slow} have different units")
        lines += [f"   * - {parameter}", *(f"     - {text}" for text in spread(values[full]) + spread(values[slow])),
                  f"     - {values[full][0][2]}"]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def table(values, specs):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max",
             "     - Unit", "     - Limit", "     - Netlist"]
    for row, parameter, conditions, netlist in ROWS:
        if row not in values:
            raise SystemExit(f"datasheet_table: no value of row {row} in the runs given")
        found = values[row]
        least, typical, most = spread(found)
        lines += [f"   * - {parameter}", f"     - {conditions}", f"     - {least}",
                  f"     - {typical}", f"     - {most}", f"     - {found[0][2]}",
                  f"     - {limit_text(specs[row])}", f"     - {netlist}"]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+",
                        help="values.csv of the signoff runs; a later file's rows replace an earlier's")
    parser.add_argument("--run", required=True, help="the run that made the values, as the table names it")
    parser.add_argument("--output", required=True)
    parser.add_argument("--modes", help="where to write the table of both modes")
    args = parser.parse_args()

    values = read_values(args.values)
    header = f".. generated by doc/datasheet_table.py from the values of {args.run}\n\n"
    Path(args.output).write_text(header + table(values, limits()))
    if args.modes:
        Path(args.modes).write_text(header + mode_table(values))


if __name__ == "__main__":
    sys.exit(main())
