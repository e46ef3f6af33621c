import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import pulse_sweep  # noqa: E402
from run_bench import BenchError  # noqa: E402

VDD = 3.3
NS = 1e-9
WIDTHS = [width * NS for width in (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)]


@pytest.mark.parametrize("found, expected", [
    (["swallowed", "swallowed", "partial", "whole", "whole", "whole"], (0.2, 0.4)),
    (["swallowed", "partial", "swallowed", "whole", "partial", "whole"], (0.1, 0.6)),
    (["partial", "whole", "whole", "whole", "whole", "whole"], (0.0, 0.2)),
    (["swallowed", "swallowed", "swallowed", "swallowed", "swallowed", "whole"], (0.5, 0.6)),
])
def test_band_edges(found, expected):
    swallowed, whole = pulse_sweep.band(WIDTHS, found)
    assert (swallowed / NS, whole / NS) == pytest.approx(expected)


def test_band_without_a_whole_pulse_fails():
    with pytest.raises(BenchError, match="0.6 ns, is partial"):
        pulse_sweep.band(WIDTHS, ["swallowed"] * 5 + ["partial"])


def response(shape, start, slot=8.0):
    # one window of SG, time in ns: a list of (time after start, value)
    times = [start + moment for moment, _ in shape]
    return times, [value for _, value in shape]


@pytest.mark.parametrize("shape, state", [
    ([(0, 0), (2, 0.45), (3, 0)], "swallowed"),
    ([(0, 0), (2, 1.24), (3, 0)], "partial"),
    ([(0, 0), (2, 3.3), (4, 3.3), (5, 0)], "whole"),
    ([(0, 0), (2, 3.0), (3, 0.3), (7.9, 0.3)], "whole"),
    ([(0, 0), (2, 3.3), (4, 3.3), (6, 0.5), (7.9, 0.5)], "partial"),
    ([(0, 0), (2, 2.9), (3, 0)], "partial"),
])
def test_window_states(shape, state):
    time = np.arange(0.0, 20.0, 0.01)
    values = np.interp(time, *response(shape, 10.0))
    assert pulse_sweep.states(time * NS, values, [10.0 * NS], 8.0 * NS, VDD) == [state]


def test_window_outside_the_record_fails():
    time = np.arange(0.0, 5.0, 0.01) * NS
    with pytest.raises(BenchError, match="no waveform"):
        pulse_sweep.states(time, np.zeros_like(time), [10.0 * NS], 8.0 * NS, VDD)


def synthetic_driver(widths, limits, delay=1.5 * NS, slot=8 * NS):
    """IN from the pulse train, and SG that swallows, cuts or passes each pulse by the widths given
    for each level: (longest swallowed, shortest whole)."""
    points, starts, stop = pulse_sweep.pulse_train(0.25 * NS, VDD, widths, slot, 10 * NS)
    time = np.arange(0.0, stop, 0.01 * NS)
    wave = {"time": time, "vddh": np.full_like(time, VDD),
            "in": np.interp(time, *zip(*points))}
    sg = np.zeros_like(time)
    sg[time >= starts["low"][0] - slot + delay] = VDD
    for level in ("high", "low"):
        swallowed, whole = limits[level]
        sign = 1 if level == "high" else -1
        for start, width in zip(starts[level], widths):
            if width <= swallowed + 1e-13:
                peak = 0.2
            elif width < whole - 1e-13:
                peak = 1.24
            else:
                peak = VDD
            rise, fall = start + delay, start + delay + max(width, 0.3 * NS)
            shape = np.interp(time, [rise - 0.2 * NS, rise + 0.2 * NS, fall - 0.2 * NS, fall + 0.2 * NS],
                              [0, peak, peak, 0], left=0, right=0)
            sg += sign * shape
    wave["sg"] = sg
    return wave, starts


def test_measure_pulses_known_band():
    widths = [round((0.1 + 0.05 * index) * NS, 15) for index in range(29)]
    limits = {"high": (0.3 * NS, 0.6 * NS), "low": (0.45 * NS, 0.9 * NS)}
    wave, starts = synthetic_driver(widths, limits)
    figures = pulse_sweep.measure_pulses(wave, starts, widths)
    assert figures["pulse_high_swallowed_ns"] == pytest.approx(0.3)
    assert figures["pulse_high_whole_ns"] == pytest.approx(0.6)
    assert figures["pulse_high_band_ns"] == pytest.approx(0.3)
    assert figures["pulse_low_swallowed_ns"] == pytest.approx(0.45)
    assert figures["pulse_low_whole_ns"] == pytest.approx(0.9)
    assert figures["pulse_low_band_ns"] == pytest.approx(0.45)


def test_pulse_train_widths_at_half():
    widths = [0.1 * NS, 0.2 * NS, 1.0 * NS]
    points, starts, stop = pulse_sweep.pulse_train(0.25 * NS, VDD, widths, 8 * NS, 10 * NS)
    time = np.arange(0.0, stop, 0.001 * NS)
    wave = np.interp(time, *zip(*points))
    high = measure.pulses(time, wave, VDD / 2)
    assert [end - start for start, end in high[:3]] == pytest.approx(widths, abs=0.002 * NS)
    assert [start for start, _ in high[:3]] == pytest.approx(starts["high"], abs=0.002 * NS)
    low = measure.pulses(time, VDD - wave, VDD / 2)
    assert [end - start for start, end in low[-3:]] == pytest.approx(widths, abs=0.002 * NS)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(tmp_path / "pulses.dat", ("time", "vddh", "in", "sg"))
