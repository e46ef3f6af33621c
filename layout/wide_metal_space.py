import sys
import traceback
from pathlib import Path

try:
    import klayout.db as db
except ImportError as error:
    print(f"wide_metal_space: {error}, run it with the Python of KLayout", file=sys.stderr)
    sys.exit(2)

# names and values of the kit's deck (5.16, 5.17, 5.25)
RULES = [
    # rule, layer, gds layer, width above (um), parallel run above (um), space (um)
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]
IND = (27, 0)


def fail(message):
    print(f"wide_metal_space: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, name):
    if not Path(path).is_file():
        fail(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        fail(f"cannot read {path}: {error}")

    if name:
        cell = layout.cell(name)
        if cell is None:
            fail(f"{path} has no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        fail(f"{path} has no top cell")
    if len(tops) > 1:
        fail(f"{path} has {len(tops)} top cells ({', '.join(c.name for c in tops)}), name one")
    return layout, tops[0]


def shapes(layout, cell, gds):
    index = layout.find_layer(*gds)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def check(layout, cell):
    dbu = layout.dbu
    metal = {layer: shapes(layout, cell, gds) for _, layer, gds, *_ in RULES}
    if all(region.is_empty() for region in metal.values()):
        fail(f"no shape on {', '.join(metal)} in {cell.name}, nothing to check")
    inductor = shapes(layout, cell, IND)

    violations = []
    for rule, layer, _, width, run, space in RULES:
        region = metal[layer]
        if region.is_empty():
            continue
        half = round(width / 2 / dbu)
        limit = round(space / dbu)

        # the kit leaves TopMetal2 inside IND out of the wide class
        base = region - inductor if layer == "TopMetal2" else region
        wide = base.sized(-half).sized(half)

        # shielding is off because every wide part lies on the layer's own edges, and those
        # edges shield the facing line, which hides every space between two wide lines
        pairs = region.separation_check(wide, limit, False, db.Region.Euclidian, None,
                                        round(run / dbu) + 1, None, False)

        # a space between two wide parts comes back once from each side
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted((e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in (pair.first, pair.second)))
            if key in seen:
                continue
            seen.add(key)
            center = pair.bbox().center()
            violations.append((rule, layer, center.x * dbu, center.y * dbu, pair.distance() * dbu,
                               space))

    drawn = [layer for layer, region in metal.items() if not region.is_empty()]
    return violations, drawn


def main(argv):
    if len(argv) not in (2, 3):
        fail("usage: wide_metal_space.py FILE.gds [TOPCELL]")
    layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
    violations, drawn = check(layout, cell)

    for rule, layer, x, y, measured, space in violations:
        print(f"{rule} {layer} at x={x:.3f} y={y:.3f} um: space {measured:.3f} um, "
              f"at least {space:g} um")
    if violations:
        print(f"wide_metal_space: {len(violations)} violation(s) in {cell.name}")
        return 1
    print(f"wide_metal_space: no violation in {cell.name} ({', '.join(drawn)} checked)")
    return 0


if __name__ == "__main__":
    # exit 1 means violations, so a crash must not end with it
    try:
        status = main(sys.argv)
    except Exception:
        traceback.print_exc()
        fail("crashed, no result")
    sys.exit(status)
