# ----------------------------------------------------------------------------
# draw.py  Drawing helpers of the layout scripts
# ----------------------------------------------------------------------------
import os

import pya

# Metal1 to Metal5, then TopMetal1 as level 6
METALS = (8, 10, 30, 50, 67, 126)
CUTS   = (19, 29, 49, 66, 125)

# cut size, cut pitch and stacked pad of each level (um)
CUT_SIZE  = (0.19, 0.19, 0.19, 0.19, 0.42)
CUT_PITCH = (0.41, 0.41, 0.41, 0.41, 0.84)
PAD       = (0.8, 0.8, 0.8, 0.8, 0.8, 1.64)

# MIM plates of the cmim PCell, which carries no pin shapes
MIM_BOTTOM, MIM_TOP = (67, 0), (126, 0)


class Drawing:
    """One top cell in um, with kit PCells from SG13_dev placed in it."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def shapes(self, number, datatype=0):
        return self.top.shapes(self.layout.layer(number, datatype))

    # ------------------------------------------------------------------------
    # Metal
    # ------------------------------------------------------------------------
    def rect(self, level, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.shapes(METALS[level - 1]).insert(box)

    def hwire(self, level, x1, x2, y, width=0.6):
        """Wire from x1 to x2, running half its width past both ends."""
        x1, x2 = min(x1, x2), max(x1, x2)
        self.rect(level, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)

    def vwire(self, level, x, y1, y2, width=0.6):
        y1, y2 = min(y1, y2), max(y1, y2)
        self.rect(level, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)

    def vias(self, level, x1, y1, x2, y2):
        """Fill a box with cuts from Metal(level) to the metal above, centred in it."""
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        size, pitch = CUT_SIZE[level - 1], CUT_PITCH[level - 1]
        # the small margin keeps a 0.6 um box at two cuts despite rounding
        columns = max(1, int((box.width() - size) / pitch + 1e-6) + 1)
        rows = max(1, int((box.height() - size) / pitch + 1e-6) + 1)
        x0 = box.center().x - (columns - 1) * pitch / 2
        y0 = box.center().y - (rows - 1) * pitch / 2
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                cut = pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
                self.shapes(CUTS[level - 1]).insert(cut)

    def stack(self, x, y, low, high):
        """A pad on every metal from low to high, with cuts between them."""
        for level in range(low, high + 1):
            half = PAD[level - 1] / 2
            self.rect(level, x - half, y - half, x + half, y + half)
        for level in range(low, high):
            half = PAD[level - 1] / 2 - 0.1
            self.vias(level, x - half, y - half, x + half, y + half)

    def tap(self, bar, x, y):
        """Metal1 from a device's pin bar to a stack at (x, y), then the stack up to Metal3."""
        self.rect(1, x - 0.4, y, x + 0.4, bar.center().y)
        self.stack(x, y, 1, 3)

    def label(self, level, text, x, y):
        self.shapes(METALS[level - 1], 25).insert(pya.DText(text, x, y))

    # ------------------------------------------------------------------------
    # Kit devices
    # ------------------------------------------------------------------------
    def place(self, name, params, x, y, mirror=False, turn=False, layers=((1, 8, 2), (2, 10, 2))):
        """One PCell with its outline centred on x and its origin on y.

        Returns the boxes of each (key, number, datatype) in layers, placed,
        which are the pin shapes unless other layers are asked for.
        """
        cell = self.layout.create_cell(name, "SG13_dev", params)
        # mirror about the vertical axis: flip y, then turn half a circle
        trans = pya.DCplxTrans(1, 180 if mirror else 90 if turn else 0, mirror, 0, 0)
        box = cell.dbbox().transformed(trans)
        trans = pya.DCplxTrans(x - box.center().x, y) * trans
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        pins = {}
        for key, number, datatype in layers:
            shapes = cell.begin_shapes_rec(self.layout.layer(number, datatype))
            pins[key] = [shape.shape().dbbox().transformed(shape.dtrans()).transformed(trans)
                         for shape in shapes.each()]
        return pins

    def width(self, name, params):
        """Outline width of a PCell, which place() will reuse."""
        return self.layout.create_cell(name, "SG13_dev", params).dbbox().width()

    def npn(self, nx, x, y, mirror=False):
        """npn13G2 on a row at y: collector bar above the emitter, base bar below."""
        pins = self.place("npn13G2", {"Nx": nx}, x, y, mirror)
        base, collector = sorted(pins[1], key=lambda box: box.center().y)
        return {"c": collector, "b": base, "e": pins[2][0]}

    def resistor(self, kind, w, l, x, y, turn=False):
        """Resistor centred on x, body from y up; pins bottom to top, or left to right when turned."""
        pins = self.place(kind, {"w": w, "l": l}, x, y, turn=turn)
        return sorted(pins[1], key=lambda box: (box.center().x, box.center().y) if turn else box.center().y)

    def mim(self, w, l, x, y):
        """cmim centred on x with the MIM's lower edge on y; returns both plates."""
        plates = self.place("cmim", {"w": w, "l": l}, x, y,
                            layers=(("bottom", *MIM_BOTTOM), ("top", *MIM_TOP)))
        return {key: boxes[0] for key, boxes in plates.items()}

    def substrate(self, x, y):
        """ptap1 of 1 um with its lower left corner at (x, y)."""
        tie = self.layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
        self.top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(x, y)))

    def write(self, path):
        # PCell variants asked for by width() and never placed
        spare = [cell.cell_index() for cell in self.layout.top_cells() if cell.cell_index() != self.top.cell_index()]
        for index in spare:
            self.layout.delete_cell(index)
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
