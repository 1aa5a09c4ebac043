# Two kit rules that signoff's KLayout deck does not run, checked on the drawn cells
#
# signoff's drc runs the kit's manufacturing deck, which leaves out these enclosures:
#   psd.5a  psdm encloses the diffusion and tap that it marks by 0.125 um
#   lvtn.4b lvtn encloses the gates that it marks by 0.18 um
# Each is checked on the flattened cell as an euclidian enclosure, like the kit's decks do.
# Exit status 1 lists every violation with its place; a GDS that can't be read, or a cell with
# no shapes on the layers that a rule needs, is an error too.

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).parent.parent
CELLS = ["tsense_pnp", "tsense_sampler"]

DIFF, TAP, POLY = (65, 20), (65, 44), (66, 20)
PSDM, LVTN = (94, 20), (125, 44)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def enclosure(outer, inner, distance, dbu):
    """Places where outer encloses inner by less than distance um."""
    pairs = outer.enclosing_check(inner, int(round(distance / dbu)), False, db.Metrics.Euclidian)
    return [pair.bbox().center() for pair in pairs.each()]


def check(path, name):
    """Each rule's name, count and places in um, for one cell."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"{path}: no cell {name}")
    dbu = layout.dbu
    diff, tap, poly = (region(layout, cell, layer) for layer in (DIFF, TAP, POLY))
    psdm, lvtn = region(layout, cell, PSDM), region(layout, cell, LVTN)
    if (diff + tap).is_empty() or psdm.is_empty():
        raise SystemExit(f"{name}: no diffusion, tap or psdm to check")

    rules = {}
    # psd.5a: every diffusion and tap that psdm touches
    marked = diff.interacting(psdm) + tap.interacting(psdm)
    rules["psd.5a"] = enclosure(psdm, marked, 0.125, dbu)
    # lvtn.4b: every gate that lvtn touches
    gates = (poly & diff).interacting(lvtn)
    rules["lvtn.4b"] = enclosure(lvtn, gates, 0.18, dbu) if not lvtn.is_empty() else []
    return {rule: [(point.x * dbu, point.y * dbu) for point in places] for rule, places in rules.items()}


def main(argv):
    cells = argv or CELLS
    failed = 0
    for name in cells:
        path = ROOT / "build" / "layout" / f"{name}.gds"
        if not path.is_file():
            print(f"{name}: missing {path.relative_to(ROOT)}; run make layout")
            failed += 1
            continue
        for rule, places in check(path, name).items():
            if places:
                failed += len(places)
                where = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places)
                print(f"{name}: {rule}: {len(places)} at {where}")
            else:
                print(f"{name}: {rule}: clean")
    if failed:
        print(f"marker rules: {failed} violations")
        return 1
    print("marker rules: clean")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
