import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("astgate_schmitt", "astgate_pdctl", "astgate_predrv", "astgate_nog", "astgate_out")
INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} \S+ \S+ \S+ \S+ \{(?P<properties>[^}]*)\}", re.M)
HV_MOS = re.compile(r"(^|/)sg13_hv_\w+\.sym$")
MICRONS = re.compile(r"(\d+(?:\.\d*)?|\.\d+)u")


class CellError(Exception):
    pass


def hv_devices(text, where):
    devices = []
    for match in INSTANCE.finditer(text):
        if not HV_MOS.search(match["symbol"]):
            continue
        properties = dict(re.findall(r"(\w+)=(\S+)", match["properties"]))
        name = properties.get("name", match[0][:60])
        for key in ("w", "ng"):
            if key not in properties:
                raise CellError(f"{where} {name}: no {key} property")
        width = MICRONS.fullmatch(properties["w"])
        if not width:
            raise CellError(f"{where} {name}: can't read w={properties['w']} as microns")
        if not properties["ng"].isdigit() or int(properties["ng"]) < 1:
            raise CellError(f"{where} {name}: can't read ng={properties['ng']} as a finger count")
        devices.append((name, float(width[1]), int(properties["ng"])))
    if not devices:
        raise CellError(f"{where}: no sg13_hv device found")
    return devices


@pytest.mark.parametrize("cell", CELLS)
def test_no_finger_wider_than_10um(cell):
    path = ROOT / "cells" / f"{cell}.sch"
    for name, width, fingers in hv_devices(path.read_text(), f"cells/{cell}.sch"):
        assert width / fingers <= 10, f"cells/{cell}.sch {name}: {width / fingers:g} um a finger"


# the reader refuses what it can't read

PMOS = "C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.4u %s m=1 model=sg13_hv_pmos spiceprefix=X}\n"


@pytest.mark.parametrize("sizes, message", [
    ("w=2u", "no ng property"),
    ("ng=1", "no w property"),
    ("w=2e-6 ng=1", "can't read w=2e-6"),
    ("w=2u ng=two", "can't read ng=two"),
    ("w=2u ng=0", "can't read ng=0"),
])
def test_unreadable_size_is_refused(sizes, message):
    with pytest.raises(CellError, match=message):
        hv_devices(PMOS % sizes, "case")


def test_cell_without_devices_is_refused():
    with pytest.raises(CellError, match="no sg13_hv device"):
        hv_devices("C {ipin.sym} 0 0 0 0 {name=p1 lab=IN}\n", "case")


def test_reader_sees_every_device():
    text = (ROOT / "cells" / "astgate_out.sch").read_text()
    assert hv_devices(text, "out") == [
        ("M1", 90.0, 9), ("M2", 50.0, 5), ("M4", 210.0, 21), ("M5", 100.0, 10), ("M3", 20.0, 2)]
