"""wadlo_lsup: up-shifter from VDD_AON to VIN, the thin-oxide input inverter left of a column
channel and the thick-oxide latch and buffers right of it."""

import gdstk

import kit

# Wiring scheme: NMOS sources fall to the VSS rail below and PMOS sources rise to the supply
# rails above; drains and gates run on horizontal Metal2 tracks beside their row, and each
# net's tracks meet on one vertical Metal3 column in the channel between the two sections.
TRACK = 0.3
TRACK_PITCH = 0.6
STRIP = 0.26
VIA = 0.19
GAP = 0.8

top = gdstk.Cell("wadlo_lsup")
tracks = {}  # (row, side, net) -> [y, x0, x1]


def box(layer, x0, y0, x1, y1):
    kit.rect(top, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def strips(cell, finger):
    """Centres of a transistor cell's source and drain strips, left to right."""
    boxes = [p.bounding_box() for p in cell.get_polygons() if (p.layer, p.datatype) == kit.METAL1]
    return sorted({round((b[0][0] + b[1][0]) / 2, 3) for b in boxes if b[1][1] - b[0][1] >= finger - 0.01})


def gates(cell):
    boxes = [p.bounding_box() for p in cell.get_polygons() if (p.layer, p.datatype) == kit.GATPOLY]
    return sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in boxes})


class Row:
    """Transistors side by side, Activ bottoms on one line. Sources and drains leave on the
    side named terminals, gates on the other; a rail of taps lies beyond the tracks on the
    terminal side."""

    def __init__(self, name, terminals, nets, rails):
        self.name, self.terminals = name, terminals
        self.gate_side = "above" if terminals == "below" else "below"
        self.nets = nets  # side -> track nets, nearest first
        self.rails = rails  # net -> (x0, x1)
        self.pins = []  # (side, net, x, y)
        self.x = self.y = 0.0
        self.top = self.bottom = 0.0

    def start(self, y):
        self.x, self.y, self.top, self.bottom = 0.0, y, y, y

    def mos(self, kind, finger, length, fingers, gate, source, drain):
        cell = kit.device(kind, w=f"{finger * fingers:g}u", l=f"{length:g}u", ng=fingers)
        x, y = self.x, self.y
        top.add(gdstk.Reference(cell, (x, y)))
        for index, center in enumerate(strips(cell, finger)):
            net = source if index % 2 == 0 else drain
            if self.terminals == "above":
                box(kit.METAL1, x + center - STRIP / 2, y + finger - 0.3, x + center + STRIP / 2, y + finger)
                self.pins.append(("above", net, x + center, y + finger))
            else:
                box(kit.METAL1, x + center - STRIP / 2, y, x + center + STRIP / 2, y + 0.3)
                self.pins.append(("below", net, x + center, y))
        # gate bar beyond the Activ, one contact on each finger
        edge, sign = (y + finger, 1) if self.gate_side == "above" else (y, -1)
        fingers_x = [(x + g0, x + g1) for g0, g1 in gates(cell)]
        middles = [(g0 + g1) / 2 for g0, g1 in fingers_x]
        center = (fingers_x[0][0] + fingers_x[-1][1]) / 2
        for (g0, g1), middle in zip(fingers_x, middles):
            box(kit.GATPOLY, g0, edge, g1, edge + sign * 0.5)
            box(kit.CONT, middle - 0.08, edge + sign * 0.62, middle + 0.08, edge + sign * 0.78)
        box(kit.GATPOLY, min(fingers_x[0][0], middles[0] - 0.15), edge + sign * 0.5,
            max(fingers_x[-1][1], middles[-1] + 0.15), edge + sign * 0.9)
        box(kit.METAL1, min(middles[0], center) - 0.13, edge + sign * 0.57,
            max(middles[-1], center) + 0.13, edge + sign * 0.83)
        self.pins.append((self.gate_side, gate, center, edge + sign * 0.83))
        if self.gate_side == "above":
            self.top = max(self.top, edge + 0.9)
        else:
            self.top = max(self.top, y + finger)
            self.bottom = min(self.bottom, y - 0.9)
        self.x += kit.extent(cell, kit.ACTIV)[2] + GAP

    def track_y(self, side, net):
        sign, edge = (1, self.top) if side == "above" else (-1, self.bottom)
        if net in self.rails:
            return edge + sign * (0.8 + (len(self.nets[side]) - 1) * TRACK_PITCH + 1.4)
        return edge + sign * (0.8 + self.nets[side].index(net) * TRACK_PITCH)

    def reach(self, side):
        """Distance from the devices to the row's outermost shape on one side."""
        outer = 0.8 + (len(self.nets[side]) - 1) * TRACK_PITCH
        return outer + (1.9 if side == self.terminals else TRACK / 2)

    def route(self):
        for side, net, x, y in self.pins:
            ty = self.track_y(side, net)
            end = ty + VIA / 2 + 0.05 if side == "above" else ty - VIA / 2 - 0.05
            box(kit.METAL1, x - STRIP / 2, y, x + STRIP / 2, end)
            if net in self.rails:
                continue
            box(kit.VIA1, x - VIA / 2, ty - VIA / 2, x + VIA / 2, ty + VIA / 2)
            entry = tracks.setdefault((self.name, side, net), [ty, x, x])
            entry[1], entry[2] = min(entry[1], x), max(entry[2], x)

    def rail(self, net, tap):
        """Taps under a 1 um Metal2 rail, in one piece a section; the rail is the port."""
        y = self.track_y(self.terminals, net)
        x0, x1 = self.rails[net]
        for a, b in sections:
            if a >= x0 - 0.01 and b <= x1 + 0.01:
                top.add(gdstk.Reference(kit.device(tap, w=f"{b - a:g}u", l="1u"), (a, y - 0.5)))
                count = int((b - a - 0.6) / 0.6)
                for x in [(a + b) / 2 + 0.6 * (i - (count - 1) / 2) for i in range(count)]:
                    box(kit.VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        kit.pin(top, kit.METAL2, net, x0, y - 0.5, x1, y + 0.5)
        return y


# sections: thin-oxide inverter at the left, channel, thick-oxide latch and buffers
THIN_X = 0.5
CHANNEL_NETS = ["A", "AB", "NT", "YI", "Y", "NB", "YBI", "YB"]
CHANNEL_X = 4.0
THICK_X = CHANNEL_X + 1.5 + len(CHANNEL_NETS) * TRACK_PITCH + 1.5
columns = {net: CHANNEL_X + 0.3 + i * TRACK_PITCH for i, net in enumerate(CHANNEL_NETS)}

# Y side left, YB side right, each side the mirror of the other; the latch pairs meet in the middle.
nmos = Row("nmos", "below", {"below": ["Y", "YI", "NT", "NB", "YBI", "YB", "AB"],
                             "above": ["A", "AB", "NT", "YI", "NB", "YBI"]}, {})
pmos = Row("pmos", "above", {"below": ["A", "NT", "YI", "NB", "YBI"],
                             "above": ["Y", "YI", "NT", "NB", "YBI", "YB", "AB"]}, {})

nmos.start(nmos.reach("below") + 1.0)
nmos.x = THIN_X
nmos.mos("nmos", 0.5, 0.13, 1, "A", "VSS", "AB")
nmos.x = THICK_X
for device in [(0.8, 1, "YI", "Y"), (0.5, 1, "NT", "YI"), (2.0, 2, "AB", "NT"),
               (2.0, 2, "A", "NB"), (0.5, 1, "NB", "YBI"), (0.8, 1, "YBI", "YB")]:
    finger, fingers, gate, drain = device
    nmos.mos("nmosHV", finger, 0.45, fingers, gate, "VSS", drain)
RIGHT = nmos.x - GAP + 0.5

pmos.start(nmos.top + nmos.reach("above") + 1.0 + pmos.reach("below") + 0.9)
pmos.bottom = pmos.y - 0.9
pmos.x = THIN_X
pmos.mos("pmos", 1.0, 0.13, 1, "A", "VDD_AON", "AB")
pmos.x = THICK_X
for device in [(1.5, 0.4, "YI", "Y"), (1.0, 0.4, "NT", "YI"), (0.5, 1.0, "NB", "NT"),
               (0.5, 1.0, "NT", "NB"), (1.0, 0.4, "NB", "YBI"), (1.5, 0.4, "YBI", "YB")]:
    finger, length, gate, drain = device
    pmos.mos("pmosHV", finger, length, 1, gate, "VIN", drain)
RIGHT = max(RIGHT, pmos.x - GAP + 0.5)

sections = [(0.0, CHANNEL_X - 1.0), (THICK_X - 0.5, RIGHT)]
nmos.rails = {"VSS": (0.0, RIGHT)}
pmos.rails = {"VDD_AON": sections[0], "VIN": sections[1]}
for row in (nmos, pmos):
    row.route()
vss_y = nmos.rail("VSS", "ptap1")
aon_y = pmos.rail("VDD_AON", "ntap1")
pmos.rail("VIN", "ntap1")

# wells, each enclosing its ntap by 0.62 um
for x0, x1 in sections:
    box(kit.NWELL, x0 - 0.62, pmos.y - 1.0, x1 + 0.62, aon_y + 0.5 + 0.62)

# tracks out to the columns, columns joining the tracks
for (row, side, net), (y, x0, x1) in tracks.items():
    x = columns[net]
    box(kit.METAL2, min(x0, x) - 0.15, y - TRACK / 2, max(x1, x) + 0.15, y + TRACK / 2)
    box(kit.VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
for net, x in columns.items():
    ys = [y for (row, side, n), (y, *_) in tracks.items() if n == net]
    shape = (x - TRACK / 2, min(ys) - 0.25, x + TRACK / 2, max(ys) + 0.25)
    if net in ("A", "Y", "YB"):
        kit.pin(top, kit.METAL3, net, *shape)
    else:
        box(kit.METAL3, *shape)

# one thick-oxide area over the latch, the buffers and their taps
box(kit.THICKGATEOX, THICK_X - 1.5, vss_y - 1.5, RIGHT + 1.5, aon_y + 1.8)

kit.write(top)
