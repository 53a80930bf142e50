# Calibration logic: outputs unknown at time zero

The reset of wadlo_cal is asynchronous on EN, which in silicon acts on the level. In simulation a
flop with an asynchronous reset only acts on an edge of the reset, so EN that is already low when
the simulation starts clears nothing until the first rising clock edge, which finds EN low in the
synchroniser and then clears the rest through reset_n.

We met this twice. The reset testbench first declared EN as 0, so with the clock stopped all
outputs stayed unknown. The bench now leaves EN unknown at power-up and drives it low 50 ns later,
as a power-up would, and samples from then on. In the whole-circuit decks d_cosim gives Icarus no
EN event at time zero either: in the shifter bench every logic output read 0 (CAL low, TRIM4 low)
until the first clock edge at 1 us. The deck's clock now makes its first rising edge at 20 ns, and
the bench checks CAL, TRIM4 and EN_A at 0.5 us, so a deck whose logic is not cleared before the
first clock edge fails.
