# Two kit rules that signoff's KLayout deck does not run, checked on the drawn cells
#
# signoff's drc runs the kit's manufacturing deck, which leaves out these enclosures:
#   psd.5a  psdm encloses the diffusion and tap that it marks by 0.125 um
#   lvtn.4b lvtn encloses the gates that it marks by 0.18 um
# Each is checked on the flattened cell as an euclidian enclosure, like the kit's decks do.
# Exit status 1 lists every violation with its place; a missing or unreadable GDS, or a cell
# with no diffusion, tap or psdm, stops the check with an error.

import sys
from pathlib import Path

import klayout.db as db

from drawing import LAYERS

ROOT = Path(__file__).parent.parent
CELLS = ["tsense_pnp", "tsense_sampler"]


def region(layout, cell, name):
    """The cell's merged shapes on one layer, flattened."""
    index = layout.find_layer(*LAYERS[name])
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return shapes.merged()


def enclosure(outer, inner, distance, dbu):
    """Places where outer encloses inner by less than distance um."""
    pairs = outer.enclosing_check(inner, int(round(distance / dbu)), False, db.Metrics.Euclidian)
    return [pair.bbox().center() for pair in pairs.each()]


def check(path, name):
    """Each rule's places in um, for one cell."""
    if not Path(path).is_file():
        raise SystemExit(f"{path}: missing; run make layout")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"{path}: no cell {name}")
    dbu = layout.dbu
    layers = ("diff", "tap", "poly", "psdm", "lvtn")
    diff, tap, poly, psdm, lvtn = (region(layout, cell, name) for name in layers)
    if (diff + tap).is_empty() or psdm.is_empty():
        raise SystemExit(f"{name}: no diffusion, tap or psdm to check")

    rules = {
        # psd.5a: every diffusion and tap that psdm touches
        "psd.5a": enclosure(psdm, diff.interacting(psdm) + tap.interacting(psdm), 0.125, dbu),
        # lvtn.4b: every gate that lvtn touches
        "lvtn.4b": enclosure(lvtn, (poly & diff).interacting(lvtn), 0.18, dbu),
    }
    return {rule: [(point.x * dbu, point.y * dbu) for point in places] for rule, places in rules.items()}


def main(argv):
    failed = 0
    for name in argv or CELLS:
        for rule, places in check(ROOT / "build" / "layout" / f"{name}.gds", name).items():
            failed += len(places)
            where = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places)
            print(f"{name}: {rule}: {len(places)} at {where}" if places else f"{name}: {rule}: clean")
    print(f"marker rules: {failed} violations" if failed else "marker rules: clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
