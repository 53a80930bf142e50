# Simulation time of the whole-circuit decks

The sign-off run at be8ef42 took 3,552 s for the regulator's rows on 8 cores, and its ngspice runs added up to about 28,000 s of CPU: regulation 25 runs at about 520 s, restart 18 at 460 s, startup 6 at 440 s, load_step 6 at 250 s. The first circuit's whole CI took 218 CPU minutes.

Two causes, found in scratch copies of the startup deck (typ, 20 mA, A1 and the DAC extracted) with `rusage`:

- **Device count.** Magic extracts every finger as its own device, so A1 had 319 instances against 60 in its schematic (the ramp tail alone was 120 fingers of 1 um, the trip feed 60 of 2 um), and the DAC 117 against 60. Matrix load, the model evaluations, was 121 s of 151 s in 60 us of the deck. With A1 and the DAC as schematics the whole deck took 176 s against 373 s.
- **The logic's edges.** Each clock edge took some 120 timepoints within 10 ns, where the clock buffer and the bridges switch, against 20 for each quiet microsecond. A slower clock edge, longer bridge delays or a load on the clock buffer changed nothing. The configuration's reltol is 1e-4, and ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices.

| Scratch run, 60 us of the startup deck | Timepoints | Analysis time |
|---|---|---|
| reltol 1e-4, trtol 1 (as signed off at be8ef42) | 10,648 | 151 s |
| reltol 1e-3 | 5,675 | 90 s |
| reltol 1e-4, trtol 7 (`set xtrtol=7`) | 6,117 | 108 s |
| reltol 1e-3, trtol 7 | 2,997 | 48 s |

Over the whole deck (204 us) reltol 1e-3 took 252 s against 373 s and read the same figures: ready 143.72 us, release kick 3.145 against 3.146 mV, ramp_slope_error 0.067, peak input current 54.35 mA, VOUT 1.1985 V when FAST falls, filter lag 0.027 mV, peak output 1.2190 against 1.2193 V.

Neither setting is taken for the decks with the logic in d_cosim. With trtol 7 and reltol 1e-3, one run in 24 of `signoff sim` on startup and restart (slow, 20 mA) stopped at 9.3 us on 'timestep too small' at VREF, where a 50 ns step met the comparator's inverter switching in CAL. With reltol 1e-3 alone, one run in 24 stopped the same way (restart, fast, 20 mA, from 1.1 V, at 35 us). At reltol 1e-4 and trtol 1 none of the 57 whole-circuit transients of the sign-off run at be8ef42 stopped. A stopped run cannot be taken up again in the same session, because the Verilog side of d_cosim cannot run twice ('This VVP simulation has already run and can not be reused'), and signoff fails a run whose log holds the stop. The trapezoidal method gained more (69 against 90 s at reltol 1e-3) and is not taken either, because gear is what keeps the MOS runs from stopping on 'timestep too small'.

What is taken:

- load_step, which has no logic, runs its transient at reltol 1e-3, set in its control section.
- A1's ramp tail and trip feed and the DAC's ramp tail are drawn with 10 um fingers, 12, 12 and 3 of them: A1 has 163 devices in its extraction against 319, and the DAC 90 against 117. Both ramp tails have the same finger, so their ratio holds. `signoff run` on wadlo_a1 and wadlo_trimdac passes DRC and LVS, and A1's area is 132,600 um2 against 134,900.
- The regulation bench reads the -40 and 125 C records of the trim code only in the trim-temperature run, outside CI.

CI's CPU time stays well over the 150 minutes aimed at: the decks with the logic in d_cosim remain at reltol 1e-4 and trtol 1.

The sign-off run of `.ci/run` at 36feefc took 1,930 s for the regulator's rows on 8 cores, and `.ci/run` as
a whole about 38 minutes. By its run folders' times the regulator's ngspice runs add up to about 15,100 s:
regulation 25 runs at a median of 231 s (DC readings included; the sample whose DC runs all time out took
943 s), restart 18 at 242 s, startup 6 at 243 s, stability_ramp 9 at 117 s, load_step 6 at 116 s. That is
some 250 CPU minutes, still over the 150 aimed at.
