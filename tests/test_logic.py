import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import icarus  # noqa: E402
import replay  # noqa: E402
import run_logic  # noqa: E402

VDD = 3.3


# figures printed by the Icarus benches

def test_figures_and_failures_read():
    text = ("failure at 202.501 ns: logic_tb.pdctl_check: drv rose away from a rise of s\n"
            "failures = 1\n"
            "checks = 96293\n")
    values, failures = icarus.read_figures(text, ("failures", "checks"))
    assert values == {"failures": 1, "checks": 96293}
    assert failures == ["failure at 202.501 ns: logic_tb.pdctl_check: drv rose away from a rise of s"]


@pytest.mark.parametrize("text", [
    "failures = 0\nchecks = 12\nVCD info: dumpfile opened\n",
    "failures = 0\nchecks = -3\n",
    "failures = 0\nchecks = 1.5\n",
    "failures = 0\n",
    "failures = 0\nfailures = 0\nchecks = 4\n",
    "failures = 0\nchecks = 4\nspare = 2\n",
    "",
])
def test_garbled_bench_output_fails(text):
    with pytest.raises(icarus.IcarusError):
        icarus.read_figures(text, ("failures", "checks"))


# replay

def test_vectors_follow_the_circuit():
    vectors = replay.make_vectors()
    assert len(vectors) == replay.VECTORS
    assert vectors[0] == (1, 1)
    assert all(s == 1 for pd, s in vectors if pd == 1)
    assert vectors == replay.make_vectors()
    releases = [s for (pd_before, _), (pd, s) in zip(vectors, vectors[1:]) if pd_before and not pd]
    assert 0 in releases and 1 in releases


def test_pwl_ramps_at_the_steps():
    text = replay.pwl([1, 1, 0], VDD)
    assert text == "pwl(0.0000n 3.3 10.0000n 3.3 10.2500n 0)"


def test_levels():
    assert replay.level(3.0, VDD) == "1"
    assert replay.level(0.3, VDD) == "0"
    assert replay.level(1.65, VDD) == "between"


def synthetic_wave(levels, step=replay.STEP_NS):
    """Each output at its level over each step, ramping over the first 0.25 ns of the next."""
    time = np.linspace(0, len(levels) * step, len(levels) * 100 + 1)
    knots = [0.0] + [k * step + offset for k in range(1, len(levels)) for offset in (0, replay.RAMP_NS)]
    wave = {"time": time * 1e-9, "vddh": np.full(time.size, VDD)}
    for name in replay.OUTPUTS:
        values = [int(levels[0][name])] + [int(levels[k - 1 + offset][name])
                                           for k in range(1, len(levels)) for offset in (0, 1)]
        wave[name] = VDD * np.interp(time, knots, values)
    return wave


def test_known_answer_compare():
    expected = [{"hold": "1", "drv": "0", "clamp": "1"}, {"hold": "0", "drv": "0", "clamp": "0"},
                {"hold": "0", "drv": "1", "clamp": "0"}]
    mismatches, settle = replay.compare(synthetic_wave(expected), expected, VDD)
    assert mismatches == []
    assert 0.2e-9 < settle <= 0.3e-9

    cell = [dict(levels) for levels in expected]
    cell[2]["drv"] = "0"
    wave = synthetic_wave(cell)
    wave["clamp"][wave["time"] > 9e-9] = VDD / 2
    mismatches, _ = replay.compare(wave, expected, VDD)
    assert len(mismatches) == 2
    assert mismatches[0].startswith("vector 1 ") and "clamp between" in mismatches[0]
    assert mismatches[1].startswith("vector 2 ") and "drv 0" in mismatches[1]


def test_unknown_logic_level_is_a_mismatch():
    expected = [{"hold": "1", "drv": "0", "clamp": "1"}]
    wave = synthetic_wave(expected)
    assert len(replay.compare(wave, [{"hold": "1", "drv": "x", "clamp": "1"}], VDD)[0]) == 1


def test_short_waveform_fails():
    expected = [{"hold": "1", "drv": "0", "clamp": "1"}] * 3
    wave = synthetic_wave(expected[:2])
    with pytest.raises(replay.ReplayError):
        replay.compare(wave, expected, VDD)


@pytest.mark.parametrize("text, count", [
    ("1 0 1\n0 0 0\n", 3),
    ("1 0 1\n0 0\n", 2),
    ("1 0 1\n0 2 0\n", 2),
    ("1 0 1\n0 0 0 1\n", 2),
])
def test_garbled_expected_fails(tmp_path, text, count):
    path = tmp_path / "expected.txt"
    path.write_text(text)
    with pytest.raises(replay.ReplayError):
        replay.read_expected(path, count)


# the bench itself, clean and with the planted latch fault

def copy_logic(folder):
    for part in ("rtl", "tb", "tests/faults"):
        shutil.copytree(ROOT / part, folder / part)


def run_copy(folder):
    done = subprocess.run([sys.executable, str(folder / "tb" / "run_logic.py"), str(folder / "run")],
                          cwd=folder, capture_output=True, text=True)
    values, _ = icarus.read_figures(done.stdout, ("failures", "checks", "unknown_outputs", "reset_samples"))
    return done.returncode, values


def test_clean_logic_passes(tmp_path):
    copy_logic(tmp_path)
    code, values = run_copy(tmp_path)
    assert code == 0
    assert values["failures"] == 0 and values["unknown_outputs"] == 0
    assert values["checks"] > 10000 and values["reset_samples"] > 0


def test_planted_latch_fault_is_caught(tmp_path):
    copy_logic(tmp_path)
    patch = tmp_path / "tests/faults/arming_latch_set_while_high.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    code, values = run_copy(tmp_path)
    assert code == 0
    assert values["failures"] > 0


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_logic.main([]) == 2
