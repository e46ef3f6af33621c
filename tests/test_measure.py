import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

VDD = 3.3
NS = 1e-9
PC = 1e-12
MA = 1e-3


class Synth:
    """Piecewise-linear signals, in ns, on one grid that holds every corner point."""

    def __init__(self, stop, step=0.1):
        self.stop, self.step = stop, step
        self.shapes = {}

    def add(self, name, times, values):
        self.shapes.setdefault(name, []).append((list(times), list(values)))

    def level(self, name, value):
        self.add(name, [0.0], [value])

    def edge(self, name, centre, width, change):
        self.add(name, [centre - width / 2, centre + width / 2], [0.0, change])

    def triangle(self, name, start, end, peak):
        self.add(name, [start, (start + end) / 2, end], [0.0, peak, 0.0])

    def columns(self):
        knots = [time for shapes in self.shapes.values() for times, _ in shapes for time in times]
        grid = np.concatenate([np.arange(0.0, self.stop, self.step), [self.stop], knots])
        grid = np.unique(np.round(grid, 6))
        grid = grid[(grid >= 0) & (grid <= self.stop)]
        columns = {"time": grid * NS}
        for name, shapes in self.shapes.items():
            columns[name] = sum(np.interp(grid, times, values) for times, values in shapes)
        return columns


def write(folder, bench, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<19}" for name in names)]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    (Path(folder) / f"{bench}.dat").write_text("\n".join(lines) + "\n")


def run(folder, bench, capsys, *options):
    code = measure.main([bench, "--dir", str(folder), *options])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


# switching waveform

def switching(rise_delay=None, fall_delay=None, rise_ramp=None, fall_ramp=None,
              crowbar_rise=None, dead_rise=None, inverted=False):
    """Twelve IN rising crossings at 5 + 10k ns, IN falling at 10k + 10 ns.

    SG edges are linear ramps centred at the delay, so each 10-90 % time is 0.8 of the ramp.
    i_sg carries 18 pC on each edge. Per-cycle overrides come as {cycle: value}.
    """
    rise_delay, fall_delay = rise_delay or {}, fall_delay or {}
    rise_ramp, fall_ramp = rise_ramp or {}, fall_ramp or {}
    crowbar_rise, dead_rise = crowbar_rise or {}, dead_rise or {}
    synth = Synth(stop=118.0, step=0.05)
    synth.level("vddh", VDD)
    synth.level("i_vddh", 1 * MA)
    synth.level("sg", VDD if inverted else 0.0)
    synth.level("ng", VDD)
    synth.level("pg", VDD)
    for name in ("in", "i_sg", "i_pch", "i_nch", "i_vddo", "i_vsso"):
        synth.level(name, 0.0)
    charge = 18.0 * PC

    for cycle in range(12):
        rise = 5.0 + 10.0 * cycle
        fall = rise + 5.0
        synth.edge("in", rise, 0.2, VDD)
        if cycle < 11:
            synth.edge("in", fall, 0.2, -VDD)

        # rising half
        delay = rise_delay.get(cycle, 1.2)
        ramp = rise_ramp.get(cycle, 0.75)
        centre = rise + delay
        if inverted:
            synth.edge("sg", rise + 1.5, ramp, -VDD)
        else:
            synth.edge("sg", centre, ramp, VDD)
        big = 2 * charge / (ramp * NS)
        crowbar = crowbar_rise.get(cycle, 2.0) * MA
        for name in ("i_sg", "i_pch", "i_vddo"):
            synth.triangle(name, centre - ramp / 2, centre + ramp / 2, big)
        for name in ("i_pch", "i_vddo", "i_nch", "i_vsso"):
            synth.triangle(name, centre - 0.1, centre + 0.1, crowbar)
        synth.triangle("i_vsso", centre - 0.05, centre + 0.05, -1 * MA)
        synth.edge("ng", rise + 0.5, 0.1, -VDD)
        synth.edge("pg", rise + 0.5 + dead_rise.get(cycle, 0.1), 0.1, -VDD)
        if cycle == 11:
            break

        # falling half
        delay = fall_delay.get(cycle, 0.9)
        ramp = fall_ramp.get(cycle, 0.5)
        centre = fall + delay
        if inverted:
            synth.edge("sg", fall + 1.5, ramp, VDD)
        else:
            synth.edge("sg", centre, ramp, -VDD)
        big = 2 * charge / (ramp * NS)
        synth.triangle("i_sg", centre - ramp / 2, centre + ramp / 2, -big)
        for name in ("i_nch", "i_vsso"):
            synth.triangle(name, centre - ramp / 2, centre + ramp / 2, big)
        for name in ("i_pch", "i_vddo", "i_nch", "i_vsso"):
            synth.triangle(name, centre - 0.1, centre + 0.1, 1 * MA)
        synth.triangle("i_vddo", centre - 0.05, centre + 0.05, -0.5 * MA)
        synth.edge("pg", fall + 0.4, 0.1, VDD)
        synth.edge("ng", fall + 0.55, 0.1, VDD)
    return synth.columns()


def test_clean_switching_known_answers(tmp_path, capsys):
    write(tmp_path, "switching", switching())
    code, figures, error = run(tmp_path, "switching", capsys)
    assert code == 0, error
    assert figures["cycles_ok"] == 8
    assert figures["tpd_rise_ns"] == pytest.approx(1.2, rel=1e-6)
    assert figures["tpd_fall_ns"] == pytest.approx(0.9, rel=1e-6)
    assert figures["t_rise_ns"] == pytest.approx(0.6, rel=1e-6)
    assert figures["t_fall_ns"] == pytest.approx(0.4, rel=1e-6)
    assert figures["tpd_skew_ns"] == pytest.approx(0.3, rel=1e-6)
    assert figures["dead_rise_ps"] == pytest.approx(100, rel=1e-6)
    assert figures["dead_fall_ps"] == pytest.approx(150, rel=1e-6)


def test_worst_edges_skip_settling_cycles():
    wave = switching(rise_delay={0: 1.9, 5: 1.4}, fall_delay={1: 1.8, 5: 1.0, 7: 0.5},
                     rise_ramp={3: 0.875}, fall_ramp={8: 0.625}, dead_rise={1: -0.05, 6: 0.08})
    values, missing = measure.measure_switching(wave)
    assert not missing
    assert values["tpd_rise_ns"] == pytest.approx(1.4, rel=1e-6)
    assert values["tpd_fall_ns"] == pytest.approx(1.0, rel=1e-6)
    assert values["tpd_skew_ns"] == pytest.approx(0.7, rel=1e-6)
    assert values["t_rise_ns"] == pytest.approx(0.7, rel=1e-6)
    assert values["t_fall_ns"] == pytest.approx(0.5, rel=1e-6)
    assert values["dead_rise_ps"] == pytest.approx(80, rel=1e-6)


def test_shoot_through_charge_and_energy():
    # crowbar triangles of 0.1 pC per mA of peak, pin displacement of -1 mA and -0.5 mA peaks
    wave = switching(crowbar_rise={4: 3.0, 1: 8.0})
    values, missing = measure.measure_switching(wave)
    assert not missing
    assert values["shoot_rise_pct"] == pytest.approx(100 * 0.3 / 18, rel=1e-6)
    assert values["shoot_fall_pct"] == pytest.approx(100 * 0.1 / 18, rel=1e-6)
    assert values["shoot_rise_pin_pct"] == pytest.approx(100 * 0.25 / 18, rel=1e-6)
    assert values["shoot_fall_pin_pct"] == pytest.approx(100 * 0.075 / 18, rel=1e-6)
    assert values["qg_pc"] == pytest.approx(18.0, rel=1e-6)
    crowbar = [0.3 if cycle == 4 else 0.2 for cycle in range(2, 10)]
    energy = [VDD * 1 * MA * 10 * NS / PC + VDD * (rise + 0.1 - 0.025) for rise in crowbar]
    assert values["e_driver_pj"] == pytest.approx(np.mean(energy), rel=1e-6)


def test_displacement_alone_reads_no_shoot_through():
    # i_nch carries nothing on the rising edge, and i_vsso only a backwards displacement pulse
    values, missing = measure.measure_switching(switching(crowbar_rise=dict.fromkeys(range(12), 0.0)))
    assert not missing
    assert values["shoot_rise_pct"] == 0.0
    assert values["shoot_rise_pin_pct"] == 0.0
    assert values["shoot_fall_pct"] == pytest.approx(100 * 0.1 / 18, rel=1e-6)


def test_inverted_sg_scores_no_cycle(tmp_path, capsys):
    values, missing = measure.measure_switching(switching(inverted=True))
    assert values["cycles_ok"] == 0
    assert "tpd_rise_ns" in missing

    write(tmp_path, "switching", switching(inverted=True))
    code, figures, error = run(tmp_path, "switching", capsys)
    assert code == 1
    assert figures["cycles_ok"] == 0
    assert "tpd_rise_ns not computed" in error


def test_late_or_early_sg_cycle_is_not_good():
    values, _ = measure.measure_switching(switching(rise_delay={4: 5.2}, fall_delay={6: -0.5}))
    assert values["cycles_ok"] == 6


def test_too_few_cycles_fails():
    with pytest.raises(measure.MeasureError, match="whole PWM cycles"):
        measure.measure_switching(switching(), settle=2, cycles=10)


# crowbar integral

def pulse_pair(first, second, stop=6.0):
    synth = Synth(stop=stop, step=0.1)
    for name, shape in (("a", first), ("b", second)):
        synth.level(name, 0.0)
        synth.add(name, *shape)
    columns = synth.columns()
    return columns["time"], columns["a"], columns["b"]


def crowbar_pc(first, second):
    time, one, two = pulse_pair(first, second)
    return measure.crowbar_charge(time, one, two, time[0], time[-1]) / PC


def test_displacement_alone_reads_no_crowbar():
    pulse = ([1.0, 1.5, 2.0], [0.0, 20 * MA, 0.0])
    backwards = ([1.2, 1.4, 1.6], [0.0, -3 * MA, 0.0])
    assert crowbar_pc(pulse, ([0.0], [0.0])) == 0.0
    assert crowbar_pc(pulse, backwards) == 0.0
    assert crowbar_pc(backwards, pulse) == 0.0


def test_overlapping_triangles_in_both_orders():
    # 10 mA over 20-22 ns against 4 mA over 21-23 ns overlap in a triangle of 10/7 pC
    large = ([0.0, 1.0, 2.0], [0.0, 10 * MA, 0.0])
    small = ([1.0, 2.0, 3.0], [0.0, 4 * MA, 0.0])
    assert crowbar_pc(large, small) == pytest.approx(10 / 7, rel=1e-9)
    assert crowbar_pc(small, large) == pytest.approx(10 / 7, rel=1e-9)


def test_rectangle_against_triangle_in_both_orders():
    rectangle = ([0.999, 1.0, 3.0, 3.001], [0.0, 5 * MA, 5 * MA, 0.0])
    triangle = ([2.0, 3.0, 4.0], [0.0, 8 * MA, 0.0])
    expected = 0.5 * 0.625 * 5 + 0.375 * 5 + 0.5 * 0.001 * 5
    assert crowbar_pc(rectangle, triangle) == pytest.approx(expected, rel=1e-9)
    assert crowbar_pc(triangle, rectangle) == pytest.approx(expected, rel=1e-9)


# powerdown

def powerdown(release=1500.0, pd_entry=None, ramp=0.25):
    synth = Synth(stop=release + 60.0, step=1.0)
    synth.level("vddh", VDD)
    synth.level("in", 0.0)
    if pd_entry is None:
        synth.level("pd", VDD)
    else:
        synth.level("pd", 0.0)
        synth.edge("pd", pd_entry, 0.25, VDD)
    synth.edge("pd", release, ramp, -VDD)
    synth.edge("in", release + 5.0, 0.25, VDD)
    synth.level("sg", 0.0)
    synth.triangle("sg", 990.0, 1010.0, 0.12)
    synth.triangle("sg", release + 1.0, release + 3.0, 0.15)
    synth.edge("sg", release + 5.0 + 1.3, 0.6, VDD)
    synth.level("i_vddh", 0.2e-6)
    synth.level("i_vddo", 0.1e-6)
    synth.triangle("i_vddo", 100.0, 300.0, 50e-6)
    settled = (pd_entry or 0.0) + 1000.0
    synth.triangle("i_vddo", settled - 8.0, settled - 2.0, 20e-6)
    # the release edge draws its current from the moment PD begins to fall
    synth.triangle("i_vddo", release - ramp / 2, release + ramp / 2 + 10.0, 1 * MA)
    return synth.columns()


def test_powerdown_known_answers(tmp_path, capsys):
    write(tmp_path, "powerdown", powerdown())
    code, figures, error = run(tmp_path, "powerdown", capsys)
    assert code == 0, error
    assert figures["sg_max_v"] == pytest.approx(0.15, rel=1e-6)
    assert figures["tpd_wake_ns"] == pytest.approx(1.3, rel=1e-6)
    assert figures["i_pd_ua"] == pytest.approx(0.3, rel=1e-6)


def test_powerdown_window_starts_1us_after_pd_rises():
    values, missing = measure.measure_powerdown(powerdown(pd_entry=10.0))
    assert not missing
    assert values["i_pd_ua"] == pytest.approx(0.3, rel=1e-6)


def test_powerdown_takes_the_last_entry_before_the_release():
    # reset pulse at the start, armed, then the real power-down from 100 ns
    columns = powerdown(pd_entry=100.0)
    columns["pd"] = np.where(columns["time"] < 5 * NS, VDD, columns["pd"])
    values, missing = measure.measure_powerdown(columns)
    assert not missing
    assert values["i_pd_ua"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("ramp", [0.25, 20.0])
def test_powerdown_window_ends_before_the_release_edge(ramp):
    # 1 mA peak from the start of PD's fall: any part of it inside the window lifts the figure
    values, missing = measure.measure_powerdown(powerdown(ramp=ramp))
    assert not missing
    assert values["i_pd_ua"] == pytest.approx(0.3, rel=1e-9)


def test_powerdown_window_short_of_the_guard_fails():
    # 100 ns from 1 us after entry to the release, but 5 ns fewer to where the release edge begins
    values, missing = measure.measure_powerdown(powerdown(release=1100.5))
    assert "i_pd_ua" not in values
    assert "5 ns before the release edge begins" in missing["i_pd_ua"]


def test_powerdown_short_window_fails(tmp_path, capsys):
    write(tmp_path, "powerdown", powerdown(release=1050.0))
    code, figures, error = run(tmp_path, "powerdown", capsys)
    assert code == 1
    assert "i_pd_ua" not in figures
    assert "i_pd_ua not computed" in error and "under 100 ns" in error


# wake

def wake(inputs, outputs, stop=80.0, pd_entry=None):
    synth = Synth(stop=stop, step=0.1)
    for name in ("in", "sg", "i_pch", "i_clamp"):
        synth.level(name, 0.0)
    synth.level("vddh", VDD)
    synth.level("pd", VDD)
    synth.edge("pd", 15.0, 0.25, -VDD)
    if pd_entry is not None:
        synth.edge("pd", pd_entry, 0.25, VDD)
    for name, edges in (("in", inputs), ("sg", outputs)):
        for start, end in edges:
            synth.edge(name, start, 0.1, VDD)
            if end is not None:
                synth.edge(name, end, 0.1, -VDD)
    synth.triangle("i_pch", 20.0, 22.0, 10 * MA)
    synth.triangle("i_clamp", 21.0, 23.0, 4 * MA)
    return synth.columns()


def test_wake_runt_good_and_unmatched_pulses(tmp_path, capsys):
    inputs = [(10.0, 30.0), (40.0, 41.0), (50.0, 59.0)]
    outputs = [(41.2, 42.3), (51.2, 53.0), (65.0, 66.0)]
    write(tmp_path, "wake", wake(inputs, outputs))
    code, figures, error = run(tmp_path, "wake", capsys)
    assert code == 0, error
    assert figures["sg_pulses"] == 3
    assert figures["runt_pulses"] == 2
    assert figures["clamp_crowbar_pc"] == pytest.approx(10 / 7, rel=1e-5)


def slow_sg(rise, fall, rise_time, fall_time):
    # 10 % to 90 % edge times over the 80 % of the swing that they span
    rise_half, fall_half = rise_time / 0.8 / 2, fall_time / 0.8 / 2
    return ([0.0, rise - rise_half, rise + rise_half, fall - fall_half, fall + fall_half, 80.0],
            [0.0, 0.0, VDD, VDD, 0.0, 0.0])


def test_wake_whole_pulse_with_slow_edges_is_no_runt():
    # 5.2 ns at VDDH/2 against IN's 5 ns; at 10 % it would be 6.4 ns
    columns = wake([(40.0, 45.0)], [])
    columns["sg"] = np.interp(columns["time"] / NS, *slow_sg(41.5, 46.7, 1.4, 1.05))
    values, missing = measure.measure_wake(columns)
    assert not missing
    assert (values["sg_pulses"], values["runt_pulses"]) == (1, 0)


def test_wake_partial_pulse_is_a_runt():
    # SG up to 1.24 V and back, never past VDDH/2, for a short IN pulse
    columns = wake([(40.0, 40.3)], [])
    columns["sg"] = np.interp(columns["time"] / NS, [0.0, 41.0, 41.6, 42.2, 80.0], [0.0, 0.0, 1.24, 0.0, 0.0])
    values, missing = measure.measure_wake(columns)
    assert not missing
    assert (values["sg_pulses"], values["runt_pulses"]) == (0, 1)


def test_wake_partial_gap_is_a_runt():
    # a short low gap in IN takes SG down to 2.25 V and back up, never below 10 %
    columns = wake([(40.0, 50.0), (50.6, 70.0)], [])
    columns["sg"] = np.interp(columns["time"] / NS, [0.0, 41.0, 41.8, 51.0, 51.5, 52.0, 71.0, 71.8, 80.0],
                              [0.0, 0.0, VDD, VDD, 2.25, VDD, VDD, 0.0, 0.0])
    values, missing = measure.measure_wake(columns)
    assert not missing
    assert values["runt_pulses"] == 1


def test_wake_partial_pulse_past_half_counts_once():
    # SG to 2.5 V: a pulse at VDDH/2 of about the right width, yet partial
    columns = wake([(40.0, 41.0)], [])
    columns["sg"] = np.interp(columns["time"] / NS, [0.0, 41.0, 41.8, 42.6, 80.0], [0.0, 0.0, 2.5, 0.0, 0.0])
    values, _ = measure.measure_wake(columns)
    assert (values["sg_pulses"], values["runt_pulses"]) == (1, 1)


def test_partial_excursions_in_both_directions():
    time = np.arange(0.0, 10.0, 0.5)
    values = np.array([0, 1, 0, 0, 3, 3, 2, 3, 3, 0, 0, 2, 0, 0, 3, 3, 3, 1.5, 3, 3], dtype=float)
    found = measure.partial_excursions(time, values, 0.3, 2.7)
    assert found == [(0.5, 1.0), (3.0, 3.5), (5.5, 6.0), (8.5, 9.0)]


def test_wake_input_pulse_matches_once():
    values, _ = measure.measure_wake(wake([(40.0, 42.0)], [(41.0, 43.0), (43.5, 45.5)]))
    assert values["runt_pulses"] == 1


def test_wake_pulse_open_at_end():
    late = wake([(40.0, 42.0), (76.0, None)], [(41.0, 43.0), (76.5, None)])
    values, _ = measure.measure_wake(late)
    assert (values["sg_pulses"], values["runt_pulses"]) == (2, 0)
    early = wake([(40.0, 42.0), (70.0, None)], [(41.0, 43.0), (70.5, None)])
    values, _ = measure.measure_wake(early)
    assert (values["sg_pulses"], values["runt_pulses"]) == (2, 1)


def test_wake_pulse_cut_by_power_down():
    # pd rises at 45 ns inside an IN pulse of 40-50 ns
    values, _ = measure.measure_wake(wake([(40.0, 50.0)], [(41.0, 46.0)], pd_entry=45.0))
    assert (values["pd_cut_pulses"], values["runt_pulses"]) == (1, 0)

    # SG still high 6 ns after pd rises is no cut but a runt
    values, _ = measure.measure_wake(wake([(40.0, 60.0)], [(41.0, 51.5)], pd_entry=45.0))
    assert (values["pd_cut_pulses"], values["runt_pulses"]) == (0, 1)


def test_wake_without_sg_pulse_fails():
    values, missing = measure.measure_wake(wake([(40.0, 42.0)], []))
    assert values["sg_pulses"] == 0
    assert "runt_pulses" in missing


def test_missing_crossings_fail():
    with pytest.raises(measure.MeasureError, match="IN never rises"):
        measure.measure_wake(wake([], [(41.0, 43.0)]))
    held = powerdown()
    held["pd"] = np.full_like(held["pd"], VDD)
    with pytest.raises(measure.MeasureError, match="never released"):
        measure.measure_powerdown(held)


# bad input

@pytest.mark.parametrize("case, message", [
    ("garbled_row.dat", "line 4: can't read number 0.7Oe-03"),
    ("nan_value.dat", "line 3: sg is nan"),
    ("short_row.dat", "line 3: 6 fields, header has 7"),
    ("missing_column.dat", "required column missing: i_vddo"),
    ("no_header.dat", "no header line"),
    ("split_scale.dat", "column time appears twice"),
    ("time_reversed.dat", "time does not increase"),
])
def test_bad_file_fails_with_message(tmp_path, capsys, case, message):
    shutil.copy(CASES / case, tmp_path / "powerdown.dat")
    code, figures, error = run(tmp_path, "powerdown", capsys)
    assert code == 2
    assert not figures
    assert message in error


def test_empty_and_short_files_fail(tmp_path, capsys):
    (tmp_path / "wake.dat").write_text("")
    code, _, error = run(tmp_path, "wake", capsys)
    assert code == 2 and "is empty" in error

    write(tmp_path, "wake", {name: np.arange(3.0) * NS if name == "time" else np.full(3, VDD)
                             for name in measure.REQUIRED["wake"]})
    code, _, error = run(tmp_path, "wake", capsys)
    assert code == 2 and "3 time points" in error


def test_run_folder_must_be_named(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["wake"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_line_reads_signoff_dir(tmp_path):
    command = [sys.executable, str(ROOT / "benches" / "measure.py"), "powerdown"]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))

    absent = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert absent.returncode != 0
    assert "can't read" in absent.stderr and "powerdown.dat" in absent.stderr
    assert absent.stdout == ""

    write(tmp_path, "powerdown", powerdown())
    present = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert present.returncode == 0, present.stderr
    assert "tpd_wake_ns = 1.3" in present.stdout.splitlines()
