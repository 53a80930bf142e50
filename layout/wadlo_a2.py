"""wadlo_a2: fast Class AB OTA at the pass gate."""

import gdstk

import kit

# Wiring scheme: device terminals rise or fall on Metal1 to horizontal Metal2 tracks beside their
# row, and each net's tracks meet on one vertical Metal3 column in the channel between the
# transistor rows (left) and the resistors (right).
TRACK = 0.3
TRACK_PITCH = 0.6
STRIP = 0.26
VIA = 0.19
GAP = 0.8

top = gdstk.Cell("wadlo_a2")
tracks = {}  # (row, side, net) -> [y, x0, x1, width]
columns = {}  # net -> x


def box(layer, x0, y0, x1, y1):
    kit.rect(top, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def shapes(cell, layer):
    return sorted(
        (p.bounding_box() for p in cell.get_polygons() if (p.layer, p.datatype) == layer),
        key=lambda b: b[0][0],
    )


class Row:
    """Devices side by side, Activ bottoms on one line, with track lists above and below and an
    optional tap rail beyond the tracks on either side."""

    def __init__(self, name, above, below, rails=None):
        self.name = name
        self.above, self.below = above, below
        self.rails = rails or {}
        self.pins = []  # (side, net, x, y)
        self.x = self.y = self.top = self.bottom = 0.0

    def start(self, x, y, depth):
        """Base line at y; depth is from the base line to the lowest device shape."""
        self.x, self.y, self.top, self.bottom = x, y, y, y - depth

    def gap(self, dx=GAP):
        self.x += dx

    def mos(self, kind, finger, length, fingers, gate, source, drain):
        """One transistor cell; its strips go S D S ... from the left."""
        cell = kit.device(kind, w=f"{finger * fingers:g}u", l=f"{length:g}u", ng=fingers)
        x, y = self.x, self.y
        top.add(gdstk.Reference(cell, (x, y)))
        strips = [b for b in shapes(cell, kit.METAL1) if b[1][1] - b[0][1] >= finger - 0.01]
        gates = shapes(cell, kit.GATPOLY)
        for index, strip in enumerate(strips):
            center = x + (strip[0][0] + strip[1][0]) / 2
            net = source if index % 2 == 0 else drain
            box(kit.METAL1, center - STRIP / 2, y + finger - 0.3, center + STRIP / 2, y + finger)
            self.pins.append(("above", net, center, y + finger))
        # gate bar below the Activ, one contact on each finger
        g0, g1 = x + gates[0][0][0], x + gates[-1][1][0]
        for g in gates:
            box(kit.GATPOLY, x + g[0][0], y - 0.5, x + g[1][0], y)
            middle = x + (g[0][0] + g[1][0]) / 2
            box(kit.CONT, middle - 0.08, y - 0.78, middle + 0.08, y - 0.62)
        box(kit.GATPOLY, g0, y - 0.9, g1, y - 0.5)
        first = x + (gates[0][0][0] + gates[0][1][0]) / 2
        last = x + (gates[-1][0][0] + gates[-1][1][0]) / 2
        box(kit.METAL1, min(first - 0.13, (g0 + g1) / 2 - STRIP / 2), y - 0.83,
            max(last + 0.13, (g0 + g1) / 2 + STRIP / 2), y - 0.57)
        self.pins.append(("below", gate, (g0 + g1) / 2, y - 0.83))
        self.top = max(self.top, y + finger)
        self.x += kit.extent(cell, kit.ACTIV)[2]

    def resistor(self, width, length, above, below):
        """One rppd, upright, terminals above and below."""
        cell = kit.device("rppd", w=f"{width:g}u", l=f"{length:g}u")
        top.add(gdstk.Reference(cell, (self.x + 0.2, self.y)))
        center = self.x + 0.2 + width / 2
        self.pins.append(("above", above, center, self.y + length + 0.13))
        self.pins.append(("below", below, center, self.y - 0.43))
        self.top = max(self.top, self.y + length + 0.61)
        self.x += width + 0.4

    def track_y(self, side, net):
        nets = [n for n in (self.above if side == "above" else self.below) if n != self.rails.get(side)]
        sign = 1 if side == "above" else -1
        edge = self.top if side == "above" else self.bottom
        if net == self.rails.get(side):
            return edge + sign * (0.8 + (len(nets) - 1) * TRACK_PITCH + 1.4)
        return edge + sign * (0.8 + nets.index(net) * TRACK_PITCH)

    def reach(self, side):
        """Distance from the row's devices to its outermost shape on one side."""
        nets = [n for n in (self.above if side == "above" else self.below) if n != self.rails.get(side)]
        outer = 0.8 + (len(nets) - 1) * TRACK_PITCH
        return outer + (1.9 if side in self.rails else TRACK / 2)

    def route(self):
        for side, net, x, y in self.pins:
            ty = self.track_y(side, net)
            end = ty + VIA / 2 + 0.05 if side == "above" else ty - VIA / 2 - 0.05
            box(kit.METAL1, x - STRIP / 2, y, x + STRIP / 2, end)
            if net == self.rails.get(side):
                continue
            box(kit.VIA1, x - VIA / 2, ty - VIA / 2, x + VIA / 2, ty + VIA / 2)
            entry = tracks.setdefault((self.name, side, net), [ty, x, x, TRACK])
            entry[1], entry[2] = min(entry[1], x), max(entry[2], x)

    def rail(self, side, tap, x0, x1):
        """The tap strip under a wide Metal2 rail of one net."""
        net = self.rails[side]
        y = self.track_y(side, net)
        cell = kit.device(tap, w=f"{x1 - x0:g}u", l="1u")
        top.add(gdstk.Reference(cell, (x0, y - 0.5)))
        box(kit.METAL2, x0, y - 0.5, x1, y + 0.5)
        for x in [x0 + 0.4 + 0.6 * i for i in range(int((x1 - x0 - 0.6) / 0.6) + 1)]:
            box(kit.VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        tracks[(self.name, side + " rail", net)] = [y, x0, x1, 1.0]
        return y


SALBLOCK = (28, 0)
STRIPE_LENGTH = 73.88
STRIPE_SPACE = 0.7
STRIPE_PITCH = 0.5 + STRIPE_SPACE


def resistor_array(x, y, devices):
    """Bent rppd cells side by side at one stripe pitch, terminals at the bottom. devices holds
    (stripes, left net, right net) from the left; returns the pins and the right edge."""
    pins = []
    for stripes, left, right in devices:
        cell = kit.device("rppd", w="0.5u", l=f"{STRIPE_LENGTH:g}u", b=stripes - 1, ps=f"{STRIPE_SPACE:g}u")
        top.add(gdstk.Reference(cell, (x, y)))
        pins.append(("below", left, x + 0.25, y - 0.43))
        pins.append(("below", right, x + (stripes - 1) * STRIPE_PITCH + 0.25, y - 0.43))
        x += stripes * STRIPE_PITCH
    # The cells sit closer than their implant and block spacing allows, so these are drawn as
    # one area over the bodies of the whole array (clear of the contact heads below).
    x1 = x - STRIPE_SPACE
    box(SALBLOCK, pins[0][2] - 0.45, y, x1 + 0.2, y + STRIPE_LENGTH + 0.7)
    box(kit.EXTBLOCK, pins[0][2] - 0.45, y, x1 + 0.2, y + STRIPE_LENGTH + 0.7)
    box(kit.PSD, pins[0][2] - 0.43, y, x1 + 0.18, y + STRIPE_LENGTH + 0.68)
    return pins, x1


def stack(row, floor, depth):
    """Starts a row so that its lowest shape clears floor by one micron."""
    row.start(1.0, floor + 1.0 + row.reach("below") + depth, depth)


def place(row, devices):
    for device in devices:
        row.mos(*device)
        row.gap()


def nmos_dummy(finger, length):
    return ("nmosHV", finger, length, 1, "VSS", "VSS", "VSS")


def pmos_dummy(finger, length):
    return ("pmosHV", finger, length, 1, "VIN", "VIN", "VIN")


# output mirror, interdigitated A B B A with dummies (A: XMN1, diode; B: XMN2)
mirror_a = ("nmosHV", 10.0, 2.0, 1, "ND", "VSS", "ND")
mirror_b = ("nmosHV", 10.0, 2.0, 1, "ND", "VSS", "OUT")
lower = Row("lower", ["ND", "OUT", "S1", "S2", "TS", "VSS"], ["ND", "CAL", "T", "VSS"], {"below": "VSS"})
stack(lower, -1.0, 0.9)
place(lower, [nmos_dummy(10.0, 2.0), mirror_a, mirror_b, mirror_b, mirror_a, nmos_dummy(10.0, 2.0),
              ("nmosHV", 1.0, 0.45, 1, "CAL", "VSS", "ND")])

# degeneration pair side by side between a dummy and the tail resistor, which has their size
for above, below in [("VSS", "VSS"), ("S1", "T"), ("S2", "T"), ("TS", "VSS")]:
    lower.resistor(1.0, 31.0, above, below)
    lower.gap(1.0)

# tail, input pair in common centroid A B B A with dummies (A: XM1, B: XM2), bias diode, switch
pair_a = ("nmosHV", 15.0, 2.0, 2, "INP", "S1", "X1")
pair_b = ("nmosHV", 15.0, 2.0, 2, "INN", "S2", "X2")
middle = Row("middle", ["TS", "T", "S1", "S2", "X1", "NB", "X2", "VSS"],
             ["NB", "INP", "INN", "CAL", "VSS"], {"below": "VSS"})
stack(middle, lower.top + lower.reach("above"), 0.9)
place(middle, [("nmosHV", 12.0, 1.0, 8, "NB", "TS", "T"), nmos_dummy(15.0, 2.0),
               pair_a, pair_b, pair_b, pair_a, nmos_dummy(15.0, 2.0),
               ("nmosHV", 4.0, 1.0, 1, "NB", "VSS", "NB"), ("nmosHV", 1.0, 0.45, 1, "CAL", "VSS", "NB")])

# loads interdigitated A B B A A B B A with dummies (A: XMP1, B: XMP2), outputs, clamps, switches
load_a = ("pmosHV", 15.0, 1.0, 2, "C", "VIN", "X1")
load_b = ("pmosHV", 15.0, 1.0, 2, "C", "VIN", "X2")
upper = Row("upper", ["X1", "C", "X2", "IB", "NB", "OUT", "ND", "VIN"],
            ["X1", "C", "X2", "IB", "CALB", "VIN"], {"above": "VIN", "below": "VIN"})
stack(upper, middle.top + middle.reach("above") + 1.0, 0.9)
place(upper, [("pmosHV", 1.0, 0.4, 1, "CALB", "VIN", "X1"), ("pmosHV", 2.0, 2.0, 1, "IB", "VIN", "IB"),
              ("pmosHV", 2.0, 2.0, 1, "IB", "VIN", "NB"), ("pmosHV", 14.0, 1.0, 1, "X1", "VIN", "OUT"),
              pmos_dummy(15.0, 1.0), load_a, load_b, load_b, load_a, load_a, load_b, load_b, load_a,
              pmos_dummy(15.0, 1.0), ("pmosHV", 14.0, 1.0, 1, "X2", "VIN", "ND"),
              ("pmosHV", 4.0, 0.5, 1, "X2", "X1", "C"), ("pmosHV", 4.0, 0.5, 1, "X1", "X2", "C"),
              ("pmosHV", 1.0, 0.4, 1, "CALB", "VIN", "X2")])

rows = [lower, middle, upper]
left_edge = 0.0
right_edge = max(r.x for r in rows) + 0.5
for row in rows:
    row.route()
    for side, net in row.rails.items():
        row.rail(side, "ntap1" if net == "VIN" else "ptap1", left_edge, right_edge)

# well of the PMOS row
box(kit.NWELL, left_edge - 0.62, upper.track_y("below", "VIN") - 0.5 - 0.62,
    right_edge + 0.62, upper.track_y("above", "VIN") + 0.5 + 0.62)

# Channel of columns, one a net. The array's tracks share heights with the lower row's, so its
# columns come last. X1 and X2 are kept apart, since their coupling counts twice for a
# differential signal.
NETS = ["VIN", "INP", "INN", "OUT", "CALB", "IB", "NB", "TS", "S1", "S2", "ND", "CAL", "T", "X1",
        "VSS", "C", "X2"]
channel = right_edge + 1.0
for index, net in enumerate(NETS):
    columns[net] = channel + 0.5 + index * TRACK_PITCH

# load resistors XRL1 (A) and XRL2 (B), each two bent halves in common centroid A B B A, with a
# two-stripe dummy at each end
array = Row("array", [], ["X1", "L1", "C", "L2", "X2", "VSS"])
array_x = channel + len(NETS) * TRACK_PITCH + 1.5
stack(array, lower.bottom - lower.reach("below") - 1.0, 0.7)
array.pins, array.x = resistor_array(array_x, array.y, [
    (2, "VSS", "VSS"), (10, "X1", "L1"), (10, "X2", "L2"), (10, "L2", "C"), (10, "L1", "C"), (2, "VSS", "VSS")])
array.top = array.y + STRIPE_LENGTH + 0.7
array.route()

# tracks out to the columns, columns joining the tracks
vias = {}  # net -> y of its Via2 on the column
for (row, side, net), (y, x0, x1, width) in tracks.items():
    if net not in columns:
        box(kit.METAL2, x0 - 0.15, y - width / 2, x1 + 0.15, y + width / 2)
        continue
    x = columns[net]
    box(kit.METAL2, min(x0, x) - 0.15, y - width / 2, max(x1, x) + 0.15, y + width / 2)
    # a track lying on a wider one of its net (the array's VSS on the lower rail) needs no via
    if any(abs(y - other) < 0.6 for other in vias.setdefault(net, [])):
        continue
    vias[net].append(y)
    box(kit.VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
for net, x in columns.items():
    ys = [y for (row, side, n), (y, *_) in tracks.items() if n == net]
    if net in ["VIN", "VSS", "INP", "INN", "OUT", "CAL", "CALB", "IB"]:
        kit.pin(top, kit.METAL3, net, x - TRACK / 2, min(ys) - 0.25, x + TRACK / 2, max(ys) + 0.25)
    else:
        box(kit.METAL3, x - TRACK / 2, min(ys) - 0.25, x + TRACK / 2, max(ys) + 0.25)

# one thick-oxide region over the whole block
(x0, y0), (x1, y1) = top.bounding_box()
box(kit.THICKGATEOX, x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)

kit.write(top)
