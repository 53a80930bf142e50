# A1 layout

A1 is drawn by a short gdstk script that reads every size from the schematic, so a changed width, length, finger count or resistor line is picked up by the next build. The transistors sit in rows right-aligned to a channel of Metal3 columns, one column a net. The NMOS row holds the load mirror (XM3 and XM4 interdigitated A B B A between dummies) with the output device, its trip replica and the switches. Above it the input pair XM1, XM2 and the SS device XMS form a two-dimensional common centroid of single 15 um fingers in two rows, the upper row the mirror image of the lower, with a dummy at each end. The bias mirrors and switches follow, then the ramp tail and the trip feed, each in a row of 10 um fingers. The resistors lie above the rows and C1 above them.

C1 is thirteen cmim of 71.6 by 71.6 um (66,645 um2 of MIM) in an array three wide. The top plates are joined by TopMetal1 bridges and taken down to the hold column through a via stack below the array, and the bottom plates are joined by Metal5 bridges and taken down to VSS in the same way. Both via stacks sit 3 um below the plates, so the hold stack's Metal5 pad keeps the wide-metal space to the bottom plates.

The long rppd resistors are bent kit cells with an odd number of bends, so both heads are at the bottom. The schematic gives each its PCell's l, b and ps, with the same effective length as before.

| Resistor | w | Stripes | l | Effective length |
|---|---|---|---|---|
| XRS6 | 1 um | 6 | 10.68 um | 73 um |
| XRS6R | 5 um | 4 | 13.67 um | 73 um |
| XRZ | 0.5 um | 10 | 26.38 um | 275 um |
| XRS7A to XRS7D | 0.5 um | 8 | 12.6 um | 109.5 um |

A size is changed in the schematic alone. A transistor's w, l and ng are read as written, and the common centroid needs an even finger count. A resistor's l for a new effective length L is (L - b (1.081 (w + 0.006 um) + ps)) / (b + 1). A device added to the schematic must also be named in one of the script's rows, and the build stops with its name until it is.

## What failed

The first layout gave every PMOS row a tap rail above and below. Two VIN rails of neighbouring rows then lay 1 um apart, and the ntap cells' buried layer broke NBL.b (1.5 um). Each PMOS row now has one rail above it, and the first has one below as well, so the rows still have a tap on both sides.

The first channel put TN, TP and decide among the other columns. The extraction gave TN 108 fF of wiring. With TN, TP and decide moved next to the supply columns, each with an empty place on either side, and the devices on TN placed at the channel end of their rows, TN carries 76 fF, TP 77 fF and decide 56 fF.

The block bench's operating point on the extracted netlist at the slow corner did not converge by gmin or source stepping, and ngspice's transient fallback stopped after its default 10 us with C1 and the servo unsettled and A1 apparently off (-167 dB). The schematic converged at the same corner. The bench now sets that fallback to 4 ms, after which the extracted netlist gives the schematic's operating point (OUT 1.125 V, 8.15 uA in A1).

## Results

From a sign-off run of A1's own configuration with 38 kOhm under the output device (before the change to 19 kOhm), on the extracted layout with wire capacitance. The servo holds INP so that OUT settles on the pass gate's equivalent, and the gain is read at 10 mHz.

| Corner | A1 open-loop gain | A1 output current | OUT |
|---|---|---|---|
| typ | 47.8 dB | 6.02 uA | 2.546 V |
| slow | 54.3 dB | 8.15 uA | 1.125 V |
| fast | 43.3 dB | 2.95 uA | 3.001 V |

With 19 kOhm the same run gives 46.6 dB (fast) to 57.6 dB over the three corners.

The block is 129,930 um2, most of it C1, with 1.73 pF of extracted wiring capacitance.

## Comparator row

The comparator's PMOS devices and TN's PMOS switches now stand in a row of their own just above the NMOS row,
and the NMOS devices on TN and decide sit at the channel end of the NMOS row. In these two rows TN, decide
and decide_b take the nearest tracks with empty places beside them, and CRST and CRSTB the outermost. The
extraction gives TN 34 fF, decide 15 fF, and CRST 0.05 fF to TN. The figures and the reason are in the note
on the comparator on the extracted A1 and trim DAC. With the ramp tail at sixteen times A1's tail, drawn in four
rows of 30 fingers, the SS switch at 240 um in 24 fingers and the half-step switch on the FB gate's side,
the block was 134,900 um2. The ramp tail and the trip feed are now 12 fingers of 10 um each, one row each
(note on simulation time), and the block is 132,600 um2 (`signoff run signoff/wadlo_a1.toml`). Where a wider row moves the channel's hold or
VSS column under a gap between C1's plates, the array starts as little left of the rows as puts both under a
plate.

The decide reset switches sit with the inverters, XDRN between XM7D and XCIN in the NMOS row and XDRP between
XM7S and XCIP in the comparator row, with their gates on the CRST and CRSTB tracks. The block's area is
unchanged.
