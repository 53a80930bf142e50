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

## Decide node reset

With the present layouts the fast corner's miss lies in the comparator itself. A scratch copy of the bench deck that
saved TN, the trip replica, decide and CMP (fast, both blocks extracted) shows where the time went. While
CRST holds TN at the trip level, XM7's current equals the feed's within a few nA, so the decide node keeps
the level of the previous code: 0.46 V before the first case, 2.92 V before the second. After the release
it had to slew about 1.2 V to the first inverter's threshold, 1.73 V, on a few tens of nA, while TN ramped
at about 29 mV/us. The first case took 1.14 us and the second 1.00 us.

XDRN and XDRP, a minimum complementary switch from decide to decide_b on CRST and CRSTB, now close the
first inverter on itself while CRST is high, so each decision starts at the inverter's threshold. XM7, its
degeneration and its feed are unchanged, so the trip replica and the comparator copy keep the output
device's ratio (design review, R28). In the layout XDRN sits between XM7D and XCIN in the NMOS row and XDRP
between XM7S and XCIP in the comparator row; CRST and CRSTB keep the outermost tracks. The extraction gives
TN 34.7 fF of wiring (34.3 before) and decide 17.1 fF (14.6), and the block's area is unchanged.

The switch has two costs. CMP sits near mid-supply while CRST is high, and is read only one cycle after
CRST falls. The two inverters then draw about 0.2 mA from VIN at fast and 25 uA at slow, 1 us a bit (VIN
current in the scratch deck, extracted, fast: 344 uA while CRST is high against 123 to 166 uA after the
decision).

Other changes were tried first on the same scratch netlist (extracted, fast). They change TN's ramp or
decide's current but leave decide its 1.2 V to slew:

| Change to the comparator, scratch, extracted, fast | First case | Second case |
|---|---|---|
| none | 1.14 us | 1.00 us |
| XM7 cascoded from a 1.0 V bench source | 1.08 us | 1.32 us, after the sample |
| XM7 and its feed halved, degeneration doubled | none by 5.5 us | 1.40 us, after the sample |
| XM7 and its feed doubled, degeneration halved | 0.87 us | 0.69 us |
| decide reset, as kept | 0.17 us | CMP low from the release |

Doubling XM7 and its feed decides, but with 0.13 us to spare and twice XM7's gate on TN.

Sign-off tool runs with the reset, `signoff sim signoff/wadlo.toml BENCH --corner C -j 2`, A1 and the DAC
from their extracted layouts (capacitance only) unless marked schematic:

| Row | typ | slow | fast |
|---|---|---|---|
| comparator_time, extracted | 0.109 us | 0.064 us | 0.173 us |
| comparator_time, schematic (`--schematic`) | 0.364 us | 0.170 us | 0.525 us |
| comparator_shift, extracted | 0.073 mV | 0.168 mV | 0.166 mV |
| trim step, extracted (trim_step) | 1.456 to 1.521 mV | 1.584 to 1.660 mV | 1.317 to 1.379 mV |
| trim step drift, extracted (trim_step) | 3.03 % | 3.21 % | 3.17 % |
| A1 gain, `signoff run signoff/wadlo_a1.toml` | 52.1 dB | 57.6 dB | 46.6 dB |

On the extraction the second case reads CMP low from the release on, so the first case sets the time. On the
schematic at fast it is the other way round. The CRST switch's NMOS, the only half that conducts with TN
near 0.5 V, leaves TN 40 mV low at the release there, against 14 mV on the extraction, where TN carries
some 250 fF. CMP goes high first, and the second case waits for TN to climb back past the trip level.
That kick sets most of the time that is left.

The loop at typ with A1 and the DAC extracted against both as schematics (stability, load_step):

| Figure, typ | Extracted | Schematic |
|---|---|---|
| Phase margin, 0.1 / 20 mA | 77.55 / 61.56 deg | 77.51 / 61.94 deg |
| Gain margin, 0.1 / 20 mA | 53.1 / 18.4 dB | 53.7 / 19.2 dB |
| A1 output current at 0.1 mA, 27 / -40 / 125 C | 2.73 / 2.82 / 2.65 uA | 2.73 / 2.82 / 2.65 uA |
| Excursion rising, 2.0 / 3.6 V | 22.99 / 21.77 mV | 23.0 / 21.8 mV |
| Excursion falling, 2.0 / 3.6 V | 23.71 / 22.31 mV | 23.7 / 22.3 mV |

The schematic excursions are the sign-off run's, from the Results section of Wadlo; the schematic margins
come from the same stability run on a copy of the configuration without the two cells.

The calibration still finds the same code. `signoff sim signoff/wadlo.toml regulation --corner typ --samples 0
--at vdd=3.3` (extracted) ends on code 16 with 0.87, 1.05 and 1.73 mV of error at -40, 27 and 125 C, and
the same run on the copy without the two cells gives code 16 and 0.87, 1.05 and 1.74 mV. The startup runs
(extracted, all three corners) are ready at 143.72 us at both loads. The kick on FB when CAL falls, already
open (design review, R32), grows with A1 and the DAC extracted: 311, 331 and 298 mV at typ, slow and fast,
against 198 mV at typ on the copy without the two cells. signoff/wadlo.toml now
simulates A1 and the DAC from their extraction.
