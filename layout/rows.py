"""Rows of devices wired on Metal2 tracks to Metal3 columns, shared by the drawn blocks' scripts.

Wiring scheme: device terminals rise or fall on Metal1 to horizontal Metal2 tracks beside their
row, a wide Metal2 rail over taps may lie beyond the tracks, and each net's tracks meet on one
vertical Metal3 column.
"""

import gdstk

import kit

TRACK = 0.3
TRACK_PITCH = 0.6
STRIP = 0.26
VIA = 0.19
GAP = 0.8


def shapes(cell, layer):
    """Bounding boxes of a cell's shapes on one layer, left to right, each once: the thin-oxide
    PMOS cell draws its strips and gate twice."""
    boxes = [p.bounding_box() for p in cell.get_polygons() if (p.layer, p.datatype) == layer]
    unique = {tuple(round(value, 3) for corner in box for value in corner): box for box in boxes}
    return sorted(unique.values(), key=lambda b: b[0][0])


def tap(net):
    return "ptap1" if net == "VSS" else "ntap1"


class Block:
    """A top cell and the Metal2 tracks of its rows."""

    def __init__(self, name):
        self.top = gdstk.Cell(name)
        self.tracks = {}  # (row, side, net) -> [y, x0, x1, width]

    def box(self, layer, x0, y0, x1, y1):
        kit.rect(self.top, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def add(self, cell, x, y, rotation=0):
        self.top.add(gdstk.Reference(cell, (x, y), rotation=rotation))

    def route(self, rows, x0, x1):
        """Each row's pins to their tracks, and its tap rails from x0 to x1."""
        for row in rows:
            row.route()
            row.tap_rails(x0, x1)

    def well(self, x0, x1, lowest, highest):
        """NWell from the lower VIN rail of one row to the upper VIN rail of another, enclosing
        their taps by 0.62 um; returns its top."""
        y1 = highest.track_y("above", "VIN") + 0.5 + 0.62
        self.box(kit.NWELL, x0 - 0.62, lowest.track_y("below", "VIN") - 0.5 - 0.62, x1 + 0.62, y1)
        return y1

    def thick_oxide(self):
        """One ThickGateOx area 1 um beyond everything drawn so far."""
        (x0, y0), (x1, y1) = self.top.bounding_box()
        self.box(kit.THICKGATEOX, x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)

    def join(self, columns, ports, ends=None):
        """Tracks out to their nets' columns and the columns joining them, ports labelled; a
        track of a net with no column stays where it is. ends adds heights a column must reach."""
        ends = {net: list((ends or {}).get(net, [])) for net in columns}
        vias = {net: [] for net in columns}
        for (_, _, net), (y, x0, x1, width) in self.tracks.items():
            if net not in columns:
                self.box(kit.METAL2, x0 - 0.15, y - width / 2, x1 + 0.15, y + width / 2)
                continue
            x = columns[net]
            self.box(kit.METAL2, min(x0, x) - 0.15, y - width / 2, max(x1, x) + 0.15, y + width / 2)
            ends[net].append(y)
            # a track lying on a wider one of its net needs no via of its own
            if any(abs(y - other) < 0.6 for other in vias[net]):
                continue
            vias[net].append(y)
            self.box(kit.VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        for net, x in columns.items():
            shape = (x - TRACK / 2, min(ends[net]) - 0.25, x + TRACK / 2, max(ends[net]) + 0.25)
            if net in ports:
                kit.pin(self.top, kit.METAL3, net, *shape)
            else:
                self.box(kit.METAL3, *shape)

    def write(self):
        return kit.write(self.top)


class Row:
    """Devices side by side, Activ bottoms on one base line, with track lists above and below
    (nearest first) and tap rails beyond the tracks. Sources and drains leave on the terminals
    side, gates on the other. rails maps a side to its rail's net, or to the nets of a rail in
    sections."""

    def __init__(self, block, name, above, below, rails=None, terminals="above"):
        self.block, self.name, self.terminals = block, name, terminals
        self.gate_side = "below" if terminals == "above" else "above"
        self.rails = {side: (nets,) if isinstance(nets, str) else tuple(nets)
                      for side, nets in (rails or {}).items()}
        self.nets = {side: [net for net in nets if net not in self.rails.get(side, ())]
                     for side, nets in (("above", above), ("below", below))}
        self.pins = []  # (side, net, x, y)
        self.x = self.y = self.left = self.top = self.bottom = 0.0

    def stack(self, floor, depth=0.9, x=1.0):
        """Starts the row at x so that its lowest shape clears floor by one micron; depth is
        from the base line to the lowest device shape."""
        self.x = self.left = x
        self.y = floor + 1.0 + self.reach("below") + depth
        self.top, self.bottom = self.y, self.y - depth

    def gap(self, dx=GAP):
        self.x += dx

    def place(self, devices):
        """Transistors, each followed by the usual gap."""
        for device in devices:
            self.mos(*device)
            self.gap()

    def mos(self, kind, finger, length, fingers, gate, source, drain):
        """One transistor cell; its strips go S D S ... from the left, out on the terminals side."""
        cell = kit.device(kind, w=f"{finger * fingers:g}u", l=f"{length:g}u", ng=fingers)
        x, y = self.x, self.y
        self.block.add(cell, x, y)
        strips = [b for b in shapes(cell, kit.METAL1) if b[1][1] - b[0][1] >= finger - 0.01]
        for index, strip in enumerate(strips):
            center = x + (strip[0][0] + strip[1][0]) / 2
            net = source if index % 2 == 0 else drain
            if self.terminals == "above":
                self.block.box(kit.METAL1, center - STRIP / 2, y + finger - 0.3, center + STRIP / 2, y + finger)
                self.pins.append(("above", net, center, y + finger))
            else:
                self.block.box(kit.METAL1, center - STRIP / 2, y, center + STRIP / 2, y + 0.3)
                self.pins.append(("below", net, center, y))
        # gate bar beyond the Activ, one contact on each finger
        sign = self.sign(self.gate_side)
        edge = y if self.gate_side == "below" else y + finger
        gates = [(x + b[0][0], x + b[1][0]) for b in shapes(cell, kit.GATPOLY)]
        middles = [(g0 + g1) / 2 for g0, g1 in gates]
        center = (gates[0][0] + gates[-1][1]) / 2
        for (g0, g1), middle in zip(gates, middles):
            self.block.box(kit.GATPOLY, g0, edge, g1, edge + sign * 0.5)
            self.block.box(kit.CONT, middle - 0.08, edge + sign * 0.62, middle + 0.08, edge + sign * 0.78)
        self.block.box(kit.GATPOLY, min(gates[0][0], middles[0] - 0.15), edge + sign * 0.5,
                       max(gates[-1][1], middles[-1] + 0.15), edge + sign * 0.9)
        self.block.box(kit.METAL1, min(middles[0], center) - STRIP / 2, edge + sign * 0.57,
                       max(middles[-1], center) + STRIP / 2, edge + sign * 0.83)
        self.pins.append((self.gate_side, gate, center, edge + sign * 0.83))
        if self.gate_side == "above":
            self.top = max(self.top, edge + 0.9)
        else:
            self.top = max(self.top, y + finger)
            self.bottom = min(self.bottom, y - 0.9)
        self.x += kit.extent(cell, kit.ACTIV)[2]

    def resistor(self, width, length, first, second, bends=0, space=0.18):
        """One rppd, upright, first head below; the second head is below too after an odd number
        of bends, else on top. The space between stripes defaults to the PCell's."""
        cell = kit.device("rppd", w=f"{width:g}u", l=f"{length:g}u", b=bends, ps=f"{space:g}u")
        self.block.add(cell, self.x, self.y)
        self.pins.append(("below", first, self.x + width / 2, self.y - 0.43))
        last = self.x + bends * (width + space) + width / 2
        if bends % 2:
            self.pins.append(("below", second, last, self.y - 0.43))
        else:
            self.pins.append(("above", second, last, self.y + kit.extent(cell, kit.METAL1)[3]))
        self.top = max(self.top, self.y + cell.bounding_box()[1][1])
        self.x += (bends + 1) * (width + space) - space

    @staticmethod
    def sign(side):
        return 1 if side == "above" else -1

    def track_y(self, side, net):
        nets = self.nets[side]
        edge = self.top if side == "above" else self.bottom
        if net in self.rails.get(side, ()):
            return edge + self.sign(side) * (0.8 + (len(nets) - 1) * TRACK_PITCH + 1.4)
        if net not in nets:
            raise ValueError(f"row {self.name} has no track {side} for {net}")
        return edge + self.sign(side) * (0.8 + nets.index(net) * TRACK_PITCH)

    def reach(self, side):
        """Distance from the row's devices to its outermost shape on one side."""
        outer = 0.8 + (len(self.nets[side]) - 1) * TRACK_PITCH
        return outer + (1.9 if side in self.rails else TRACK / 2)

    def route(self):
        """Each pin on Metal1 to its track or rail."""
        for side, net, x, y in self.pins:
            ty = self.track_y(side, net)
            end = ty + VIA / 2 + 0.05 if side == "above" else ty - VIA / 2 - 0.05
            self.block.box(kit.METAL1, x - STRIP / 2, y, x + STRIP / 2, end)
            if net in self.rails.get(side, ()):
                continue
            self.block.box(kit.VIA1, x - VIA / 2, ty - VIA / 2, x + VIA / 2, ty + VIA / 2)
            entry = self.block.tracks.setdefault((self.name, side, net), [ty, x, x, TRACK])
            entry[1], entry[2] = min(entry[1], x), max(entry[2], x)

    def tap_rails(self, x0, x1):
        """Each rail, of one net, a tap strip from x0 to x1 under a 1 um Metal2 rail, joined to
        its net's column as a track."""
        for side, (net,) in self.rails.items():
            y = self.track_y(side, net)
            self.block.add(kit.device(tap(net), w=f"{x1 - x0:g}u", l="1u"), x0, y - 0.5)
            self.block.box(kit.METAL2, x0, y - 0.5, x1, y + 0.5)
            for x in [x0 + 0.4 + 0.6 * i for i in range(int((x1 - x0 - 0.6) / 0.6) + 1)]:
                self.block.box(kit.VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            self.block.tracks[(self.name, side + " rail", net)] = [y, x0, x1, 1.0]

    def port_rail(self, side, net, x0, x1, sections):
        """A 1 um Metal2 rail from x0 to x1, the net's port, over one tap strip in each section
        within it; returns its height."""
        y = self.track_y(side, net)
        for a, b in sections:
            if a >= x0 - 0.01 and b <= x1 + 0.01:
                self.block.add(kit.device(tap(net), w=f"{b - a:g}u", l="1u"), a, y - 0.5)
                count = int((b - a - 0.6) / 0.6)
                for x in [(a + b) / 2 + 0.6 * (i - (count - 1) / 2) for i in range(count)]:
                    self.block.box(kit.VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        kit.pin(self.block.top, kit.METAL2, net, x0, y - 0.5, x1, y + 0.5)
        return y
