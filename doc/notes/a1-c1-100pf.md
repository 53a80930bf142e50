# C1 at 100 pF, through a degenerated output device

C1 was 346 pF of cmim, 0.23 mm2, more than the kit recommends for a whole chip (MIM.gR), and a drawn A1
with it failed DRC by itself. C1 is now thirteen cmim cells of 71.6 um, 100 pF and 66,645 um2, and G1 w1 is
held by degenerating A1's output device XM6, with the trip replica XM6R and the comparator copy XM7
degenerated in the same ratio, so that the comparator trips at the replica level as before. The input pair
stays as it was: a degenerated pair would cut the unit current of a 1.5 mV step to about 3 nA and stretch the
comparator's decision past 1 us (design review, R28).

| Source resistor of XM6 | gm6 at 3 uA | G1 w1 | typ, 2.0 V, 125 C, 20 mA | Settled short, slow |
|---|---|---|---|---|
| none, C1 346 pF (first cut) | 64 uS | 1.2 S/s | regulates | |
| 38 kOhm, C1 100 pF | 19 uS | 1.2 S/s | VOUT 0.680 V | 41.7 mA |
| 19 kOhm, C1 100 pF | 29 uS | 1.9 S/s | VOUT 1.198 V | 103.1 mA |

The first try, 38 kOhm, keeps G1 w1 where it was, but the drive node then needs about 1.26 V to sink the
13 uA of full load hot, and at 2.0 V the first-stage node cannot rise above the pair's common source, about
1.27 V there. The stability bench at typ, 2.0 V, 125 C and 20 mA settled with VOUT at 0.680 V, the crossing
fast_hot_2v0 at 1.070 V, and a short at the slow corner drew only 41.7 mA because A1 could not pull GATE low
enough against R_G. The lock's own corners do not show it: the first-stage node reaches 1.52 V at slow and
1.68 V at fast. With 19 kOhm the same point settles at 1.198 V (schematic, `signoff sim ... stability --corner
typ --at vdd=2.0 --at temp=125`), and the phase margin at typ stays at 77.5 degrees at 0.1 mA and 64.0 degrees
at 20 mA. G1 w1 rises to about 1.9 S/s, which the light-load margin absorbs, but the start-up ramp pays for it: its
smoothness figure at typ went from 0.31 to 0.38 with 38 kOhm to 0.92 to 1.05 with 19 kOhm (startup deck at
typ), above the 0.5 bound, and the peak input current from 67 to 114 mA. A value between the two,
or more headroom for the first-stage node, is the next thing to try.

The trim step (1.45 to 1.52 mV at typ, drift 3.0 %), the comparator's decision (0.65 us at typ) and the offset
shift from CAL to run mode (0.07 mV) are from the same revision, schematic, typ.
