import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import astgate_model  # noqa: E402
import edges  # noqa: E402
import law_check  # noqa: E402
import model_bench  # noqa: E402
import sweep  # noqa: E402

NS = 1e-9
VDD = 3.3
LAW = {"vdd": VDD, "vtn": 0.6, "vtp": 0.6, "beta_ratio": 4.0, "offset": 0.2, "gain": 4.0}


def stage_fit(delay, slope):
    return {"delay": [delay, 0.0], "slope": [slope, 0.0]}


def limits(lost, whole):
    return {"lost": lost, "whole": whole}


# round numbers: VTL 1.3 V, VTH(0) 2.2 V, a 0.25 ns input edge with a negligible RC
PARAMS = {
    "corner": "tt", "vdd": VDD, "temp": 27.0, "vpx": 0.0, "law": dict(LAW, residual_mv=10.0),
    "input": {"edge": 0.25 * NS, "resistance": 100.0, "capacitance": 1e-18},
    "stages": {
        "schmitt": {"rise": stage_fit(0.2 * NS, 0.15 * NS), "fall": stage_fit(0.25 * NS, 0.15 * NS),
                    "pulse": {"high": limits(0.2 * NS, 0.3 * NS), "low": limits(0.2 * NS, 0.35 * NS)}},
        "pdctl": {"rise": stage_fit(0.1 * NS, 0.1 * NS), "fall": stage_fit(0.15 * NS, 0.1 * NS),
                  "pulse": {"high": limits(0.05 * NS, 0.1 * NS), "low": limits(0.05 * NS, 0.2 * NS)}},
        "core": {"rise": stage_fit(0.8 * NS, 0.3 * NS), "fall": stage_fit(0.7 * NS, 0.25 * NS),
                 "pulse": {"high": limits(0.45 * NS, 0.7 * NS), "low": limits(0.35 * NS, 0.6 * NS)}},
        "core_slow": {"rise": stage_fit(1.2 * NS, 0.9 * NS), "fall": stage_fit(0.9 * NS, 0.6 * NS),
                      "pulse": {"high": limits(0.5 * NS, 1.1 * NS), "low": limits(0.4 * NS, 0.9 * NS)}},
    },
    "noise": {"band_hz": [1e6, 1e9], "noise_rise_v": 1e-3, "noise_fall_v": 0.5e-3},
}


# threshold law

def test_vtl_of_equation_one():
    assert astgate_model.vtl(VDD, 0.6, 0.6, 4.0) == pytest.approx(1.3)
    assert astgate_model.vtl(VDD, 0.6, 0.6, 1.0) == pytest.approx(VDD / 2)


def test_vth_equals_vtl_with_the_branch_off():
    low = astgate_model.vtl(VDD, 0.6, 0.6, 4.0)
    for vpx in (VDD - 0.6, VDD - 0.3, VDD):
        assert astgate_model.vth(vpx, LAW) == pytest.approx(low)
    assert astgate_model.vth(0.0, LAW) == pytest.approx(0.2 + 4.0 * (VDD + 0.6) / (2 * VDD + 1.2))


def test_law_falls_with_vpx():
    vpx = np.linspace(0, VDD, 67)
    law = astgate_model.vth(vpx, LAW)
    assert np.all(np.diff(law) <= 1e-12)
    assert law[0] - law[-1] > 0.5


def test_fit_recovers_known_coefficients():
    truth = dict(LAW, offset=-0.05, gain=4.5, beta_ratio=7.0)
    vpx = np.linspace(0, VDD, 11)
    vth_points = astgate_model.vth(vpx, truth)
    vtl_points = np.full(11, astgate_model.vtl(VDD, 0.6, 0.6, 7.0))
    fitted = astgate_model.fit_law(VDD, 0.6, 0.6, vpx, vth_points, vtl_points)
    assert fitted["offset"] == pytest.approx(-0.05, abs=1e-9)
    assert fitted["gain"] == pytest.approx(4.5, rel=1e-9)
    assert fitted["beta_ratio"] == pytest.approx(7.0, rel=1e-9)
    assert fitted["residual_mv"] == pytest.approx(0, abs=1e-6)

    noisy = vth_points + np.where(np.arange(11) % 2, 0.01, -0.01)
    assert astgate_model.fit_law(VDD, 0.6, 0.6, vpx, noisy, vtl_points)["residual_mv"] == pytest.approx(10, rel=0.3)


def test_fit_rejects_a_flat_law():
    vpx = np.linspace(0, VDD, 11)
    with pytest.raises(astgate_model.ModelError, match="fewer than three"):
        astgate_model.fit_law(VDD, 0.6, 0.6, vpx, np.full(11, 1.3), np.full(11, 1.3))
    with pytest.raises(astgate_model.ModelError, match="outside"):
        astgate_model.fit_law(VDD, 0.6, 0.6, vpx, np.full(11, 2.0), np.full(11, 0.5))


# stages and edges

def test_stage_fit_recovers_a_line():
    slope = np.array([0.05, 0.1, 0.2, 0.4]) * NS
    fitted = astgate_model.fit_stage(slope, 0.1 * NS + 0.2 * slope, 0.09 * NS + 0.03 * slope)
    assert fitted["delay"] == pytest.approx([0.1 * NS, 0.2])
    assert fitted["slope"] == pytest.approx([0.09 * NS, 0.03])
    with pytest.raises(astgate_model.ModelError, match="two different"):
        astgate_model.fit_stage([0.1 * NS] * 3, [0.2 * NS] * 3, [0.1 * NS] * 3)


def test_input_edge_of_a_ramp():
    model = astgate_model.Model(PARAMS)
    to_threshold, slope = model.input_edge()
    assert slope == pytest.approx(0.2 * NS, rel=1e-3)
    vth = astgate_model.vth(0.0, LAW)
    assert to_threshold["rise"] == pytest.approx((vth / VDD - 0.5) * 0.25 * NS, abs=0.5e-12)
    assert to_threshold["fall"] == pytest.approx((0.5 - 1.3 / VDD) * 0.25 * NS, abs=0.5e-12)


def test_propagation_delay_adds_the_stages_of_its_own_edge():
    model = astgate_model.Model(PARAMS)
    to_threshold, _ = model.input_edge()
    delay = model.tpd()
    assert delay["rise"] == pytest.approx(to_threshold["rise"] + 1.1 * NS)
    assert delay["fall"] == pytest.approx(to_threshold["fall"] + 1.1 * NS)

    slower = copy.deepcopy(PARAMS)
    slower["stages"]["core"]["fall"]["delay"] = [0.7 * NS, 0.5]
    # the fall slope at DRV (0.1 ns) times 0.5 is added to the fall edge alone
    assert astgate_model.Model(slower).tpd()["fall"] == pytest.approx(delay["fall"] + 0.05 * NS)
    assert astgate_model.Model(slower).tpd()["rise"] == pytest.approx(delay["rise"])


def test_duty_cycle_distortion_sign():
    model = astgate_model.Model(PARAMS)
    delay = model.tpd()
    distortion = model.duty_cycle_distortion()
    assert distortion == pytest.approx(delay["fall"] - delay["rise"])
    assert model.duty_out(0.3, 10 * NS) == pytest.approx(0.3 + distortion / (10 * NS))

    late_fall = copy.deepcopy(PARAMS)
    late_fall["stages"]["core"]["fall"]["delay"] = [0.9 * NS, 0.0]
    assert astgate_model.Model(late_fall).duty_cycle_distortion() == pytest.approx(distortion + 0.2 * NS)


def test_shortest_pulse_and_lost_pulses():
    model = astgate_model.Model(PARAMS)
    widening = model.widening("high")
    # the core needs 0.7 ns at DRV, and the Schmitt and pdctl widen a high pulse on the way
    expected = 0.7 * NS - widening["schmitt"] - widening["pdctl"]
    assert model.shortest_pulse("high") == pytest.approx(expected)
    assert model.pulse(expected * 1.02, "high")["state"] == "whole"
    assert model.pulse(expected * 0.98, "high")["state"] == "cut"
    assert model.pulse(0.15 * NS, "high")["state"] == "lost"
    assert model.pulse(5 * NS, "high")["width"] == pytest.approx(5 * NS + sum(widening.values()))

    # a low pulse narrows where a high one widens
    assert model.widening("low")["core"] == pytest.approx(-widening["core"])
    assert model.shortest_pulse("low") == pytest.approx(0.6 * NS + widening["schmitt"] + widening["pdctl"])


def test_jitter_estimate_over_the_input_slope():
    model = astgate_model.Model(PARAMS)
    rate = 0.8 * VDD / (0.2 * NS)
    assert model.jitter_estimate()["rise"] == pytest.approx(1e-3 / rate, rel=2e-3)
    assert model.jitter_estimate()["fall"] == pytest.approx(0.5e-3 / rate, rel=2e-3)


def test_noise_integration_and_thermal_noise():
    frequency = np.logspace(6, 10, 81)
    density = np.full(81, 1e-8)
    assert astgate_model.integrated_noise(frequency, density, 1e6, 1e9) == pytest.approx(1e-8 * math.sqrt(1e9 - 1e6))
    assert astgate_model.integrated_noise(frequency, density, 2e6, 5e8) == pytest.approx(1e-8 * math.sqrt(4.98e8))
    with pytest.raises(astgate_model.ModelError, match="misses the band"):
        astgate_model.integrated_noise(frequency, density, 1e5, 1e9)
    assert astgate_model.thermal_noise(1e3, 27) == pytest.approx(4.07e-9, rel=1e-3)


def test_incomplete_parameters_fail():
    broken = copy.deepcopy(PARAMS)
    del broken["stages"]["pdctl"]
    with pytest.raises(astgate_model.ModelError, match="incomplete"):
        astgate_model.Model(broken)
    silent = copy.deepcopy(PARAMS)
    del silent["noise"]
    with pytest.raises(astgate_model.ModelError, match="noise"):
        astgate_model.Model(silent).jitter_estimate()


# sweep

def test_sweep_distortion_and_lost_pulses():
    model = astgate_model.Model(PARAMS)
    rows = sweep.sweep(model, duties=(0.5, 0.03), cycles=200, seed=1)
    shift = model.duty_cycle_distortion() / sweep.PERIOD
    assert rows[0]["duty_out"] == pytest.approx(0.5 + shift, abs=1e-6)
    assert rows[0]["lost"] == rows[0]["cut"] == 0
    # 0.3 ns high pulses are lost in the core
    assert rows[1]["lost"] == 200
    assert rows[1]["duty_out"] == 0.0

    text = sweep.record(model, PARAMS, rows, 200, 1)
    assert "estimate from .noise, not measured" in text
    last = text.splitlines()[-1].split()
    assert last[0] == "3.0" and last[4] == "-" and last[5] == "200"


def test_sweep_jitter_follows_the_estimate():
    model = astgate_model.Model(PARAMS)
    found = sweep.sweep_duty(model, 0.5, 2000, seed=3)
    assert edges.jitter(found["rise"]) == pytest.approx(model.jitter_estimate()["rise"], rel=0.08)
    assert edges.jitter(found["fall"]) == pytest.approx(model.jitter_estimate()["fall"], rel=0.08)


# law check

def test_law_check_catches_a_weak_branch(tmp_path, capsys):
    clean = dict(LAW, offset=-0.05, gain=4.48, beta_ratio=7.0, vtn=0.6, vtp=0.59)
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps({"corner": "tt", "law": dict(clean, residual_mv=30.0)}))
    assert law_check.main([str(path)]) == 0
    assert "law-check: pass" in capsys.readouterr().out

    weak = dict(clean, gain=3.2, offset=0.2)
    path.write_text(json.dumps({"corner": "tt", "law": dict(weak, residual_mv=30.0)}))
    assert law_check.main([str(path)]) == 1
    assert law_check.PHRASE in capsys.readouterr().out

    path.write_text(json.dumps({"corner": "ss_hot", "law": dict(clean, residual_mv=30.0)}))
    assert law_check.main([str(path)]) == 2
    assert law_check.main([str(tmp_path / "absent.json")]) == 2
    path.write_text("{")
    assert law_check.main([str(path)]) == 2


# figures of the bench

def both_modes(params):
    return {mode: astgate_model.Model(params, mode) for mode in astgate_model.MODES}


def test_bench_figures_keep_their_edges():
    models = both_modes(PARAMS)
    delay, slow = models["full"].tpd(), models["slow"].tpd()
    measured = {"full": {"rise": delay["rise"] * 1.05, "fall": delay["fall"]}, "slow": dict(slow)}
    found = model_bench.figures(models, measured)
    assert found["model_tpd_rise_ns"] == pytest.approx(delay["rise"] * 1e9)
    assert found["sim_tpd_rise_ns"] == pytest.approx(delay["rise"] * 1.05e9)
    assert found["sim_tpd_fall_ns"] == pytest.approx(delay["fall"] * 1e9)
    assert found["model_slow_tpd_rise_ns"] == pytest.approx(slow["rise"] * 1e9)
    assert found["sim_slow_tpd_fall_ns"] == pytest.approx(slow["fall"] * 1e9)
    assert found["tpd_error_pct"] == pytest.approx(100 * (1 - 1 / 1.05))

    # the larger jitter of the two edges, in both orders
    assert found["jitter_estimate_ps"] == pytest.approx(models["full"].jitter_estimate()["rise"] * 1e12)
    swapped = copy.deepcopy(PARAMS)
    swapped["noise"].update(noise_rise_v=0.5e-3, noise_fall_v=2e-3)
    found = model_bench.figures(both_modes(swapped), measured)
    assert found["jitter_estimate_ps"] == pytest.approx(models["full"].jitter_estimate()["rise"] * 2e12)


def test_bench_error_is_the_worse_mode_in_both_orders():
    models = both_modes(PARAMS)
    delay, slow = models["full"].tpd(), models["slow"].tpd()
    worse_slow = {"full": {"rise": delay["rise"] * 1.02, "fall": delay["fall"]},
                  "slow": {"rise": slow["rise"], "fall": slow["fall"] * 1.10}}
    assert model_bench.figures(models, worse_slow)["tpd_error_pct"] == pytest.approx(100 * (1 - 1 / 1.10))
    worse_full = {"full": {"rise": delay["rise"], "fall": delay["fall"] * 0.90},
                  "slow": {"rise": slow["rise"] * 1.02, "fall": slow["fall"]}}
    assert model_bench.figures(models, worse_full)["tpd_error_pct"] == pytest.approx(100 * (1 / 0.90 - 1))


def test_slow_mode_takes_the_slow_core():
    full, slow = both_modes(PARAMS).values()
    assert slow.tpd()["rise"] - full.tpd()["rise"] == pytest.approx(0.4 * NS)
    assert slow.tpd()["fall"] - full.tpd()["fall"] == pytest.approx(0.2 * NS)
    assert slow.shortest_pulse("high") > full.shortest_pulse("high")
    with pytest.raises(astgate_model.ModelError, match="neither full nor slow"):
        astgate_model.Model(PARAMS, "fast")
    without = copy.deepcopy(PARAMS)
    del without["stages"]["core_slow"]
    assert astgate_model.Model(without).tpd() == full.tpd()
    with pytest.raises(astgate_model.ModelError, match="incomplete"):
        astgate_model.Model(without, "slow")


def test_shortest_pulse_takes_the_slowest_stage():
    slow_schmitt = copy.deepcopy(PARAMS)
    slow_schmitt["stages"]["schmitt"]["pulse"]["high"] = limits(0.5 * NS, 1.0 * NS)
    assert astgate_model.Model(slow_schmitt).shortest_pulse("high") == pytest.approx(1.0 * NS)
    model = astgate_model.Model(PARAMS)
    assert model.shortest_pulse("high") < 0.7 * NS


def test_sweep_records_both_modes(tmp_path, capsys):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(PARAMS))
    assert sweep.main([str(path), "--cycles", "20", "--record", str(tmp_path / "sweep.txt")]) == 0
    text = (tmp_path / "sweep.txt").read_text()
    assert "full mode (SLOW low)" in text and "slow mode (SLOW high)" in text
    full, slow = (astgate_model.Model(PARAMS, mode).tpd()["rise"] for mode in ("full", "slow"))
    assert f"rise {full * 1e9:.4f} ns" in text and f"rise {slow * 1e9:.4f} ns" in text


def test_sweep_without_the_slow_core_fails(tmp_path, capsys):
    broken = copy.deepcopy(PARAMS)
    del broken["stages"]["core_slow"]
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(broken))
    assert sweep.main([str(path), "--cycles", "20"]) == 2
    assert "incomplete" in capsys.readouterr().err
