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
