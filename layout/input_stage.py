# ----------------------------------------------------------------------------
# input_stage.py  Layout of the input stage
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

OUT = "build/layout/input_stage.gds"

cell = Drawing("input_stage")

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
# Neighbours share their substrate ring: 28.0 um pitch at Nx=13, 22.45 um at
# Nx=10 and 6.21 um between rows.
ROW = [0.0, -6.21, -12.42, -18.63]
QUAD, HALF, TAIL = 14.0, 11.225, 33.675

# cross-coupled high-gain quad
qhp1 = cell.npn(13, -QUAD, ROW[0])
qhn1 = cell.npn(13, QUAD, ROW[0], mirror=True)
qhn2 = cell.npn(13, -QUAD, ROW[1])
qhp2 = cell.npn(13, QUAD, ROW[1], mirror=True)

# low-gain pair
qlp = cell.npn(10, -HALF, ROW[2])
qln = cell.npn(10, HALF, ROW[2], mirror=True)

# tails, low halves outside the high ones
qtlp = cell.npn(10, -TAIL, ROW[3])
qth1 = cell.npn(10, -HALF, ROW[3])
qth2 = cell.npn(10, HALF, ROW[3], mirror=True)
qtln = cell.npn(10, TAIL, ROW[3], mirror=True)

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
rtp = cell.resistor("rppd", "10u", "2.6u", -25, 5.5)
rtn = cell.resistor("rppd", "10u", "2.6u", 25, 5.5)
rln = cell.resistor("rsil", "4u", "27u", -3, 11)
rlp = cell.resistor("rsil", "4u", "27u", 3, 11)
rcm = cell.resistor("rsil", "8u", "22u", 0, 39.5, turn=True)
re = cell.resistor("rsil", "1u", "56u", 0, -24.2, turn=True)
ret = cell.resistor("rsil", "10u", "113u", 0, -36, turn=True)

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
# VTOP joins both load tops to the right end of the common resistor
cell.rect(1, rln[1].left, rln[1].bottom, rcm[1].right, rln[1].top + 0.3)
cell.rect(1, rcm[1].left, rln[1].bottom, rcm[1].right, rcm[1].bottom + 0.5)
cell.label(1, "VCC", rcm[0].center().x, rcm[0].center().y)

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# Each output drops on Metal4 from its load onto the collectors below it. In
# the second quad row the collectors sit on the far side, so each output
# crosses on Metal3 at its own height.
CROSS_HIGH, CROSS_LOW = 3.0, 1.9
for sign, load, near, far, low, text in ((-1, rln, qhp1, qhp2, qlp, "OUTN"), (1, rlp, qhn1, qhn2, qln, "OUTP")):
    x, bottom = 3 * sign, load[0].bottom - 0.3
    cell.rect(1, x - 0.4, bottom, x + 0.4, load[0].top)
    cell.stack(x, bottom, 1, 4)
    cell.vwire(4, x, bottom, ROW[2] + 1.9)
    for device in (near, low):
        cell.rect(1, x - 0.4, device["c"].bottom, x + 0.4, device["c"].top + 0.9)
        cell.stack(x, device["c"].top + 0.44, 1, 4)
    rise = CROSS_LOW if sign < 0 else CROSS_HIGH
    landing = -7 * sign
    cell.stack(x, ROW[1] + rise, 3, 4)
    cell.hwire(3, x, landing, ROW[1] + rise)
    cell.tap(far["c"], landing, ROW[1] + rise)
    cell.label(1, text, x, load[0].center().y)

# ----------------------------------------------------------------------------
# Inputs and termination
# ----------------------------------------------------------------------------
for sign, term, near, far, low, text in ((-1, rtp, qhp1, qhp2, qlp, "INP"), (1, rtn, qhn1, qhn2, qln, "INN")):
    x = 24 * sign
    cell.stack(x, term[0].bottom - 0.3, 1, 4)
    cell.vwire(4, x, term[0].bottom - 0.3, ROW[2] - 1.9)
    for device, stop in ((near, 19), (low, 16)):
        cell.stack(x, device["b"].bottom - 0.64, 3, 4)
        cell.hwire(3, x, stop * sign, device["b"].bottom - 0.64)
        cell.tap(device["b"], stop * sign, device["b"].bottom - 0.64)
    drop = ROW[1] - (1.9 if sign < 0 else 3.0)
    cell.stack(x, drop, 3, 4)
    cell.hwire(3, x, -6 * sign, drop)
    cell.tap(far["b"], -6 * sign, drop)
    cell.stack(x, term[1].top + 0.3, 1, 3)
    cell.label(1, text, term[0].center().x, term[0].center().y)
cell.hwire(3, -24, 24, rtp[1].top + 0.3)
cell.label(1, "VB", rtp[1].center().x, rtp[1].center().y)

# ----------------------------------------------------------------------------
# Common emitter of the quad
# ----------------------------------------------------------------------------
for row in (qhp1, qhn2):
    cell.rect(2, row["e"].left, row["e"].bottom, -row["e"].left, row["e"].top)
cell.rect(2, -0.5, qhp1["e"].top, 0.5, qth1["c"].bottom)
cell.rect(1, qth1["c"].right, qth1["c"].bottom, -qth1["c"].right, qth1["c"].top)
cell.vias(1, -0.5, qth1["c"].bottom, 0.5, qth1["c"].top)

# ----------------------------------------------------------------------------
# Low-gain emitters and their resistor
# ----------------------------------------------------------------------------
for sign, device, tail, end in ((-1, qlp, qtlp, re[0]), (1, qln, qtln, re[1])):
    x = end.center().x + 0.3 * sign
    cell.rect(2, device["e"].center().x, ROW[2] - 0.4, x - 0.4 * sign, ROW[2] + 0.4)
    cell.stack(x, ROW[2], 2, 3)
    cell.vwire(3, x, ROW[2], end.center().y)
    cell.rect(1, x - 0.4 * sign, tail["c"].bottom, x + 0.4 * sign, tail["c"].top + 0.9)
    cell.stack(x, tail["c"].top + 0.44, 1, 3)
    cell.stack(x, end.center().y, 1, 3)

# ----------------------------------------------------------------------------
# Tail bases
# ----------------------------------------------------------------------------
cell.rect(1, qth1["b"].right, qth1["b"].bottom, -qth1["b"].right, qth1["b"].top)
cell.label(1, "VBHI", 0, qth1["b"].center().y)
for x, device in ((-26, qtlp), (26, qtln)):
    cell.tap(device["b"], x, device["b"].bottom - 0.64)
cell.hwire(3, -26, 26, qtlp["b"].bottom - 0.64)
cell.label(1, "VBLO", qtlp["b"].left + 1, qtlp["b"].center().y)

# ----------------------------------------------------------------------------
# Tail emitters and ground
# ----------------------------------------------------------------------------
strip = qtlp["e"]
cell.rect(2, ret[0].left - 0.9, strip.bottom, -strip.left, strip.top)
cell.rect(2, ret[0].left - 0.9, ret[0].bottom + 1, ret[0].left - 0.1, strip.top)
cell.rect(1, ret[0].left - 0.9, ret[0].bottom + 1, ret[0].right, ret[0].top - 1)
cell.vias(1, ret[0].left - 0.8, ret[0].bottom + 1.1, ret[0].left - 0.2, ret[0].top - 1.1)

cell.rect(1, ret[1].left, ret[1].bottom, ret[1].right + 2.6, ret[1].top)
for y in (ret[1].bottom + 1, ret[1].center().y - 0.5, ret[1].top - 2):
    cell.substrate(ret[1].right + 1.4, y)
cell.label(1, "GND", ret[1].right + 1.9, ret[1].center().y)

cell.write(OUT)
