Design review
=============

The plan was read three times against the specification before any circuit was drawn, each time by
readers who had no part in it and worked concrete cases by hand (headroom, range, stability and start-up
at the worst corner, the logic's sequences, run times). A fourth reading added five cases, which turned
out to be the same faults as R11 to R15 and are marked so. Every fault below was taken into the plan, and
the last column names the bench or run that covers it. Where that bench has not met its limit yet, the
row is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With two cycles a bit, each decision reads the comparator on the previous trial, because CMP
       passes two flops. Offsets near zero end far from the right code.
     - serious
     - Three cycles a bit; the search ends at 42 us.
     - logic_bench (offsets of both signs at 0.25 and 1 step and across the span); regulation
   * - R2
     - The comparator's sense was written backwards, so the search walked away from the answer.
     - moderate
     - CMP high keeps the trial bit, because a higher code raises VOUT.
     - logic_bench; regulation
   * - R3
     - Without a soft start A2 is off for the first half of the ramp, A1 pulls the gate hard against
       R_G alone, and the output peaks about 0.5 V high at 0.1 mA.
     - serious
     - A ramp on a third input device of A1 (the lower of SS and VREF wins), set by a bias current
       into cmim.
     - startup at 0.1 and 20 mA
   * - R4
     - FAST fell on a count while the short filter still lagged VOUT by 150 mV, and the long filter
       then held that lag for about 1 ms.
     - serious
     - Slope set by the soft-start current; tau_F of 2 to 3 us in rppd and cmim; FAST falls at least
       5 tau_F after the slowest arrival.
     - startup (filter_lag, VOUT - VFILT at the FAST edge)
   * - R5
     - With FAST high at light load the loop has almost no margin, and a stopped clock would leave
       it there.
     - serious
     - FAST is high only while the ramp holds the pass device heavy. EN clears the logic
       asynchronously. A stopped clock is unsupported and the datasheet says so.
     - stability_ramp; logic_reset with the clock stopped; the run with CLK stopped in the ramp
       (make target)
   * - R6
     - The pass gate is several pF, so the gate pole sits near the planned crossover.
     - serious
     - Pass device sized first from the kit's curves, R_G lowered to 35 kOhm, G2 near 200 uS.
     - stability at 0.1 and 20 mA; quiescent
   * - R7
     - A Miller capacitor from A1 to GATE puts 1/gm6 across R_G, which kills the light-load margin
       and the PSRR path.
     - serious
     - A1's capacitor goes from its first-stage node to VSS; a fixed sink carries the static R_G
       current.
     - stability at 0.1 mA; psrr
   * - R8
     - A weak-inversion Class AB stage with 65 uS gives under 2 uA at 25 mV.
     - moderate
     - G2 near 200 uS and a boost in A2's output.
     - a2_drive; load_step
   * - R9
     - The divider and the trim step leave no room in the accuracy budget at 125 C.
     - moderate
     - 1150 um2 of rppd an arm, half-step centring in CAL, A1's offset held to 10 mV at 3 sigma.
     - accuracy under mismatch (closes with the corners)
   * - R10
     - The long filter spreads over corners and makes regulation runs of many milliseconds.
     - moderate
     - Long constant sized for its minimum at the fast corner; the regulation bench ramps the load
       and reads at fixed times.
     - stability at the fast corner; run time of regulation (closes with the corners)
   * - R11
     - A code found cold is wrong hot when the step follows temperature (also the first case of the
       fourth reading).
     - serious
     - The DAC's unit current comes from a gm replica of A1's pair, so the step follows gm1.
     - trim_step (drift within 7 %); regulation with the code found at one end applied at the other
       (make target)
   * - R12
     - Re-enabled from a charged output, A1 sits cut off behind a soft start that restarts from 0 V,
       and DONE rises with VOUT 100 mV low (second case of the fourth reading).
     - serious
     - SS follows FB while CAL is high, and C1 is preset to its light-load level.
     - restart from 0.6, 1.1 and 1.19 V at both loads
   * - R13
     - A1 has 2 us, not 6, to decide, and late bits can come out wrong (third case of the fourth
       reading).
     - serious
     - C1 is parted from the first-stage node in CAL, and the node is reset near its trip point
       after each code change.
     - comparator (decision time)
   * - R14
     - At 0.1 mA the arrival overshoots by tens of mV and cannot drain by 150 us (fourth case of the
       fourth reading).
     - serious
     - A bleed on VOUT during the ramp (4.5 mA), switched off with a gate feed-forward.
     - startup and restart at 0.1 mA
   * - R15
     - A fixed gate sink either cuts A1 off hot or loads it several times over cold at 0.1 mA
       (fifth case of the fourth reading).
     - serious
     - The gate sink is V_SG of a replica at the 0.1 mA density across rppd matched to R_G, less a
       fixed 3 uA that A1 carries.
     - stability (A1's output current at -40 and 125 C, 1 to 8 uA)
   * - R16
     - Switching the bleed off at light load is a step A1 needs about 200 us to follow.
     - serious
     - BLEED is its own output of the logic, and a gate feed-forward sink switches with it.
     - startup at 0.1 mA
   * - R17
     - With FAST high the loop is A1's integrator against C_out, with 2 to 24 degrees.
     - serious
     - An rppd of about 1 MOhm in series with C1 while FAST is high.
     - stability_ramp at the end-of-ramp and mid-ramp points
   * - R18
     - One C1 cannot both give the light-load margin and shed the ramp current at arrival.
     - serious
     - A slew boost in A1's first stage; A1's light-load current held within 2:1 by the replica sink.
     - stability at 0.1 mA; startup
   * - R19
     - Re-enabled from 1.19 V, the bleed pulls VOUT down while A1 slowly adds sink.
     - serious
     - The gate feed-forward switches on with the bleed.
     - restart from 1.19 V at 0.1 mA
   * - R20
     - A static clamp in CAL calibrates in an offset that disappears in run mode.
     - serious
     - No clamp: CRST resets the node after each code change and then releases it.
     - comparator (shift of A1's offset from CAL to run mode)
