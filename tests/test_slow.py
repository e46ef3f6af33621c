import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from test_measure import MA, NS, PC, VDD, Synth, run, write  # noqa: E402

CHARGE = 18.0 * PC

# SG edges as (delay, ramp) in ns, the ramp centred at the delay, so 10 % to 90 % takes 0.8 of it
FAST = {"rise": (1.2, 0.5), "fall": (0.9, 0.4)}
SLOW = {"rise": (1.5, 1.75), "fall": (1.7, 1.3125)}


def sg_edge(synth, edge, start, delay, ramp, crowbar, voltage=True):
    """One SG edge carrying 18 pC, with a crowbar triangle of 0.1 pC per mA of peak in both channels."""
    centre = start + delay
    rising = edge == "rise"
    if voltage:
        synth.edge("sg", centre, ramp, VDD if rising else -VDD)
    big = 2 * CHARGE / (ramp * NS)
    synth.triangle("i_sg", centre - ramp / 2, centre + ramp / 2, big if rising else -big)
    synth.triangle("i_pch" if rising else "i_nch", centre - ramp / 2, centre + ramp / 2, big)
    for name in ("i_pch", "i_nch"):
        synth.triangle(name, centre - 0.1, centre + 0.1, crowbar * MA)
    return centre


def base(stop):
    synth = Synth(stop=stop, step=0.05)
    synth.level("vddh", VDD)
    synth.level("i_vddh", 1 * MA)
    for name in ("in", "slow", "sg", "i_sg", "i_pch", "i_nch", "i_vddo"):
        synth.level(name, 0.0)
    return synth


# slow bench

def slow_run(edges=None, peaks=None, crowbar=None, change=68.5, cycles=11):
    """IN rises at 10 + 10k ns and falls 5 ns later; SLOW rises at 68.5 ns, in cycle 5 after SG has
    fallen. Cycles 0 to 5 have fast edges and a 60 mA VDDO peak, cycles 6 on slow ones and 24 mA.
    Overrides come as {(cycle, edge): (delay, ramp)}, {cycle: peak in mA} and {(cycle, edge): mA}."""
    edges, peaks, crowbar = edges or {}, peaks or {}, crowbar or {}
    synth = base(stop=10.0 * cycles + 13.0)
    if change is not None:
        synth.edge("slow", change, 0.25, VDD)
    for cycle in range(cycles + 1):
        rise = 10.0 + 10.0 * cycle
        mode = FAST if change is None or rise < change else SLOW
        synth.edge("in", rise, 0.2, VDD)
        delay, ramp = edges.get((cycle, "rise"), mode["rise"])
        centre = sg_edge(synth, "rise", rise, delay, ramp, crowbar.get((cycle, "rise"), 2.0))
        peak = peaks.get(cycle, 60.0 if mode is FAST else 24.0)
        synth.triangle("i_vddo", centre - ramp / 2, centre + ramp / 2, peak * MA)
        if cycle == cycles:
            break
        synth.edge("in", rise + 5.0, 0.2, -VDD)
        delay, ramp = edges.get((cycle, "fall"), mode["fall"])
        sg_edge(synth, "fall", rise + 5.0, delay, ramp, crowbar.get((cycle, "fall"), 1.0))
    return synth.columns()


def energy_pj(peak, ramp):
    # VDDH's 1 mA over the period, VDDO's triangle, less the rising edge's 18 pC at VDDH
    return VDD * (1 * MA * 10 * NS + peak * MA * ramp * NS / 2 - CHARGE) / PC


def test_slow_known_answers(tmp_path, capsys):
    write(tmp_path, "slow", slow_run())
    code, figures, error = run(tmp_path, "slow", capsys)
    assert code == 0, error
    expected = {
        "t_rise_ns": 1.4, "t_fall_ns": 1.05, "tpd_rise_ns": 1.5, "tpd_fall_ns": 1.7,
        "t_rise_fast_ns": 0.4, "t_fall_fast_ns": 0.32, "tpd_rise_fast_ns": 1.2, "tpd_fall_fast_ns": 0.9,
        "shoot_rise_pct": 100 * 0.2 / 18, "shoot_fall_pct": 100 * 0.1 / 18,
        "shoot_rise_fast_pct": 100 * 0.2 / 18, "shoot_fall_fast_pct": 100 * 0.1 / 18,
        "i_peak_fast_ma": 60.0, "i_peak_slow_ma": 24.0, "i_peak_ratio": 0.4,
        "e_driver_pj": energy_pj(24.0, 1.75), "e_driver_fast_pj": energy_pj(60.0, 0.5),
    }
    assert set(figures) == set(measure.FIGURES["slow"])
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name


def test_slow_peak_ratio_doubles_with_the_slow_peak():
    values, missing = measure.measure_slow(slow_run(peaks=dict.fromkeys(range(5, 12), 48.0)))
    assert not missing
    assert values["i_peak_ratio"] == pytest.approx(0.8, rel=1e-6)


@pytest.mark.parametrize("fast, slow", [({2: 66.0, 4: 50.0}, {8: 27.0, 10: 20.0}),
                                        ({2: 50.0, 4: 66.0}, {8: 20.0, 10: 27.0})])
def test_slow_peak_takes_the_highest_measured_cycle(fast, slow):
    # peaks in the settling cycles and the change's cycle are left out
    peaks = {0: 200.0, 1: 150.0, 5: 90.0, 6: 100.0, 7: 80.0, **fast, **slow}
    values, missing = measure.measure_slow(slow_run(peaks=peaks))
    assert not missing
    assert values["i_peak_fast_ma"] == pytest.approx(66.0, rel=1e-6)
    assert values["i_peak_slow_ma"] == pytest.approx(27.0, rel=1e-6)
    assert values["i_peak_ratio"] == pytest.approx(27.0 / 66.0, rel=1e-6)


@pytest.mark.parametrize("late, early", [(8, 10), (10, 8)])
def test_slow_worst_edges_and_delays(late, early):
    edges = {(late, "rise"): (2.3, 1.75), (early, "rise"): (1.5, 2.25),
             (late, "fall"): (1.9, 1.3125), (early, "fall"): (1.7, 1.5),
             (3, "rise"): (1.5, 0.75), (6, "rise"): (3.5, 2.5), (1, "fall"): (1.9, 1.0)}
    values, missing = measure.measure_slow(slow_run(edges=edges))
    assert not missing
    assert values["tpd_rise_ns"] == pytest.approx(2.3, rel=1e-6)
    assert values["t_rise_ns"] == pytest.approx(1.8, rel=1e-6)
    assert values["tpd_fall_ns"] == pytest.approx(1.9, rel=1e-6)
    assert values["t_fall_ns"] == pytest.approx(1.2, rel=1e-6)
    assert values["tpd_rise_fast_ns"] == pytest.approx(1.5, rel=1e-6)
    assert values["t_rise_fast_ns"] == pytest.approx(0.6, rel=1e-6)
    assert values["tpd_fall_fast_ns"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_slow_shoot_through_worst_edge(first, second):
    crowbar = {(8, "rise"): first, (9, "rise"): second, (8, "fall"): second / 2, (10, "fall"): first / 2,
               (6, "rise"): 40.0, (3, "fall"): 4.0}
    values, missing = measure.measure_slow(slow_run(crowbar=crowbar))
    assert not missing
    assert values["shoot_rise_pct"] == pytest.approx(100 * 0.5 / 18, rel=1e-6)
    assert values["shoot_fall_pct"] == pytest.approx(100 * 0.25 / 18, rel=1e-6)
    assert values["shoot_fall_fast_pct"] == pytest.approx(100 * 0.4 / 18, rel=1e-6)


def test_slow_energy_is_the_mean_of_the_slow_cycles():
    values, missing = measure.measure_slow(slow_run(peaks={8: 30.0, 9: 24.0, 10: 18.0, 6: 300.0}))
    assert not missing
    assert values["e_driver_pj"] == pytest.approx(energy_pj(24.0, 1.75), rel=1e-6)


def test_slow_that_never_changes_fails(tmp_path, capsys):
    write(tmp_path, "slow", slow_run(change=None))
    code, figures, error = run(tmp_path, "slow", capsys)
    assert code == 2
    assert not figures
    assert "SLOW never changes" in error


def test_slow_raised_while_sg_is_high_fails():
    with pytest.raises(measure.MeasureError, match="while IN or SG is above 10 %"):
        measure.measure_slow(slow_run(change=63.0))


def test_slow_with_too_few_cycles_fails():
    with pytest.raises(measure.MeasureError, match="2 whole PWM cycles with SLOW low"):
        measure.measure_slow(slow_run(change=38.5))
    with pytest.raises(measure.MeasureError, match="4 whole PWM cycles with SLOW high"):
        measure.measure_slow(slow_run(cycles=10))


# slow_toggle bench

PHASES = (0.9, 1.3, 1.7, 2.1, 3.5, 5.9, 6.3, 6.7, 7.1, 8.5)
TOGGLES = [(2 + 2 * index, PHASES[index // 2]) for index in range(20)]


def toggle_run(changes=TOGGLES, cycles=42, crowbar=None, shapes=None):
    """IN rises at 10 + 10k ns and falls 5 ns later; SLOW changes at (cycle, phase in ns), rising
    first. SG edges are slow where SLOW is high at the IN edge. A shape of {cycle: (times after
    the rise, values)} replaces the voltage of that cycle's SG pulse, and its currents stay."""
    crowbar, shapes = crowbar or {}, shapes or {}
    synth = base(stop=10.0 * cycles + 13.5)
    moments = []
    for index, (cycle, phase) in enumerate(changes):
        moments.append(10.0 + 10.0 * cycle + phase)
        synth.edge("slow", moments[-1], 0.25, -VDD if index % 2 else VDD)

    def mode(when):
        return SLOW if sum(moment < when for moment in moments) % 2 else FAST

    for cycle in range(cycles + 1):
        rise = 10.0 + 10.0 * cycle
        shaped = cycle in shapes
        if shaped:
            times, values = shapes[cycle]
            synth.add("sg", [rise + time for time in times], values)
        synth.edge("in", rise, 0.2, VDD)
        delay, ramp = mode(rise)["rise"]
        sg_edge(synth, "rise", rise, delay, ramp, crowbar.get((cycle, "rise"), 1.0), not shaped)
        if cycle == cycles:
            break
        synth.edge("in", rise + 5.0, 0.2, -VDD)
        delay, ramp = mode(rise + 5.0)["fall"]
        sg_edge(synth, "fall", rise + 5.0, delay, ramp, crowbar.get((cycle, "fall"), 1.0), not shaped)
    return synth.columns()


def test_toggle_known_answers(tmp_path, capsys):
    write(tmp_path, "slow_toggle", toggle_run())
    code, figures, error = run(tmp_path, "slow_toggle", capsys)
    assert code == 0, error
    assert figures == {"changes_seen": 20, "runt_pulses": 0, "shoot_max_pct": pytest.approx(100 * 0.1 / 18, rel=1e-6)}


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_toggle_shoot_takes_the_worst_edge_in_the_windows(first, second):
    # changes in cycles 2, 5, 8 and so on leave cycles 4, 7, 10 out of every window
    changes = [(2 + 3 * index, PHASES[index // 2]) for index in range(20)]
    crowbar = {(6, "rise"): first, (30, "fall"): second, (4, "rise"): 20.0, (7, "fall"): 20.0,
               (0, "rise"): 30.0}
    values, missing = measure.measure_slow_toggle(toggle_run(changes, cycles=63, crowbar=crowbar))
    assert not missing
    assert values["shoot_max_pct"] == pytest.approx(100 * 0.5 / 18, rel=1e-6)


def test_toggle_change_mid_edge():
    # SLOW rises 1.3 ns into cycle 2, 70 % of the way up SG's fast edge, which ends at the slow rate
    changes = [(2, 1.3)] + TOGGLES[1:]
    fall, ramp = SLOW["fall"]
    kinked = ([0.95, 1.3, 1.3 + 0.3 * 1.75, 5.0 + fall - ramp / 2, 5.0 + fall + ramp / 2],
              [0.0, 0.7 * VDD, VDD, VDD, 0.0])
    wave = toggle_run(changes, crowbar={(2, "rise"): 4.0}, shapes={2: kinked})
    values, missing = measure.measure_slow_toggle(wave)
    assert not missing
    assert values["changes_seen"] == 20
    assert values["runt_pulses"] == 0
    assert values["shoot_max_pct"] == pytest.approx(100 * 0.4 / 18, rel=1e-6)


def test_toggle_whole_slow_pulse_is_no_runt():
    # cycle 3 has SLOW high throughout: 1.4 ns and 1.05 ns edges, 5.2 ns at VDDH/2 against IN's
    # 5 ns, though 6.425 ns at 10 %
    wave = toggle_run()
    time, sg = wave["time"], wave["sg"]
    assert measure.edge_time(time, sg, 0.1 * VDD, 0.9 * VDD, 40 * NS, 45 * NS, True) == pytest.approx(1.4 * NS)
    assert measure.edge_time(time, sg, 0.1 * VDD, 0.9 * VDD, 45 * NS, 50 * NS, False) == pytest.approx(1.05 * NS)
    up, down = (measure.crossings(time, sg, 0.1 * VDD, rising, 40 * NS, 50 * NS) for rising in (True, False))
    assert (down[0] - up[0]) / NS == pytest.approx(6.425)
    values, missing = measure.measure_slow_toggle(wave)
    assert not missing
    assert values["runt_pulses"] == 0


def test_toggle_partial_pulse_is_one_runt():
    # SG up to 1.24 V and back in cycle 13, never past VDDH/2
    partial = ([1.0, 1.6, 2.2], [0.0, 1.24, 0.0])
    values, missing = measure.measure_slow_toggle(toggle_run(shapes={13: partial}))
    assert not missing
    assert values["runt_pulses"] == 1


def test_toggle_counts_the_changes(tmp_path, capsys):
    write(tmp_path, "slow_toggle", toggle_run(TOGGLES[:19]))
    code, figures, error = run(tmp_path, "slow_toggle", capsys)
    assert code == 1
    assert figures == {"changes_seen": 19}
    assert "runt_pulses not computed: SLOW changes 19 times, 20 expected" in error


def test_toggle_without_changes_fails(tmp_path, capsys):
    write(tmp_path, "slow_toggle", toggle_run([]))
    code, figures, error = run(tmp_path, "slow_toggle", capsys)
    assert code == 2
    assert not figures
    assert "SLOW never changes" in error


def test_toggle_changes_too_close_fail():
    changes = TOGGLES[:5] + [(TOGGLES[4][0] + 1, 8.5)] + [(cycle + 2, phase) for cycle, phase in TOGGLES[6:]]
    with pytest.raises(measure.MeasureError, match="less than one whole cycle after"):
        measure.measure_slow_toggle(toggle_run(changes, cycles=44))


def test_toggle_record_too_short_fails():
    with pytest.raises(measure.MeasureError, match="record ends before the cycle after"):
        measure.measure_slow_toggle(toggle_run(cycles=41))


# bad input

@pytest.mark.parametrize("bench, case, message", [
    ("slow", "slow_missing_column.dat", "required column missing: i_vddo"),
    ("slow_toggle", "slow_toggle_garbled_row.dat", "line 5: can't read number 1.65O0e+00"),
])
def test_slow_bad_file_fails(tmp_path, capsys, bench, case, message):
    shutil.copy(CASES / case, tmp_path / f"{bench}.dat")
    code, figures, error = run(tmp_path, bench, capsys)
    assert code == 2
    assert not figures
    assert message in error
