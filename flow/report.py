"""Figures of the routed sequencer from the reports that make flow leaves under build/flow."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "ihp-sg13g2/astgate_seq/base"
LOGS = ROOT / "build" / "flow" / "logs" / DESIGN
RESULTS = ROOT / "build" / "flow" / "results" / DESIGN
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}

SLACK = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTED = "[INFO DRT-0198] Complete detail routing."


class ReportError(Exception):
    pass


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read the {what} {path}: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}, so no path is constrained")
    return value


def sections(text, path):
    found = {"preamble": []}
    name = "preamble"
    for line in text.splitlines():
        if line.startswith("### "):
            name = line[4:].strip()
            found[name] = []
        else:
            found[name].append(line)
    for name in ("check_setup", "setup", "hold", "worst"):
        if name not in found:
            raise ReportError(f"{path} has no '### {name}' section")
    return {name: "\n".join(lines) for name, lines in found.items()}


def timing(path, corner):
    """Worst setup and hold slack in ns of one corner's timing log, after checking that paths were timed."""
    text = read(path, f"timing log of the {corner} corner")
    parts = sections(text, path)
    if f"corner {corner}" not in parts["preamble"].splitlines():
        raise ReportError(f"{path} does not name the {corner} corner ahead of its reports")

    for name in ("setup", "hold"):
        if "No paths found" in parts[name]:
            raise ReportError(f"OpenSTA found no constrained {name} path at the {corner} corner")

    worst = {}
    for kind, value in WORST.findall(parts["worst"]):
        worst[kind] = number(value, f"worst {kind} slack at the {corner} corner")
    for kind in ("max", "min"):
        if kind not in worst:
            raise ReportError(f"{path} has no 'worst slack {kind}' line")

    for name, kind in (("setup", "max"), ("hold", "min")):
        slacks = []
        for line in parts[name].splitlines():
            if "slack (" not in line:
                continue
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"can't read the slack line {line.strip()!r} in {path}")
            slacks.append(number(match.group(1), f"a {name} slack at the {corner} corner"))
        if not slacks:
            raise ReportError(f"the {name} section of {path} holds no path with a slack")
        if abs(min(slacks) - worst[kind]) > 0.0015:
            raise ReportError(f"the worst {name} path at the {corner} corner has {min(slacks)} ns of slack, "
                              f"but report_worst_slack gave {worst[kind]} ns")

    complaints = parts["check_setup"].strip()
    if complaints:
        raise ReportError(f"check_setup at the {corner} corner reported:\n{complaints}")
    return worst["max"], worst["min"]


def route_violations(path):
    """The detailed router's count after its last iteration."""
    text = read(path, "detailed routing log")
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS.match(line.strip())
        if not match:
            raise ReportError(f"can't read the violation count {line.strip()!r} in {path}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError(f"{path} has no violation count of the detailed router")
    if ROUTED not in text[text.rfind("Number of violations"):]:
        raise ReportError(f"{path} does not end its detailed routing after the last count")
    return counts[-1]


def check_derates(path):
    text = read(path, "final SDC")
    for side, factor in DERATES.items():
        lines = re.findall(rf"^set_timing_derate\s+-{side}\s+(\S+)\s*$", text, re.M)
        if not lines or any(abs(number(value, f"the {side} derate") - factor) > 1e-6 for value in lines):
            raise ReportError(f"{path} does not derate every {side} delay by {factor}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", type=Path, default=LOGS / f"7_sta_{corner}.log",
                            help=f"timing log of the {corner} corner")
    parser.add_argument("--route", type=Path, default=LOGS / "5_2_route.log", help="detailed routing log")
    parser.add_argument("--sdc", type=Path, default=RESULTS / "6_final.sdc", help="final SDC")
    arguments = parser.parse_args(argv)

    try:
        check_derates(arguments.sdc)
        slacks = {corner: timing(getattr(arguments, corner), corner) for corner in CORNERS}
        violations = route_violations(arguments.route)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for corner, (setup, hold) in slacks.items():
        print(f"{corner} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
