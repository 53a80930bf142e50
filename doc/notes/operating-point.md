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
