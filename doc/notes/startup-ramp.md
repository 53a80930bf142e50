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

The changes of round 2 are kept (wadlo_rcfilt, wadlo_softstart). Rounds 1 and 3 made the operating points of
the settled benches fail to converge (see the note on operating points); that is now solved, and round 4 took
their ideas up again.

## Round 4: a linear ramp

| Change | Why |
|---|---|
| current limit in wadlo_pass | bounds every pulse and a shorted output |
| A1's tail eight times larger while CAL is low and FAST high, the DAC replica's tail in the same ratio | A1 tracks the ramp and sheds the charging current at arrival |
| no slew boost; R_z in series with C1 in every state | no full-scale swing of the drive node, nothing switched at the FAST edge |
| SS device parted from the tail by a switch, its gate left on SS | the release moves no gate charge onto the ramp capacitor |
| C1 100 pF through a degenerated output device | see the note on C1 at 100 pF |

What it gives at typ (startup deck, 38 kOhm under the output device, A2, the RC filter and the shifters
extracted; the same deck read by startup_post.py's new figures):

| Figure | 0.1 mA | 20 mA |
|---|---|---|
| peak input current | 66.6 mA | 66.8 mA |
| ramp_slope_error (staircase above 1, straight ramp 0) | 0.38 | 0.31 |
| kick on FB when CAL falls | 221 mV | 221 mV |
| VOUT when FAST falls | 1.2237 V | 1.1767 V |

The staircase is gone: VOUT rises smoothly and the input current stays near 66 mA, set by A1 and the pass
device, not by the limit. Three faults remain, each seen in a scratch copy of the deck that saved GATE, SS,
FB, A1's drive and hold nodes and both amplifiers' output currents:

1. When CAL falls, A1's non-inverting gate, held at VREF through CAL, is switched onto FB and shares its
   charge with it: FB jumps to about 0.2 V and decays through the divider in about 0.1 us. The loop hardly
   notices (VOUT is still at 0 V), but the kick row fails.
2. At 0.1 mA VOUT overshoots the arrival by about 24 mV. Above 1.2 V the light-load loop (about 4 kHz of
   crossover) removes it at about 0.2 mV/us, so VOUT is still 1.224 V when FAST falls.
3. At 20 mA the bleed's gate feed-forward, sized for the step from 4.6 to 0.1 mA, lifts GATE by 0.17 V when
   BLEED falls; VOUT drops by about 35 mV to 1.175 V and A1 has not recovered it when FAST falls.

Faults 2 and 3 keep startup_time and restart_time pending, and fault 1 the release rows. The accuracy rows no
longer depend on them: the regulation bench reads the output at DC (design review, R24).

## Round 5: the residue after the arrival, and the bleed edge at 20 mA

Round 4 met startup_time at one point in six. A scratch copy of the startup deck (typ, GATE, SS, FB, TN,
A1's drive and hold nodes saved) showed two faults, both set by how slowly A1 removes a residue in the ramp:

1. At 0.1 mA VOUT arrives 14 mV high (1.2146 V) and stays there. It is not an offset: with FAST and BLEED
   held high for 300 us the same deck settles to 1.202 V, and stability_ramp's operating point at 4.6 mA
   reads 1.2016 V. The arrival asks A1 to shed about 6 uA of sink, and the residue decays with R_z C1 at an
   amplitude set by gm1 R_z gm6. When FAST falls the long filter holds VOUT where it is, and the run-mode
   loop then moves it by about 1 mV in 70 us.
2. At 20 mA the bleed's gate feed-forward (4.5 uA, right for 0.1 mA) lifts GATE by 0.15 V, where about
   0.3 uA would do, and VOUT falls 20 mV to 1.185 V. A1 had recovered only 3 mV of it when FAST fell.

The feed-forward cannot be right at both loads without knowing the load, and any size of bleed needs 3 to
4.5 uA of it at 0.1 mA (its gate step grows with the log of the bleed). Without the bleed and its feed-forward
20 mA is clean, but 0.1 mA overshoots to 1.226 V and only the load drains it. So the fix gives A1 more
gain and more time instead:

| Change | 0.1 mA at 146 us | 20 mA at 146 us |
|---|---|---|
| round 4 (tail x8, BLEED at 120 us, FAST at 130 us) | 1.215 V | 1.186 V |
| BLEED at 114 us, FAST and DONE at 144 us | 1.214 V | 1.197 V |
| the same, tail x16 | 1.207 V | 1.199 V |
| the same, bleed 9 mA with 6.5 uA feed-forward | 1.211 V | 1.196 V |
| tail x16 and bleed 9 mA | 1.205 V | 1.198 V |

(scratch startup deck, typ, 3.3 V, 27 C; A2, the filter and the shifters extracted, the rest schematic.)
The ramp tail is now sixteen times A1's tail, the DAC replica's in the same ratio, BLEED falls at edge 57
(114 us) and FAST with DONE at edge 72 (144 us). The bleed keeps its size. `signoff sim signoff/wadlo.toml
startup` and `restart` at typ, slow and fast then give ready_us 143.7 us at all 6 start-up and all 18 restart
points, peak input current 99 to 120 mA, and VOUT 1.198 to 1.212 V when FAST falls. stability_ramp keeps
48.7 degrees at slow and 44.5 mA (its lowest), 59.8 at typ.

What round 5 costs: at release A1's drive node jumps to about 1.25 V, GATE dips to 0.55 V, and VOUT jumps to
about 0.45 V within 3 us (slow corner, 0.1 mA). ramp_slope_error, which reads that jump, rose to
2.1 to 2.5 at slow (from 1.18) and 1.6 to 2.0 at typ. The release kick on FB (R32) is unchanged.

## Round 6: the SS switch and the FB gate's charge

Round 5 left two faults at release, both seen in a scratch copy of the startup deck (typ, 0.1 mA, GATE,
FB, SS, FB gate, tail, TN, TP and the drive node saved):

1. **FB's kick.** A1's FB gate sits at VREF through CAL. When CAL falls it is switched onto FB, which had
   only its own 0.15 pF: FB jumped from 0 to 0.18 V and the gate fell from 0.60 to 0.18 V, about 27 fC.
2. **The jump to 0.45 V.** Near SS = 0 the tail sits at about 1.25 V, and the switch that parts the SS
   device from the tail in CAL (2/0.4 um, gate at VSS) has the same gate drive as the SS device itself.
   The two then act as one device of their series W/L, about 4.6 against the FB device's 60, so the pair
   balanced only with FB 90 mV above SS. VOUT jumped to 0.45 V within 3 us (FB 0.27 V against SS 0.10 V at
   10 us after release), with TP pulled to 0.03 V and the drive node to 1.4 V. As SS rose the switch
   gained drive and FB came back to SS; that kink is what ramp_slope_error read at typ and slow.

| Change (scratch startup deck, typ, 0.1 mA) | release kick | ramp_slope_error | peak input current |
|---|---|---|---|
| round 5 | 198 mV | 2.02 | 119 mA |
| SS switch 240/0.4 um | 167 mV | 0.051 | 30 mA |
| the same, 8 pF across the divider's upper arm | 3.98 mV | 0.022 | 24 mA |

A capacitor across the upper arm alone adds a zero and a pole to A1's path, and with 10 pF
stability_ramp's operating point at 44.5 mA no longer converged (typ). Equal capacitors across both arms
(5 pF each) keep FB at VOUT / 2 at every frequency and give the FB gate's charge the same 10 pF; with
them the 44.5 mA point converged and read 66.5 degrees, against 59.8 with the switch change alone
(scratch copy of the stability_ramp deck, typ). Both changes are kept: the SS switch is 240/0.4 um and
wadlo_divider holds a capacitor across each arm.

With A1 and the trim DAC taken from their extraction the FB gate carries about three times the charge:
its wiring adds some 115 fF, and the half-step network's node, which moved with it, some 75 fF more. Runs of
`signoff sim signoff/wadlo.toml startup` (A1, the DAC, A2, the filter and the shifters extracted):

| Change | Corner | release kick | Kept |
|---|---|---|---|
| 5 pF across each divider arm | typ | 9.7 mV | |
| the half-step switch moved to the FB gate's side, so the resistor and its node stay at VREF | typ | 5.5 mV | yes |
| the same, with the FB gate sensing the resistor through a minimum switch that carries no current | typ | 5.8 mV | no |
| 6.5 pF across each arm | typ / slow / fast | 4.2 / 5.5 / 4.4 mV | |

The last run also showed a new fault: at the fast corner and 0.1 mA, VOUT was 1.2141 V when FAST fell and
was ready only at 195.7 us. The ramp without its jump arrives later (107 to 123 us, against BLEED's fall at
114 us), and the arrival's residue had not decayed. In scratch copies of the deck (fast 0.1 mA and slow
20 mA) a ramp capacitor of 6.7 pF (15 mV/us) gave 1.2082 and 1.1988 V when FAST fell, and BLEED falling at
128 us instead left the fast point out of the band. So the ramp capacitor is now 6.7 pF, and its saved MIM
goes to the divider: 8.4 pF across each arm.

With all of round 6, `signoff sim signoff/wadlo.toml startup` gives, at typ, slow and fast and both loads,
ready_us 143.7 us, a release kick of 3.1 to 4.1 mV, ramp_slope_error 0.05 to 0.18, peak input current 42
to 59 mA and VOUT 1.198 to 1.209 V when FAST falls. Scratch copies of the deck at typ and at the fast
corner (3.6 V), 0.1 mA, with GATE, SS, FB, TN, TP and the drive node saved, show a straight ramp from the
release to VOUT's arrival near 87 us (fast) and 90 us (typ), GATE settling within 2 us of the release
without a dip, A1's output current 10 to 15 uA through the ramp and the input current near 32 mA. At
0.1 mA VOUT overshoots the arrival to 1.224 V (typ) and stays above the 1 % band until BLEED falls at
118 us, which brings it down by about 18 mV to 1.206 V; FAST's edge then moves it by under 0.5 mV.

The restart's kick was not the FB gate's charge: it was 1.9 to 9.6 mV in the sign-off run, and largest
from a charged output, where the FB gate moves least. Scratch copies of the restart deck from 1.19 V at
0.1 mA (typ and fast, GATE, TN, TP and the drive node saved) showed VOUT near 1.0 V through CAL, and at the
release a dip of GATE and a spike of input current to about 24 mA (typ) within a microsecond.

## Round 7: the restart's release kick

Two faults, one in the bench and one in the circuit:

1. **The start level.** The restart bench held VOUT through 1 Ohm, a 1 us time constant with 1 uF, at a
   level that rose until 3 us, and let go at 3.5 us: VOUT started 0.19 V short of 1.19 V, near 1.0 V.
   The hold is now 0.1 Ohm, its level complete at 2 us (still slower than VIN), and VOUT starts at its
   level.
2. **The bleed's edge.** With VOUT at its true 1.19 V the kick was still 10.0 mV (typ) and 9.5 mV (fast).
   A scratch copy with an ammeter in each block's VOUT pin (typ, 1.19 V, 0.1 mA) showed the soft start's
   bleed current step from 0 to 4.7 mA within a nanosecond when BLEED rose at the release. The step rang
   VOUT against the 1 nH bond wire, 20 mV at about 2 GHz for 5 ns, and FB followed through the divider's
   capacitors. From 0 V the bleed carries nothing at the release, which is why the start-up's kick was
   small. A 130 kOhm rhigh resistor now feeds the bleed switch's gate, so each of its edges takes some
   60 to 70 ns: the kick fell to 2.6 mV (typ) and 3.2 mV (fast) in the same copies.

`signoff sim signoff/wadlo.toml restart` with both changes (A1, the DAC, A2, the filter and the shifters
extracted) meets every restart row at typ, slow and fast: release kick 1.4 to 4.0 mV (worst at slow,
20 mA, from 0.6 V), ready 143.72 us, peak output at most 1.217 V, peak input current at most 92.9 mA (typ,
20 mA, from 1.19 V, where the output has run down during calibration) and ramp_slope_error at most 0.26
from 0.6 V. That run was at reltol 1e-3; the sign-off run of `.ci/run` at 36feefc, at the configuration's
1e-4, reads a release kick of 1.47 to 3.98 mV, ready 143.72 us, peak output at most 1.218 V, peak input
current at most 85.2 mA and ramp_slope_error at most 0.263. The regulation deck at typ and fast (scratch copy, the whole transient saved) shows the same
ramp as the startup deck and DONE at 148 us.
