# Calibration logic: size of the search

The first cut of wadlo_cal mapped to 103 sg13g2 cells against a plan of about 60. It counted every
rising edge after EN in a 7-bit counter, compared the count with three constants, and kept a
one-hot trial register and a separate three-state phase counter for the search.

Two changes brought it to 72 cells (22 flops) with the same timing. The trial bit is now taken as
the lowest set bit of trim, which holds because every bit below the trial bit is still clear during
the search, so the one-hot register went away. The three cycles from a code write to its decision
are a shift register fed by the write, which replaces the phase counter and gives the decision edge
directly. The counter starts after the synchroniser and stops in run mode, so it needs 6 bits.

The remaining distance to 60 is in the three compares on the counter and in the inverters that the
mapping adds for the flops that reset high (cal, trim[4]). The figures come from Yosys, mapped with abc to the kit's typical Liberty file, and
the logic bench passes on both versions.
