"""wadlo_lsup: up-shifter from VDD_AON to VIN, the thin-oxide input inverter left of a column
channel and the thick-oxide latch and buffers right of it."""

import kit
from rows import GAP, TRACK_PITCH, Block, Row

# NMOS sources fall to the VSS rail below and PMOS sources rise to the supply rails above; drains
# and gates run on Metal2 tracks beside their row, and each net's tracks meet on one vertical
# Metal3 column in the channel between the two sections.
block = Block("wadlo_lsup")

# sections: thin-oxide inverter at the left, channel, thick-oxide latch and buffers
THIN_X = 0.5
CHANNEL_NETS = ["A", "AB", "NT", "YI", "Y", "NB", "YBI", "YB"]
CHANNEL_X = 4.0
THICK_X = CHANNEL_X + 1.5 + len(CHANNEL_NETS) * TRACK_PITCH + 1.5
columns = {net: CHANNEL_X + 0.3 + i * TRACK_PITCH for i, net in enumerate(CHANNEL_NETS)}

# Y side left, YB side right, each side the mirror of the other; the latch pairs meet in the middle.
# The PMOS rail is VDD_AON over the thin section and VIN over the thick one.
nmos = Row(block, "nmos", ["A", "AB", "NT", "YI", "NB", "YBI"], ["Y", "YI", "NT", "NB", "YBI", "YB", "AB"],
           {"below": "VSS"}, terminals="below")
pmos = Row(block, "pmos", ["Y", "YI", "NT", "NB", "YBI", "YB", "AB"], ["A", "NT", "YI", "NB", "YBI"],
           {"above": ("VDD_AON", "VIN")})

nmos.stack(0.0, 0.0, THIN_X)
nmos.place([("nmos", 0.5, 0.13, 1, "A", "VSS", "AB")])
nmos.x = THICK_X
for finger, fingers, gate, drain in [(0.8, 1, "YI", "Y"), (0.5, 1, "NT", "YI"), (2.0, 2, "AB", "NT"),
                                     (2.0, 2, "A", "NB"), (0.5, 1, "NB", "YBI"), (0.8, 1, "YBI", "YB")]:
    nmos.place([("nmosHV", finger, 0.45, fingers, gate, "VSS", drain)])
RIGHT = nmos.x - GAP + 0.5

pmos.stack(nmos.top + nmos.reach("above"), 0.9, THIN_X)
pmos.place([("pmos", 1.0, 0.13, 1, "A", "VDD_AON", "AB")])
pmos.x = THICK_X
for finger, length, gate, drain in [(1.5, 0.4, "YI", "Y"), (1.0, 0.4, "NT", "YI"), (0.5, 1.0, "NB", "NT"),
                                    (0.5, 1.0, "NT", "NB"), (1.0, 0.4, "NB", "YBI"), (1.5, 0.4, "YBI", "YB")]:
    pmos.place([("pmosHV", finger, length, 1, gate, "VIN", drain)])
RIGHT = max(RIGHT, pmos.x - GAP + 0.5)

sections = [(0.0, CHANNEL_X - 1.0), (THICK_X - 0.5, RIGHT)]
for row in (nmos, pmos):
    row.route()
vss_y = nmos.port_rail("below", "VSS", 0.0, RIGHT, sections)
aon_y = pmos.port_rail("above", "VDD_AON", *sections[0], sections)
pmos.port_rail("above", "VIN", *sections[1], sections)

# wells, each enclosing its ntap by 0.62 um
for x0, x1 in sections:
    block.box(kit.NWELL, x0 - 0.62, pmos.y - 1.0, x1 + 0.62, aon_y + 0.5 + 0.62)

# tracks out to the columns, columns joining the tracks
block.join(columns, ["A", "Y", "YB"])

# one thick-oxide area over the latch, the buffers and their taps
block.box(kit.THICKGATEOX, THICK_X - 1.5, vss_y - 1.5, RIGHT + 1.5, aon_y + 1.8)

block.write()
