# tsense sampler layout

from pathlib import Path

import klayout.db as db

from drawing import LAYERS, PINS, Drawing as BaseDrawing, nm, write

ROOT = Path(__file__).parent.parent
OUTPUT = ROOT / "build" / "layout" / "tsense_sampler.gds"

# Via stack, bottom to top: cut, cut size, pad below, pad above
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
STACK = [("mcon", 0.17, 0.33, 0.32), ("via1", 0.15, 0.32, 0.32), ("via2", 0.20, 0.37, 0.37),
         ("via3", 0.20, 0.38, 0.38), ("via4", 0.80, 1.18, 2.10)]

# Capacitor array
# Site pitch 13.2 keeps each plate 2.03 um from the next unit's capm, over Magic's 1.34 um for
# unrelated metal3.
PITCH = 13.2
UNIT = 11.03
PLATE = 0.14
ARRAY_X, ARRAY_Y = 26.0, 8.0
RING_COLUMNS, RING_ROWS = 8, 9
BE_SITES = [(3, 4), (4, 4)]
COFF_ROW = 9
COFF_SITES = [(2.5, "o1"), (3.5, "o2"), (4.5, "o1")]
HEADER_Y = ARRAY_Y + (RING_ROWS - 1) * PITCH + UNIT / 2 - 3.0

# Switch row, bus and plate levels in um
SWITCH_TOP = 153.5
TAP_ROW = (SWITCH_TOP - 2.7, SWITCH_TOP - 2.4)
BUS = {"e1": SWITCH_TOP - 3.2, "sum": SWITCH_TOP - 3.2, "e2": SWITCH_TOP - 4.1, "vcm": SWITCH_TOP - 4.1,
       "o1_up": SWITCH_TOP - 5.0, "o1_dn": SWITCH_TOP - 5.9, "o2_up": SWITCH_TOP - 6.8, "o2_dn": SWITCH_TOP - 7.7}
VDD_BUS = SWITCH_TOP - 1.6
PLATE_LEVEL = {"be_sw": (132.05, "met3"), "cs_bot": (136.5, "met3"), "o1_bot": (140.0, "met2"),
               "o2_bot": (141.0, "met2"), "o1_top": (142.6, "met4"), "be_top": (141.5, "met4"),
               "o2_top": (144.0, "met5"), "cs_top": (144.0, "met5")}
RISER = {"o1_up": 8.6, "o1_dn": 9.4, "o2_up": 10.2, "o2_dn": 11.0}
VSS_X = (0.3, 1.1)
VDD_X = (1.4, 2.2)
VCM_X = 146.5
CS_TOP_X = 142.0
BE_TOP_X = 133.0
REGION = 0.6

# Plate switches, west to east: name, left edge, type, width, length, diffusion nets, gate nets
# Bottom plate switches sit west, C_BE's pair beside its resistor and far from sum, and the top
# plate switches sit east by the sum pin. Each plate's pair shares its diffusion, so the two
# complementary gate lines run side by side.
SWITCHES = [
    ("be_bot", 4.5, "lvt", 0.42, 0.15, ["vss", "be_sw", "e2"], ["g_be_b0", "g_be_b2"]),
    ("cs_bot", 12.0, "lvt", 1.0, 0.15, ["e1", "cs_bot", "e2"], ["g_cs_b1", "g_cs_b2"]),
    ("o1_sink", 24.0, "n", 0.42, 0.15, ["o1_dn", "o1_bot"], ["g_o1_b0"]),
    ("o1_source", 27.5, "p", 0.84, 0.15, ["o1_bot", "o1_up"], ["g_o1_bv"]),
    ("o2_sink", 33.0, "n", 0.42, 0.15, ["o2_dn", "o2_bot"], ["g_o2_b0"]),
    ("o2_source", 36.5, "p", 0.84, 0.15, ["o2_bot", "o2_up"], ["g_o2_bv"]),
    ("o1_top", 100.0, "lvt", 0.42, 0.15, ["sum", "o1_top", "vcm"], ["g_o1_ts", "g_o1_tv"]),
    ("o2_top", 108.0, "lvt", 0.42, 0.15, ["sum", "o2_top", "vcm"], ["g_o2_ts", "g_o2_tv"]),
    ("be_top", 116.0, "lvt", 0.42, 0.15, ["sum", "be_top", "vcm"], ["g_be_ts", "g_be_tv"]),
    ("cs_top", 126.0, "lvt", 2.0, 0.15, ["vcm", "cs_top", "sum"], ["g_cs_tv", "g_cs_ts"]),
]
TAP_SPANS = [(3.2, 41.5), (99.0, 134.0)]

# Current limits, one column of sources and one of sinks
# The column stands at the west edge under the switch row, so vbp_l and vbn_l rise from their
# south pins without meeting a logic line.
LIMIT_Y = 10.0
LIMIT_SOURCE_X, LIMIT_SINK_X = 3.9, 12.0
LIMIT_SOURCE = ["vdd", "o1_up", "vdd", "o1_up", "vdd", "o2_up", "vdd"]
LIMIT_SINK = ["vss", "o1_dn", "vss", "o1_dn", "vss", "o2_dn", "vss"]
RING_STRAP = 5.5

# C_BE's resistor, one straight strip on the west side
RES_X = 21.5
RES_BOTTOM = 31.0
RES_LENGTH = 100.0
RES_HEAD = 2.1

# Logic rows in um from the row's bottom
VSS_RAIL = (0.0, 0.55)
PTAP = (0.125, 0.475)  # psdm from the row's bottom edge encloses the tap by 0.125 (psd.5a)
NFET = (0.90, 1.32)
PAD_Y = 2.015
NWELL = (2.2, 4.6)
PFET = (2.72, 3.56)
VDD_RAIL = (3.75, 4.40)
NTAP = (3.90, 4.25)
LOGIC_X = 4.0

# Gate templates: inputs, then each n and each p contact's net, west to east
CELLS = {
    "inv": (["a"], ["vss", "out"], ["vdd", "out"]),
    "nor": (["a", "b"], ["vss", "out", "vss"], ["vdd", None, "out"]),
    "nor3": (["a", "b", "c"], ["vss", "out", "vss", "out"], ["vdd", None, None, "out"]),
    "aoi22": (["a1", "a2", "b2", "b1"], ["out", None, "vss", None, "out"], ["m", "vdd", "m", "out", "m"]),
}

# Decode gates, west to east
# Bottom plate decode sits west over the bottom plate switches, top plate decode east over the
# top plate switches. Each xnor is its two inverters and its aoi22.
LOGIC = [
    ("nor", dict(out="s1_b", a="ph_l", b="rst_2")),
    ("nor", dict(out="s2_b", a="ph_lb", b="rst_2")),
    ("inv", dict(out="bc_ab", a="s1_b")),
    ("inv", dict(out="bc_bb", a="chop1_l")),
    ("aoi22", dict(out="x1", a1="s1_b", a2="bc_bb", b1="bc_ab", b2="chop1_l", m="bc_m")),
    ("inv", dict(out="bd_ab", a="s2_b")),
    ("inv", dict(out="bd_bb", a="chop_l")),
    ("aoi22", dict(out="x2", a1="s2_b", a2="bd_bb", b1="bd_ab", b2="chop_l", m="bd_m")),
    ("inv", dict(out="x1_b", a="x1")),
    ("inv", dict(out="x2_b", a="x2")),
    ("nor3", dict(out="be_vss_on", a="grp1_l", b="grp0_lb", c="x2")),
    ("inv", dict(out="be_vss_off", a="be_vss_on")),
    ("nor", dict(out="g_be_b2", a="be_vss_on", b="brk_bot")),
    ("nor", dict(out="g_be_b0", a="be_vss_off", b="brk_bot")),
    ("nor3", dict(out="cs_e1_on", a="grp1_lb", b="grp0_l", c="x2")),
    ("inv", dict(out="cs_e1_off", a="cs_e1_on")),
    ("nor", dict(out="g_cs_b1", a="cs_e1_off", b="brk_bot")),
    ("nor", dict(out="g_cs_b2", a="cs_e1_on", b="brk_bot")),
    ("nor", dict(out="g_o1_bv_on", a="x1_b", b="brk_bot")),
    ("inv", dict(out="g_o1_bv", a="g_o1_bv_on")),
    ("nor", dict(out="g_o1_b0", a="x1", b="brk_bot")),
    ("nor", dict(out="g_o2_bv_on", a="x2_b", b="brk_bot")),
    ("inv", dict(out="g_o2_bv", a="g_o2_bv_on")),
    ("nor", dict(out="g_o2_b0", a="x2", b="brk_bot")),
    ("nor", dict(out="t1_on", a="ph_l", b="rst_1")),
    ("inv", dict(out="t1_off", a="t1_on")),
    ("nor", dict(out="t2_on", a="ph_lb", b="rst_1")),
    ("inv", dict(out="t2_off", a="t2_on")),
    ("nor", dict(out="cs_idle", a="ph_l", b="park_l")),
    ("nor", dict(out="cs_on", a="cs_idle", b="rst_1")),
    ("inv", dict(out="cs_off", a="cs_on")),
    ("nor", dict(out="g_o1_ts", a="t1_off", b="brk_top")),
    ("nor", dict(out="g_o1_tv", a="t1_on", b="brk_top")),
    ("nor", dict(out="g_o2_ts", a="t2_off", b="brk_top")),
    ("nor", dict(out="g_o2_tv", a="t2_on", b="brk_top")),
    ("nor", dict(out="g_be_ts", a="t2_off", b="brk_top")),
    ("nor", dict(out="g_be_tv", a="t2_on", b="brk_top")),
    ("nor", dict(out="g_cs_ts", a="cs_off", b="brk_top")),
    ("nor", dict(out="g_cs_tv", a="cs_on", b="brk_top")),
]

# Channel tracks, top to bottom
# Control pins take the top tracks and gate lines the bottom ones, so the met4 drops from the
# pins and the met4 drops to the switches never share a height.
CONTROLS = ["ph_l", "ph_lb", "rst_1", "rst_2", "park_l", "chop_l", "chop1_l", "brk_top", "brk_bot",
            "grp0_l", "grp0_lb", "grp1_l", "grp1_lb"]
TRACKS = CONTROLS + [
    "t1_on", "t1_off", "t2_on", "t2_off", "cs_idle", "cs_on", "cs_off",
    "s1_b", "s2_b", "bc_ab", "bc_bb", "bc_m", "x1", "bd_ab", "bd_bb", "bd_m", "x2", "x1_b", "x2_b",
    "be_vss_on", "be_vss_off", "cs_e1_on", "cs_e1_off", "g_o1_bv_on", "g_o2_bv_on",
    "g_be_b0", "g_be_b2", "g_cs_b1", "g_cs_b2", "g_o1_b0", "g_o1_bv", "g_o2_b0", "g_o2_bv",
    "g_o1_ts", "g_o1_tv", "g_o2_ts", "g_o2_tv", "g_be_ts", "g_be_tv", "g_cs_tv", "g_cs_ts",
]
TRACK_PITCH = 0.75
TRACK_WIDTH = 0.37
CHANNEL_BOTTOM = 155.5
LOGIC_Y = CHANNEL_BOTTOM + 1.2 + TRACK_PITCH * (len(TRACKS) - 1)


def snap(value):
    return round(value * 200) / 200


class Drawing(BaseDrawing):
    def __init__(self, layout, cell):
        super().__init__(layout, cell, LAYERS, PINS)

    def rect(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hline(self, layer, x1, x2, y, width):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def stack(self, x, y, low, high):
        """Single cuts from one metal up to another, with their landing pads."""
        x, y = snap(x), snap(y)
        pads = {}
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            cut, size, below, above = STACK[level]
            self.rect(cut, x, y, size, size)
            for layer, pad in ((METALS[level], below), (METALS[level + 1], above)):
                width, height = pads.get(layer, (0.0, 0.0))
                pads[layer] = (max(width, pad), max(height, pad))
        for layer in METALS[first + 1:last]:
            if layer in ("met3", "met4"):
                width, height = pads[layer]
                pads[layer] = (max(width, 0.40), max(height, 0.62))
        for layer, (width, height) in pads.items():
            self.rect(layer, x, y, width, height)

    def poly_contact(self, x, y):
        """Poly pad with licon and npc."""
        self.rect("poly", x, y, 0.33, 0.33)
        self.rect("licon", x, y, 0.17, 0.17)
        self.rect("npc", x, y, 0.37, 0.37)


def site(column, row):
    return ARRAY_X + column * PITCH, ARRAY_Y + row * PITCH


def centre(column, row):
    x, y = site(column, row)
    return x + UNIT / 2, y + UNIT / 2


def draw_unit(draw, column, row):
    """One MIM unit: met3 plate, capm, via3 field and a met4 pad on the top plate."""
    x, y = site(column, row)
    cx, cy = centre(column, row)
    draw.box("met3", x - PLATE, y - PLATE, x + UNIT + PLATE, y + UNIT + PLATE)
    draw.box("capm", x, y, x + UNIT, y + UNIT)
    draw.cuts("via3", cx - 1.7, cy - 1.7, cx + 1.7, cy + 1.7, 0.2, 0.2)
    draw.rect("met4", cx, cy, 5.0, 5.0)


def draw_array(draw):
    """Common centroid C_S/C_BE array in its vss dummy ring, and the Coff row north of it."""
    inner = [(c, r) for c in range(1, RING_COLUMNS - 1) for r in range(1, RING_ROWS - 1)]
    cs_sites = [s for s in inner if s not in BE_SITES]
    ring = [(c, r) for c in range(RING_COLUMNS) for r in range(RING_ROWS) if (c, r) not in inner]
    for column, row in inner + ring:
        draw_unit(draw, column, row)

    # Tie each dummy's top plate to its own plate
    # Column dummies take a met3 tab outward with via3s, row dummies reach the corners on met4.
    for column, row in ring:
        x, y = site(column, row)
        cx, cy = centre(column, row)
        if column in (0, RING_COLUMNS - 1):
            side = -1 if column == 0 else 1
            edge = x - PLATE if side < 0 else x + UNIT + PLATE
            draw.box("met3", edge, y - PLATE, edge + side * 2.0, y + UNIT + PLATE)
            near, far = sorted((edge + side * 0.25, edge + side * 1.9))
            draw.cuts("via3", near, cy - 1.0, far, cy + 1.0, 0.2, 0.2)
            draw.box("met4", edge + side * 2.0, cy - 1.1, cx + side * 2.4, cy + 1.1)
        if row in (0, RING_ROWS - 1) and column < RING_COLUMNS - 1:
            draw.hline("met4", cx, cx + PITCH, cy, 1.0)

    # Join the ring's plates
    for column, row in ring:
        cx, cy = centre(column, row)
        if row in (0, RING_ROWS - 1) and column < RING_COLUMNS - 1:
            draw.hline("met3", cx, cx + PITCH, cy, 2.0)
        if column in (0, RING_COLUMNS - 1) and row < RING_ROWS - 1:
            draw.vline("met3", cx, cy, cy + PITCH, 2.0)

    # Join the C_S bottom plates
    # Rows join across every column gap, and the two edge columns join the rows on the plates'
    # outer halves, clear of the met5 straps over the unit centres.
    for column, row in cs_sites:
        cx, cy = centre(column, row)
        if (column + 1, row) in cs_sites:
            draw.hline("met3", cx, cx + PITCH, cy, 2.0)
        if column in (1, RING_COLUMNS - 2) and row < RING_ROWS - 2:
            offset = -3.5 if column == 1 else 3.5
            draw.vline("met3", cx + offset, cy, cy + PITCH, 2.0)

    # Strap the C_S top plates
    # One met5 strap over each array column, two via4s on every C_S unit, joined at both ends.
    # The straps of the two middle columns stop at the via4s of the units beside C_BE, which
    # keeps cs_top off C_BE and its coupling to be_bot near 0.16 fF. The north header runs 3 um
    # south of the dummy row's centre, which takes its 0.06 fF to the Coff bottom plates away.
    south, north = centre(1, 0)[1], HEADER_Y
    be_row = BE_SITES[0][1]
    for column in range(1, RING_COLUMNS - 1):
        cx = centre(column, 0)[0]
        if any(column == c for c, _ in BE_SITES):
            draw.vline("met5", cx, south, centre(column, be_row - 1)[1] + 0.4, 2.4)
            draw.vline("met5", cx, centre(column, be_row + 1)[1] - 0.4, north, 2.4)
        else:
            draw.vline("met5", cx, south, north, 2.4)
    for column, row in cs_sites:
        cx, cy = centre(column, row)
        for dy in (-0.8, 0.8):
            draw.rect("via4", cx, cy + dy, 0.8, 0.8)
    draw.hline("met5", centre(1, 0)[0], centre(RING_COLUMNS - 2, 0)[0], south, 2.4)
    draw.hline("met5", centre(1, 0)[0], CS_TOP_X, north, 2.4)

    # Join C_BE's two units
    # The met3 and met4 links lie on each other, 1.14 um wide. Their overlap brings C_BE's own
    # plate-to-plate wiring to 4.44 fF a unit, what the straps give each C_S unit.
    (west_c, be_r), (east_c, _) = BE_SITES
    west_x, be_y = centre(west_c, be_r)
    east_x = centre(east_c, be_r)[0]
    draw.hline("met3", west_x, east_x, be_y, 1.14)
    draw.hline("met4", west_x, east_x, be_y, 1.14)

    # Take be_top east through the gap above its row
    gap_y = site(east_c, be_r)[1] + UNIT + (PITCH - UNIT) / 2
    draw.vline("met4", east_x, be_y, gap_y, 0.5)
    draw.hline("met4", east_x, BE_TOP_X, gap_y, 0.5)
    draw.vline("met4", BE_TOP_X, gap_y, PLATE_LEVEL["be_top"][0], 0.5)

    # Take be_bot west on met2 under its row to the resistor
    tab_x = site(west_c, be_r)[0]
    draw.box("met3", tab_x - 0.6, be_y - 3.9, tab_x - PLATE, be_y - 3.1)
    draw.stack(tab_x - 0.35, be_y - 3.5, "met2", "met3")
    draw.hline("met2", tab_x - 0.35, RES_X + 1.5, be_y - 3.5, 0.4)
    head_y = RES_BOTTOM - RES_HEAD / 2
    draw.vline("met2", RES_X + 1.5, be_y - 3.5, head_y, 0.4)
    draw.hline("met2", RES_X, RES_X + 1.5, head_y, 0.4)
    draw.stack(RES_X, head_y, "met1", "met2")

    # Take cs_bot north from the array's north-west unit, under the dummy row
    x, y = site(1, RING_ROWS - 2)
    riser_x, tab_y = x + 2.0, y + UNIT + 0.35
    draw.box("met3", riser_x - 0.4, y + UNIT + PLATE, riser_x + 0.4, tab_y + 0.2)
    draw.stack(riser_x, tab_y, "met2", "met3")
    level = PLATE_LEVEL["cs_bot"][0]
    draw.vline("met2", riser_x, tab_y, level, 0.4)
    draw.stack(riser_x, level, "met2", "met3")

    # Strap the ring to vss at its south-west corner
    x, y = site(0, 0)
    draw.box("met3", x - PLATE - 2.0, RING_STRAP - 0.4, x - PLATE, y)
    draw.hline("met3", VSS_X[0] + 0.4, x - PLATE - 1.0, RING_STRAP, 0.8)

    # Coff row
    # Coff1, Coff2, Coff1 sit north of the ring's dummy row, centred on the array, and reach
    # their switches straight north.
    o1 = [column for column, name in COFF_SITES if name == "o1"]
    for column, name in COFF_SITES:
        draw_unit(draw, column, COFF_ROW)
        cx, cy = centre(column, COFF_ROW)
        top = site(column, COFF_ROW)[1] + UNIT + PLATE
        level = PLATE_LEVEL[name + "_bot"][0]
        draw.vline("met3", cx, top - 0.4, level, 0.8)
        draw.stack(cx, level, "met2", "met3")
        if name == "o1":
            draw.vline("met4", cx, cy, PLATE_LEVEL["o1_top"][0], 0.5)
        else:
            draw.rect("via4", cx, cy, 0.8, 0.8)
            draw.vline("met5", cx, cy, PLATE_LEVEL["o2_top"][0], 2.1)
    first, last = centre(o1[0], COFF_ROW)[0], centre(o1[-1], COFF_ROW)[0]
    draw.hline("met2", first, last, PLATE_LEVEL["o1_bot"][0], 0.4)
    draw.hline("met4", first, last, PLATE_LEVEL["o1_top"][0], 0.5)
    return {"o1": (first, last), "o2": centre(3.5, COFF_ROW)[0], "cs_bot": riser_x}


def draw_resistor(draw):
    """res_high_po 0.35 um wide in one straight strip, be_bot at the south end."""
    top = RES_BOTTOM + RES_LENGTH

    # Draw body and heads with the kit PCell's implant and marker margins
    draw.box("polyres", RES_X - 0.175, RES_BOTTOM, RES_X + 0.175, top)
    draw.box("poly", RES_X - 0.175, RES_BOTTOM - RES_HEAD, RES_X + 0.175, top + RES_HEAD)
    draw.box("psdm", RES_X - 0.285, RES_BOTTOM - 2.21, RES_X + 0.285, top + 2.21)
    draw.box("npc", RES_X - 0.27, RES_BOTTOM - 2.195, RES_X + 0.27, top + 2.195)
    draw.box("rpm", RES_X - 0.635, RES_BOTTOM - 2.3, RES_X + 0.635, top + 2.3)
    for end, side in ((RES_BOTTOM, -1), (top, 1)):
        near, far = end + side * 0.05, end + side * 2.05
        draw.box("licon", RES_X - 0.095, near, RES_X + 0.095, far)
        draw.box("li", RES_X - 0.175, end - side * 0.03, RES_X + 0.175, end + side * 2.13)
        draw.box("met1", RES_X - 0.175, near, RES_X + 0.175, far)
        draw.mcons(RES_X - 0.175, near, RES_X + 0.175, far)

    # Take be_sw from the north end to the switches
    head_y = top + RES_HEAD / 2
    draw.stack(RES_X, head_y, "met1", "met3")
    draw.vline("met3", RES_X, head_y, PLATE_LEVEL["be_sw"][0], 0.5)


def draw_strip(draw, x0, kind, width, length, nets, gates):
    """Switch strip with its diffusion top on SWITCH_TOP; returns each contact's and gate's x."""
    top, bottom = SWITCH_TOP, SWITCH_TOP - width
    contacts, gate_x, x = [], [], x0
    for index, net in enumerate(nets):
        contacts.append(x + REGION / 2)
        x += REGION
        if index < len(gates):
            gate_x.append(x + length / 2)
            x += length
    draw.box("diff", x0, bottom, x, top)
    if kind == "p":
        draw.box("psdm", x0 - 0.125, bottom - 0.125, x + 0.125, top + 0.125)
        draw.box("tap", x + 0.4, bottom, x + 0.7, top)
        draw.box("nsdm", x + 0.275, bottom - 0.125, x + 0.825, top + 0.125)
        draw.box("nwell", x0 - 0.2, bottom - 0.2, x + 0.9, top + 0.2)
        draw.box("li", x + 0.4, bottom, x + 0.7, top)
        draw.licons(x + 0.465, bottom + 0.1, x + 0.635, top - 0.1)
        draw.stack(x + 0.55, bottom + width / 2, "li", "met4")
        draw.vline("met4", x + 0.55, bottom + width / 2, VDD_BUS, 0.4)
    else:
        draw.box("nsdm", x0 - 0.125, bottom - 0.125, x + 0.125, top + 0.125)
        if kind == "lvt":
            draw.box("lvtn", x0 - 0.2, bottom - 0.2, x + 0.2, top + 0.2)
    for cx in contacts:
        draw.licons(cx - 0.085, bottom + 0.1, cx + 0.085, top - 0.1)
        draw.box("li", cx - 0.085, bottom, cx + 0.085, top)
    for gx in gate_x:
        draw.box("poly", gx - length / 2, bottom - 0.13, gx + length / 2, top + 0.45)
        draw.poly_contact(gx, top + 0.45)
        draw.stack(gx, top + 0.45, "li", "met4")
    return contacts, gate_x


def draw_switches(draw):
    """Plate switch row; returns the gate drops and bus ends."""
    drops, buses = {}, {}
    for name, x0, kind, width, length, nets, gates in SWITCHES:
        contacts, gate_x = draw_strip(draw, x0, kind, width, length, nets, gates)
        for gx, net in zip(gate_x, gates):
            drops[net] = gx
        bottom = SWITCH_TOP - width
        for cx, net in zip(contacts, nets):
            if net == "vss":
                draw.box("li", cx - 0.085, TAP_ROW[0] + 0.01, cx + 0.085, bottom)
                continue
            draw.rect("mcon", cx, bottom + 0.21, 0.17, 0.17)
            level, layer = (BUS[net], "met2") if net in BUS else PLATE_LEVEL[net]
            draw.vline("met1", cx, bottom + 0.21, level, 0.32)
            draw.stack(cx, level, "met1", layer)
            buses.setdefault(net, []).append(cx)

    # Lay the substrate tap row under the switches
    for left, right in TAP_SPANS:
        draw.box("tap", left, TAP_ROW[0], right, TAP_ROW[1])
        draw.box("psdm", left - 0.125, TAP_ROW[0] - 0.125, right + 0.125, TAP_ROW[1] + 0.125)
        draw.box("li", left, TAP_ROW[0] + 0.01, right, TAP_ROW[1] - 0.01)
        draw.licons(left + 0.1, TAP_ROW[0], right - 0.1, TAP_ROW[1])
        for x in (left + 0.4, right - 0.4):
            draw.stack(x, sum(TAP_ROW) / 2, "li", "met3")
    draw.hline("met3", VSS_X[0] + 0.4, TAP_SPANS[-1][1] - 0.4, sum(TAP_ROW) / 2, 0.5)
    draw.hline("met4", VDD_X[0] + 0.4, 40.0, VDD_BUS, 0.5)
    return drops, buses


def draw_buses(draw, buses, ends, width):
    """Switch buses to their pins, risers and plates."""
    for net in ("e1", "e2"):
        draw.hline("met2", 0.0, max(buses[net]), BUS[net], 0.4)
        draw.pin("met2", net, 0.0, BUS[net] - 0.2, 0.8, BUS[net] + 0.2)
    draw.hline("met2", min(buses["sum"]), width, BUS["sum"], 0.4)
    draw.pin("met2", "sum", width - 0.8, BUS["sum"] - 0.2, width, BUS["sum"] + 0.2)
    draw.hline("met2", min(buses["vcm"]), VCM_X, BUS["vcm"], 0.4)
    draw.stack(VCM_X, BUS["vcm"], "met2", "met3")
    draw.vline("met3", VCM_X, 0.0, BUS["vcm"], 0.8)
    draw.pin("met3", "vcm", VCM_X - 0.4, 0.0, VCM_X + 0.4, 0.8)
    for net, x in RISER.items():
        draw.hline("met2", x, max(buses[net]), BUS[net], 0.4)

    # Join the plates to their switch terminals
    level = PLATE_LEVEL
    draw.hline("met3", min(buses["be_sw"]), RES_X, level["be_sw"][0], 0.5)
    draw.hline("met3", min(buses["cs_bot"]), ends["cs_bot"], level["cs_bot"][0], 0.5)
    draw.hline("met2", min(buses["o1_bot"]), ends["o1"][1], level["o1_bot"][0], 0.4)
    draw.hline("met2", min(buses["o2_bot"]), ends["o2"], level["o2_bot"][0], 0.4)
    draw.hline("met4", ends["o1"][0], max(buses["o1_top"]), level["o1_top"][0], 0.5)
    draw.hline("met5", ends["o2"], max(buses["o2_top"]), level["o2_top"][0], 2.1)
    draw.hline("met4", min(buses["be_top"]), BE_TOP_X, level["be_top"][0], 0.5)
    draw.hline("met5", min(buses["cs_top"]), CS_TOP_X, level["cs_top"][0], 2.4)
    draw.vline("met5", CS_TOP_X, HEADER_Y, level["cs_top"][0], 2.4)


def draw_limit_column(draw, x0, width, nets, gate_side, tie_x):
    """Current limit strip along y, l = 2 gates on vbp_l or vbn_l; returns the region centres."""
    centres, y = [], LIMIT_Y
    gate_pad = x0 - 0.5 if gate_side < 0 else x0 + width + 0.5
    for index, net in enumerate(nets):
        cy = y + REGION / 2
        centres.append(cy)
        draw.licons(x0 + 0.1, cy - 0.085, x0 + width - 0.1, cy + 0.085)
        if net in ("vdd", "vss"):
            draw.box("li", min(x0, tie_x), cy - 0.165, max(x0 + width, tie_x), cy + 0.165)
        else:
            riser = RISER[net]
            draw.box("li", min(x0, riser), cy - 0.165, max(x0 + width, riser), cy + 0.165)
            draw.stack(riser, cy, "li", "met2")
        y += REGION
        if index < len(nets) - 1:
            draw.box("poly", min(x0 - 0.13, gate_pad - 0.165), y, max(x0 + width + 0.13, gate_pad + 0.165), y + 2.0)
            draw.poly_contact(gate_pad, y + 1.0)
            draw.stack(gate_pad, y + 1.0, "li", "met1")
            y += 2.0
    draw.box("diff", x0, LIMIT_Y, x0 + width, y)
    draw.vline("met1", gate_pad, 0.0, y - REGION - 1.0, 0.32)
    return centres, y, gate_pad


def draw_limits(draw):
    """Coff current limits in their own column at the west edge."""
    centres, top, gate = draw_limit_column(draw, LIMIT_SOURCE_X, 4.0, LIMIT_SOURCE, -1, 2.5)
    draw.box("psdm", LIMIT_SOURCE_X - 0.125, LIMIT_Y - 0.125, LIMIT_SOURCE_X + 4.125, top + 0.125)
    draw.box("nwell", 2.3, LIMIT_Y - 0.2, LIMIT_SOURCE_X + 4.2, top + 0.2)
    draw.box("tap", 2.5, LIMIT_Y, 2.8, top)
    draw.box("nsdm", 2.375, LIMIT_Y - 0.125, 2.925, top + 0.125)
    draw.box("li", 2.5, LIMIT_Y, 2.8, top)
    draw.licons(2.565, LIMIT_Y + 0.1, 2.735, top - 0.1)
    draw.stack(2.65, centres[0], "li", "met4")
    draw.box("met4", VDD_X[0], centres[0] - 0.3, 2.84, centres[0] + 0.3)
    draw.pin("met1", "vbp_l", gate - 0.16, 0.0, gate + 0.16, 0.8)

    centres, top, gate = draw_limit_column(draw, LIMIT_SINK_X, 2.0, LIMIT_SINK, 1, 15.4)
    draw.box("nsdm", LIMIT_SINK_X - 0.125, LIMIT_Y - 0.125, LIMIT_SINK_X + 2.125, top + 0.125)
    draw.box("tap", 15.1, RING_STRAP - 0.4, 15.4, top)
    draw.box("psdm", 14.975, RING_STRAP - 0.525, 15.525, top + 0.125)
    draw.box("li", 15.1, RING_STRAP - 0.4, 15.4, top)
    draw.licons(15.165, RING_STRAP - 0.3, 15.335, top - 0.1)
    draw.stack(15.25, RING_STRAP, "li", "met3")
    draw.pin("met1", "vbn_l", gate - 0.16, 0.0, gate + 0.16, 0.8)

    # Run the limit outputs north to their buses
    for net, x in RISER.items():
        column = LIMIT_SINK if net in LIMIT_SINK else LIMIT_SOURCE
        draw.vline("met2", x, centres[column.index(net)], BUS[net], 0.4)


def draw_logic_cell(draw, x0, kind, pins):
    """One decode gate; returns its stubs as (x, net)."""
    gates, n_nets, p_nets = CELLS[kind]
    count = len(gates)
    stubs = []
    left, right = x0 + 0.155, x0 + 0.945 + 1.5 * count
    base = LOGIC_Y
    draw.box("diff", left, base + NFET[0], right, base + NFET[1])
    draw.box("diff", left, base + PFET[0], right, base + PFET[1])
    for k, name in enumerate(gates):
        gx = x0 + 1.3 + 1.5 * k
        draw.box("poly", gx - 0.075, base + NFET[0] - 0.13, gx + 0.075, base + PFET[1] + 0.13)
        draw.poly_contact(gx, base + PAD_Y)
        draw.stack(gx, base + PAD_Y, "li", "met2")
        stubs.append((gx, pins[name]))
    for k in range(count + 1):
        nx, px = x0 + 0.3 + 1.5 * k, x0 + 0.8 + 1.5 * k
        n_net, p_net = (pins.get(net, net) if net else None for net in (n_nets[k], p_nets[k]))
        if n_net:
            draw.box("licon", nx - 0.085, base + 1.025, nx + 0.085, base + 1.195)
            if n_net == "vss":
                draw.box("li", nx - 0.085, base + PTAP[0] + 0.01, nx + 0.085, base + NFET[1])
            else:
                draw.box("li", nx - 0.085, base + 0.945, nx + 0.085, base + PAD_Y + 0.165)
        if p_net:
            draw.licons(px - 0.085, base + PFET[0] + 0.1, px + 0.085, base + PFET[1] - 0.1)
            if p_net == "vdd":
                draw.box("li", px - 0.085, base + 2.80, px + 0.085, base + NTAP[1] - 0.01)
            else:
                draw.box("li", px - 0.085, base + PAD_Y - 0.165, px + 0.085, base + 3.48)
        if n_net not in (None, "vss") and n_net == p_net:
            draw.stack(nx, base + PAD_Y, "li", "met2")
            draw.stack(px, base + PAD_Y, "li", "met1")
            draw.hline("met1", nx, px, base + PAD_Y, 0.32)
            stubs.append((nx, n_net))
            continue
        if n_net not in (None, "vss"):
            draw.stack(nx, base + PAD_Y, "li", "met2")
            stubs.append((nx, n_net))
        if p_net not in (None, "vdd"):
            draw.stack(px, base + PAD_Y, "li", "met2")
            stubs.append((px, p_net))
    return stubs, 1.1 + 1.5 * count


def draw_logic(draw):
    """Decode row with its taps and rails; returns its stubs and right end."""
    x, stubs = LOGIC_X, []
    for kind, pins in LOGIC:
        cell_stubs, width = draw_logic_cell(draw, x, kind, pins)
        stubs += cell_stubs
        x += width
    right, base = x, LOGIC_Y

    # Draw rails, taps, wells and implants
    draw.box("met1", VSS_X[0], base + VSS_RAIL[0], right, base + VSS_RAIL[1])
    draw.box("met1", VDD_X[0], base + VDD_RAIL[0], right, base + VDD_RAIL[1])
    for tap in (PTAP, NTAP):
        draw.box("tap", LOGIC_X + 0.2, base + tap[0], right - 0.2, base + tap[1])
        draw.box("li", LOGIC_X + 0.2, base + tap[0] + 0.01, right - 0.2, base + tap[1] - 0.01)
        draw.licons(LOGIC_X + 0.3, base + tap[0], right - 0.3, base + tap[1])
        draw.mcons(LOGIC_X + 0.3, base + tap[0], right - 0.3, base + tap[1])
    draw.box("psdm", LOGIC_X, base, right, base + 0.70)
    draw.box("nsdm", LOGIC_X, base + 0.70, right, base + 1.445)
    draw.box("nwell", LOGIC_X - 0.2, base + NWELL[0], right + 0.2, base + NWELL[1])
    draw.box("psdm", LOGIC_X, base + 2.50, right, base + 3.73)
    draw.box("nsdm", LOGIC_X, base + 3.73, right, base + 4.42)
    draw.stack(sum(VSS_X) / 2, base + sum(VSS_RAIL) / 2, "met1", "met3")
    draw.stack(sum(VDD_X) / 2, base + sum(VDD_RAIL) / 2, "met1", "met4")
    draw.pin("met1", "vdd", LOGIC_X, base + VDD_RAIL[0], LOGIC_X + 2.0, base + VDD_RAIL[1])
    return stubs, right


def draw_channel(draw, stubs, drops, top):
    """One met3 track a net; stubs come down on met2, pins and switch gates meet it on met4."""
    ends = {net: [] for net in TRACKS}
    track_y = {net: LOGIC_Y - 1.2 - TRACK_PITCH * index for index, net in enumerate(TRACKS)}
    for x, net in stubs:
        y = track_y[net]
        draw.vline("met2", x, LOGIC_Y + PAD_Y, y, 0.32)
        draw.stack(x, y, "met2", "met3")
        ends[net].append(x)
    for net, x in drops.items():
        y = track_y[net]
        draw.vline("met4", x, SWITCH_TOP + 0.45, y, 0.38)
        draw.stack(x, y, "met3", "met4")
        ends[net].append(x)

    # Bring each control pin down on met4 beside its first gate
    taken = list(drops.values())
    for net in CONTROLS:
        x = min(ends[net]) - 0.25
        while any(abs(x - other) < 1.0 for other in taken):
            x -= 0.25
        taken.append(x)
        y = track_y[net]
        draw.vline("met4", x, y, top - 0.2, 0.4)
        draw.stack(x, y, "met3", "met4")
        draw.pin("met4", net, x - 0.2, top - 0.8, x + 0.2, top)
        ends[net].append(x)

    # Lay the tracks, bridging met2 pads that stand too close
    for net, xs in ends.items():
        xs.sort()
        draw.hline("met3", xs[0], max(xs[-1], xs[0] + 0.4), track_y[net], TRACK_WIDTH)
        stub_x = sorted(x for x, name in stubs if name == net)
        for a, b in zip(stub_x, stub_x[1:]):
            if b - a < 0.7:
                draw.hline("met2", a, b, track_y[net], 0.37)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tsense_sampler")
    draw = Drawing(layout, top)

    print("drawing capacitor array")
    ends = draw_array(draw)
    print("drawing resistor and current limits")
    draw_resistor(draw)
    draw_limits(draw)
    print("drawing plate switches")
    drops, buses = draw_switches(draw)
    print("drawing decode")
    stubs, right = draw_logic(draw)
    width = max(right + 0.5, VCM_X + 3.5)
    height = LOGIC_Y + NWELL[1]
    draw_buses(draw, buses, ends, width)
    draw_channel(draw, stubs, drops, height)

    # Run the supplies down the west edge
    draw.box("met3", VSS_X[0], 0.0, VSS_X[1], LOGIC_Y + VSS_RAIL[1])
    draw.box("met4", VDD_X[0], LIMIT_Y, VDD_X[1], LOGIC_Y + VDD_RAIL[1])
    draw.pin("met3", "vss", VSS_X[0], 0.0, VSS_X[1], 0.8)
    return layout, top


def main():
    layout, top = build()
    write(layout, top, OUTPUT)


if __name__ == "__main__":
    main()
