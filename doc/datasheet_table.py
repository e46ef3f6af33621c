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
    ("wake_runts", "runt pulses on wake and power-down entry", "PWM toggling", "extracted blocks"),
    ("pulse_band_high", "band of high pulses reaching SG part way", "0.1 ns to 1.5 ns, 50 ps steps", "extracted blocks"),
    ("pulse_band_low", "band of low pulses reaching SG part way", "0.1 ns to 1.5 ns, 50 ps steps", "extracted blocks"),
    ("model_delay", "model delay against the transistors", "worse edge", "model, extracted blocks"),
    ("core_edge_time", "core edge time, the core alone", "DRV into the switch", "extracted core"),
]


def limits():
    rows = {}
    for path in ("signoff/astgate.limits.toml", "signoff/astgate.toml", "signoff/astgate_core.limits.toml"):
        with open(ROOT / path, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def read_values(paths):
    values = {}
    for path in paths:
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
                values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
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


def table(values, specs):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max",
             "     - Unit", "     - Limit", "     - Netlist"]
    for row, parameter, conditions, netlist in ROWS:
        if row not in values:
            raise SystemExit(f"datasheet_table: no value of row {row} in the runs given")
        found = values[row]
        numbers = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if where == "tt"]
        if not typical:
            typical = [statistics.median(value for where, value, _ in found if where.startswith("tt"))]
        least = min(found, key=lambda item: item[1])
        most = max(found, key=lambda item: item[1])
        spread = f"{number(least[1])} ({least[0]})", f"{number(most[1])} ({most[0]})"
        if min(numbers) == max(numbers):
            spread = number(least[1]), number(most[1])
        lines += [f"   * - {parameter}", f"     - {conditions}", f"     - {spread[0]}",
                  f"     - {number(typical[0])}", f"     - {spread[1]}", f"     - {found[0][2]}",
                  f"     - {limit_text(specs[row])}", f"     - {netlist}"]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="values.csv of the signoff runs")
    parser.add_argument("--run", required=True, help="the run that made the values, as the table names it")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    text = table(read_values(args.values), limits())
    Path(args.output).write_text(f".. generated by doc/datasheet_table.py from the values of {args.run}\n\n" + text)


if __name__ == "__main__":
    sys.exit(main())
