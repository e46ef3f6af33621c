#!/usr/bin/env python3
"""Command bench model: fit the behavioural model to block simulations, then check it on the whole driver."""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import astgate_model
import edges

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from pulse_sweep import pulse_train as sweep_train  # noqa: E402
from run_bench import BenchError, environment, simulate, write_plain_deck  # noqa: E402
PARAMS = "model_params.json"
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")

VPX_STEPS = range(0, 101, 10)
# the threshold deck's VPX steps run as this many decks at once, one ngspice thread each; every
# step is its own transient from its own operating point, so the split changes no threshold
THRESHOLD_GROUPS = 4
STEP_LOOP = re.compile(r"(?m)^foreach step( \d+)+$")
INPUT_EDGE = 0.25e-9
SOURCE_RESISTANCE = 100.0
COPIES = 4
SETTLED = 15e-9
LONGEST_DELAY = 4e-9
DRIVER_SETTLED = 20e-9
NOISE_LOW = 1e6
PULSE_WIDTHS = (0.1e-9, 0.2e-9, 0.3e-9, 0.45e-9, 0.65e-9, 0.9e-9, 1.2e-9, 1.6e-9, 2.1e-9, 2.7e-9)
PULSE_SLOT = 6e-9
PULSE_START = 10e-9
# pulse sources of model_pulses.sp: stage, source, node and edge (0 to 100 %)
PULSE_SOURCES = (("schmitt", "vin", "in_src", 0.25e-9), ("pdctl", "vs", "s_src", 0.1e-9),
                 ("core", "vdrv", "drv_src", 0.1e-9))
# its copies in column order, the core's second copy with SLOW high on the same DRV train
PULSE_COPIES = (("schmitt", 0.25e-9), ("pdctl", 0.1e-9), ("core", 0.1e-9), ("core_slow", 0.1e-9))
RESISTOR_NOISE = (0.8, 1.25)


def run(name, folder, header, netlist, outputs=()):
    for output in outputs:
        (Path(folder) / output).unlink(missing_ok=True)
    log = simulate(write_plain_deck(name, folder, header, netlist), folder)
    for output in outputs:
        if not (Path(folder) / output).exists():
            raise BenchError(f"{name}: ngspice wrote no {output}")
    return log


def run_steps(name, folder, header, netlist, groups=THRESHOLD_GROUPS):
    """The deck's VPX loop split into groups of steps, run at once; their logs, a group each."""
    text = write_plain_deck(name, folder, header, netlist).read_text()
    loops = list(STEP_LOOP.finditer(text))
    if len(loops) != 1:
        raise BenchError(f"{name}.sp needs one line 'foreach step' with the VPX steps")
    steps = [int(step) for step in loops[0][0].split()[2:]]
    if steps != list(VPX_STEPS):
        raise BenchError(f"{name}.sp steps VPX over {steps}, the fit expects {list(VPX_STEPS)}")
    decks = []
    for index in range(groups):
        part = steps[index::groups]
        if not part:
            continue
        deck = Path(folder) / f"{name}_{index}.sp"
        deck.write_text(STEP_LOOP.sub("foreach step " + " ".join(map(str, part)), text))
        decks.append(deck)
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        return list(pool.map(lambda deck: simulate(deck, folder), decks))


def printed_in(logs, names):
    """Each name printed in exactly one of the logs."""
    found = {}
    for log in logs:
        for name, value in printed(log, names, partial=True).items():
            if name in found:
                raise BenchError(f"{log.name}: {name} is printed twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{', '.join(log.name for log in logs)}: no value for {', '.join(missing)}")
    return found


def printed(log, names, partial=False):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{log.name}: {match[1]} is not a number: {match[2]}") from None
    missing = [name for name in names if (name not in found and not partial)
               or (name in found and not math.isfinite(found[name]))]
    if missing:
        raise BenchError(f"{log.name}: no value for {', '.join(missing)}")
    return found


def table(path, columns):
    """A wrdata file with a header, of any scale (time, sweep or frequency)."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds fewer than two rows")
    names = lines[0]
    absent = [name for name in columns if name not in names]
    if absent:
        raise BenchError(f"{path.name} has no column {' '.join(absent)}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a short row or a value that is not finite")
    return {name: data[:, names.index(name)] for name in columns}


# device thresholds

def threshold_voltage(vgs, current):
    """Threshold by extrapolating the square root of the saturation current at its steepest point."""
    root = np.sqrt(np.abs(current))
    steepness = np.gradient(root, vgs)
    peak = int(np.argmax(steepness))
    return float(vgs[peak] - root[peak] / steepness[peak])


# stage fits

def stage_figures(path, vdd, levels=None):
    """Input slope, delay and output slope of every copy and edge of a stage deck, after settling."""
    wave = measure.read_waveform(path, ["time", "vddh"] + [f"{kind}{copy}" for copy in range(1, COPIES + 1)
                                                           for kind in ("in", "out")])
    time = wave["time"]
    found = {direction: {"slope_in": [], "delay": [], "slope_out": []} for direction in astgate_model.EDGES}
    for copy in range(1, COPIES + 1):
        stimulus, response = wave[f"in{copy}"], wave[f"out{copy}"]
        in_slopes = dict(zip(astgate_model.EDGES, edges.transitions(time, stimulus, 0.1 * vdd, 0.9 * vdd)))
        out_slopes = dict(zip(astgate_model.EDGES, edges.transitions(time, response, 0.1 * vdd, 0.9 * vdd)))
        out_edges = dict(zip(astgate_model.EDGES, edges.crossings(time, response, vdd / 2)))
        for direction in astgate_model.EDGES:
            level = vdd / 2 if levels is None else levels[direction]
            starts = dict(zip(astgate_model.EDGES, edges.crossings(time, stimulus, level)))[direction]
            starts = starts[starts > SETTLED]
            ends = out_edges[direction]
            slope_in = in_slopes[direction][in_slopes[direction][:, 0] > SETTLED, 1]
            slope_out = out_slopes[direction][out_slopes[direction][:, 0] > SETTLED, 1]
            if not (len(starts) and len(slope_in) and len(slope_out)):
                raise BenchError(f"{path.name}: copy {copy} has no settled {direction} edge")
            found[direction]["slope_in"].append(float(np.mean(slope_in)))
            found[direction]["delay"].append(float(np.mean(edges.delays(starts, ends, LONGEST_DELAY))))
            found[direction]["slope_out"].append(float(np.mean(slope_out)))
    return found


def fit_stages(found):
    return {direction: astgate_model.fit_stage(**found[direction]) for direction in astgate_model.EDGES}


def input_capacitance(path, vdd):
    """Charge into the IN pin over a settled rising edge of the 0.25 ns copy, over VDDH."""
    wave = measure.read_waveform(path, ["time", "vddh", "in2", "i_in2"])
    rising, _ = edges.crossings(wave["time"], wave["in2"], vdd / 2)
    start = rising[rising > SETTLED][0] - 1e-9
    charge = measure.integrate(wave["time"], wave["i_in2"], start, start + 3e-9)
    return abs(charge) / vdd


# pulse trains

def pulse_train(edge, vdd):
    return sweep_train(edge, vdd, PULSE_WIDTHS, PULSE_SLOT, PULSE_START)


def pulse_sources(vdd):
    lines = []
    for _, name, node, edge in PULSE_SOURCES:
        points, _, stop = pulse_train(edge, vdd)
        lines.append(f"{name} {node} 0 pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")")
    lines.append(f".param stop={stop:.6g}")
    return "\n".join(lines) + "\n"


def limit(widths, fractions, states, state, level):
    """The width at which the output passes a level, between the last width short of it and the next."""
    index = [number for number, found in enumerate(states) if found == state]
    if not index:
        return None
    first = index[0]
    if first == 0:
        return widths[0]
    share = (level - fractions[first - 1]) / (fractions[first] - fractions[first - 1])
    return widths[first - 1] + min(max(share, 0.0), 1.0) * (widths[first] - widths[first - 1])


def pulse_limits(path, vdd):
    """Per stage and level, the longest pulse lost and the shortest passed whole."""
    columns = [f"{kind}{copy}" for copy in range(1, len(PULSE_COPIES) + 1) for kind in ("in", "out")]
    wave = measure.read_waveform(path, ["time", "vddh"] + columns)
    time = wave["time"]
    widths = np.array(PULSE_WIDTHS)
    result = {}
    for copy, (stage, edge) in enumerate(PULSE_COPIES, 1):
        _, starts, _ = pulse_train(edge, vdd)
        result[stage] = {}
        for level in ("high", "low"):
            response = wave[f"out{copy}"] if level == "high" else vdd - wave[f"out{copy}"]
            part = (time >= starts[level][0] - PULSE_SLOT / 2) & (time < starts[level][-1] + PULSE_SLOT)
            states = edges.pulse_states(time[part], response[part], starts[level], 0.1 * vdd, 0.9 * vdd)
            fractions = edges.peaks(time[part], response[part], starts[level]) / vdd
            order = ["lost", "cut", "whole"]
            if [order.index(state) for state in states] != sorted(order.index(state) for state in states):
                raise BenchError(f"{path.name}: {stage} {level} pulses are not lost, cut and whole in order "
                                 f"of width: {' '.join(states)}")
            if states[-1] != "whole":
                raise BenchError(f"{path.name}: {stage} passes no {level} pulse up to "
                                 f"{PULSE_WIDTHS[-1] * 1e9:g} ns whole")
            # with no width lost, the stage loses nothing down to the shortest of the sweep
            passing = [state != "lost" for state in states]
            lost = 0.0 if passing[0] else limit(widths, fractions, ["passes" if flag else "lost" for flag in passing],
                                                "passes", 0.1)
            result[stage][level] = {"lost": lost, "whole": limit(widths, fractions, states, "whole", 0.9)}
    return result


# the open copy of the Schmitt for .noise

def open_schmitt(netlist):
    """astgate_schmitt with the gate of the OUT-driven pMOS of the VPX branch on a pin FB of its own;
    the extraction writes that device as one device a finger, all between the same two nets."""
    text = Path(netlist).read_text(errors="replace")
    match = re.search(r"(?ims)^\.subckt\s+astgate_schmitt\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError(f"{netlist} holds no astgate_schmitt")
    ports = match[1].split()
    if [port.upper() for port in ports] != ["IN", "VPX", "HOLD", "OUT", "VDDH", "VSS"]:
        raise BenchError(f"astgate_schmitt has ports {' '.join(ports)}, not IN VPX HOLD OUT VDDH VSS")
    body, broken = [], set()
    for line in match[2].splitlines():
        fields = line.split()
        if (len(fields) > 5 and fields[0][0] in "xX" and fields[5].lower() == "sg13_hv_pmos"
                and fields[2].upper() == "OUT"):
            broken.add(frozenset((fields[1].upper(), fields[3].upper())))
            fields[2] = "FB"
            line = " ".join(fields)
        body.append(line)
    if len(broken) != 1:
        raise BenchError(f"astgate_schmitt has {len(broken)} pMOS gated by OUT between distinct nets, "
                         "where the VPX branch has one")
    return "\n".join([".subckt astgate_schmitt_open IN VPX HOLD OUT FB VDDH VSS", *body,
                      ".ends astgate_schmitt_open", ""])


def noise_figures(folder, log, vdd, temperature, band_high):
    values = printed(log, ["resistor_parallel_ohm", "trip_rise", "trip_fall", "out_at_trip_rise", "out_at_trip_fall"])
    resistor = table(folder / "model_noise_resistor.dat", ["frequency", "resistor_noise"])
    ratio = float(np.median(resistor["resistor_noise"] /
                            astgate_model.thermal_noise(values["resistor_parallel_ohm"], temperature)))
    if not RESISTOR_NOISE[0] <= ratio <= RESISTOR_NOISE[1]:
        raise BenchError(f"the rppd pair reads {ratio:.3g} of its thermal noise, so the poly resistors "
                         "are not making noise")
    result = {"band_hz": [NOISE_LOW, band_high], "resistor_noise_ratio": ratio}
    for direction in astgate_model.EDGES:
        bias = values[f"out_at_trip_{direction}"]
        if not 0.1 * vdd < bias < 0.9 * vdd:
            raise BenchError(f"S sits at {bias:.3f} V at the {direction} trip point, off its transition")
        spectrum = table(folder / f"model_noise_{direction}.dat", ["frequency", "input_noise"])
        result[f"noise_{direction}_v"] = astgate_model.integrated_noise(
            spectrum["frequency"], spectrum["input_noise"], NOISE_LOW, band_high)
        result[f"trip_{direction}_v"] = values[f"trip_{direction}"]
    return result


# whole driver

def driver_delays(path, vdd, pin="in", gate="sg"):
    wave = measure.read_waveform(path, ["time", "vddh", pin, gate])
    time = wave["time"]
    stimulus = dict(zip(astgate_model.EDGES, edges.crossings(time, wave[pin], vdd / 2)))
    response = dict(zip(astgate_model.EDGES, edges.crossings(time, wave[gate], vdd / 2)))
    result = {}
    for direction in astgate_model.EDGES:
        starts = stimulus[direction][stimulus[direction] > DRIVER_SETTLED]
        if len(starts) < 2:
            raise BenchError(f"{path.name}: fewer than two settled {direction} edges at IN")
        result[direction] = float(np.mean(edges.delays(starts, response[direction], LONGEST_DELAY)))
    return result


def commit():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return done.stdout.strip() or "unknown"


def bench(law_only=False):
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    try:
        vdd, temperature = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
        vsw = float(environment("SIGNOFF_VSW"))
    except ValueError as error:
        raise BenchError(f"a corner parameter is not a number: {error}") from None
    (folder / PARAMS).unlink(missing_ok=True)

    # device thresholds, then the law
    run("model_devices", folder, header, netlist, ["model_nmos.dat", "model_pmos.dat"])
    nmos = table(folder / "model_nmos.dat", ["vgs", "id"])
    pmos = table(folder / "model_pmos.dat", ["vgs", "id"])
    vtn, vtp = threshold_voltage(nmos["vgs"], nmos["id"]), threshold_voltage(pmos["vgs"], pmos["id"])

    logs = run_steps("model_thresholds", folder, header, netlist)
    names = [f"{kind}_vpx{step}" for step in VPX_STEPS for kind in ("vth", "vtl")]
    found = printed_in(logs, names)
    vpx = np.array([step / 100 * vdd for step in VPX_STEPS])
    law = astgate_model.fit_law(vdd, vtn, vtp, vpx, [found[f"vth_vpx{step}"] for step in VPX_STEPS],
                                [found[f"vtl_vpx{step}"] for step in VPX_STEPS])
    law["points"] = [[float(vpx[index]), found[f"vth_vpx{step}"], found[f"vtl_vpx{step}"]]
                     for index, step in enumerate(VPX_STEPS)]

    # the law alone, for make law-check, which needs no stage or driver run
    if law_only:
        params = {"corner": corner, "vdd": vdd, "temp": temperature, "commit": commit(), "law": law}
        (folder / PARAMS).write_text(json.dumps(params, indent=1) + "\n")
        fitted = astgate_model.law_figures(law)
        for name in ("vth0_v", "range_v", "vtl_v"):
            print(f"law_{name} = {fitted[name]:.6g}")
        print(f"law_residual_mv = {law['residual_mv']:.6g}")
        return

    # stage delays, each block driven alone over a few edges and loaded by its next stage; the
    # pulse trains and the whole driver need no fit, so these five decks run at once
    (folder / "model_pulse_sources.spice").write_text(pulse_sources(vdd))
    decks = (("model_schmitt", ["model_schmitt.dat"]), ("model_pdctl", ["model_pdctl.dat"]),
             ("model_core", ["model_core.dat", "model_core_slow.dat"]),
             ("model_pulses", ["model_pulses.dat"]), ("model_driver", ["model_driver.dat"]))
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        list(pool.map(lambda deck: run(deck[0], folder, header, netlist, deck[1]), decks))
    thresholds = {"rise": astgate_model.vth(0.0, law),
                  "fall": astgate_model.vtl(vdd, vtn, vtp, law["beta_ratio"])}
    stages = {"schmitt": fit_stages(stage_figures(folder / "model_schmitt.dat", vdd, thresholds))}
    capacitance = input_capacitance(folder / "model_schmitt.dat", vdd)
    stages["pdctl"] = fit_stages(stage_figures(folder / "model_pdctl.dat", vdd))
    for name in astgate_model.MODES.values():
        stages[name] = fit_stages(stage_figures(folder / f"model_{name}.dat", vdd))
    for name, limits in pulse_limits(folder / "model_pulses.dat", vdd).items():
        stages[name]["pulse"] = limits

    params = {"corner": corner, "vdd": vdd, "temp": temperature, "vsw": vsw, "vpx": 0.0,
              "seed": os.environ.get("SIGNOFF_SEED") or None, "commit": commit(), "law": law,
              "input": {"edge": INPUT_EDGE, "resistance": SOURCE_RESISTANCE, "capacitance": capacitance},
              "stages": stages}
    model = astgate_model.Model(params)
    found_edges = model.edges()

    # the band ends where the Schmitt's own delay averages faster noise out
    schmitt_delay = np.mean([found_edges[direction]["parts"]["schmitt"] for direction in astgate_model.EDGES])
    band_high = 1 / (2 * math.pi * schmitt_delay)
    (folder / "model_schmitt_open.spice").write_text(open_schmitt(netlist))
    log = run("model_noise", folder, header, netlist,
              ["model_noise_resistor.dat", "model_noise_rise.dat", "model_noise_fall.dat"])
    params["noise"] = noise_figures(folder, log, vdd, temperature, band_high)
    models = {mode: astgate_model.Model(params, mode) for mode in astgate_model.MODES}

    # the whole driver in both modes, which no fit above has seen
    measured = {"full": driver_delays(folder / "model_driver.dat", vdd),
                "slow": driver_delays(folder / "model_driver.dat", vdd, "in_slow", "sg_slow")}

    params["results"] = {}
    for mode, model in models.items():
        predicted = model.tpd()
        worst_edge, error = edges.worst_error(predicted, measured[mode])
        params["results"][mode] = {
            "tpd_model": predicted, "tpd_sim": measured[mode], "worst_edge": worst_edge, "tpd_error_pct": error,
            "jitter_estimate": model.jitter_estimate(),
            "shortest_pulse": {level: model.shortest_pulse(level) for level in ("high", "low")}}
    (folder / PARAMS).write_text(json.dumps(params, indent=1) + "\n")
    for name, value in figures(models, measured).items():
        print(f"{name} = {value:.6g}")


def figures(models, measured):
    """The error is the worst edge of both modes; the delays, distortion and shortest pulses are the
    full mode's, with the slow mode's delays beside them."""
    model, slow = models["full"], models["slow"]
    predicted, predicted_slow = model.tpd(), slow.tpd()
    error = max(edges.worst_error(predicted, measured["full"])[1],
                edges.worst_error(predicted_slow, measured["slow"])[1])
    law = astgate_model.law_figures(model.law)
    found = {
        "tpd_error_pct": error,
        "model_tpd_rise_ns": predicted["rise"] * 1e9, "model_tpd_fall_ns": predicted["fall"] * 1e9,
        "sim_tpd_rise_ns": measured["full"]["rise"] * 1e9, "sim_tpd_fall_ns": measured["full"]["fall"] * 1e9,
        "model_slow_tpd_rise_ns": predicted_slow["rise"] * 1e9, "model_slow_tpd_fall_ns": predicted_slow["fall"] * 1e9,
        "sim_slow_tpd_rise_ns": measured["slow"]["rise"] * 1e9, "sim_slow_tpd_fall_ns": measured["slow"]["fall"] * 1e9,
        "model_dcd_ps": model.duty_cycle_distortion() * 1e12,
        "model_min_pulse_high_ns": model.shortest_pulse("high") * 1e9,
        "model_min_pulse_low_ns": model.shortest_pulse("low") * 1e9,
        "law_vth0_v": law["vth0_v"], "law_range_v": law["range_v"], "law_vtl_v": law["vtl_v"],
        "law_residual_mv": model.law["residual_mv"],
        "jitter_estimate_ps": max(model.jitter_estimate().values()) * 1e12,
    }
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"not finite: {', '.join(bad)}")
    return found


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments not in ([], ["--law"]):
        print(f"model_bench: takes --law or nothing, not {' '.join(arguments)}", file=sys.stderr)
        return 2
    try:
        bench(law_only=arguments == ["--law"])
    except (BenchError, astgate_model.ModelError, edges.EdgeError, measure.MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
