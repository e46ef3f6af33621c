#!/usr/bin/env python3
"""The logic bench and the reset test in Icarus, with their figures printed for signoff."""

import argparse
import os
import sys
from pathlib import Path

import icarus

RTL = ["rtl/astgate_seq.sv", "rtl/astgate_pdctl.sv"]
BENCHES = {
    "logic": (["tb/logic_check.sv", "tb/logic_tb.sv"], ("failures", "checks")),
    "reset": (["tb/reset_tb.sv"], ("unknown_outputs", "samples")),
}
SHOWN_FAILURES = 20


def run(folder):
    results = {}
    for name, (sources, figures) in BENCHES.items():
        binary = icarus.compile_bench(sources + RTL, folder / f"{name}.vvp")
        results[name] = icarus.read_figures(icarus.run_bench(binary), figures)

    (logic, failures), (reset, _) = results["logic"], results["reset"]
    if logic["checks"] == 0:
        raise icarus.IcarusError("the logic bench made no check")
    if len(failures) != logic["failures"]:
        raise icarus.IcarusError(f"the logic bench counts {logic['failures']} failures "
                                 f"but printed {len(failures)}")
    if reset["samples"] == 0:
        raise icarus.IcarusError("the reset test took no sample")
    return logic, reset, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic bench and the reset test in Icarus.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("run_logic: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder).absolute()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        logic, reset, failures = run(folder)
    except icarus.IcarusError as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 2

    for line in failures[:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    if len(failures) > SHOWN_FAILURES:
        print(f"... {len(failures) - SHOWN_FAILURES} more in {folder / 'logic.log'}", file=sys.stderr)
    print(f"failures = {logic['failures']}")
    print(f"checks = {logic['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"reset_samples = {reset['samples']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
