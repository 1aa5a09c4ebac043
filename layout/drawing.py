# Layout drawing helpers

import struct
import zlib

import klayout.db as db

# SKY130 drawing and pin layers (GDS layer, datatype) that the drawn cells use
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}


def nm(value):
    """um to database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, layout, cell, layers, pins):
        self.layout, self.cell = layout, cell
        self.layers, self.pins = layers, pins

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*self.layers[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin=0.0):
        """Centred array of square cuts, margin inside the box."""
        index = self.layout.layer(*self.layers[layer])
        low_x, low_y, high_x, high_y = (nm(value) for value in (x1 + margin, y1 + margin, x2 - margin, y2 - margin))
        size, space = nm(size), nm(space)
        columns = max(1, (high_x - low_x + space) // (size + space))
        rows = max(1, (high_y - low_y + space) // (size + space))
        left = (low_x + high_x - columns * size - (columns - 1) * space) // 10 * 5
        bottom = (low_y + high_y - rows * size - (rows - 1) * space) // 10 * 5
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.cell.shapes(index).insert(db.Box(x, y, x + size, y + size))

    def licons(self, x1, y1, x2, y2):
        self.cuts("licon", x1, y1, x2, y2, 0.17, 0.17)

    def mcons(self, x1, y1, x2, y2):
        """mcons that a met1 box of the same size encloses by 0.06."""
        self.cuts("mcon", x1, y1, x2, y2, 0.17, 0.19, 0.06)

    def pin(self, layer, name, x1, y1, x2, y2):
        index = self.layout.layer(*self.pins[layer])
        self.cell.shapes(index).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        self.cell.shapes(index).insert(db.Text(name, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))


def write(layout, cell, path):
    """Write the layout as GDS and report the cell's size."""
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    box = cell.dbbox()
    print(f"wrote {path} ({box.width():.2f} x {box.height():.2f} um)")


def with_note(png, note):
    """The PNG with a tEXt chunk after its header, so that the file names its generator."""
    body = b"Comment\0" + note.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 4 + 4 + 13 + 4
    return png[:header_end] + chunk + png[header_end:]
