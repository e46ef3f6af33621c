#!/usr/bin/env python3
"""The logic view of pdctl against the transistor cell, on one list of (pd, s) steps."""

import os
import random
import sys
from pathlib import Path

import numpy as np

import icarus

sys.path.insert(0, str(icarus.ROOT / "benches"))
import measure  # noqa: E402
import run_bench  # noqa: E402

SEED = 5
VECTORS = 320

# the outputs settled within 1.2 ns of a step at ss_hot and 0.9 ns at tt (settle_ns)
STEP_NS = 5.0
RAMP_NS = 0.25
SAMPLE_LEAD_NS = 0.01
TOGGLE_CHANCE = 0.2
LAG_CHANCE = 0.5
HIGH, LOW = 0.9, 0.1
OUTPUTS = ("hold", "drv", "clamp")
SHOWN_MISMATCHES = 10
POINTS_PER_LINE = 6


class ReplayError(Exception):
    pass


# vectors

def make_vectors(count=VECTORS, seed=SEED):
    """(pd, s) for each step, with S = IN | HOLD and pd high in the first step."""
    rng = random.Random(seed)
    vectors = [(1, 1)]
    pd = 1
    while len(vectors) < count:
        before = pd
        if rng.random() < TOGGLE_CHANCE:
            pd ^= 1
        pwm = rng.getrandbits(1)
        # s falls only after hold does, so at some releases it stays high for one more step
        lag = before and not pd and rng.random() < LAG_CHANCE
        vectors.append((pd, int(pwm or pd or lag)))
    return vectors


def pwl(levels, vdd):
    points = [(0.0, levels[0])]
    for step, (before, after) in enumerate(zip(levels, levels[1:]), 1):
        if after != before:
            points += [(step * STEP_NS, before), (step * STEP_NS + RAMP_NS, after)]
    text = [f"{time:.4f}n {level * vdd:.6g}" for time, level in points]
    lines = [" ".join(text[start:start + POINTS_PER_LINE]) for start in range(0, len(text), POINTS_PER_LINE)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def write_deck(folder, vectors, header, netlist, vdd):
    stop = len(vectors) * STEP_NS
    deck = f"""astgate replay: the transistor astgate_pdctl on the steps of the logic view
.include "{header}"
.include "{netlist}"

vdd vddh 0 {vdd:.6g}
vpd pd_src 0 {pwl([pd for pd, _ in vectors], vdd)}
xrpd pd_src pd_pin 0 rppd w=2u l=0.5u
vs s_src 0 {pwl([s for _, s in vectors], vdd)}
xrs s_src s_pin 0 rppd w=2u l=0.5u

xpdctl pd_pin s_pin hold drv clamp vddh 0 astgate_pdctl

* next stages: predriver input, clamp gate and the Schmitt's hold input
xdrvn drv_load drv 0 0 sg13_hv_nmos w=3u l=0.45u
xdrvp drv_load drv vddh vddh sg13_hv_pmos w=5u l=0.4u
xclampn clamp_load clamp 0 0 sg13_hv_nmos w=3u l=0.45u
xclampp clamp_load clamp vddh vddh sg13_hv_pmos w=5u l=0.4u
xholdn hold_load hold 0 0 sg13_hv_nmos w=1u l=0.45u
xholdp hold_load hold vddh vddh sg13_hv_pmos w=15u l=0.4u ng=2

.tran 10p {stop:.4f}n 0 50p

.control
set num_threads=1
save v(vddh) v(hold) v(drv) v(clamp)
run
let vddh = v(vddh)
let hold = v(hold)
let drv = v(drv)
let clamp = v(clamp)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata replay.dat vddh hold drv clamp
.endc
.end
"""
    path = folder / "replay.sp"
    path.write_text(deck)
    return path


# comparison

def read_expected(path, count):
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise ReplayError(f"can't read {path}: {error.strerror}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) != count:
        raise ReplayError(f"{path} holds {len(rows)} rows for {count} vectors")
    for number, row in enumerate(rows, 1):
        if len(row) != len(OUTPUTS) or any(field not in ("0", "1", "x", "z") for field in row):
            raise ReplayError(f"{path} line {number} not understood: {' '.join(row)!r}")
    return [dict(zip(OUTPUTS, row)) for row in rows]


def level(volts, vdd):
    if volts > HIGH * vdd:
        return "1"
    if volts < LOW * vdd:
        return "0"
    return "between"


def sample_times(count):
    return (np.arange(1, count + 1) * STEP_NS - SAMPLE_LEAD_NS) * 1e-9


def compare(wave, expected, vdd):
    """Vectors at which an output of the cell differs from the logic view, and the worst settling."""
    times = sample_times(len(expected))
    if wave["time"][-1] < times[-1]:
        raise ReplayError(f"the waveform ends at {wave['time'][-1] * 1e9:.3f} ns, "
                          f"before the last sample at {times[-1] * 1e9:.3f} ns")
    sampled = {name: np.interp(times, wave["time"], wave[name]) for name in OUTPUTS}
    mismatches, settle = [], 0.0
    for index, (time, wanted) in enumerate(zip(times, expected)):
        found = {name: level(sampled[name][index], vdd) for name in OUTPUTS}
        wrong = [f"{name} {found[name]} ({sampled[name][index]:.3f} V), logic {wanted[name]}"
                 for name in OUTPUTS if found[name] != wanted[name]]
        if wrong:
            mismatches.append(f"vector {index} at {time * 1e9:.2f} ns: {', '.join(wrong)}")
            continue
        start = index * STEP_NS * 1e-9
        window = (wave["time"] >= start) & (wave["time"] <= time)
        for name in OUTPUTS:
            values = wave[name][window]
            outside = values < HIGH * vdd if found[name] == "1" else values > LOW * vdd
            if outside.any():
                last = np.nonzero(outside)[0][-1]
                settle = max(settle, wave["time"][window][min(last + 1, len(values) - 1)] - start)
    return mismatches, settle


def main():
    try:
        folder = Path(run_bench.environment("SIGNOFF_DIR")).absolute()
        header, netlist = run_bench.environment("SIGNOFF_HEADER"), run_bench.environment("SIGNOFF_NETLIST")
        try:
            vdd = float(run_bench.environment("SIGNOFF_VDD"))
        except ValueError:
            raise ReplayError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
        if vdd <= 0:
            raise ReplayError(f"SIGNOFF_VDD is {vdd}")

        vectors = make_vectors()
        (folder / "vectors.txt").write_text("".join(f"{pd} {s}\n" for pd, s in vectors))

        # the logic view
        binary = icarus.compile_bench(["tb/replay_tb.sv", "rtl/astgate_pdctl.sv"], folder / "replay.vvp")
        expected_path = folder / "expected.txt"
        expected_path.unlink(missing_ok=True)
        text = icarus.run_bench(binary, ["+vectors=vectors.txt", "+expected=expected.txt"])
        replayed = icarus.read_figures(text, ("vectors",))[0]["vectors"]
        if replayed != len(vectors):
            raise ReplayError(f"Icarus replayed {replayed} of {len(vectors)} vectors")
        expected = read_expected(expected_path, len(vectors))

        # the transistor cell
        waveform = folder / "replay.dat"
        waveform.unlink(missing_ok=True)
        run_bench.simulate(write_deck(folder, vectors, header, netlist, vdd), folder)
        if not waveform.exists():
            raise ReplayError(f"ngspice wrote no {waveform.name}")
        wave = measure.read_waveform(waveform, ("time", "vddh") + OUTPUTS)
        mismatches, settle = compare(wave, expected, vdd)
    except (ReplayError, icarus.IcarusError, run_bench.BenchError, measure.MeasureError) as error:
        print(f"replay: {error}", file=sys.stderr)
        return 2

    for line in mismatches[:SHOWN_MISMATCHES]:
        print(line, file=sys.stderr)
    print(f"mismatches = {len(mismatches)}")
    print(f"vectors = {len(vectors)}")
    print(f"settle_ns = {settle * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
