# Operating points that do not converge

ngspice could not find the operating point of the unpowered regulator with the logic in d_cosim (startup
bench, typ): dynamic and true gmin stepping, source stepping and the transient operating point all failed with
NaN on every node. Removing A1 or the bias block from a copy made it converge, but no single device of A1 did.
The whole-circuit benches therefore start from a power-up: supplies, reference and bias current ramp from 0 V
in 3 us and the transient runs with uic. A 1 us ramp failed with 'timestep too small' at 0.59 us.

The same NaN failure appeared in the settled benches when a cascode was put on A1's output device, and in the
comparator bench when small PMOS keepers held a parted current source's drain at VIN. Both were replaced by
circuits without the extra node (see the note on supply rejection, and the gate-switched ramp tail in A1).

With an ideal current sink as the load, the stability bench at the slow corner and 20 mA once converged to
an operating point with VOUT at -6.5 V, and its loop gain never crossed unity. The settled benches now load
VOUT through a bench current with 0.2 V of compliance, which leaves no such solution; the AC figures are
unchanged because the load is flat at 1.2 V.

With A2, the RC filter and the shifters taken from their extraction, the stability bench at typ and 0.1 mA
failed again: dynamic and true gmin stepping, source stepping and the transient fallback all failed, though
the schematic converged at once. The extracted netlists add only capacitance, so the DC circuit is the same;
the solution is fragile. Two changes made every settled bench converge:

- `rshunt=1e12` in the sign-off options: 1 TOhm from every node to ground, 1 pA a volt, against the 0.1 uA of
  the soft start and the 10 nA units of the trim DAC. Source stepping then converges.
- `optran 1 1 1 1u 1m 0` in the settled benches: where Newton, gmin and source stepping all fail, the
  operating point comes from 1 ms of transient. The default fallback, 10 us, ended on VOUT at -0.1 V in
  stability_ramp at 24.5 mA, with the soft start still near 0 V; 1 ms lets it reach its rail. Steps of 5 us
  stopped with 'timestep too small' at the slow corner at 24.5 and 44.5 mA; steps of 1 us converge there
  (76.0 degrees at 24.5 mA), at about 5 minutes a run where the fallback is needed. At the fast corner
  the same 1 us steps stopped at 24.5 mA in stability_ramp, where 5 us steps converge; that bench takes
  its step by its supply, 1 us at 2.0 V and 5 us above 3 V. Other rshunt values (1e10 to 3e11) and more
  gmin or source steps each mended one of these points and broke another.

The regulation bench reads its DC operating points in a second ngspice run of the same netlist (see the
regulation_dc.py docstring). Jumping the load from 0.1 to 20 mA in one DC step ended on a false solution at
0.67 V, so the load is ramped in 20 steps between readings. In one mismatch sample (fast corner, sample 4,
125 C) the sweep still falls onto a false solution near 0.45 V at 0.1 mA, from a node set at the settled
levels, with the load taken to 20 mA and back first, and even at a point where nothing changes from its
neighbour; at 20 mA the same sample reads 1.199 V. In the sign-off run six of the eighteen mismatch runs end
that way or stop with too many alternations between the analog and the event-driven solution, so the
accuracy row stays pending.

The regulation deck now keeps every node from 147 us on (state.raw) and the DC run starts from a node set
of every node's last level, not ten of them (a device's internal nodes cannot be set). In the typ mismatch
run (`signoff sim signoff/wadlo.toml regulation --corner typ`, before the start-up's round 6) that read
sample 2, which had failed, and left sample 6 without an operating point: every fallback step ends in
'timestep too small', and neither a 2000-iteration limit nor the plain Newton step before gmin stepping
changed that. The accuracy row stays pending.

Those false solutions are not DC solutions at all. In scratch copies of fast sample 4's DC deck at 125 C
(with A1 and the DAC extracted, before their 10 um fingers), printing every node of the sweep showed Newton
failing at the first point (0.1 mA) and at the last (20 mA), and each time ngspice fell back to its
transient operating point, whose end it takes as it is. That end was VOUT 0.452 V at 0.1 mA and 0.434 V at
20 mA after 1 ms, with VFILT 0.14 V below VOUT and A2 holding GATE at 2.8 to 3.3 V against A1; the points
between, reached by Newton from their neighbours, read 1.197 to 1.199 V. Run on as a 400 us transient,
the 0.45 V state rose by only 20 mV (design review R36). With a 10 ms fallback the two points read 1.039 and
0.936 V, still on their way, and a sweep in steps of 0.2 mA fell back at nearly every point. The accuracy
row stays pending.

A reading more than 100 mV from 1.2 V now counts as none, and the next fallback step is tried
(regulation_dc.py). In a scratch copy of fast sample 4 at 125 C, Newton failed at every point back at
0.1 mA and each fell back to the same transient end, 0.452 V. A sweep that held each reading's load for
several points, taking a reading only where two neighbours agreed within 0.5 mV, did not refuse it (both
read 0.452 V) and ran three other samples past the four-minute limit in a sign-off run, so it was dropped.

With the bleed switch's gate fed through 130 kOhm of rhigh (design review R35), a sign-off run lost two
operating points: stability_ramp at the fast corner and 44.5 mA, and noise at typ and 0.1 mA. In both,
Newton, gmin and source stepping failed and the transient fallback ended in NaN on every node; at the
stability_ramp point it did so at every step from 1 to 10 us, with or without the stepping before it,
with a 50 to 200 us supply ramp and over 2 ms. With the resistor taken out, stability_ramp converged; with
an ideal resistor of the same value the noise point converged; the same rhigh 1 um wide and 80 um long
cured the noise point, but stability_ramp then failed at typ and 24.5 mA as well as at fast and 44.5 mA. So the convergence path, not the
circuit, changes. A transient from rest in steps of 0.1 us converged at some failing points and not at
others, and in run mode it settles near 0.57 V, because the RC filter's long constant holds VFILT low
while the loop comes up. Newton started from the end of a transient did not converge either.

What mended both: stability_ramp sets gmin to 1e-10 S at 3.6 V, with which its fast 44.5 mA point
converges (VOUT 1.19944 V, against 1.19921 V at 1e-12 S from a transient from rest in the copy with the
1 um resistor); a 1 GOhm shunt on every node converged too but moved VOUT by 2.3 mV. Set at every supply,
the same gmin lost typ at 24.5 mA and slow at 44.5 mA, which converge without it, so it stays at 3.6 V
alone. Like the fallback steps, this is fitted to the present circuit: a change anywhere may move the
failures again, and the deck's comment lists what was tried. The noise bench starts Newton from VOUT and
VFILT at 1.2 V and FB at 0.6 V, converges at once at both loads (VOUT 1.2009 and 1.1990 V), and now
prints VOUT.
