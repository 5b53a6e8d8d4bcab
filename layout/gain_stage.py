# ----------------------------------------------------------------------------
# gain_stage.py  Layout of the gain stage
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

OUT = "build/layout/gain_stage.gds"

cell = Drawing("gain_stage")

# ----------------------------------------------------------------------------
# Device sizes, as in the schematic
# ----------------------------------------------------------------------------
QUAD_NX = 8                   # XQHP1 XQHP2 XQHN1 XQHN2
LOW_NX  = 8                   # XQLP XQLN
TAIL_NX = 6                   # XQTH1 XQTH2 XQTLP XQTLN
LOAD    = ("4u", "36u")       # XRLP XRLN, rsil
COMMON  = ("6u", "22u")       # XRCM, rsil
DEGEN   = ("2u", "65u")       # XRE, rsil
TAIL    = ("8u", "151u")      # XRET, rsil
BIAS    = ("1u", "19u")       # XRBP XRBN, rppd
COUPLE  = ("45u", "45u")      # XCCP XCCN, cmim

# Neighbouring npn13G2 share 0.9 um of substrate ring, in a row and between
# rows (6.21 um row pitch).
RING = 0.9
ROW = [0.0, -6.21, -12.42, -18.63]


def pitch(nx):
    return cell.width("npn13G2", {"Nx": nx}) - RING


# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
QUAD, LOW, INNER = pitch(QUAD_NX) / 2, pitch(LOW_NX) / 2, pitch(TAIL_NX) / 2

# cross-coupled high-gain quad
qhp1 = cell.npn(QUAD_NX, -QUAD, ROW[0])
qhn1 = cell.npn(QUAD_NX, QUAD, ROW[0], mirror=True)
qhn2 = cell.npn(QUAD_NX, -QUAD, ROW[1])
qhp2 = cell.npn(QUAD_NX, QUAD, ROW[1], mirror=True)

# low-gain pair
qlp = cell.npn(LOW_NX, -LOW, ROW[2])
qln = cell.npn(LOW_NX, LOW, ROW[2], mirror=True)

# tails, low halves outside the high ones
qtlp = cell.npn(TAIL_NX, -3 * INNER, ROW[3])
qth1 = cell.npn(TAIL_NX, -INNER, ROW[3])
qth2 = cell.npn(TAIL_NX, INNER, ROW[3], mirror=True)
qtln = cell.npn(TAIL_NX, 3 * INNER, ROW[3], mirror=True)

# ----------------------------------------------------------------------------
# Resistors and coupling capacitors
# ----------------------------------------------------------------------------
# placement (um)
LOAD_Y  = 11        # load bodies' lower ends
DEGEN_Y = -25.5     # XRE, under the tails
TAIL_Y  = -37       # XRET, under XRE
TRUNK   = 20.5      # Metal4 base trunks, off the axis
BIAS_X  = 25        # base-bias resistors, off the axis
ENTRY_Y = 8         # top plates' way in to the trunks
MIM_X   = 32.1      # MIM edges, off the axis
MIM_Y   = -9.4      # MIM lower edges, above the low-gain emitter risers

rln = cell.resistor("rsil", *LOAD, -3, LOAD_Y)
rlp = cell.resistor("rsil", *LOAD, 3, LOAD_Y)
rcm = cell.resistor("rsil", *COMMON, 0, rln[1].top + 1.5)
re = cell.resistor("rsil", *DEGEN, 0, DEGEN_Y, turn=True)
ret = cell.resistor("rsil", *TAIL, 0, TAIL_Y, turn=True)
rbp = cell.resistor("rppd", *BIAS, -BIAS_X, ENTRY_Y + 0.8)
rbn = cell.resistor("rppd", *BIAS, BIAS_X, ENTRY_Y + 0.8)

half = float(COUPLE[0].rstrip("u")) / 2
ccp = cell.mim(*COUPLE, -MIM_X - half, MIM_Y)
ccn = cell.mim(*COUPLE, MIM_X + half, MIM_Y)

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
cell.rect(1, rln[1].left, rln[1].bottom, rlp[1].right, rcm[0].top)
cell.label(1, "VCC", rcm[1].center().x, rcm[1].center().y)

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
# Coupling, base bias and bases
# ----------------------------------------------------------------------------
# The bottom plate is the input, and the top plate leaves on TopMetal1 past
# the bottom plate's edge before it drops to the Metal4 base trunk.
for sign, mim, bias, near, far, low, text in ((-1, ccp, rbp, qhp1, qhp2, qlp, "INP"),
                                              (1, ccn, rbn, qhn1, qhn2, qln, "INN")):
    trunk, drop_x = TRUNK * sign, (MIM_X - 2.6) * sign
    cell.rect(6, mim["top"].center().x, ENTRY_Y - 0.82, drop_x, ENTRY_Y + 0.82)
    cell.stack(drop_x, ENTRY_Y, 4, 6)
    cell.hwire(4, drop_x, trunk, ENTRY_Y)
    cell.rect(1, bias[0].left, ENTRY_Y, bias[0].right, bias[0].top)
    cell.stack(bias[0].center().x, ENTRY_Y, 1, 4)
    cell.vwire(4, trunk, ENTRY_Y, ROW[2] - 1.9)
    for device in (near, low):
        stop = device["b"].left + 0.8 if sign < 0 else device["b"].right - 0.8
        cell.stack(trunk, device["b"].bottom - 0.64, 3, 4)
        cell.hwire(3, trunk, stop, device["b"].bottom - 0.64)
        cell.tap(device["b"], stop, device["b"].bottom - 0.64)
    drop, landing = ROW[1] - (1.9 if sign < 0 else 3.0), -6 * sign
    cell.stack(trunk, drop, 3, 4)
    cell.hwire(3, trunk, landing, drop)
    cell.tap(far["b"], landing, drop)
    cell.stack(bias[1].center().x, bias[1].top + 0.3, 1, 3)
    rim = mim["bottom"].left + 0.3 if sign < 0 else mim["bottom"].right - 0.3
    cell.label(5, text, rim, mim["bottom"].center().y)
cell.hwire(3, -BIAS_X + 0.5, BIAS_X - 0.5, rbp[1].top + 0.3)
cell.label(1, "VB", rbp[1].center().x, rbp[1].center().y)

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
    collector = tail["c"]
    cell.rect(2, device["e"].center().x, ROW[2] - 0.4, x - 0.4 * sign, ROW[2] + 0.4)
    cell.stack(x, ROW[2], 2, 3)
    cell.vwire(3, x, ROW[2], end.center().y)
    cell.rect(1, x, collector.bottom, collector.center().x, collector.top)
    cell.rect(1, x - 0.4 * sign, collector.bottom, x + 0.4 * sign, collector.top + 0.9)
    cell.stack(x, collector.top + 0.44, 1, 3)
    cell.stack(x, end.center().y, 1, 3)

# ----------------------------------------------------------------------------
# Tail bases
# ----------------------------------------------------------------------------
cell.rect(1, qth1["b"].right, qth1["b"].bottom, -qth1["b"].right, qth1["b"].top)
cell.label(1, "VBHI", 0, qth1["b"].center().y)
for device in (qtlp, qtln):
    x = device["b"].left + 0.8 if device is qtlp else device["b"].right - 0.8
    cell.tap(device["b"], x, device["b"].bottom - 0.64)
cell.hwire(3, qtlp["b"].left + 0.8, qtln["b"].right - 0.8, qtlp["b"].bottom - 0.64)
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
