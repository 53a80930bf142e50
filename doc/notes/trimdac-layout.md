# Trim DAC layout: rows, the replica's resistor and the first-stage wiring

The DAC is drawn in rows of hv devices, each with its Metal2 tracks above and below, and the tracks of each net meet on a Metal3 column in the channel right of the rows. The 36 unit devices (five references and the 31 sources of bits 4 to 0) form four rows of nine in common centroid about the array's middle, with a dummy at each row end. The bit switches sit at the right end of the unit rows. The replica's NMOS mirror and its PMOS pair are each drawn in halves, interdigitated A B B A between dummies. Each NMOS row has its own substrate tie rail, so every N+ area lies within a few microns of a tie (LU.b), and the two PMOS rows share one well with ntap rails.

## Bias row dummies

The first version of the script stopped with `'VIN' is not in list`. The bias row's dummies have their gates on VIN, and the gates are taken out below the row, where the row listed only IREF and ramp_bias. The bias row now has a VIN track below, which joins the VIN column. A net missing from a row's track list now stops the script with the row, side and net named.

## Bent replica resistor

XR0 was a straight 230 um stripe of 1 um rppd in the schematic. It is drawn as one kit cell of eight stripes (l = 27.19 um, b = 7, ps = 0.7 um), and the schematic now gives the same l, b and ps so that LVS matches. The model's effective length for that cell is 8 x 27.19 um plus seven bends of 1.79 um, 230.0 um, so the resistance is unchanged.

## Wiring on TP and TN

TP and TN are A1's mirror node and first-stage node, and TN is the bare node that the comparator integrates on in CAL. In the first extraction their tracks ran side by side from the switches to the channel, about 42 um in each unit row, and their columns stood next to each other. Their columns now stand beside the switches, 1.2 um apart, and carry the pins.

| Wiring from the extraction of `signoff run signoff/wadlo_trimdac.toml` | TP | TN | TP to TN |
|---|---|---|---|
| Columns in the channel | 63.8 fF | 45.4 fF | 30.3 fF |
| Columns beside the switches, as drawn | 16.7 fF | 13.7 fF | 5.5 fF |

## Results

The block bench holds TP and TN at 0.55 V through 10 kOhm, runs in run mode (CAL and FAST low) and reads the current moved from TN to TP at every code. The row takes the smallest of the 31 steps.

| Smallest code step, run mode | typ | slow | fast |
|---|---|---|---|
| Schematic, `signoff sim signoff/wadlo_trimdac.toml trimdac_block --schematic` | 9.80 nA | 12.36 nA | 7.20 nA |
| Extracted layout, `signoff run signoff/wadlo_trimdac.toml` | 9.81 nA | 12.37 nA | 7.22 nA |

The bound of 5 to 20 nA was tried on copies of the schematic with one fault each, at typ and slow. The smallest step then falls to zero or below, so each fault fails the row.

| Fault in the schematic | Smallest step, typ | Smallest step, slow |
|---|---|---|
| One unit of bit 4 missing | 0.00 nA | 0.00 nA |
| The bit 0 unit missing | 0.00 nA | 0.00 nA |
| Bits 3 and 4 swapped | -147 nA | -185 nA |
| Bits 0 and 1 swapped | -9.8 nA | -12.4 nA |
| Bit 2 with D2 and D2B exchanged | -68.6 nA | -86.5 nA |

Inside A1's harness, `signoff sim signoff/wadlo.toml trim_step` gives the step at A1's input with the DAC from its schematic and, with a [[cell]] entry that gives the DAC's layout (parasitics c), from its extraction (A1 stays schematic in both).

| trim_step | typ | slow | fast |
|---|---|---|---|
| DAC schematic, step min and max | 1.453 and 1.517 mV | 1.582 and 1.655 mV | 1.316 and 1.375 mV |
| DAC schematic, drift | 2.93 % | 3.11 % | 3.04 % |
| DAC extracted, step min and max | 1.455 and 1.519 mV | 1.583 and 1.657 mV | 1.318 and 1.378 mV |
| DAC extracted, drift | 2.99 % | 3.17 % | 3.11 % |

## Source nodes

A switch that is on ties its bit's source node to TP or TN, so the source nodes' wiring loads A1's first
stage. Their columns now stand between the array and the switches, and their tracks stand two empty places
apart, so s3 and s4 carry 42 and 49 fF (from 162 and 160 fF). The unit gate's column stands left of the
array, which takes the bit lines' coupling to the unit gate from 6 fF each to below 0.01 fF. TN carries
15 fF and TP 15 fF. The block was 21,753 um2; with the ramp tail at 30 fingers of 1 um in the bias row it was 29,429 um2, and with 3 fingers of 10 um it is 23,298 um2.
See the note on the comparator on the extracted A1 and trim DAC.
