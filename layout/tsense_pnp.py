# tsense PNP core layout

import os
from pathlib import Path

import klayout.db as db

from drawing import LAYERS, PINS, Drawing as BaseDrawing, nm, write

ROOT = Path(__file__).parent.parent
OUTPUT = ROOT / "build" / "layout" / "tsense_pnp.gds"
KIT_GDS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# Unit columns, left to right
# Unit 0, the one that sel holds on e1, sits in the middle, and units 1 and 2, 3 and 4, 5 and 6,
# 7 and 8 stand in mirror pairs about it.
ORDER = [None, 7, 5, 3, 1, 0, 2, 4, 6, 8, None]
PITCH = 5.0
FIRST = 3.5
WIDTH = FIRST + PITCH * (len(ORDER) - 1) + 3.5

# PNP array
# The kit cells overlap by 0.26 um so that their collector taps touch: at their own 6.7 um the
# taps would stand 0.26 um apart (difftap.3 asks 0.27), and 6.44 um still keeps the base wells
# 1.27 um apart.
PNP_PITCH = 6.44
PNP_COLUMNS, PNP_ROWS = 6, 4
PNP_Y = 11.2
PNP_X = round((WIDTH - PNP_COLUMNS * PNP_PITCH) / 2, 2)

# Rows, bottom to top, in um
VSS_RAIL = (0.0, 0.55)
PTAP = (0.125, 0.475)  # psdm from the row's bottom edge encloses the tap by 0.125 (psd.5a)
NFET = (0.90, 1.32)
GATE_PAD = (1.85, 2.18)
NWELL = (2.0, 8.3)
PFET = (2.72, 3.56)
VDD_RAIL = (3.75, 4.40)
NTAP = (3.90, 4.25)
SOURCE = (4.60, 8.10)
VBP_GATE = (4.95, 6.95)
VBPC_GATE = (7.25, 7.75)
SWITCH = (8.70, 9.56)
SWITCH_GATE = (9.05, 9.20)
E1_RAIL = (9.80, 10.20)
E2_RAIL = (10.50, 10.90)


class Drawing(BaseDrawing):
    def __init__(self, layout, cell):
        super().__init__(layout, cell, LAYERS, PINS)

    def vias(self, x1, y1, x2, y2):
        """via1s that met1 and met2 boxes of the same size enclose by 0.09."""
        self.cuts("via1", x1, y1, x2, y2, 0.15, 0.17, 0.09)

    def poly_contact(self, x, y):
        """Poly pad with licon, li and mcon."""
        self.box("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def via_pad(self, x, y):
        """met1 pad with a via1 up to met2."""
        self.box("met1", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met2", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def column_x(position):
    return FIRST + PITCH * position


def draw_source(draw, x, dummy):
    """Unit source and cascode in one p diffusion under the vbp and vbpc strips."""
    bottom, top = SOURCE
    draw.box("diff", x - 2.0, bottom, x + 2.0, top)
    draw.licons(x - 1.92, bottom + 0.09, x + 1.92, bottom + 0.26)
    draw.licons(x - 1.92, top - 0.26, x + 1.92, top - 0.09)

    # Tie the source to the vdd tap row
    draw.box("li", x - 1.95, NTAP[0] - 0.08, x + 1.95, bottom + 0.34)

    # Take the drain up to the switches
    draw.box("li", x - 1.95, top - 0.34, x + 1.95, top - 0.01)
    if dummy:
        # Return a dummy's drain to vdd over met1
        draw.mcons(x - 1.0, top - 0.34, x + 1.0, top - 0.01)
        draw.box("met1", x - 1.0, VDD_RAIL[0], x + 1.0, top - 0.01)
    else:
        draw.box("li", x - 1.26, top - 0.34, x + 1.26, SWITCH[0] + 0.34)


def draw_switches(draw, x):
    """NMOS pair on the cascode drain: left to e1 (gate selb), right to e2 (gate selt)."""
    bottom, top = SWITCH
    for side in (-1, 1):
        inner, outer = x + side * 0.25, x + side * 1.25
        draw.box("diff", inner, bottom, outer, top)
        draw.licons(min(inner, outer), bottom + 0.09, max(inner, outer), bottom + 0.26)
        draw.licons(min(inner, outer), top - 0.26, max(inner, outer), top - 0.09)
        draw.box("poly", x + side * 0.12, SWITCH_GATE[0], x + side * 1.605, SWITCH_GATE[1])
        draw.poly_contact(x + side * 1.605, sum(SWITCH_GATE) / 2)
        draw.via_pad(x + side * 1.605, sum(SWITCH_GATE) / 2)

    # Run the drains up to the emitter rails
    # The e2 switch's li passes under the e1 rail.
    draw.box("li", x - 1.25, top - 0.34, x - 0.25, E1_RAIL[1] - 0.03)
    draw.mcons(x - 1.2, E1_RAIL[0] + 0.06, x - 0.3, E1_RAIL[1] - 0.06)
    draw.box("li", x + 0.25, top - 0.34, x + 1.25, E2_RAIL[1] - 0.03)
    draw.mcons(x + 0.3, E2_RAIL[0] + 0.06, x + 1.2, E2_RAIL[1] - 0.06)


def draw_inverters(draw, x):
    """Two minimum inverters, sel to selb on the left and selb to selt on the right."""
    for left in (x - 2.2, x - 0.6):
        gate = left + 0.29
        draw.box("diff", left, NFET[0], left + 0.73, NFET[1])
        draw.box("diff", left, PFET[0], left + 0.73, PFET[1])
        draw.box("poly", gate, NFET[0] - 0.13, gate + 0.15, PFET[1] + 0.13)
        draw.box("poly", gate - 0.33, GATE_PAD[0], gate + 0.15, GATE_PAD[1])
        for contact in (left + 0.06, gate + 0.21):
            draw.licons(contact, NFET[0], contact + 0.17, NFET[1])
            draw.licons(contact, PFET[0], contact + 0.17, PFET[1])

        # Tie the sources to the tap rows
        draw.box("li", left - 0.02, PTAP[0] + 0.01, left + 0.31, NFET[1] - 0.05)
        draw.box("li", left - 0.02, PFET[0] + 0.03, left + 0.31, NTAP[1] + 0.08)

        # Join the drains
        draw.box("li", gate + 0.19, NFET[0] + 0.04, gate + 0.46, PFET[1] - 0.06)

        # Contact the gate between the diffusions
        pad_x = gate - 0.165
        draw.box("licon", pad_x - 0.085, sum(GATE_PAD) / 2 - 0.085, pad_x + 0.085, sum(GATE_PAD) / 2 + 0.085)
        draw.box("npc", pad_x - 0.185, GATE_PAD[0] - 0.02, pad_x + 0.185, GATE_PAD[1] + 0.02)
        draw.box("li", gate - 0.33, GATE_PAD[0], gate, GATE_PAD[1])

    # Feed selb to the second gate
    draw.box("li", x - 1.72, GATE_PAD[0], x - 0.31, GATE_PAD[1])

    # Take sel down to the edge
    pad_y = sum(GATE_PAD) / 2
    draw.box("mcon", x - 2.16, pad_y - 0.085, x - 1.99, pad_y + 0.085)
    draw.box("met1", x - 2.62, GATE_PAD[0], x - 1.93, GATE_PAD[1])
    draw.box("via1", x - 2.53, pad_y - 0.075, x - 2.38, pad_y + 0.075)
    draw.box("met2", x - 2.62, 0.0, x - 2.29, GATE_PAD[1])

    # Take selb and selt up to the switch gates
    gate_top = sum(SWITCH_GATE) / 2 + 0.165
    draw.box("mcon", x - 1.67, 2.85, x - 1.50, 3.02)
    draw.box("met1", x - 1.77, 2.77, x - 1.44, 3.49)
    draw.box("via1", x - 1.68, 3.25, x - 1.53, 3.40)
    draw.box("met2", x - 1.77, 3.15, x - 1.44, gate_top)
    draw.box("mcon", x - 0.06, 2.85, x + 0.11, 3.02)
    draw.box("met1", x - 0.12, 2.77, x + 1.77, 3.12)
    draw.box("via1", x + 1.53, 2.87, x + 1.68, 3.02)
    draw.box("met2", x + 1.44, 2.77, x + 1.77, gate_top)


def draw_pnp_array(draw, pnp):
    """Kit PNP cells, Q1 and Q2 in a checkerboard inside a ring of dummies; returns each net's cells."""
    emitters = {"e1": [], "e2": []}
    for column in range(PNP_COLUMNS):
        for row in range(PNP_ROWS):
            x, y = PNP_X + column * PNP_PITCH, PNP_Y + row * PNP_PITCH
            draw.cell.insert(db.CellInstArray(pnp.cell_index(), db.Trans(nm(x), nm(y))))
            dummy = column in (0, PNP_COLUMNS - 1) or row in (0, PNP_ROWS - 1)

            # Tie base to collector, and a dummy's emitter too
            draw.box("li", x + 0.13, y + 3.1, x + (1.70 if dummy else 1.305), y + 3.6)
            if not dummy:
                emitters["e1" if (column + row) % 2 == 0 else "e2"].append((x, y))
    return emitters


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    pnp = layout.create_cell(PNP_CELL)
    pnp.copy_tree(kit.cell(PNP_CELL))
    top = layout.create_cell("tsense_pnp")
    draw = Drawing(layout, top)
    first, last = column_x(0), column_x(len(ORDER) - 1)

    # Draw rails, taps, wells and implants
    draw.box("met1", 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    draw.box("tap", 0.2, PTAP[0], WIDTH - 0.2, PTAP[1])
    draw.box("li", 0.2, PTAP[0] + 0.01, WIDTH - 0.2, PTAP[1] - 0.01)
    draw.licons(0.3, PTAP[0], WIDTH - 0.3, PTAP[1])
    draw.mcons(0.3, PTAP[0], WIDTH - 0.3, PTAP[1])
    draw.box("psdm", 0.0, 0.0, WIDTH, 0.70)
    draw.box("nsdm", column_x(1) - 2.4, 0.70, column_x(9) + 0.4, 1.445)
    draw.box("nwell", first - 2.4, NWELL[0], last + 2.4, NWELL[1])
    draw.box("psdm", column_x(1) - 2.4, 2.50, column_x(9) + 0.4, 3.73)
    draw.box("met1", 0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    draw.box("tap", first - 2.0, NTAP[0], last + 2.0, NTAP[1])
    draw.box("li", first - 2.0, NTAP[0] + 0.01, last + 2.0, NTAP[1] - 0.01)
    draw.licons(first - 1.9, NTAP[0], last + 1.9, NTAP[1])
    draw.mcons(first - 1.9, NTAP[0], last + 1.9, NTAP[1])
    draw.box("nsdm", first - 2.4, 3.73, last + 2.4, 4.42)
    draw.box("psdm", first - 2.125, 4.42, last + 2.125, SOURCE[1] + 0.125)
    # The switch row is n+ and lvt over the same area
    # lvtn reaches 0.2 um past the outer gates (lvtn.4b asks 0.18).
    switch_row = (column_x(1) - 1.45, SWITCH[0] - 0.125, column_x(9) + 1.45, SWITCH[1] + 0.125)
    for layer in ("nsdm", "lvtn"):
        draw.box(layer, *switch_row)

    # Lay the bias strips
    draw.box("poly", first - 2.75, VBP_GATE[0], last + 2.13, VBP_GATE[1])
    draw.box("poly", first - 2.75, VBPC_GATE[0], last + 2.13, VBPC_GATE[1])
    contact_x = first - 2.5
    draw.licons(contact_x - 0.085, VBP_GATE[0] + 0.08, contact_x + 0.085, VBP_GATE[1] - 0.08)
    draw.licons(contact_x - 0.085, VBPC_GATE[0] + 0.08, contact_x + 0.085, VBPC_GATE[1] - 0.08)
    draw.box("npc", contact_x - 0.185, VBP_GATE[0], contact_x + 0.185, VBPC_GATE[1])
    for bottom, top_y, name in ((*VBP_GATE, "vbp"), (*VBPC_GATE, "vbpc")):
        draw.box("li", contact_x - 0.165, bottom, contact_x + 0.165, top_y)
        draw.mcons(contact_x - 0.165, bottom, contact_x + 0.165, top_y)
        draw.box("met1", 0.0, bottom, contact_x + 0.195, top_y)
        draw.pin("met1", name, 0.0, bottom, 0.8, top_y)

    # Draw the unit columns
    for position, unit in enumerate(ORDER):
        x = column_x(position)
        draw_source(draw, x, unit is None)
        if unit is not None:
            draw_switches(draw, x)
            draw_inverters(draw, x)
            draw.pin("met2", f"sel{unit}", x - 2.62, 0.0, x - 2.29, 0.4)

    # Run the emitter rails
    for rail, name in ((E1_RAIL, "e1"), (E2_RAIL, "e2")):
        draw.box("met1", column_x(1) - 2.0, rail[0], WIDTH, rail[1])
        draw.pin("met1", name, WIDTH - 0.8, rail[0], WIDTH, rail[1])

    # Place the PNPs and their emitter columns
    emitters = draw_pnp_array(draw, pnp)
    top_row = PNP_Y + (PNP_ROWS - 2) * PNP_PITCH + 4.875
    for column in range(1, PNP_COLUMNS - 1):
        x = PNP_X + column * PNP_PITCH
        for name, offset, rail in (("e1", 2.1, E1_RAIL), ("e2", 3.6, E2_RAIL)):
            draw.box("met2", x + offset, rail[0], x + offset + 1.0, top_row)
            draw.vias(x + offset, rail[0], x + offset + 1.0, rail[1])
            for ex, ey in emitters[name]:
                if abs(ex - x) < 0.01:
                    draw.vias(x + offset, ey + 1.825, x + offset + 1.0, ey + 4.875)

    # Strap the array's ring to vss
    ring = (PNP_Y + 0.13, PNP_Y + 0.625)
    draw.box("met1", 0.0, ring[0], WIDTH, ring[1])
    draw.mcons(PNP_X + 0.2, ring[0], PNP_X + PNP_COLUMNS * PNP_PITCH - 0.2, ring[1])
    for left in (0.0, WIDTH - 0.6):
        draw.box("met2", left, 0.0, left + 0.6, ring[1])
        draw.vias(left, VSS_RAIL[0], left + 0.6, VSS_RAIL[1])
        draw.vias(left, ring[0], left + 0.6, ring[1])

    # Label the supplies
    draw.pin("met1", "vss", 0.8, VSS_RAIL[0], 1.6, VSS_RAIL[1])
    draw.pin("met1", "vdd", 0.8, VDD_RAIL[0], 1.6, VDD_RAIL[1])
    return layout, top


def main():
    print(f"drawing tsense_pnp from {PNP_CELL}")
    layout, top = build()
    write(layout, top, OUTPUT)


if __name__ == "__main__":
    main()
