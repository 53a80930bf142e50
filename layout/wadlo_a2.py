"""wadlo_a2: fast Class AB OTA at the pass gate."""

import kit
from rows import TRACK_PITCH, Block, Row

# Each net's tracks meet on one vertical Metal3 column in the channel between the transistor rows
# (left) and the resistors (right).
block = Block("wadlo_a2")
SALBLOCK = (28, 0)
STRIPE_LENGTH = 73.88
STRIPE_SPACE = 0.7


def nmos_dummy(finger, length):
    return ("nmosHV", finger, length, 1, "VSS", "VSS", "VSS")


def pmos_dummy(finger, length):
    return ("pmosHV", finger, length, 1, "VIN", "VIN", "VIN")


# output mirror, interdigitated A B B A with dummies (A: XMN1, diode; B: XMN2)
mirror_a = ("nmosHV", 10.0, 2.0, 1, "ND", "VSS", "ND")
mirror_b = ("nmosHV", 10.0, 2.0, 1, "ND", "VSS", "OUT")
lower = Row(block, "lower", ["ND", "OUT", "S1", "S2", "TS", "VSS"], ["ND", "CAL", "T", "VSS"],
            {"below": "VSS"})
lower.stack(-1.0)
lower.place([nmos_dummy(10.0, 2.0), mirror_a, mirror_b, mirror_b, mirror_a, nmos_dummy(10.0, 2.0),
              ("nmosHV", 1.0, 0.45, 1, "CAL", "VSS", "ND")])

# degeneration pair side by side between a dummy and the tail resistor, which has their size
for below, above in [("VSS", "VSS"), ("T", "S1"), ("T", "S2"), ("VSS", "TS")]:
    lower.gap(0.2)  # margin either side
    lower.resistor(1.0, 31.0, below, above)
    lower.gap(1.2)

# tail, input pair in common centroid A B B A with dummies (A: XM1, B: XM2), bias diode, switch
pair_a = ("nmosHV", 15.0, 2.0, 2, "INP", "S1", "X1")
pair_b = ("nmosHV", 15.0, 2.0, 2, "INN", "S2", "X2")
middle = Row(block, "middle", ["TS", "T", "S1", "S2", "X1", "NB", "X2", "VSS"],
             ["NB", "INP", "INN", "CAL", "VSS"], {"below": "VSS"})
middle.stack(lower.top + lower.reach("above"))
middle.place([("nmosHV", 12.0, 1.0, 8, "NB", "TS", "T"), nmos_dummy(15.0, 2.0),
               pair_a, pair_b, pair_b, pair_a, nmos_dummy(15.0, 2.0),
               ("nmosHV", 4.0, 1.0, 1, "NB", "VSS", "NB"), ("nmosHV", 1.0, 0.45, 1, "CAL", "VSS", "NB")])

# loads interdigitated A B B A A B B A with dummies (A: XMP1, B: XMP2), outputs, clamps, switches
load_a = ("pmosHV", 15.0, 1.0, 2, "C", "VIN", "X1")
load_b = ("pmosHV", 15.0, 1.0, 2, "C", "VIN", "X2")
upper = Row(block, "upper", ["X1", "C", "X2", "IB", "NB", "OUT", "ND", "VIN"],
            ["X1", "C", "X2", "IB", "CALB", "VIN"], {"above": "VIN", "below": "VIN"})
upper.stack(middle.top + middle.reach("above") + 1.0)
upper.place([("pmosHV", 1.0, 0.4, 1, "CALB", "VIN", "X1"), ("pmosHV", 2.0, 2.0, 1, "IB", "VIN", "IB"),
              ("pmosHV", 2.0, 2.0, 1, "IB", "VIN", "NB"), ("pmosHV", 14.0, 1.0, 1, "X1", "VIN", "OUT"),
              pmos_dummy(15.0, 1.0), load_a, load_b, load_b, load_a, load_a, load_b, load_b, load_a,
              pmos_dummy(15.0, 1.0), ("pmosHV", 14.0, 1.0, 1, "X2", "VIN", "ND"),
              ("pmosHV", 4.0, 0.5, 1, "X2", "X1", "C"), ("pmosHV", 4.0, 0.5, 1, "X1", "X2", "C"),
              ("pmosHV", 1.0, 0.4, 1, "CALB", "VIN", "X2")])

rows = [lower, middle, upper]
left_edge, right_edge = 0.0, max(row.x for row in rows) + 0.5
block.route(rows, left_edge, right_edge)

# well of the PMOS row
block.well(left_edge, right_edge, upper, upper)

# Channel of columns, one a net. The array's tracks share heights with the lower row's, so its
# columns come last. X1 and X2 are kept apart, since their coupling counts twice for a
# differential signal.
NETS = ["VIN", "INP", "INN", "OUT", "CALB", "IB", "NB", "TS", "S1", "S2", "ND", "CAL", "T", "X1",
        "VSS", "C", "X2"]
channel = right_edge + 1.0
columns = {net: channel + 0.5 + index * TRACK_PITCH for index, net in enumerate(NETS)}

# load resistors XRL1 (A) and XRL2 (B), each two bent halves in common centroid A B B A, with a
# two-stripe dummy at each end
array = Row(block, "array", [], ["X1", "L1", "C", "L2", "X2", "VSS"])
array.stack(lower.bottom - lower.reach("below") - 1.0, 0.7, channel + len(NETS) * TRACK_PITCH + 1.5)
for stripes, left, right in [(2, "VSS", "VSS"), (10, "X1", "L1"), (10, "X2", "L2"), (10, "L2", "C"),
                             (10, "L1", "C"), (2, "VSS", "VSS")]:
    array.resistor(0.5, STRIPE_LENGTH, left, right, stripes - 1, STRIPE_SPACE)
    array.gap(STRIPE_SPACE)
# The cells sit closer than their implant and block spacing allows, so these are drawn as one
# area over the bodies of the whole array (clear of the contact heads below).
x0, x1 = array.left + 0.25, array.x - STRIPE_SPACE
block.box(SALBLOCK, x0 - 0.45, array.y, x1 + 0.2, array.y + STRIPE_LENGTH + 0.7)
block.box(kit.EXTBLOCK, x0 - 0.45, array.y, x1 + 0.2, array.y + STRIPE_LENGTH + 0.7)
block.box(kit.PSD, x0 - 0.43, array.y, x1 + 0.18, array.y + STRIPE_LENGTH + 0.68)
array.route()

# tracks out to the columns, columns joining the tracks; the array's VSS track lies on the lower
# row's rail
block.join(columns, ["VIN", "VSS", "INP", "INN", "OUT", "CAL", "CALB", "IB"])

# one thick-oxide region over the whole block
block.thick_oxide()

block.write()
