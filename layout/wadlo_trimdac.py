"""wadlo_trimdac: A1's 5-bit trim DAC with its gm-replica unit current."""

from rows import TRACK_PITCH, Block, Row

# Each net's tracks meet on one vertical Metal3 column in the channel right of the rows.
block = Block("wadlo_trimdac")

# unit current array: the five references (U) and the 31 sources of bits 4 to 0 (A to E), four
# rows of nine in common centroid about the array's middle, point-symmetric but for the lone
# bit-0 unit and one reference at the centre column; a dummy at each row end
UNIT_DRAIN = {"U": "unit", "A": "s4", "B": "s3", "C": "s2", "D": "s1", "E": "s0"}
ARRAY = ["ABADUCABA", "BACAEAUAB", "BAUAUACAB", "ABACUDABA"]
# the bit switches at the rows' right ends, TP side then TN side
SWITCHES = [[0, 1], [2], [3], [4]]

# A switch that is on joins its bit's source node to TP or TN, so all the wiring of that node
# loads A1's first stage, and TN is the bare node the comparator integrates on in CAL. The source
# nodes' tracks therefore stand two empty places apart, and their columns stand in the gap between
# the array and the switches, so that no track runs on beyond the switches. The unit gate's column
# stands left of the array, away from the bit lines: a code change then kicks the unit gate less.
SOURCES = [f"s{bit}" for bit in range(5)]
SOURCE_PITCH = 2 * TRACK_PITCH
unit_dummy = ("nmosHV", 1.0, 8.0, 1, "VSS", "VSS", "VSS")
rows = []
floor = -1.0
for index, (pattern, bits) in enumerate(zip(ARRAY, SWITCHES)):
    drains = sorted({UNIT_DRAIN[k] for k in pattern} | {f"s{b}" for b in bits})
    spaced = [place for net in drains for place in (net, "", "")]
    gates = [f"D{b}{suffix}" for b in bits for suffix in ("", "B")]
    row = Row(block, f"units{index}", ["VSS"] + spaced + ["TP", "", "TN"],
              ["unit", ""] + gates + ["VSS"], {"below": "VSS"})
    row.stack(floor)
    devices = [unit_dummy] + [("nmosHV", 1.0, 8.0, 1, "unit", "VSS", UNIT_DRAIN[k]) for k in pattern]
    devices += [unit_dummy]
    row.place(devices)
    source_gap = row.x
    row.gap(1.0 + len(SOURCES) * SOURCE_PITCH)
    for bit in bits:
        row.place([("nmosHV", 1.0, 0.45, 1, f"D{bit}", f"s{bit}", "TP"),
                    ("nmosHV", 1.0, 0.45, 1, f"D{bit}B", f"s{bit}", "TN")])
    rows.append(row)
    floor = row.top + row.reach("above")

# NMOS mirror of the replica's output, halves interdigitated A B B A with dummies (A: XMNA,
# diode; B: XMNC), and the common-mode diode XMVD
mirror_a = ("nmosHV", 1.0, 20.0, 1, "ra", "VSS", "ra")
mirror_b = ("nmosHV", 1.0, 20.0, 1, "ra", "VSS", "unit")
mirror_dummy = ("nmosHV", 1.0, 20.0, 1, "VSS", "VSS", "VSS")
mirror = Row(block, "mirror", ["VSS", "ra", "unit", "bottom"], ["ra", "bottom", "VSS"], {"below": "VSS"})
mirror.stack(floor)
mirror.place([mirror_dummy, mirror_a, mirror_b, mirror_b, mirror_a, mirror_dummy,
               ("nmosHV", 1.0, 4.0, 2, "bottom", "VSS", "bottom")])
rows.append(mirror)
floor = mirror.top + mirror.reach("above")

# replica pair in halves, interdigitated A B B A with dummies (A: XMRA, B: XMRB), and the ramp
# bias switches
pair_a = ("pmosHV", 15.0, 2.0, 1, "top", "rtail", "ra")
pair_b = ("pmosHV", 15.0, 2.0, 1, "bottom", "rtail", "unit")
pair_dummy = ("pmosHV", 15.0, 2.0, 1, "VIN", "VIN", "VIN")
pair = Row(block, "pair", ["rtail", "ra", "unit", "IREF", "ramp_mid", "ramp_bias", "VIN"],
           ["top", "bottom", "CAL", "FASTB", "CALB", "FAST", "VIN"], {"above": "VIN", "below": "VIN"})
pair.stack(floor + 1.0)
pair.place([pair_dummy, pair_a, pair_b, pair_b, pair_a, pair_dummy,
             ("pmosHV", 1.0, 0.4, 1, "CAL", "ramp_mid", "IREF"),
             ("pmosHV", 1.0, 0.4, 1, "FASTB", "ramp_bias", "ramp_mid"),
             ("pmosHV", 1.0, 0.4, 1, "CALB", "VIN", "ramp_bias"),
             ("pmosHV", 1.0, 0.4, 1, "FAST", "VIN", "ramp_bias")])
rows.append(pair)
floor = pair.top + pair.reach("above")

# bias mirror at 1 um fingers and L = 4 um: the reference XMPB between the fixed-voltage source
# XMVF and the replica's tail XMRT, then the ramp tail XMRX at 10 um fingers, a dummy at each end
bias_dummy = ("pmosHV", 1.0, 4.0, 1, "VIN", "VIN", "VIN")
bias = Row(block, "bias", ["VIN", "IREF", "top", "rtail"], ["IREF", "ramp_bias", "VIN"], {"above": "VIN"})
bias.stack(floor)
bias.place([bias_dummy, ("pmosHV", 1.0, 4.0, 2, "IREF", "VIN", "top"),
             ("pmosHV", 1.0, 4.0, 8, "IREF", "VIN", "IREF"), ("pmosHV", 1.0, 4.0, 2, "IREF", "VIN", "rtail"),
             ("pmosHV", 10.0, 4.0, 3, "ramp_bias", "VIN", "rtail"), bias_dummy])
rows.append(bias)

left_edge, right_edge = 0.0, max(row.x for row in rows) + 0.5
block.route(rows, left_edge, right_edge)

# well of the PMOS rows
block.well(left_edge, right_edge, pair, bias)

# channel of columns, one for each port and each inner net with more than one track
PORTS = ["VIN", "VSS", "IREF", "D0", "D1", "D2", "D3", "D4", "D0B", "D1B", "D2B", "D3B", "D4B",
         "TP", "TN", "CAL", "CALB", "FAST", "FASTB"]
names = [net for _, _, net in block.tracks]
INNER = [net for net in dict.fromkeys(names) if net not in PORTS and names.count(net) > 1]
CHANNEL = [net for net in PORTS + INNER if net not in ["TP", "TN", "unit"] + SOURCES]
channel = right_edge + 1.0
columns = {net: channel + 0.5 + index * TRACK_PITCH for index, net in enumerate(CHANNEL)}
columns.update({net: source_gap + 0.5 + SOURCE_PITCH * index for index, net in enumerate(SOURCES)})
columns["unit"] = left_edge + 0.5

# TP and TN are A1's first-stage nodes, so their columns stand beside the switches, apart from
# each other, to keep their wiring short.
switch_edge = max(row.x for row in rows if row.name.startswith("units"))
columns["TP"], columns["TN"] = switch_edge + 0.5, switch_edge + 0.5 + 2 * TRACK_PITCH

# XR0, 60 kOhm of rppd bent into eight stripes, terminals below, right of the channel
STRIPES = 8
STRIPE_LENGTH = 27.19
STRIPE_SPACE = 0.7
resistor = Row(block, "resistor", [], ["top", "bottom"])
resistor.stack(rows[0].bottom - rows[0].reach("below") - 1.0, 1.2, channel + len(CHANNEL) * TRACK_PITCH + 1.5)
resistor.resistor(1.0, STRIPE_LENGTH, "top", "bottom", STRIPES - 1, STRIPE_SPACE)
resistor.route()

# tracks out to the columns, columns joining the tracks
block.join(columns, PORTS)

# one thick-oxide region over the whole block
block.thick_oxide()

block.write()
