import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("astgate_schmitt", "astgate_pdctl", "astgate_predrv", "astgate_nog", "astgate_out")


def test_committed_cells_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "cells" / "generate_cells.py"), str(tmp_path)], check=True)
    for cell in CELLS:
        for suffix in (".sch", ".sym"):
            written = (tmp_path / (cell + suffix)).read_text()
            committed = (ROOT / "cells" / (cell + suffix)).read_text()
            assert written == committed, f"cells/{cell}{suffix} differs from its generator's output"


def test_no_finger_wider_than_10um():
    sys.path.insert(0, str(ROOT / "cells"))
    import generate_cells

    for cell, table in generate_cells.CELLS.items():
        for kind, name, *_, width, fingers, _reason in table["devices"]:
            assert width / fingers <= 10, f"{cell} {name}: {width / fingers} um a finger"
