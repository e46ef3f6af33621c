#!/usr/bin/env python3
"""Run a whole-driver bench as a signoff command, with the output-stage probes found in the netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import measure
import probes
import stress

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("switching", "wake", "slow", "slow_toggle", "stress")
MARKER = re.compile(r"\*\s*probes:\s*(\S+)\s*(.*)")
LOG_ERRORS = re.compile(r"(?i)^\s*(error|fatal)\b|\berror:|timestep too small|simulation\(s\) aborted|"
                        r"no such vector|is not available|unknown subckt|could not find|can't find|unable to open|"
                        r"too (few|many) (parameters|nodes)|not a valid .* line")
SHOWN_ERRORS = 5


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


# deck

def probe_lines(action, arguments, found, saved, prefix):
    if action == "save":
        roles = arguments.split()
        unknown = [role for role in roles if role not in found]
        if not roles or unknown:
            raise BenchError(f"'* probes: save' takes roles out of {', '.join(found)}, "
                             f"not {' '.join(unknown) or 'nothing'}")
        saved.update(roles)
        lines = []
        for role in roles:
            devices = found[role]
            width = sum(device.width for device in devices) * 1e6
            lines.append(f"* {role}, {width:.6g} um in {len(devices)} {'device' if len(devices) == 1 else 'devices'}")
            lines += [f"save {device.vector(prefix)}" for device in devices]
        return lines

    if action == "let":
        pairs = [pair.split("=", 1) for pair in arguments.split()]
        if not pairs or any(len(pair) != 2 or pair[1] not in saved for pair in pairs):
            raise BenchError(f"'* probes: let' takes NAME=ROLE pairs of roles saved above it "
                             f"({', '.join(sorted(saved)) or 'none'}), not {arguments!r}")
        lines = []
        for name, role in pairs:
            vectors = [device.vector(prefix) for device in found[role]]
            lines.append(f"let {name} = {vectors[0]}")
            lines += [f"let {name} = {name} + {vector}" for vector in vectors[1:]]
        return lines

    raise BenchError(f"'* probes: {action}' is neither save nor let")


def bench_source(name):
    source = ROOT / "benches" / f"{name}.sp"
    try:
        return source, source.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"can't read {source}: {error.strerror}") from None


def absolute_include(line, existing_only=False):
    """An .include of a relative path made absolute from the project's root; with existing_only,
    a path that names no file of the project stays relative to the run folder."""
    include = re.match(r"""(?i)(\.inc\w*\s+)['"]?([^'"\s]+)['"]?\s*$""", line)
    if not include or Path(include[2]).is_absolute():
        return line
    if existing_only and not (ROOT / include[2]).exists():
        return line
    return f'{include[1]}"{ROOT / include[2]}"'


def write_deck(bench, folder, header, netlist, found, prefix=probes.PREFIX):
    source, lines = bench_source(bench)

    # the title stays first, and the models and cells come before the bench
    deck = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    actions, saved = [], set()
    for line in lines[1:]:
        marker = MARKER.fullmatch(line.strip())
        if marker:
            actions.append(marker[1])
            deck += probe_lines(marker[1], marker[2], found, saved, prefix)
            continue
        deck.append(absolute_include(line))
    if sorted(set(actions)) != ["let", "save"]:
        raise BenchError(f"{source} needs a '* probes: save' line before run and a '* probes: let' line after it")

    path = Path(folder) / f"{bench}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def write_plain_deck(name, folder, header, netlist):
    """A deck of benches/ with the models and cells included, and its own includes made absolute
    where they name a file of the project."""
    _, lines = bench_source(name)
    deck = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    deck += [absolute_include(line, existing_only=True) for line in lines[1:]]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def write_stress_deck(folder, header, netlist):
    """The stress deck with a save and a wrdata of every node of the macro's devices."""
    path = write_plain_deck("stress", folder, header, netlist)
    text = path.read_text()
    devices = stress.deck_devices(text, str(path))
    lines, actions = [], []
    for line in text.splitlines():
        marker = stress.MARKER.fullmatch(line.strip())
        if marker:
            actions.append(marker[1])
            lines += stress.deck_lines(marker[1], marker[2], devices)
        else:
            lines.append(line)
    if sorted(actions) != ["save", "wrdata"]:
        raise BenchError(f"{path.name} needs one '* stress: save' line before run and one "
                         "'* stress: wrdata' line after it")
    path.write_text("\n".join(lines) + "\n")
    return path


# simulation

def simulate(deck, folder):
    log = Path(folder) / f"{deck.stem}.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"ngspice did not start: {error.strerror}") from None
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if LOG_ERRORS.search(line)]
    if done.returncode or errors:
        shown = "; ".join(errors[:SHOWN_ERRORS]) or "no error line in the log"
        raise BenchError(f"ngspice failed, exit code {done.returncode}: {shown}; see {log}")
    return log


def signoff_run():
    """The run folder, the header and netlist that signoff gives a command bench, and the netlist's text."""
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"can't read {netlist}: {error.strerror}") from None
    return folder, header, netlist, text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a whole-driver bench under signoff and print its figures.")
    parser.add_argument("bench", choices=BENCHES)
    args = parser.parse_args(argv)

    try:
        folder, header, netlist, text = signoff_run()
        # a waveform left from an earlier run must not pass for this one
        waveform = folder / f"{args.bench}.dat"
        waveform.unlink(missing_ok=True)
        if args.bench == "stress":
            deck = write_stress_deck(folder, header, netlist)
        else:
            deck = write_deck(args.bench, folder, header, netlist, probes.find(text, netlist))
        simulate(deck, folder)
        if not waveform.exists():
            raise BenchError(f"ngspice wrote no {waveform.name}")
    except (BenchError, probes.ProbeError, stress.StressError) as error:
        print(f"run_bench: {args.bench}: {error}", file=sys.stderr)
        return 2
    if args.bench == "stress":
        return stress.main(["--dir", str(folder)])
    return measure.main([args.bench, "--dir", str(folder)])


if __name__ == "__main__":
    sys.exit(main())
