#!/usr/bin/env python3
"""PWM sweep of the behavioural model at 100 MHz: duty out against duty in, with seeded edge jitter."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

import astgate_model
import edges

PERIOD = 10e-9
DUTIES = tuple(np.round(np.arange(0.10, 0.901, 0.05), 2))
CYCLES = 1000
SEED = 20


def sweep_duty(model, duty, cycles, seed):
    """Output edges of one duty over the given cycles, with the jitter estimate drawn on every edge."""
    generator = np.random.default_rng(seed)
    sigma = model.jitter_estimate()
    delay = model.tpd()
    starts = np.arange(cycles) * PERIOD
    noise_rise = generator.normal(0.0, sigma["rise"], cycles)
    noise_fall = generator.normal(0.0, sigma["fall"], cycles)

    # the noise is input-referred, so it moves each edge before the driver judges the pulse
    rise_in = starts + noise_rise
    fall_in = starts + duty * PERIOD + noise_fall
    high = [model.pulse(width, "high")["state"] for width in fall_in - rise_in]
    low = [model.pulse(width, "low")["state"] for width in rise_in[1:] - fall_in[:-1]]

    # a lost high pulse takes both its edges away, and a lost low pulse its falling and the next rising edge
    keep_rise = np.array([state != "lost" for state in high])
    keep_fall = keep_rise.copy()
    for index, state in enumerate(low):
        if state == "lost":
            keep_fall[index] = False
            keep_rise[index + 1] = False
    rise_out = rise_in[keep_rise] + delay["rise"]
    fall_out = fall_in[keep_fall] + delay["fall"]
    return {"rise": rise_out, "fall": fall_out,
            "lost": high.count("lost") + low.count("lost"), "cut": high.count("cut") + low.count("cut")}


def sweep(model, duties=DUTIES, cycles=CYCLES, seed=SEED):
    rows = []
    for index, duty in enumerate(duties):
        found = sweep_duty(model, duty, cycles, seed + index)
        row = {"duty_in": duty, "lost": found["lost"], "cut": found["cut"], "jitter_rise": None}

        # with every pulse of one polarity lost the output stays at one rail
        if len(found["rise"]) < 2:
            row["duty_out"], row["duty_sigma"] = (0.0, 0.0) if not len(found["fall"]) else (1.0, 0.0)
        else:
            measured = edges.duty(found["rise"], found["fall"])
            row["duty_out"], row["duty_sigma"] = float(np.mean(measured)), float(np.std(measured))
        if len(found["rise"]) == cycles:
            row["jitter_rise"] = edges.jitter(found["rise"])
        rows.append(row)
    return rows


MODE_NAMES = {"full": "full mode (SLOW low)", "slow": "slow mode (SLOW high)"}


def record(model, params, rows, cycles, seed):
    sigma = model.jitter_estimate()
    shortest = {level: model.shortest_pulse(level) for level in ("high", "low")}
    lines = [
        f"astgate_driver model sweep at {params['corner']} ({params['vdd']:g} V, {params['temp']:g} C), "
        f"{MODE_NAMES[model.mode]}, parameters of commit {params.get('commit', 'unknown')}",
        f"PWM {1 / PERIOD / 1e6:g} MHz, VPX {params.get('vpx', 0.0):g} V, {cycles} cycles per duty, seeds {seed} "
        f"to {seed + len(rows) - 1}",
        f"model delays: rise {model.tpd()['rise'] * 1e9:.4f} ns, fall {model.tpd()['fall'] * 1e9:.4f} ns, "
        f"duty-cycle distortion {model.duty_cycle_distortion() * 1e12:.2f} ps",
        f"edge jitter drawn (estimate from .noise, not measured): rise {sigma['rise'] * 1e15:.2f} fs, "
        f"fall {sigma['fall'] * 1e15:.2f} fs",
        f"shortest whole pulse: high {shortest['high'] * 1e9:.3f} ns (duty {shortest['high'] / PERIOD * 100:.1f} %), "
        f"low {shortest['low'] * 1e9:.3f} ns (duty {100 - shortest['low'] / PERIOD * 100:.1f} %)",
        "",
        f"{'duty in %':>10} {'duty out %':>11} {'distortion %':>13} {'duty sigma ppm':>15} "
        f"{'rise jitter fs':>15} {'lost':>5} {'cut':>5}",
    ]
    for row in rows:
        jitter = "-" if row["jitter_rise"] is None else f"{row['jitter_rise'] * 1e15:.2f}"
        lines.append(f"{row['duty_in'] * 100:10.1f} {row['duty_out'] * 100:11.4f} "
                     f"{(row['duty_out'] - row['duty_in']) * 100:13.4f} {row['duty_sigma'] * 1e6:15.3f} "
                     f"{jitter:>15} {row['lost']:5d} {row['cut']:5d}")
    return "\n".join(lines) + "\n"


def plot(results, params, path, cycles):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (transfer, distortion) = plt.subplots(2, 1, sharex=True, figsize=(7, 6), dpi=90,
                                                  gridspec_kw={"height_ratios": [2, 1]})
    transfer.plot([0, 100], [0, 100], color="lightgray", label="duty out = duty in")
    span = 0.1
    for (mode, (model, rows)), color, style in zip(results.items(), ("tab:blue", "tab:orange"), ("--", ":")):
        duty_in = np.array([row["duty_in"] for row in rows]) * 100
        duty_out = np.array([row["duty_out"] for row in rows]) * 100
        shortest = {level: model.shortest_pulse(level) / PERIOD * 100 for level in ("high", "low")}
        transfer.plot(duty_in, duty_out, "o-", color=color, label=f"model, {MODE_NAMES[mode]}")
        for value, label in ((shortest["high"], "shortest high pulse"), (100 - shortest["low"], "shortest low pulse")):
            for axis in (transfer, distortion):
                axis.axvline(value, color=color, linestyle=style, linewidth=1)
            transfer.text(value, 50, f" {label}, {mode}", color=color, rotation=90, va="center", fontsize=8)

        # the axis keeps zero in view, so that jitter of a few ppm does not pass for a trend
        shift = duty_out - duty_in
        span = max(span, 2 * float(np.max(np.abs(shift))))
        distortion.plot(duty_in, shift, "o-", color=color)
    transfer.set_ylabel("duty at SG (%)")
    transfer.legend(loc="upper left", fontsize=8)
    transfer.set_title(f"astgate_driver model at {params['corner']}, commit {params.get('commit', 'unknown')}: "
                       f"100 MHz, {cycles} cycles per duty", fontsize=10)

    distortion.axhline(0, color="lightgray")
    distortion.set_ylim(-span, span)
    distortion.set_xlabel("duty at IN (%)")
    distortion.set_ylabel("distortion (% points)")
    distortion.set_xlim(0, 100)
    lost = sum(row["lost"] for _, rows in results.values() for row in rows)
    cut = sum(row["cut"] for _, rows in results.values() for row in rows)
    distortion.text(0.02, 0.1, f"pulses lost {lost}, cut {cut}; jitter drawn from the .noise estimate",
                    transform=distortion.transAxes, fontsize=8, va="bottom")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PWM sweep of the model from the parameters of a model bench run.")
    parser.add_argument("params", help="model_params.json of a model bench run")
    parser.add_argument("--record", help="text record to write")
    parser.add_argument("--plot", help="PNG to write")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    if args.cycles < 3:
        parser.error("--cycles must be 3 or more")

    try:
        params = json.loads(Path(args.params).read_text())
        results = {}
        for mode in astgate_model.MODES:
            model = astgate_model.Model(params, mode)
            results[mode] = model, sweep(model, cycles=args.cycles, seed=args.seed)
        text = "\n".join(record(model, params, rows, args.cycles, args.seed) for model, rows in results.values())
    except OSError as error:
        print(f"sweep: can't read {args.params}: {error.strerror}", file=sys.stderr)
        return 2
    except (ValueError, KeyError, TypeError, astgate_model.ModelError, edges.EdgeError) as error:
        print(f"sweep: {args.params}: {error}", file=sys.stderr)
        return 2

    print(text, end="")
    if args.record:
        Path(args.record).parent.mkdir(parents=True, exist_ok=True)
        Path(args.record).write_text(text)
    if args.plot:
        plot(results, params, args.plot, args.cycles)
    return 0


if __name__ == "__main__":
    sys.exit(main())
