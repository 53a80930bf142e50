# Comparator on the extracted A1 and trim DAC

With A1 and its trim DAC taken from their extraction, the comparator bench gives no decision time at any
corner. In a scratch copy of its deck that saved TN, the trip replica, the decide node and CMP (typ, both
extracted): when CRST falls, TN drops from the trip level, 0.664 V, to 0.584 V within 10 ns, and the decide
node from 0.43 to 0.15 V. Both move together, so the step comes from the CRST wiring's coupling, not from
the switches' channel charge, which the schematic puts at about 0.05 step. The first case, which needs TN
below the trip level, then decides in 1.24 us against 1 us; the second, which needs TN above it, cannot
recover 80 mV with half a step of current (about 5 nA into some 0.2 pF) before the sample, and CMP stays
on the wrong side.

| Netlist (typ) | First case | Second case |
|---|---|---|
| A1 and DAC schematic | 0.65 us | decided |
| A1 and DAC extracted | 1.24 us | wrong side at the sample |
| A1 and DAC extracted, comparator feed 500 nA and XM7 twice as wide | 0.69 us | wrong side at the sample |
| A1 schematic, DAC extracted | decided | wrong side at the sample (typ, fast) |

Doubling the comparator's feed current speeds the first case but not the second, and was undone. The fix
belongs in the layout: CRST and CRSTB run beside TN and the decide node, and should either be shielded from
them or run as a pair at equal distance, so that their opposite edges cancel. Until then the regulator's
configuration simulates A1 and the DAC as schematics, and each is checked only in its own configuration
(DRC, LVS and its block row on the extracted netlist).

## Wiring on TN and decide, second layout

The coupling capacitances of the first extractions (`signoff extract`, Magic, capacitance only) on the
comparator's nodes:

| Extracted wiring | First layout | Present layout |
|---|---|---|
| A1 TN, total | 76.1 fF (TP 14.5, VSS 13.7, drive 11.1, tail 9.2, decide 8.7, CRST 6.0) | 34.3 fF (VSS 11.5, TP 5.6, tail 5.0) |
| A1 decide, total | 55.9 fF (decide_b 19.1, TN 8.7, VSS 7.2, CRST 7.1, TP 3.6) | 14.6 fF (VSS 4.8, decide_b 2.4, TP 2.1, TN 1.6) |
| A1 CRST to TN / to decide | 6.03 / 7.05 fF | 0.05 / 0.00 fF |
| A1 CRSTB to TN / to decide | 0.06 / 1.57 fF | 0.06 / 0.08 fF |
| DAC source nodes s2, s3, s4, total | 129, 162, 160 fF | 31, 42, 49 fF |
| DAC bit lines D0, D2, D3, D4 to the unit gate | 5.7 to 6.0 fF each | below 0.01 fF |

In the first A1 the CRST gate track ran between TN's and decide's tracks below the NMOS row, about 45 um
to the channel. The 80 mV step is CRST's 6 fF onto TN. The first layout had two more causes:

- **decide's wiring.** The decide node is a 250 nA feed into a bare drain, so its 56 fF (with 19 fF to
  decide_b and 8.7 fF to TN, both fed back through the inverter and XM7) slowed the slew. On the schematic
  at fast, 5 fF more on decide costs 0.09 us and 30 fF makes the decision miss. 25 fF more on TN costs
  0.06 us.
- **The DAC's source nodes.** A switch that is on ties its bit's source node to TN or TP, so each source
  node's wiring loads TN. At code 16, s0 to s3 put about 75 fF onto TN. The bit lines also kicked the unit
  gate 12 to 17 mV at a code change, and it took microseconds to recover. With all the DAC's wiring dropped
  from a scratch copy of its extraction, the comparator decided as on the schematic. Dropping only TN's and
  TP's own wiring changed nothing.

What was changed in the layout (ip/ unchanged):

- A1: the comparator's PMOS devices (XM7F, XM7S, XCIP, XCOP) and TN's PMOS switches (XCRP, XS1P) moved into
  a row of their own just above the NMOS row. XS1N, XCRN, XM7, XM7D, XCIN and XCON moved to the channel end
  of the NMOS row, right of the load mirror. TN, decide and decide_b take the nearest tracks in both rows,
  each with an empty place beside it. CRST and CRSTB take the outermost gate tracks, with the quiet tracks of
  the other nets between them and TN or decide, and their columns stay side by side in the channel.
- DAC: the source nodes' columns moved from the channel into the gap between the array and the switches,
  so no source track runs on beyond the switches, and their tracks stand two empty places apart. The unit
  gate's column moved left of the array, away from the bit lines.

Both blocks' own configurations still pass. `signoff run signoff/wadlo_a1.toml` gives SIGNOFF PASS (gain
52.1 / 57.6 / 46.6 dB, 132,078 um2). `signoff run signoff/wadlo_trimdac.toml` gives SIGNOFF PASS (smallest
step 7.22 nA at fast, 21,753 um2). The other blocks' GDS are unchanged, since layout/rows.py was not
touched.

Comparator with both extracted, present layouts (`signoff sim` on a copy of signoff/wadlo.toml that has the
[[cell]] entries for wadlo_a1 and wadlo_trimdac, extracted netlists, capacitance only):

| Corner | First case | Second case | comparator_time | comparator_shift |
|---|---|---|---|---|
| typ | 0.75 us | 0.91 us | 0.915 us, met | 0.073 mV |
| slow | 0.23 us | 0.71 us | 0.714 us, met | 0.168 mV |
| fast | 1.14 us, CMP not high at the sample | 1.00 us | not measured | 0.166 mV |

Scratch runs on the same netlists (the bench deck with TN, trip, decide and the unit gate saved, with
coupling capacitances edited in the extracted netlist) show what the fast corner still needs. Dropping
decide's remaining couplings to TN, decide_b and TP (about 6 fF) gives 0.87 us at fast. Scaling the DAC's
source-node wiring by 0.6 gives 1.00 us and just misses. A variant of A1 was also tried: tracks in order of
appearance from the channel end, so no terminal crosses a passing track. It cut TN to decide to 0.27 fF and
gave 0.77 us for the first case at fast. But it lost the 0.8 fF from CRST to TP that lifts TN after the
reset edge through the mirror, and the second case then took 1.12 us (typ) to 1.27 us (fast). With that
0.8 fF put back, it gave 0.87 / 0.82 us (typ, slow) and 1.02 us at fast. It was not kept.

The schematic decides in 0.80 us at fast. The wiring that both drawn blocks cannot avoid uses up that
0.2 us margin: TN's own tracks from the NMOS row to the pair rows, decide between two rows, and the DAC's
source nodes, which span its common-centroid array. So the fast corner stays open, and signoff/wadlo.toml
still simulates A1 and the DAC as schematics.
