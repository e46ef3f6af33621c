import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import duty_ends  # noqa: E402
import measure  # noqa: E402
from run_bench import BenchError  # noqa: E402
from test_measure import MA, NS, PC, Synth  # noqa: E402

VDD = 3.0
CHARGE = 10.0 * PC
RAMP = 0.5


def duty_wave(rise_overlap=None, fall_overlap=None, peaks=None, troughs=None, high_starts=(10, 20, 30, 40),
              low_starts=(59, 69, 79, 89)):
    """IN as the bench drives it: 1 ns high pulses, then a long high with 1 ns low pulses. SG
    answers each pulse 1 ns later with 0.5 ns ramps that carry 10 pC each; an overlap of the
    given charge in pC (a 0.2 ns block of both device currents) sits on the edge that it names,
    keyed by the pulse's level and index: for a high pulse 'rise' is its leading edge, for a low
    pulse its trailing one."""
    rise_overlap, fall_overlap = rise_overlap or {}, fall_overlap or {}
    peaks, troughs = peaks or {}, troughs or {}
    synth = Synth(stop=97.0, step=0.01)
    synth.level("vddh", VDD)
    for name in ("in", "sg", "i_sg", "i_pch", "i_nch", "i_clamp"):
        synth.level(name, 0.0)
    big = CHARGE / ((RAMP - 0.01) * NS)

    def sg_edge(start, top, up):
        synth.edge("sg", start + RAMP / 2, RAMP, top if up else -top)
        synth.add("i_sg", [start, start + 0.01, start + RAMP - 0.01, start + RAMP],
                  [0.0, big if up else -big, big if up else -big, 0.0])
        device = "i_pch" if up else "i_nch"
        synth.add(device, [start, start + 0.01, start + RAMP - 0.01, start + RAMP], [0.0, big, big, 0.0])

    def overlap(start, charge_pc):
        level = charge_pc * PC / (0.19 * NS)
        for name in ("i_pch", "i_nch"):
            synth.add(name, [start, start + 0.01, start + 0.19, start + 0.2], [0.0, level, level, 0.0])

    for index, start in enumerate(high_starts):
        synth.edge("in", start, 0.25, VDD)
        synth.edge("in", start + 1, 0.25, -VDD)
        top = peaks.get(index, VDD)
        sg_edge(start + 1.0, top, True)
        sg_edge(start + 2.0, top, False)
        overlap(start + 1.1, rise_overlap.get(("high", index), 0.0))
        overlap(start + 2.1, fall_overlap.get(("high", index), 0.0))

    synth.edge("in", 50, 0.25, VDD)
    sg_edge(51.0, VDD, True)
    for index, start in enumerate(low_starts):
        synth.edge("in", start, 0.25, -VDD)
        synth.edge("in", start + 1, 0.25, VDD)
        depth = VDD - troughs.get(index, 0.0)
        sg_edge(start + 1.0, depth, False)
        sg_edge(start + 2.0, depth, True)
        overlap(start + 1.1, fall_overlap.get(("low", index), 0.0))
        overlap(start + 2.1, rise_overlap.get(("low", index), 0.0))
    return synth.columns()


def test_clean_pulses_read_no_overlap_and_full_swing():
    figures = duty_ends.measure_run(duty_wave(), "vpx0")
    assert figures["d10_rise_shoot_vpx0_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["d10_fall_shoot_vpx0_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["d10_peak_vpx0_pct"] == pytest.approx(100.0)
    assert figures["d90_trough_vpx0_pct"] == pytest.approx(0.0, abs=1e-9)


def test_overlap_lands_on_its_own_edge():
    # 1 pC over the 10 pC edge reads 10 % on the high pulse's falling edge and nothing on its rise
    figures = duty_ends.measure_run(duty_wave(fall_overlap={("high", 3): 1.0}), "vpxh")
    assert figures["d10_fall_shoot_vpxh_pct"] == pytest.approx(10.0, rel=1e-3)
    assert figures["d10_rise_shoot_vpxh_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["d90_fall_shoot_vpxh_pct"] == pytest.approx(0.0, abs=1e-9)

    figures = duty_ends.measure_run(duty_wave(rise_overlap={("low", 2): 0.5}), "vpx0")
    assert figures["d90_rise_shoot_vpx0_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["d90_fall_shoot_vpx0_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_overlap_in_both_orders(order):
    figures = duty_ends.measure_run(duty_wave(rise_overlap={("high", 2): order[0], ("high", 3): order[1]}), "vpx0")
    assert figures["d10_rise_shoot_vpx0_pct"] == pytest.approx(7.0, rel=1e-3)


@pytest.mark.parametrize("order", [(2.4, 2.9), (2.9, 2.4)])
def test_lowest_peak_and_highest_trough_in_both_orders(order):
    figures = duty_ends.measure_run(duty_wave(peaks={1: order[0], 2: order[1]},
                                              troughs={2: 0.45, 3: 0.15} if order[0] < order[1] else
                                              {2: 0.15, 3: 0.45}), "vpx0")
    assert figures["d10_peak_vpx0_pct"] == pytest.approx(80.0)
    assert figures["d90_trough_vpx0_pct"] == pytest.approx(15.0)


def test_settling_pulses_are_not_measured():
    # the first pulse of each kind follows the release or the change of duty
    figures = duty_ends.measure_run(duty_wave(rise_overlap={("high", 0): 2.0}, peaks={0: 1.0}), "vpx0")
    assert figures["d10_rise_shoot_vpx0_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["d10_peak_vpx0_pct"] == pytest.approx(100.0)


def test_too_few_short_pulses_fail():
    with pytest.raises(BenchError, match="2 short low pulses of IN, 3 needed"):
        duty_ends.measure_run(duty_wave(low_starts=(79, 89)), "vpx0")


def test_an_edge_without_sg_charge_fails():
    columns = duty_wave()
    columns["i_sg"] = columns["i_sg"] * 0.0
    with pytest.raises(BenchError, match="carries 0 C of SG charge"):
        duty_ends.measure_run(columns, "vpx0")


def test_missing_current_column_fails(tmp_path):
    columns = duty_wave()
    del columns["i_clamp"]
    path = tmp_path / "duty_ends_vpx0.dat"
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[name][row]:.12e}" for name in names)
                                 for row in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="required column missing: i_clamp"):
        measure.read_waveform(path, duty_ends.REQUIRED)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert duty_ends.main() == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
