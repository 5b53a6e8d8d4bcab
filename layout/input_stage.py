# ----------------------------------------------------------------------------
# input_stage.py  Layout of the input stage
# ----------------------------------------------------------------------------
import os

import pya

OUT = "build/layout/input_stage.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("input_stage")

METAL = [layout.layer(number, 0) for number in (8, 10, 30, 50)]
VIA = [layout.layer(number, 0) for number in (19, 29, 49)]
TEXT = {1: layout.layer(8, 25), 2: layout.layer(10, 25)}

# ----------------------------------------------------------------------------
# Drawing helpers (um)
# ----------------------------------------------------------------------------
def rect(level, x1, y1, x2, y2):
    top.shapes(METAL[level - 1]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(level, x1, x2, y, width=0.6):
    rect(level, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def vwire(level, x, y1, y2, width=0.6):
    rect(level, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


def vias(level, box):
    """Fill a box with cuts from Metal(level) to the metal above, 0.19 um at 0.41 um pitch."""
    columns = max(1, int((box.width() - 0.19) / 0.41) + 1)
    rows = max(1, int((box.height() - 0.19) / 0.41) + 1)
    x0 = box.center().x - (columns - 1) * 0.205
    y0 = box.center().y - (rows - 1) * 0.205
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * 0.41, y0 + row * 0.41
            top.shapes(VIA[level - 1]).insert(pya.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))


def stack(x, y, low, high):
    """Pads of 0.8 um on every metal from low to high, with 2 x 2 cuts between them."""
    pad = pya.DBox(x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    for level in range(low, high + 1):
        rect(level, pad.left, pad.bottom, pad.right, pad.top)
    for level in range(low, high):
        vias(level, pad.enlarged(-0.1, -0.1))


def tap(bar, x, y):
    """Metal1 from a device's pin bar to a stack at (x, y), then the stack up to Metal3."""
    rect(1, x - 0.4, y, x + 0.4, bar.center().y)
    stack(x, y, 1, 3)


def label(level, text, x, y):
    top.shapes(TEXT[level]).insert(pya.DText(text, x, y))


# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
def place(name, params, x, y, mirror=False, turn=False):
    """One PCell with its outline centred on x and its origin on y; returns its pin boxes."""
    cell = layout.create_cell(name, "SG13_dev", params)
    # mirror about the vertical axis: flip y, then turn half a circle
    trans = pya.DCplxTrans(1, 180 if mirror else 90 if turn else 0, mirror, 0, 0)
    box = cell.dbbox().transformed(trans)
    trans = pya.DCplxTrans(x - box.center().x, y) * trans
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    pins = {}
    for level, number in ((1, 8), (2, 10)):
        shapes = cell.begin_shapes_rec(layout.layer(number, 2))
        pins[level] = [shape.shape().dbbox().transformed(shape.dtrans()).transformed(trans) for shape in shapes.each()]
    return pins


def npn(nx, x, y, mirror=False):
    """npn13G2 on a row at y: collector bar above the emitter, base bar below."""
    pins = place("npn13G2", {"Nx": nx}, x, y, mirror)
    base, collector = sorted(pins[1], key=lambda box: box.center().y)
    return {"c": collector, "b": base, "e": pins[2][0]}


def resistor(kind, w, l, x, y, turn=False):
    """Resistor centred on x, body from y up; pins ordered bottom to top, or left to right when turned."""
    pins = place(kind, {"w": w, "l": l}, x, y, turn=turn)
    return sorted(pins[1], key=lambda box: (box.center().x, box.center().y) if turn else box.center().y)


# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
# Neighbours share their substrate ring: 28.0 um pitch at Nx=13, 22.45 um at
# Nx=10 and 6.21 um between rows.
ROW = [0.0, -6.21, -12.42, -18.63]
QUAD, HALF, TAIL = 14.0, 11.225, 33.675

# cross-coupled high-gain quad
qhp1 = npn(13, -QUAD, ROW[0])
qhn1 = npn(13, QUAD, ROW[0], mirror=True)
qhn2 = npn(13, -QUAD, ROW[1])
qhp2 = npn(13, QUAD, ROW[1], mirror=True)

# low-gain pair
qlp = npn(10, -HALF, ROW[2])
qln = npn(10, HALF, ROW[2], mirror=True)

# tails, low halves outside the high ones
qtlp = npn(10, -TAIL, ROW[3])
qth1 = npn(10, -HALF, ROW[3])
qth2 = npn(10, HALF, ROW[3], mirror=True)
qtln = npn(10, TAIL, ROW[3], mirror=True)

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
rtp = resistor("rppd", "10u", "2.6u", -25, 5.5)
rtn = resistor("rppd", "10u", "2.6u", 25, 5.5)
rln = resistor("rsil", "4u", "27u", -3, 11)
rlp = resistor("rsil", "4u", "27u", 3, 11)
rcm = resistor("rsil", "8u", "22u", 0, 39.5, turn=True)
re = resistor("rsil", "1u", "56u", 0, -24.2, turn=True)
ret = resistor("rsil", "10u", "113u", 0, -36, turn=True)

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
# VTOP joins both load tops to the right end of the common resistor
rect(1, rln[1].left, rln[1].bottom, rcm[1].right, rln[1].top + 0.3)
rect(1, rcm[1].left, rln[1].bottom, rcm[1].right, rcm[1].bottom + 0.5)
label(1, "VCC", rcm[0].center().x, rcm[0].center().y)

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# Each output drops on Metal4 from its load onto the collectors below it. In
# the second quad row the collectors sit on the far side, so each output
# crosses on Metal3 at its own height.
CROSS_HIGH, CROSS_LOW = 3.0, 1.9
for sign, load, near, far, low, text in ((-1, rln, qhp1, qhp2, qlp, "OUTN"), (1, rlp, qhn1, qhn2, qln, "OUTP")):
    x, bottom = 3 * sign, load[0].bottom - 0.3
    rect(1, x - 0.4, bottom, x + 0.4, load[0].top)
    stack(x, bottom, 1, 4)
    vwire(4, x, bottom, ROW[2] + 1.9)
    for device in (near, low):
        rect(1, x - 0.4, device["c"].bottom, x + 0.4, device["c"].top + 0.9)
        stack(x, device["c"].top + 0.44, 1, 4)
    rise = CROSS_LOW if sign < 0 else CROSS_HIGH
    landing = -7 * sign
    stack(x, ROW[1] + rise, 3, 4)
    hwire(3, x, landing, ROW[1] + rise)
    tap(far["c"], landing, ROW[1] + rise)
    label(1, text, x, load[0].center().y)

# ----------------------------------------------------------------------------
# Inputs and termination
# ----------------------------------------------------------------------------
for sign, term, near, far, low, text in ((-1, rtp, qhp1, qhp2, qlp, "INP"), (1, rtn, qhn1, qhn2, qln, "INN")):
    x = 24 * sign
    stack(x, term[0].bottom - 0.3, 1, 4)
    vwire(4, x, term[0].bottom - 0.3, ROW[2] - 1.9)
    for device, stop in ((near, 19), (low, 16)):
        stack(x, device["b"].bottom - 0.64, 3, 4)
        hwire(3, x, stop * sign, device["b"].bottom - 0.64)
        tap(device["b"], stop * sign, device["b"].bottom - 0.64)
    drop = ROW[1] - (1.9 if sign < 0 else 3.0)
    stack(x, drop, 3, 4)
    hwire(3, x, -6 * sign, drop)
    tap(far["b"], -6 * sign, drop)
    stack(x, term[1].top + 0.3, 1, 3)
    label(1, text, term[0].center().x, term[0].center().y)
hwire(3, -24, 24, rtp[1].top + 0.3)
label(1, "VB", rtp[1].center().x, rtp[1].center().y)

# ----------------------------------------------------------------------------
# Common emitter of the quad
# ----------------------------------------------------------------------------
for row in (qhp1, qhn2):
    rect(2, row["e"].left, row["e"].bottom, -row["e"].left, row["e"].top)
rect(2, -0.5, qhp1["e"].top, 0.5, qth1["c"].bottom)
rect(1, qth1["c"].right, qth1["c"].bottom, -qth1["c"].right, qth1["c"].top)
vias(1, pya.DBox(-0.5, qth1["c"].bottom, 0.5, qth1["c"].top))

# ----------------------------------------------------------------------------
# Low-gain emitters and their resistor
# ----------------------------------------------------------------------------
for sign, device, tail, end in ((-1, qlp, qtlp, re[0]), (1, qln, qtln, re[1])):
    x = end.center().x + 0.3 * sign
    rect(2, device["e"].center().x, ROW[2] - 0.4, x - 0.4 * sign, ROW[2] + 0.4)
    stack(x, ROW[2], 2, 3)
    vwire(3, x, ROW[2], end.center().y)
    rect(1, x - 0.4 * sign, tail["c"].bottom, x + 0.4 * sign, tail["c"].top + 0.9)
    stack(x, tail["c"].top + 0.44, 1, 3)
    stack(x, end.center().y, 1, 3)

# ----------------------------------------------------------------------------
# Tail bases
# ----------------------------------------------------------------------------
rect(1, qth1["b"].right, qth1["b"].bottom, -qth1["b"].right, qth1["b"].top)
label(1, "VBHI", 0, qth1["b"].center().y)
for x, device in ((-26, qtlp), (26, qtln)):
    tap(device["b"], x, device["b"].bottom - 0.64)
hwire(3, -26, 26, qtlp["b"].bottom - 0.64)
label(1, "VBLO", qtlp["b"].left + 1, qtlp["b"].center().y)

# ----------------------------------------------------------------------------
# Tail emitters and ground
# ----------------------------------------------------------------------------
strip = qtlp["e"]
rect(2, ret[0].left - 0.9, strip.bottom, -strip.left, strip.top)
rect(2, ret[0].left - 0.9, ret[0].bottom + 1, ret[0].left - 0.1, strip.top)
rect(1, ret[0].left - 0.9, ret[0].bottom + 1, ret[0].right, ret[0].top - 1)
vias(1, pya.DBox(ret[0].left - 0.8, ret[0].bottom + 1.1, ret[0].left - 0.2, ret[0].top - 1.1))

rect(1, ret[1].left, ret[1].bottom, ret[1].right + 2.6, ret[1].top)
for y in (ret[1].bottom + 1, ret[1].center().y - 0.5, ret[1].top - 2):
    substrate = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(pya.DCellInstArray(substrate.cell_index(), pya.DTrans(ret[1].right + 1.4, y)))
label(1, "GND", ret[1].right + 1.9, ret[1].center().y)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
