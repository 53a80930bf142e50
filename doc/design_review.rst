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
   * - R21
     - The soft start is a relaxation oscillation at 3.3 V: when CAL falls A1 pulls GATE to 0.18 V,
       0.85 A flows from VIN, and the ramp climbs in steps every 4 to 5 us.
     - serious
     - A current limit in wadlo_pass; A1's tail eight times larger while CAL is low and FAST high, so
       A1 tracks the ramp linearly; no slew boost.
     - startup and restart (startup_input, startup_ramp and their restart rows); short_circuit
   * - R22
     - The hand-over after arrival leaves a DC error that A1 removes at 0.02 to 0.1 mV/us.
     - serious
     - The ramp's larger tail makes A1 shed the charging current at arrival. Not closed: the bleed
       edge and the arrival still leave VOUT outside 1 % when FAST falls (see the soft-start note).
     - startup (vout_fast_v, ready_us), restart; pending
   * - R23
     - C1 of 346 pF takes more MIM than a whole chip should hold; a drawn A1 fails MIM.gR.
     - serious
     - C1 is 100 pF (13 cmim cells, 66,645 um2) through a degenerated output device.
     - A1's layout (drc in its configuration); the area table of the README
   * - R24
     - The accuracy rows read the settling tail, not the DC error.
     - serious
     - The regulation deck stops at DONE; regulation_dc.py runs the same netlist and seed again and
       reads 0.1 and 20 mA at DC with the code found and with TRIM at 10000.
     - regulation (accuracy, pretrim_error, function_typ, function)
   * - R25
     - Six restart runs never start: VOUT set with uic while VIN is 0 V forward-biases the pass
       device's drain junction.
     - serious
     - A bench source holds VOUT through 1 Ohm while the supplies come up with EN low, following their
       ramp, and lets go before EN rises.
     - restart at all 18 points
   * - R26
     - A raised A1 tail while CAL is high would shrink the trim step to 0.3 mV.
     - serious
     - The ramp tail is gated by CAL low and FAST high, and the DAC replica's tail rises in the same
       ratio, so the step holds in both states.
     - trim_step and comparator (CAL and run mode); the comparator at codes 0 and 31 in each tail
       state is not run
   * - R27
     - Shorting R_z at the FAST edge returns the residue across it as a step of VOUT.
     - serious
     - R_z stays in series with C1 in every state; nothing in A1 switches at the FAST edge but the
       ramp tail, which the replica follows.
     - stability and stability_ramp (every state of the sequence); startup (vout_fast_v)
   * - R28
     - A degenerated input pair breaks the comparator's decision time and the step drift.
     - serious
     - The output device is degenerated instead, with the trip replica and the comparator copy in
       the same ratio.
     - comparator (decision time), trim_step (drift)
   * - R29
     - Settling holds in the regulation bench would cost hours of CPU.
     - serious
     - The transient stops at DONE and the readings are DC operating points.
     - the regulation bench's run time in the README
   * - R30
     - With 38 kOhm under the output device A1 cannot sink full load at 2.0 V and 125 C: VOUT 0.680 V
       at typ, 1.070 V at the fast-hot crossing, and a settled short of 41.7 mA at slow.
     - serious
     - 19 kOhm; G1 w1 rises to about 1.9 S/s (design note on C1 at 100 pF).
     - crossings run; short_circuit; stability at typ, 2.0 V, 125 C
   * - R31
     - The operating points of the extracted netlists fail to converge, or the transient fallback
       ends on VOUT at -0.1 V.
     - moderate
     - rshunt of 1 TOhm in the sign-off options, and a 1 ms transient fallback in the settled
       benches.
     - every settled bench (stability, stability_ramp, psrr, noise, quiescent, load_step,
       short_circuit)
   * - R32
     - When CAL falls, A1's non-inverting gate, held at VREF through CAL, shares its charge with FB:
       FB kicks by about 0.2 V for 0.1 us.
     - moderate
     - 6.5 pF of cmim across each of the divider's arms takes the charge (equal capacitors on equal
       arms keep FB at VOUT / 2 at every frequency), and the half-step switch sits on the FB gate's
       side, so the half-step resistor stays at VREF. See the note on the soft-start ramp, round 6.
     - startup_release and restart_release
   * - R33
     - The bleed's gate feed-forward is sized for 0.1 mA; at 20 mA it lifts GATE by 0.17 V and VOUT
       falls by about 35 mV, which A1 in its ramp state does not remove before FAST falls.
     - serious
     - The feed-forward keeps its size (no size is right at both loads). BLEED falls earlier (114 us) and
       FAST later (144 us), so A1 in its ramp state has 30 us to recover, and the ramp tail is sixteen
       times A1's tail, which halves the residue at 0.1 mA. See the note on the soft-start ramp, round 5.
     - startup and restart at both loads and every corner (ready_us, vout_fast_v); met
   * - R34
     - Near SS = 0 the switch that parts the SS device from the tail has the SS device's own gate
       drive, so the two act as one device of W/L 4.6 against the FB device's 60. The loop then holds
       FB 90 mV above SS, and VOUT jumps to 0.45 V within 3 us of the release.
     - serious
     - The switch is 240/0.4 um, so the SS side keeps 91 % of its W/L. See the note on the soft-start
       ramp, round 6.
     - startup_ramp and restart_ramp
   * - R35
     - The soft start's bleed switch turns 4.7 mA on within a nanosecond when BLEED rises at the
       release. From a charged output the step rings VOUT against the 1 nH bond wire, 20 mV at about
       2 GHz, and FB follows through the divider's capacitors: a release kick of up to 10 mV.
     - moderate
     - A 130 kOhm rhigh resistor in the bleed switch's gate stretches each edge to 60 or 70 ns. The
       restart bench now starts VOUT at its stated level; it had released it some 0.19 V short. See the
       note on the soft-start ramp, round 7.
     - restart_release at every corner, load and start level
   * - R36
     - With VOUT pulled well below its level in run mode, VFILT lags VOUT through the filter's
       1.2 to 1.7 ms, and A2, seeing VOUT above VFILT, holds GATE up against A1: at fast sample 4,
       125 C, VOUT stayed near 0.45 V and rose by only 20 mV in 400 us. A DC reading that falls back to
       the transient operating point lands in this slow recovery.
     - moderate
     - None yet. Recovery from a short or an overload is not simulated by any bench.
     - scratch copy of the regulation bench's DC deck (fast sample 4, 125 C) run as a 400 us transient
   * - R37
     - The pin table let EN rise at power-up or before VIN is in range, with no power-on reset, and
       called a clock stopped mid-ramp regulating.
     - moderate
     - The EN and CLK rows state their conditions.
     - no bench; a document change
