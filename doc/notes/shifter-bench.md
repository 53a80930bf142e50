# Shifter bench: ngspice control traps

Three things in the shifter bench's control block failed on the first run and are worth knowing
for the other whole-circuit decks.

Deck parameters such as {vdd} and {vdd_aon} are not vectors in .control, so `let half = 0.5*vdd`
fails. The bench reads the rails from the saved supply nodes and passes the planted answer with
`.csparam`.

Inside an `if`, the character `>` is taken as an output redirection and writes a file named after
the right-hand side. The bench uses `gt`, `lt`, `eq`, `ne`, `and` and `or` throughout.

With `tran 2n 140u` (then the length of the run) the maximum step is 2 ns, and the run took 3.5 minutes at the typical corner.
With `tran 10n 140u` the step still shrinks at every edge and the run takes about 70 s.

Two `signoff sim` runs of the same bench cannot share the run folder, so corners of one bench are
run one after the other.

When DONE moved to 148 us (the start-up's round 5) the bench still stopped at 140 us, so its DONE
measure found nothing and the sign-off run failed shifter_delay at every corner. It now runs to 160 us.
