import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "wide_metal_space.py"
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}

# boxes are in nm, one database unit, so every space is exact
DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
if sys.argv[2] != "none":
    top = layout.create_cell("TOP")
    for layer, datatype, *box in json.loads(sys.argv[2]):
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
layout.write(sys.argv[1])
"""


@pytest.fixture(scope="module")
def python():
    for candidate in (os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python3"):
        if not candidate:
            continue
        try:
            found = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True)
        except OSError:
            continue
        if found.returncode == 0:
            return candidate
    pytest.fail("neither $PYTHON_EXE nor /opt/eda/bin/python3 has the klayout module")


def check(python, tmp_path, boxes):
    gds = tmp_path / "case.gds"
    shapes = "none" if boxes is None else json.dumps(boxes)
    subprocess.run([python, "-c", DRAW, str(gds), shapes], check=True)
    return subprocess.run([python, str(SCRIPT), str(gds)], capture_output=True, text=True)


def lines(layer, width, space, other_width, length=5000, other_length=None):
    number, datatype = LAYERS[layer]
    left = width + space
    return [[number, datatype, 0, 0, width, length],
            [number, datatype, left, 0, left + other_width, other_length or length]]


@pytest.mark.parametrize("layer, space", [("Metal1", 220), ("Metal2", 240)])
def test_wide_lines_at_the_wide_space_pass(python, tmp_path, layer, space):
    result = check(python, tmp_path, lines(layer, 1000, space, 1000))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "no violation" in result.stdout


@pytest.mark.parametrize("layer, space, rule", [("Metal1", 210, "M1.e"), ("Metal2", 230, "M2.e")])
def test_wide_lines_10nm_closer_fail(python, tmp_path, layer, space, rule):
    result = check(python, tmp_path, lines(layer, 1000, space, 1000))
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"{rule} {layer} at x={(1000 + space / 2) / 1000:.3f} y=2.500 um" in result.stdout
    assert f"space {space / 1000:.3f} um" in result.stdout


@pytest.mark.parametrize("layer, width, space", [
    ("Metal1", 290, 180),
    ("Metal1", 300, 180),
    ("Metal2", 380, 210),
    ("Metal2", 390, 210),
])
def test_narrow_pair_at_the_narrow_space_passes(python, tmp_path, layer, width, space):
    result = check(python, tmp_path, lines(layer, width, space, width))
    assert result.returncode == 0, result.stdout + result.stderr


def test_short_run_beside_a_wide_line_passes(python, tmp_path):
    result = check(python, tmp_path, lines("Metal1", 1000, 180, 200, other_length=800))
    assert result.returncode == 0, result.stdout + result.stderr


def test_long_run_beside_a_wide_line_fails(python, tmp_path):
    result = check(python, tmp_path, lines("Metal1", 1000, 180, 200, other_length=1200))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "M1.e" in result.stdout


def test_notch_of_one_polygon_fails(python, tmp_path):
    # a U with one wide arm, merged into a single polygon
    boxes = [[8, 0, 0, 0, 1000, 5000], [8, 0, 0, -1000, 1400, 0], [8, 0, 1200, -1000, 1400, 5000]]
    result = check(python, tmp_path, boxes)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "M1.e Metal1" in result.stdout
    assert "space 0.200 um" in result.stdout


@pytest.mark.parametrize("space, status", [(590, 1), (600, 0)])
def test_10um_class(python, tmp_path, space, status):
    result = check(python, tmp_path, lines("Metal3", 12000, space, 1000, length=20000))
    assert result.returncode == status, result.stdout + result.stderr
    assert ("M3.f Metal3" in result.stdout) == (status == 1)
    assert "M3.e" not in result.stdout


@pytest.mark.parametrize("space, status", [(4990, 1), (5000, 0)])
def test_topmetal2(python, tmp_path, space, status):
    result = check(python, tmp_path, lines("TopMetal2", 6000, space, 2000, length=60000))
    assert result.returncode == status, result.stdout + result.stderr
    assert ("TM2.bR TopMetal2" in result.stdout) == (status == 1)


def test_missing_gds_fails(python, tmp_path):
    result = subprocess.run([python, str(SCRIPT), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails(python, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("HEADER 600\nBGNLIB\nthis is not a stream file\n")
    result = subprocess.run([python, str(SCRIPT), str(garbled)], capture_output=True, text=True)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_file_without_top_cell_fails(python, tmp_path):
    result = check(python, tmp_path, None)
    assert result.returncode == 2
    assert "no top cell" in result.stderr


def test_file_without_metal_fails(python, tmp_path):
    result = check(python, tmp_path, [[1, 0, 0, 0, 1000, 1000]])
    assert result.returncode == 2
    assert "nothing to check" in result.stderr
