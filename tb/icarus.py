"""Compile and run Icarus benches, and read the figures that they print."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
FIGURE = re.compile(r"([a-z][a-z_]*) = (0|[1-9][0-9]*)")
FAILURE = re.compile(r"failure at [0-9]+(\.[0-9]+)? ns: \S.*")
TIME_LIMIT = 600
SHOWN_LINES = 5


class IcarusError(Exception):
    pass


def run_tool(command, folder, log_name):
    log = Path(folder) / log_name
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, errors="replace", timeout=TIME_LIMIT)
    except OSError as error:
        raise IcarusError(f"{command[0]} did not start: {error.strerror}") from None
    except subprocess.TimeoutExpired:
        raise IcarusError(f"{command[0]} ran past {TIME_LIMIT} s; see {log}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        shown = "; ".join(done.stderr.strip().splitlines()[:SHOWN_LINES]) or "nothing on stderr"
        raise IcarusError(f"{command[0]} exited with {done.returncode}: {shown}; see {log}")
    return done.stdout


def compile_bench(sources, binary):
    # the benches come first, so that the RTL takes their timescale
    paths = [str(ROOT / source) for source in sources]
    run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary)] + paths,
             Path(binary).parent, Path(binary).stem + ".compile.log")
    if not Path(binary).is_file():
        raise IcarusError(f"iverilog wrote no {binary}")
    return binary


def run_bench(binary, plusargs=()):
    return run_tool(["vvp", "-n", str(binary)] + list(plusargs), Path(binary).parent,
                    Path(binary).stem + ".log")


def read_figures(text, names):
    """The named figures, each printed once, and the failure lines. Any other line is an error."""
    values, failures = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        figure = FIGURE.fullmatch(line)
        if figure and figure[1] in names:
            if figure[1] in values:
                raise IcarusError(f"line {number}: {figure[1]} printed twice")
            values[figure[1]] = int(figure[2])
        elif FAILURE.fullmatch(line):
            failures.append(line)
        elif line:
            raise IcarusError(f"line {number} not understood: {line!r}")
    missing = [name for name in names if name not in values]
    if missing:
        raise IcarusError(f"no line for {', '.join(missing)}")
    return values, failures
