# Soft-start ramp and arrival

The first whole-circuit start-up (typ, 0.1 mA) ended at 1.237 V and the 20 mA run at 1.177 V, both outside 1 %
at 204 us. The causes were found with a scratch copy of the startup deck that saved GATE, SS, A1's drive and
hold nodes and A2's output current. Three rounds of fixes were tried, each run at typ and 0.1 mA.

| Round | Change | Result at 0.1 mA, typ |
|---|---|---|
| 1 | SS device parted from the tail instead of by its gate; slew boost only while FAST is low | ramp smooth, no current pulses; A2 fights the ramp from 0.55 V; 1.246 V at 200 us |
| 2 | short filter constant 2.4 to 0.2 us; bleed 2 to 4.5 mA | A2 quiet; VOUT lags SS by 55 mV and overshoots by 45 mV at arrival |
| 3 | 6 uA more tail in A1's first stage while BLEED is high | overshoot 7 mV at arrival, then a step at the BLEED and FAST edges; regulation reads +14 to +28 mV at 0.1 mA and -4 to -10 mV at 20 mA (typ, 2.0 and 3.6 V, -40 and 125 C) |

What each round found:

1. At release the soft-start node jumped by 41 mV. The gate of A1's SS device, held at VIN through CAL,
   shared its charge with the 10 pF ramp capacitor. That step of error fired the slew boost, and with FAST
   high C1 sits behind the 156 kOhm zero resistor, so 10 uA of boost lifted the drive node by 1.5 V at once
   and the weak-inversion output device pulled GATE to VSS: pulses of 250 to 520 mA and a relaxation
   oscillation through the first half of the ramp.
2. From about 0.55 V the filter's short constant left VOUT 35 to 50 mV above VFILT, and A2's boost turned
   that into 40 uA pushing GATE up against A1.
3. With 1 uA of tail, A1's first stage cannot move C1 as fast as the ramp asks, so VOUT lags the soft start
   and overshoots by about the lag when the reference stops.

The changes of round 2 are kept (wadlo_rcfilt, wadlo_softstart). The changes of rounds 1 and 3 to wadlo_a1 made
the operating points of the settled benches and of the comparator bench fail to converge at the typical corner
(see the note on operating points), so A1 stays at its first cut until that is solved, and the start-up, restart
and regulation rows stay on the pending list with the figures of the sign-off run.
