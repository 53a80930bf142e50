"""wadlo_a1: two-stage error amplifier with its comparator, sizes read from ip/wadlo_a1.spice."""

import re
from collections import Counter

import kit
from rows import GAP, TRACK_PITCH, Block, Row

# Sources and drains rise on Metal1 to horizontal Metal2 tracks above their row, gates fall to
# tracks below it, and each net's tracks meet on one vertical Metal3 column in the channel right
# of the rows. The resistors lie above the rows, C1 above them.
RESISTOR_GAP = 2.0
CAP_PITCH = 76.0
CAP_COLUMNS = 3
PORTS = ["VIN", "VSS", "INP", "INN", "SS", "OUT", "CMP", "TP", "TN", "CAL", "CALB", "FAST", "FASTB",
         "CRST", "CRSTB", "IB"]

block = Block("wadlo_a1")


def microns(value):
    return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


def read_schematic():
    """Instances of the subcircuit: name -> (nodes, model, parameters)."""
    text = (kit.ROOT / "ip/wadlo_a1.spice").read_text()
    body = re.search(r"^\.subckt wadlo_a1 .*?$(.*?)^\.ends", text, re.M | re.S).group(1)
    devices = {}
    for line in body.replace("\n+", " ").splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (nodes[:-1], nodes[-1], values)
    return devices


DEVICES = read_schematic()
placed = Counter()  # name -> cells drawn


def mos(name, parts=1, fingers=None):
    """Cells of one schematic transistor: parts equal cells, or cells of the given finger count."""
    (drain, gate, source, _), model, values = DEVICES[name]
    kind = "pmosHV" if model == "sg13_hv_pmos" else "nmosHV"
    total = int(values.get("ng", 1))
    finger = round(microns(values["w"]) / total, 3)
    counts = [fingers] * (total // fingers) if fingers else [total // parts + (i < total % parts) for i in range(parts)]
    if sum(counts) != total:
        raise ValueError(f"{name}: {total} fingers do not split into {counts}")
    placed[name] += 1
    return [("mos", kind, finger, microns(values["l"]), count, gate, source, drain) for count in counts]


def dummy(unit):
    rail = "VIN" if unit[1] == "pmosHV" else "VSS"
    return [("mos", unit[1], unit[2], unit[3], 1, rail, rail, rail)]


def common_centroid(names):
    """Two rows of single fingers, the second the mirror of the first, with a dummy at each end."""
    units = [mos(name, fingers=1) for name in names]
    if any(len(group) % 2 for group in units):
        raise ValueError(f"{names}: a common centroid in two rows needs an even finger count")
    first = []
    for index in range(len(units[0]) // 2):
        group = [group[0] for group in units]
        first += group if index % 2 == 0 else group[::-1]
    end = dummy(first[0])
    return [end + first + end, end + first[::-1] + end]


def interdigitated(a, b):
    """A B B A ... of single fingers between dummies."""
    units_a, units_b = mos(a, fingers=1), mos(b, fingers=1)
    order = []
    for index in range(len(units_a)):
        pair = [units_a[index], units_b[index]]
        order += pair if index % 2 == 0 else pair[::-1]
    return dummy(order[0]) + order + dummy(order[0])


def resistor(name):
    (first, second, _), _, values = DEVICES[name]
    placed[name] += 1
    return [("res", microns(values["w"]), microns(values["l"]), int(values.get("b", 0)),
             microns(values.get("ps", "0.18u")), first, second)]


def cells(*names):
    units = []
    for name in names:
        units += resistor(name) if DEVICES[name][1] == "rppd" else mos(name)
    return units


def width(units):
    total = 0.0
    for unit in units:
        if unit[0] == "mos":
            cell = kit.device(unit[1], w=f"{unit[2] * unit[4]:g}u", l=f"{unit[3]:g}u", ng=unit[4])
            total += kit.extent(cell, kit.ACTIV)[2] + GAP
        else:
            total += (unit[3] + 1) * (unit[1] + unit[4]) - unit[4] + RESISTOR_GAP
    return total


class UnitRow(Row):
    """A row of units whose tracks are their terminals' nets in order of appearance, with a tap
    rail of one net on the given sides. lead gives a side's first tracks, nearest the devices,
    where "" leaves a place empty."""

    def __init__(self, name, units, rail=None, sides=("above", "below"), lead=None):
        nets = {side: list((lead or {}).get(side, [])) for side in ("above", "below")}
        for unit in units:
            if unit[0] == "mos":
                terminals = [("below", unit[5]), ("above", unit[6]), ("above", unit[7])]
            else:
                terminals = [("below", unit[5]), ("above" if unit[3] % 2 == 0 else "below", unit[6])]
            for side, net in terminals:
                if net not in nets[side]:
                    nets[side].append(net)
        rails = {side: rail for side in sides} if rail else {}
        super().__init__(block, name, nets["above"], nets["below"], rails)
        self.units = units

    def lay(self, floor, right):
        """Base line so that the lowest shape clears floor by one micron, right end at right."""
        self.stack(floor, 0.9 if self.units[0][0] == "mos" else 1.3, right - width(self.units))
        for kind, *values in self.units:
            if kind == "mos":
                self.mos(*values)
                self.gap()
            else:
                stripe, length, bends, space, first, second = values
                self.resistor(stripe, length, first, second, bends, space)
                self.gap(RESISTOR_GAP)


# rows from the bottom: NMOS, the comparator's PMOS, the input pair in two mirrored rows, the
# other PMOS. The PMOS rows share one well, and each has a tap rail above it only: two rails side
# by side would break the buried layer's spacing (NBL.b).
# TN, the bare node the comparator integrates on in CAL, and the decide node carry a few fF of
# device charge each, so their wiring is kept short: every device on them sits at the channel end
# of the NMOS row or in the comparator row just above it, their tracks are the nearest with an
# empty place beside them, and the reset gates CRST and CRSTB take the outermost tracks, with the
# quiet tracks of the other nets between them and TN or decide.
pair_lower, pair_upper = common_centroid(["XM1", "XM2", "XMS"])
ramp_tail = mos("XMTX", parts=1)
trip_feed = mos("XTF", parts=1)
NMOS_LEAD = {"above": ["TN", "", "decide", "", "decide_b", ""], "below": ["TN", "", "decide", "", "decide_b", ""]}
nmos = UnitRow("nmos", cells("XMNB", "XM6R", "XM6", "XSPN", "XSH", "XPRN") + interdigitated("XM3", "XM4")
               + cells("XS1N", "XCRN", "XM7", "XM7D", "XDRN", "XCIN", "XCON"), "VSS", lead=NMOS_LEAD)
nmos.nets["below"].remove("CRST")
nmos.nets["below"] += ["", "CRST"]
comparator = UnitRow("comparator", cells("XM7F", "XM7S", "XDRP", "XCIP", "XCOP", "XCRP", "XS1P"), "VIN", lead=NMOS_LEAD)
comparator.nets["below"].remove("CRSTB")
comparator.nets["below"] += ["", "CRSTB"]
rows = [
    nmos,
    comparator,
    UnitRow("pair lower", pair_lower, "VIN", ["above"], lead={"above": ["TN", ""]}),
    UnitRow("pair upper", pair_upper, "VIN", ["above"], lead={"above": ["TN", ""]}),
    UnitRow("switches", cells("XMT", "XMPB", "XMNF", "XMHF", "XSSW", "XMHS", "XRBC", "XRBF",
                              "XRUC", "XRUF", "XTS", "XPRP"),
            "VIN", ["above"]),
    UnitRow("ramp tail", ramp_tail, "VIN", ["above"]),
    UnitRow("trip feed", trip_feed, "VIN", ["above"]),
]
resistors = UnitRow("resistors", cells("XRS7A", "XRS7B", "XRS7C", "XRS7D", "XRS6", "XRS6R", "XRH", "XRZ"))
missing = set(DEVICES) - set(placed) - {name for name, device in DEVICES.items() if device[1] == "cap_cmim"}
if missing:
    raise ValueError(f"devices of ip/wadlo_a1.spice with no place in the layout: {sorted(missing)}")

right_edge = max(width(row.units) for row in rows + [resistors]) + 1.0
left_edge = 0.0
floor = 0.0
for index, row in enumerate(rows):
    # clearance between the NMOS taps and the PMOS well
    row.lay(floor + (2.5 if index == 1 else 0.0), right_edge - 0.5)
    left_edge = min(left_edge, row.left - 0.5)
    floor = row.top + row.reach("above")
block.route(rows, left_edge, right_edge)

# well of the PMOS rows
well_top = block.well(left_edge, right_edge, rows[1], rows[-1])
resistors.lay(well_top + 2.0, right_edge - 0.5)
resistors.route()
block.thick_oxide()

# Channel of columns, one for every port and every net that leaves a row side, hold last. The
# first-stage nodes and the comparator's decide node come first, each between empty places,
# because their wiring capacitance slows the decision in CAL.
sides = Counter(net for (_, _, net) in block.tracks)
nets = ["VIN", "VSS", "", "TN", "", "TP", "", "decide", ""]
for net in PORTS + list(sides):
    if (net in PORTS or sides[net] > 1) and net not in nets + ["hold"]:
        nets.append(net)
nets.append("hold")
channel = right_edge + 1.0
columns = {net: channel + 0.5 + index * TRACK_PITCH for index, net in enumerate(nets) if net}

# C1, an array of cmim three wide over the rows and the channel
capacitors = [name for name, device in DEVICES.items() if device[1] == "cap_cmim"]
CAP = microns(DEVICES[capacitors[0]][2]["w"])
cap_cell = kit.device("cmim", w=f"{CAP:g}u", l=f"{CAP:g}u")


def under_plates(origin):
    """Whether the hold and VSS columns both land under a plate of an array starting at origin."""
    offsets = [columns[net] - origin for net in ("hold", "VSS")]
    return all(0 <= offset < CAP_COLUMNS * CAP_PITCH and 3.0 < offset % CAP_PITCH < CAP - 3.0 for offset in offsets)


# the array starts at the left edge, or as little left of it as puts both columns under plates
cap_x = next(left_edge - 0.5 * step for step in range(int(2 * CAP_PITCH)) if under_plates(left_edge - 0.5 * step))
cap_y = resistors.top + resistors.reach("above") + 8.0
slots = [(index % CAP_COLUMNS, index // CAP_COLUMNS) for index in range(len(capacitors))]
for column, row in slots:
    block.add(cap_cell, cap_x + column * CAP_PITCH, cap_y + row * CAP_PITCH)

# bottom plates joined on Metal5, top plates on TopMetal1, bridges in the middle of each side
for column, row in slots:
    x, y = cap_x + column * CAP_PITCH, cap_y + row * CAP_PITCH
    middle = CAP / 2
    if (column + 1, row) in slots:
        block.box(kit.METAL5, x + CAP, y + middle - 5, x + CAP_PITCH, y + middle + 5)
        block.box(kit.TOPMETAL1, x + CAP - 1, y + middle - 5, x + CAP_PITCH + 1, y + middle + 5)
    if (column, row + 1) in slots:
        block.box(kit.METAL5, x + middle - 5, y + CAP, x + middle + 5, y + CAP_PITCH)
        block.box(kit.TOPMETAL1, x + middle - 5, y + CAP - 1, x + middle + 5, y + CAP_PITCH + 1)

# hold and VSS down to their columns below the array, clear of the Metal5 plates
drop = cap_y - 3.0
for net in ["hold", "VSS"]:
    offset = columns[net] - cap_x
    if offset >= CAP_COLUMNS * CAP_PITCH or not 3.0 < offset % CAP_PITCH < CAP - 3.0:
        raise ValueError(f"the {net} column lies under a gap of the capacitor array")
block.box(kit.TOPMETAL1, columns["hold"] - 1.5, drop - 1.0, columns["hold"] + 1.5, cap_y + 5.0)
block.add(kit.via_stack("Metal3", "TopMetal1", 2, 2), columns["hold"], drop)
block.box(kit.METAL5, columns["VSS"] - 1.5, drop - 0.6, columns["VSS"] + 1.5, cap_y)
block.add(kit.via_stack("Metal3", "Metal5", 2, 2), columns["VSS"], drop)

# tracks out to the columns, columns joining the tracks and reaching down to the array
block.join(columns, PORTS, {"hold": [drop], "VSS": [drop]})

block.write()
