import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import edges  # noqa: E402
import model_bench  # noqa: E402
from run_bench import BenchError  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 3.3


def square(period, duty, cycles, edge=0.1 * NS, step=5 * PS, delay=0.0):
    """Trapezoid wave with its 50 % points at k T + delay and k T + duty T + delay."""
    knots, values = [0.0], [0.0]
    for cycle in range(cycles):
        start = cycle * period + delay + period / 4
        for time, level in ((start, VDD), (start + duty * period, 0.0)):
            knots += [time - edge / 2, time + edge / 2]
            values += [VDD - level, level]
    knots.append(cycles * period + period)
    values.append(0.0)
    time = np.arange(0.0, knots[-1], step)
    return time, np.interp(time, knots, values)


# edges of a waveform

def test_square_wave_duty():
    for duty in (0.3, 0.7):
        time, values = square(10 * NS, duty, 6)
        rising, falling = edges.crossings(time, values, VDD / 2)
        assert len(rising) == len(falling) == 6
        assert edges.duty(rising, falling) == pytest.approx(np.full(5, duty), abs=1e-6)


def test_crossings_of_a_ramp():
    time = np.linspace(0, 2 * NS, 201)
    values = np.clip((time - 0.5 * NS) / NS, 0, 1) * VDD
    rising, falling = edges.crossings(time, values, 0.25 * VDD)
    assert rising == pytest.approx([0.75 * NS], abs=1e-15)
    assert len(falling) == 0


def test_transitions_ten_to_ninety():
    time, values = square(10 * NS, 0.5, 3, edge=1 * NS)
    rise, fall = edges.transitions(time, values, 0.1 * VDD, 0.9 * VDD)
    assert rise[:, 1] == pytest.approx(np.full(3, 0.8 * NS), rel=1e-6)
    assert fall[:, 1] == pytest.approx(np.full(3, 0.8 * NS), rel=1e-6)


def test_delay_of_shifted_edges():
    reference = np.arange(5) * 10 * NS + 1 * NS
    assert edges.delays(reference, reference + 1.234 * NS, 4 * NS) == pytest.approx(np.full(5, 1.234 * NS))

    time, stimulus = square(10 * NS, 0.5, 4)
    _, response = square(10 * NS, 0.5, 4, delay=0.7 * NS)
    start_rise, start_fall = edges.crossings(time, stimulus, VDD / 2)
    end_rise, end_fall = edges.crossings(time, response, VDD / 2)
    assert edges.delays(start_rise, end_rise, 4 * NS) == pytest.approx(np.full(4, 0.7 * NS), abs=1e-15)
    assert edges.delays(start_fall, end_fall, 4 * NS) == pytest.approx(np.full(4, 0.7 * NS), abs=1e-15)


def test_delay_missing_edge_fails():
    reference = np.array([1, 11, 21]) * NS
    with pytest.raises(edges.EdgeError, match="within"):
        edges.delays(reference, reference[:2] + 1 * NS, 4 * NS)
    with pytest.raises(edges.EdgeError, match="within"):
        edges.delays(reference, reference + 5 * NS, 4 * NS)


def test_gaussian_jitter_of_known_sigma():
    generator = np.random.default_rng(7)
    sigma = 5 * PS
    times = np.arange(2000) * 10 * NS + 3 * NS + generator.normal(0, sigma, 2000)
    assert edges.jitter(times) == pytest.approx(sigma, rel=0.08)
    assert edges.jitter(np.arange(50) * 10 * NS) == pytest.approx(0, abs=1e-18)


# pulses

def trapezoid(time, start, width, peak, edge=0.4 * NS):
    """A pulse with its 50 % points at start and start + width, clipped at peak."""
    rise = 0.5 + (time - start) / edge
    fall = 0.5 - (time - start - width) / edge
    return VDD * np.clip(np.minimum(np.minimum(rise, fall), peak / VDD), 0, 1)


def test_pulse_states():
    time = np.arange(0, 40 * NS, 5 * PS)
    values = trapezoid(time, 2 * NS, 3 * NS, VDD) + trapezoid(time, 12 * NS, 0.2 * NS, VDD)
    # a pulse that never comes back down, at the end of the record
    values += np.where(time > 31 * NS, VDD, 0.0)
    starts = [1 * NS, 11 * NS, 21 * NS, 30 * NS]
    assert edges.pulse_states(time, values, starts, 0.1 * VDD, 0.9 * VDD) == ["whole", "cut", "lost", "cut"]
    # 0.5 + W / (R + F) of the swing for a width W and ramps R and F
    assert edges.peaks(time, values, starts)[1] == pytest.approx(0.75 * VDD, rel=1e-3)

    mirrored = VDD - trapezoid(time, 2 * NS, 3 * NS, VDD)
    assert edges.pulse_states(time, VDD - mirrored, [1 * NS], 0.1 * VDD, 0.9 * VDD) == ["whole"]


# malformed input

@pytest.mark.parametrize("time, values, message", [
    ([0, 1, 1, 2], [0, 1, 2, 3], "time does not increase"),
    ([0, 1, 2], [0, float("nan"), 1], "not finite"),
    ([0, 1, 2], [0, 1], "shape"),
    ([0], [0], "two points"),
])
def test_malformed_waveform_fails(time, values, message):
    with pytest.raises(edges.EdgeError, match=message):
        edges.crossings(time, values, 0.5)


def test_malformed_edges_fail():
    with pytest.raises(edges.EdgeError, match="2 falling edges"):
        edges.duty([0, 10 * NS, 20 * NS], [2 * NS, 4 * NS, 12 * NS])
    with pytest.raises(edges.EdgeError, match="0 falling edges"):
        edges.duty([0, 10 * NS, 20 * NS], [12 * NS])
    with pytest.raises(edges.EdgeError, match="do not increase"):
        edges.jitter([0, 2 * NS, 1 * NS, 3 * NS])
    with pytest.raises(edges.EdgeError, match="outside"):
        edges.peaks(np.arange(10) * NS, np.zeros(10), [20 * NS])


# the worse edge, in both orders

def test_worst_error_both_orders():
    measured = {"rise": 1.0 * NS, "fall": 1.2 * NS}
    assert edges.worst_error({"rise": 1.1 * NS, "fall": 1.2 * NS}, measured) == ("rise", pytest.approx(10))
    assert edges.worst_error({"rise": 1.0 * NS, "fall": 1.08 * NS}, measured) == ("fall", pytest.approx(10))
    assert edges.worst_error({"rise": 0.9 * NS, "fall": 1.23 * NS}, measured) == ("rise", pytest.approx(10))
    with pytest.raises(edges.EdgeError, match="differ"):
        edges.worst_error({"rise": 1.0 * NS}, measured)


# bench helpers

def test_table_reads_and_rejects(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" frequency  input_noise\n 1e6  2e-9\n 1e7  3e-9\n")
    assert model_bench.table(path, ["frequency", "input_noise"])["input_noise"] == pytest.approx([2e-9, 3e-9])
    with pytest.raises(BenchError, match="can't read"):
        model_bench.table(tmp_path / "absent.dat", ["frequency"])
    with pytest.raises(BenchError, match="could not convert"):
        model_bench.table(CASES / "model_garbled.dat", ["frequency", "input_noise"])
    with pytest.raises(BenchError, match="no column"):
        model_bench.table(path, ["frequency", "onoise"])


def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trip_rise = 2.26\nnoise\ntrip_fall = nan\n")
    assert model_bench.printed(log, ["trip_rise"]) == {"trip_rise": 2.26}
    with pytest.raises(BenchError, match="trip_fall"):
        model_bench.printed(log, ["trip_rise", "trip_fall"])


def test_printed_across_the_threshold_groups(tmp_path):
    first, second = tmp_path / "model_thresholds_0.log", tmp_path / "model_thresholds_1.log"
    first.write_text("vth_vpx0 = 2.17\nvtl_vpx0 = 1.18\n")
    second.write_text("vth_vpx10 = 2.12\nvtl_vpx10 = nan\n")
    names = ["vth_vpx0", "vtl_vpx0", "vth_vpx10"]
    assert model_bench.printed_in([first, second], names) == {"vth_vpx0": 2.17, "vtl_vpx0": 1.18, "vth_vpx10": 2.12}
    with pytest.raises(BenchError, match="vtl_vpx10"):
        model_bench.printed_in([first, second], names + ["vtl_vpx10"])
    with pytest.raises(BenchError, match="no value for vth_vpx20"):
        model_bench.printed_in([first, second], names + ["vth_vpx20"])
    second.write_text("vth_vpx0 = 2.17\n")
    with pytest.raises(BenchError, match="printed twice"):
        model_bench.printed_in([first, second], ["vth_vpx0"])


def test_threshold_deck_without_its_step_loop_fails(tmp_path, monkeypatch):
    deck = tmp_path / "model_thresholds.sp"
    def plain(name, folder, header, netlist):
        deck.write_text(text)
        return deck
    monkeypatch.setattr(model_bench, "write_plain_deck", plain)
    text = "title\n.control\nforeach step 0 50 100\n.endc\n"
    with pytest.raises(BenchError, match="the fit expects"):
        model_bench.run_steps("model_thresholds", tmp_path, "h", "n")
    text = "title\n.control\n.endc\n"
    with pytest.raises(BenchError, match="one line 'foreach step'"):
        model_bench.run_steps("model_thresholds", tmp_path, "h", "n")


def test_threshold_groups_cover_each_step_once(tmp_path, monkeypatch):
    deck = tmp_path / "model_thresholds.sp"
    steps = " ".join(str(step) for step in model_bench.VPX_STEPS)
    def plain(name, folder, header, netlist):
        deck.write_text(f"title\nforeach step {steps}\n")
        return deck
    monkeypatch.setattr(model_bench, "write_plain_deck", plain)
    monkeypatch.setattr(model_bench, "simulate", lambda path, folder: path)
    written = model_bench.run_steps("model_thresholds", tmp_path, "h", "n")
    loops = [path.read_text().splitlines()[1].split()[2:] for path in written]
    assert sorted(int(step) for loop in loops for step in loop) == list(model_bench.VPX_STEPS)
    assert len(written) == model_bench.THRESHOLD_GROUPS


def test_threshold_voltage_of_a_square_law():
    vgs = np.linspace(0, 3.3, 661)
    current = 1e-4 * np.maximum(vgs - 0.7, 0) ** 2
    assert model_bench.threshold_voltage(vgs, current) == pytest.approx(0.7, abs=0.01)


def test_open_schmitt_breaks_the_branch_feedback(tmp_path):
    text = model_bench.open_schmitt(CASES / "model_schmitt.spice")
    assert text.startswith(".subckt astgate_schmitt_open IN VPX HOLD OUT FB VDDH VSS")
    assert "XM4 X FB B VDDH sg13_hv_pmos" in text
    assert "XM7 OUT X VDDH VDDH sg13_hv_pmos" in text
    extracted = model_bench.open_schmitt(CASES / "model_schmitt_extracted.spice")
    assert sum(line.split()[2] == "FB" for line in extracted.splitlines() if line.startswith("X")) == 3
    assert "X7 OUT x VDDH VDDH" in extracted
    with pytest.raises(BenchError, match="2 pMOS gated by OUT between distinct nets"):
        model_bench.open_schmitt(CASES / "model_schmitt_split_branch.spice")
    with pytest.raises(BenchError, match="0 pMOS gated by OUT"):
        model_bench.open_schmitt(CASES / "model_schmitt_unbranched.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt astgate_pdctl PD S HOLD DRV CLAMP VDDH VSS\n.ends\n")
    with pytest.raises(BenchError, match="no astgate_schmitt"):
        model_bench.open_schmitt(other)


def test_pulse_train_and_limit():
    points, starts, stop = model_bench.pulse_train(0.25 * NS, VDD)
    times = [time for time, _ in points]
    assert np.all(np.diff(times) > 0)
    assert len(starts["high"]) == len(starts["low"]) == len(model_bench.PULSE_WIDTHS)
    assert stop > starts["low"][-1] + max(model_bench.PULSE_WIDTHS)
    # the 0.1 ns triangle peaks at 0.5 + 0.1 / 0.5 of the swing
    assert max(value for time, value in points if time < starts["high"][1]) == pytest.approx(0.7 * VDD)

    widths = [1.0, 2.0, 3.0, 4.0]
    fractions = [0.0, 0.5, 0.8, 1.0]
    assert model_bench.limit(widths, fractions, ["lost", "cut", "cut", "whole"], "whole", 0.9) == pytest.approx(3.5)
    assert model_bench.limit(widths, fractions, ["cut", "whole", "whole", "whole"], "whole", 0.9) == 2.0
    assert model_bench.limit(widths, fractions, ["whole"] * 4, "whole", 0.9) == 1.0


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert model_bench.main(["--law"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert model_bench.main(["--fast"]) == 2
    assert "takes --law or nothing" in capsys.readouterr().err


# stage measurements on written waveforms

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<19}" for name in names)]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def pulse_wave(time, starts, width, ramp, shift=0.0):
    """Pulses with 50 % points at start + shift and start + shift + width and full-swing ramps."""
    wave = np.zeros_like(time)
    for start in starts:
        rise = 0.5 + (time - start - shift) / ramp
        fall = 0.5 - (time - start - shift - width) / ramp
        wave = np.maximum(wave, np.clip(np.minimum(rise, fall), 0, 1))
    return VDD * wave


def test_stage_figures_of_known_delays(tmp_path):
    time = np.arange(0, 40 * NS, 2 * PS)
    starts = [10 * NS, 20 * NS, 30 * NS]
    columns = {"time": time, "vddh": np.full(len(time), VDD)}
    slopes = [0.05 * NS, 0.1 * NS, 0.2 * NS, 0.4 * NS]
    for copy, slope in enumerate(slopes, 1):
        columns[f"in{copy}"] = pulse_wave(time, starts, 5 * NS, slope / 0.8)
        # the output rises 0.3 ns plus half the input slope later, and falls 0.2 ns later
        rise = pulse_wave(time, starts, 5 * NS, 0.25 * NS, shift=0.3 * NS + slope / 2)
        fall = pulse_wave(time, starts, 5 * NS + 0.2 * NS, 0.25 * NS)
        columns[f"out{copy}"] = np.minimum(rise, fall)
    path = tmp_path / "model_stage.dat"
    write_table(path, columns)

    found = model_bench.stage_figures(path, VDD)
    assert found["rise"]["slope_in"] == pytest.approx(slopes, rel=1e-3)
    assert found["rise"]["delay"] == pytest.approx([0.3 * NS + slope / 2 for slope in slopes], abs=0.1 * PS)
    assert found["fall"]["delay"] == pytest.approx([0.2 * NS] * 4, abs=0.1 * PS)
    assert found["rise"]["slope_out"] == pytest.approx([0.2 * NS] * 4, rel=1e-3)

    # from a threshold at 3/4 of the swing the rising input is a quarter ramp later
    levels = {"rise": 0.75 * VDD, "fall": 0.25 * VDD}
    found = model_bench.stage_figures(path, VDD, levels)
    expected = [0.3 * NS + slope / 2 - 0.25 * slope / 0.8 for slope in slopes]
    assert found["rise"]["delay"] == pytest.approx(expected, abs=0.1 * PS)

    columns["out2"] = np.zeros(len(time))
    write_table(path, columns)
    with pytest.raises(BenchError, match="copy 2 has no settled rise edge"):
        model_bench.stage_figures(path, VDD)


def test_pulse_limits_of_known_peaks(tmp_path):
    columns = {}
    for copy, (_, edge) in enumerate(model_bench.PULSE_COPIES, 1):
        points, starts, stop = model_bench.pulse_train(edge, VDD)
        time = np.arange(0, stop, 5 * PS)
        columns.update(time=time, vddh=np.full(len(time), VDD))
        columns[f"in{copy}"] = np.interp(time, *zip(*points))
        # each output pulse comes 1 ns late and 0.5 ns narrower than its input, with 0.4 ns ramps
        high = sum(pulse_wave(time, [start], width - 0.5 * NS, 0.4 * NS, shift=1 * NS)
                   for start, width in zip(starts["high"], model_bench.PULSE_WIDTHS))
        low = sum(pulse_wave(time, [start], width - 0.5 * NS, 0.4 * NS, shift=1 * NS)
                  for start, width in zip(starts["low"], model_bench.PULSE_WIDTHS))
        between = (time > starts["high"][-1] + model_bench.PULSE_SLOT - 1 * NS)
        columns[f"out{copy}"] = np.where(between, VDD - low, high)
    path = tmp_path / "model_pulses.dat"
    write_table(path, columns)

    found = model_bench.pulse_limits(path, VDD)
    assert sorted(found) == sorted(stage for stage, _ in model_bench.PULSE_COPIES)
    for stage in ("schmitt", "pdctl", "core", "core_slow"):
        for level in ("high", "low"):
            # peak 0.5 + (w - 0.5 ns) / 0.8 ns: 10 % at 0.18 ns, 90 % at 0.82 ns
            assert found[stage][level]["lost"] == pytest.approx(0.18 * NS, abs=1e-3 * NS)
            assert found[stage][level]["whole"] == pytest.approx(0.82 * NS, abs=1e-3 * NS)
