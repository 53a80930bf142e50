# A1 and its trim DAC: problems met in the first cut

## Output device cannot sit at 9 uS

The plan in the architecture's Regulation loop section takes gm6 near 9 uS with C1 near 50 pF and a 1 MOhm zero resistor. At the light-load currents of 1 to 8 uA that needs gm/ID of 1 to 9, which is strong inversion. The same device must sink about 40 uA at the slow corner with SS near 0 V, where the first-stage node reaches only about 1.1 V, and a strong-inversion device would need well over 2 V of gate drive for that. Source degeneration runs into the same headroom.

We kept the output device in weak inversion (W/L = 20, gm6 64 uS at 3 uA, typical) and scaled C1 and its series resistor instead. C1 is 346 pF of cmim and the resistor 156 kOhm, which keeps both G1 w1 (about 1.2 S/s at 3 uA) and the 3 kHz zero of the plan. The price is area and a G1 w1 that follows A1's light-load current: 0.5 S/s at 1 uA and 2.5 S/s at 8 uA, typical.

## MOS capacitor for C1

A MOS capacitor from the first-stage node to VSS gives 1.9 to 2.3 fF/um2 at 0.5 V (an hv NMOS near threshold or an hv PMOS on a grounded well, short of accumulation), against 1.5 fF/um2 for cmim. The gain in area is small and the value moves with the node, so C1 is cmim.

## Input pair headroom with SS near 0 V

With SS at 0 V at the start of the ramp and the pair's wells on their source, the common source sits only about 0.72 V above ground at the slow corner, less than the mirror node needs. The pair's wells are tied to VIN. The raised threshold lifts the common source, so the first stage stays saturated and the output device reaches 190 uA at the slow corner with SS at 0 V.

## Comparator polarity

The first cut set CMP high when the first-stage node rose, which is the state where A1 sinks more and VOUT sits high. CMP high must mean that VOUT would sit low, so CMP now follows the replica stage's drain through two inverters. The half-step offset had the same sign error and now lifts the FB gate above VREF in CAL, so that the comparator reads low until the error reaches half a step.

## Preset of C1 in CAL

With 7.5 uA in the trip replica, C1 took 40 us to reach 98 % of its preset level at the slow corner, against a CAL phase of 42 us. The replica now carries 15 uA (CAL only) and the preset takes 21 us.

## Decision time with a biased reset level

During CRST the replica stage sits slightly past its own trip, so CMP rests low while the node is held. A half step that must bring CMP high is the slow case and sets the decision time (0.13 to 0.22 us over the three corners). For a half step the other way, CMP already reads low when CRST falls and stays low. The comparator bench counts that case as zero time, and only when CMP was high before the code step and is still low at the sample point. The decide node is now reset to the first inverter's threshold while CRST is high; see the note on the comparator on the extracted A1 and trim DAC, section Decide node reset.
