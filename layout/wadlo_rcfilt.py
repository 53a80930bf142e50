"""RC filter: R_S folded under the four filter capacitors, R_F and the bypass switches below them."""

import math

import kit
from kit import CONT, EXTBLOCK, GATPOLY, METAL1, METAL2, METAL3, METAL5, NSD, NWELL, PSD, THICKGATEOX, TOPMETAL1
from rows import Block

SALBLOCK = (28, 0)

block = Block("wadlo_rcfilt")


def via(bottom, top, x, y, columns=2, rows=2):
    block.add(kit.via_stack(bottom, top, columns, rows), x, y)


def gate_contact(x0, x1, y):
    """Poly pad above a gate ending at y, with its contact and a Metal1 pad; returns the pad's centre."""
    cx = (x0 + x1) / 2
    block.box(GATPOLY, x0, y - 0.2, x1, y + 0.6)
    block.box(CONT, cx - 0.08, y + 0.22, cx + 0.08, y + 0.38)
    block.box(METAL1, cx - 0.16, y + 0.14, cx + 0.16, y + 0.46)
    return cx, y + 0.3


# R_S: eight rhigh devices of sixteen stripes at a 1 um pitch, chained by Metal1 at the bottom
DEVICES = 8
STRIPES = 16
PITCH = 1.0
LENGTH = 125.94
DEVICE_PITCH = STRIPES * PITCH
resistor = kit.device("rhigh", w="0.5u", l=f"{LENGTH}u", b=STRIPES - 1, ps=f"{PITCH - 0.5}u")
for i in range(DEVICES):
    block.add(resistor, i * DEVICE_PITCH, 0)
# The devices sit one stripe pitch apart, closer than their implants' and blocks' spacing rules
# allow, so these are drawn as one area over all of them (SalBlock clear of the contact heads).
ARRAY_RIGHT = (DEVICES * STRIPES - 1) * PITCH + 0.5
_, _, _, SAL_TOP = kit.extent(resistor, SALBLOCK)
_, IMPLANT_BOTTOM, _, IMPLANT_TOP = kit.extent(resistor, PSD)
_, BLOCK_BOTTOM, _, _ = kit.extent(resistor, EXTBLOCK)
block.box(SALBLOCK, -0.2, 0, ARRAY_RIGHT + 0.2, SAL_TOP)
block.box(EXTBLOCK, -0.2, BLOCK_BOTTOM, ARRAY_RIGHT + 0.2, SAL_TOP)
block.box(NSD, -0.18, IMPLANT_BOTTOM, ARRAY_RIGHT + 0.18, IMPLANT_TOP)
block.box(PSD, -0.18, IMPLANT_BOTTOM, ARRAY_RIGHT + 0.18, IMPLANT_TOP)
for i in range(1, DEVICES):
    x = i * DEVICE_PITCH
    block.box(METAL1, x - PITCH + 0.02, -0.41, x + 0.48, -0.15)
MID_X = 0.25
OUT_X = ARRAY_RIGHT - 0.25

# filter capacitor, 2 x 2 cmim over R_S
CAP = 65.0
CAP_PITCH = 68.0
X0 = ARRAY_RIGHT / 2 - (CAP + CAP_PITCH) / 2
Y0 = -3.0
capacitor = kit.device("cmim", w=f"{CAP}u", l=f"{CAP}u")
for column in range(2):
    for row in range(2):
        block.add(capacitor, X0 + column * CAP_PITCH, Y0 + row * CAP_PITCH)
BLOCK_TOP = Y0 + CAP_PITCH + CAP + 0.6

# rows of the strip below
Y_MID = -7.0
Y_OUT = -9.5
Y_BOTTOM = -27.0
RAIL = 3.0
LEFT = X0 - 0.6 - RAIL
RIGHT = X0 + CAP_PITCH + CAP + 0.6 + RAIL

# VSS: side rails with the bottom plates, bottom rail, substrate ties
for x_rail, x_plate in ((LEFT, X0 + 0.4), (RIGHT - RAIL, X0 + CAP_PITCH + CAP - 0.4)):
    block.box(METAL1, x_rail, Y_BOTTOM, x_rail + RAIL, BLOCK_TOP)
    block.box(METAL2, x_rail, Y_BOTTOM, x_rail + RAIL, BLOCK_TOP)
    for row in range(2):
        y_cap = Y0 + row * CAP_PITCH
        block.box(METAL5, min(x_rail, x_plate), y_cap - 0.6, max(x_rail + RAIL, x_plate), y_cap + CAP + 0.6)
        for offset in (-0.8, 0.8):
            via("Metal1", "Metal5", x_rail + RAIL / 2 + offset, y_cap + CAP / 2, 2, 120)
    tie = kit.device("ptap1", w="0.78u", l="60u")
    for row in range(2):
        block.add(tie, x_rail + RAIL / 2 - 0.39, Y0 + row * CAP_PITCH + CAP / 2 - 30)
block.box(METAL1, LEFT, Y_BOTTOM, RIGHT, Y_BOTTOM + 2.0)
bottom_tie = kit.device("ptap1", w="30u", l="0.78u")
for x in (LEFT + 4, 60.0, RIGHT - 34):
    block.add(bottom_tie, x, Y_BOTTOM + 0.61)

# OUT: top plates joined by TopMetal1 across the middle gap, down to the strip
GAP_X = X0 + CAP + (CAP_PITCH - CAP) / 2
block.box(TOPMETAL1, GAP_X - 5, Y_OUT - 0.82, GAP_X + 5, Y0 + CAP_PITCH + CAP / 2)
via("Metal1", "TopMetal1", GAP_X, Y_OUT)
block.box(METAL2, 42.6, Y_OUT - 0.3, OUT_X + 0.35, Y_OUT + 0.3)
block.box(METAL1, OUT_X - 0.23, -0.41, OUT_X + 0.23, Y_OUT)
via("Metal1", "Metal2", OUT_X, Y_OUT)

# MID bus from the first segment
block.box(METAL2, MID_X - 0.35, Y_MID - 0.3, 46.5, Y_MID + 0.3)
block.box(METAL1, MID_X - 0.23, -0.41, MID_X + 0.23, Y_MID)
via("Metal1", "Metal2", MID_X, Y_MID)

# R_F, rppd laid along x: IN at the left end, MID at the right
RF_X = 20.0
RF_Y = -12.0
block.add(kit.device("rppd", w="0.5u", l="15u"), RF_X, RF_Y, rotation=math.pi / 2)
rf_mid = RF_X + 0.28
rf_in = RF_X - 15.28
block.box(METAL1, rf_mid - 0.15, RF_Y - 0.5, rf_mid + 0.15, Y_MID)
via("Metal1", "Metal2", rf_mid, Y_MID)
block.box(METAL1, rf_in - 0.15, RF_Y - 0.5, rf_in + 0.15, RF_Y + 0.5)
block.box(METAL1, rf_in - 0.15, -15.0, rf_in + 0.15, RF_Y - 0.5)
via("Metal1", "Metal2", rf_in, -15.0)
block.box(METAL2, rf_in - 0.35, Y_BOTTOM, rf_in + 0.35, -15.0)

# PMOS bypass: gates joined above, MID in the middle finger, OUT on the outer two
PX, PY = 40.0, -19.0
block.add(kit.device("pmosHV", w="10u", l="0.4u", ng=2), PX, PY)
block.box(GATPOLY, PX + 0.34, PY + 5.1, PX + 1.52, PY + 5.7)
block.box(CONT, PX + 0.85, PY + 5.4, PX + 1.01, PY + 5.56)
block.box(METAL1, PX + 0.77, PY + 5.32, PX + 1.09, PY + 5.64)
via("Metal1", "Metal2", PX + 0.93, PY + 5.9)
block.box(METAL2, PX + 0.58, PY + 5.6, 44.8, PY + 6.2)
block.box(METAL2, 44.2, Y_BOTTOM, 44.8, PY + 6.2)
block.box(METAL1, PX + 0.85, PY - 1.2, PX + 1.01, PY)
via("Metal1", "Metal3", PX + 0.93, PY - 1.5)
block.box(METAL3, PX + 0.68, PY - 1.8, PX + 1.18, Y_MID)
via("Metal2", "Metal3", PX + 0.93, Y_MID)
for x in (PX + 0.07, PX + 1.63):
    block.box(METAL1, x, PY - 2.9, x + 0.16, PY)
block.box(METAL1, PX + 0.07, PY - 2.9, 43.25, PY - 2.6)
via("Metal1", "Metal3", 42.9, PY - 2.75)
block.box(METAL3, 42.65, PY - 3.05, 43.15, Y_OUT)
via("Metal2", "Metal3", 42.9, Y_OUT)

# its well on IN
NX, NY = 37.5, -18.0
block.add(kit.device("ntap1", w="1u", l="3u"), NX, NY)
block.box(NWELL, NX - 0.7, PY - 0.7, PX + 2.6, PY + 5.7)
via("Metal1", "Metal2", NX + 0.5, NY + 1.5)
block.box(METAL2, NX + 0.2, -24.0, NX + 0.8, NY + 1.8)
block.box(METAL2, rf_in - 0.35, -24.3, NX + 0.8, -23.7)

# NMOS bypass, minimum: MID on the left, OUT on the right
MX, MY = 46.0, -17.0
block.add(kit.device("nmosHV", w="0.5u", l="0.45u", ng=1), MX, MY)
gx, gy = gate_contact(MX + 0.34, MX + 0.79, MY + 0.5)
via("Metal1", "Metal2", gx, gy + 0.45)
block.box(METAL2, gx - 0.35, gy + 0.15, 50.8, gy + 0.75)
block.box(METAL2, 50.2, Y_BOTTOM, 50.8, gy + 0.75)
block.box(METAL1, MX + 0.07, MY - 1.2, MX + 0.23, MY)
via("Metal1", "Metal3", MX + 0.15, MY - 1.5)
block.box(METAL3, MX - 0.1, MY - 1.8, MX + 0.4, Y_MID)
via("Metal2", "Metal3", MX + 0.15, Y_MID)
block.box(METAL1, MX + 0.9, MY - 2.9, MX + 1.06, MY)
via("Metal1", "Metal3", MX + 0.98, MY - 3.2)
block.box(METAL3, MX + 0.73, MY - 3.5, MX + 1.23, Y_OUT)
via("Metal2", "Metal3", MX + 0.98, Y_OUT)

# its substrate tie, to the bottom rail
TX, TY = 48.6, -18.0
block.add(kit.device("ptap1", w="0.78u", l="3u"), TX, TY)
block.box(METAL1, TX + 0.14, Y_BOTTOM + 1.0, TX + 0.64, TY + 1.0)

# one thick-oxide area over the switches and their ties
block.box(THICKGATEOX, NX - 1.0, PY - 1.0, TX + 1.2, PY + 6.0)

# ports
kit.pin(block.top, METAL2, "IN", rf_in - 0.35, Y_BOTTOM, rf_in + 0.35, Y_BOTTOM + 1.0)
kit.pin(block.top, METAL2, "FASTB", 44.2, Y_BOTTOM, 44.8, Y_BOTTOM + 1.0)
kit.pin(block.top, METAL2, "FAST", 50.2, Y_BOTTOM, 50.8, Y_BOTTOM + 1.0)
kit.pin(block.top, METAL2, "OUT", OUT_X - 2.0, Y_OUT - 0.3, OUT_X - 1.0, Y_OUT + 0.3)
kit.pin(block.top, METAL1, "VSS", LEFT, Y_BOTTOM, LEFT + RAIL, Y_BOTTOM + 2.0)

block.write()
