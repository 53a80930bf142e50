"""wadlo_lsdn: down-shifter of the comparator output to VDD_AON, the thin-oxide output inverter
left of a column channel and the thick-oxide gating NAND right of it."""

import kit
from rows import GAP, TRACK_PITCH, Block, Row

# NMOS sources fall to the VSS rail below and PMOS sources rise to the supply rail above; drains
# and gates run on Metal2 tracks beside their row, and each net's tracks meet on one vertical
# Metal3 column in the channel between the two sections.
block = Block("wadlo_lsdn")

# sections: thin-oxide inverter at the left, channel, thick-oxide NAND
THIN_X = 0.5
CHANNEL_NETS = ["Y", "X", "A", "EN"]
CHANNEL_X = 4.0
THICK_X = CHANNEL_X + 1.5 + len(CHANNEL_NETS) * TRACK_PITCH + 1.5
columns = {net: CHANNEL_X + 0.3 + i * TRACK_PITCH for i, net in enumerate(CHANNEL_NETS)}

nmos = Row(block, "nmos", ["X", "A", "EN"], ["Y", "X", "STACK"], {"below": "VSS"}, terminals="below")
pmos = Row(block, "pmos", ["Y", "X"], ["X", "A", "EN"], {"above": "VDD_AON"})

nmos.stack(0.0, 0.0, THIN_X)
nmos.place([("nmos", 0.5, 0.13, 1, "X", "VSS", "Y")])
nmos.x = THICK_X
nmos.place([("nmosHV", 1.0, 0.45, 1, "EN", "VSS", "STACK"), ("nmosHV", 1.0, 0.45, 1, "A", "STACK", "X")])
RIGHT = nmos.x - GAP + 0.5

pmos.stack(nmos.top + nmos.reach("above"), 0.9, THIN_X)
pmos.place([("pmos", 1.0, 0.13, 1, "X", "VDD_AON", "Y")])
pmos.x = THICK_X
pmos.place([("pmosHV", 2.0, 0.4, 1, "EN", "VDD_AON", "X"), ("pmosHV", 2.0, 0.4, 1, "A", "VDD_AON", "X")])
RIGHT = max(RIGHT, pmos.x - GAP + 0.5)

sections = [(0.0, CHANNEL_X - 1.0), (THICK_X - 0.5, RIGHT)]
for row in (nmos, pmos):
    row.route()
vss_y = nmos.port_rail("below", "VSS", 0.0, RIGHT, sections)
aon_y = pmos.port_rail("above", "VDD_AON", 0.0, RIGHT, sections)

# VIN is a port of the shifters' common order with nothing inside on it.
kit.pin(block.top, kit.METAL2, "VIN", THICK_X - 0.5, aon_y + 2.0, RIGHT, aon_y + 3.0)

# wells, each enclosing its ntap by 0.62 um
for x0, x1 in sections:
    block.box(kit.NWELL, x0 - 0.62, pmos.y - 1.0, x1 + 0.62, aon_y + 0.5 + 0.62)

# tracks out to the columns, columns joining the tracks; STACK stays on its track
block.join(columns, ["A", "EN", "Y"])

# one thick-oxide area over the NAND and its taps
block.box(kit.THICKGATEOX, THICK_X - 1.5, vss_y - 1.5, RIGHT + 1.5, aon_y + 1.8)

block.write()
