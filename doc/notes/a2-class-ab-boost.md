# A2: getting the Class AB boost to hold at every corner

A2 is an NMOS pair with local common-mode feedback loads: two rppd resistors from the drains (X1, X2) to the load gates (C). The difference current of the pair flows through the resistors, so X swings by about 7 times the input. The push device and the pull reference are small copies of the loads in weak inversion with their gates on X, so their current grows exponentially with the swing, and the pull current is returned to OUT by an NMOS mirror. At balance X equals C and both output devices carry 14/120 of a load current, which sets the quiescent current by ratio alone.

## Drive collapsed at 125 C

The first version gave 25 uA at 25 mV at 27 C but only 7 uA at the fast corner, and its current flattened above 30 mV. When hot the loads need only about 0.3 V from VIN to C, so the rising drain reached VIN within 25 mV of input. That load then left saturation, C fell to keep the total load current equal to the tail, and the falling drain lost its swing with it. Two cross-coupled PMOS from each drain to C (gate on the opposite drain) fixed it. They are off at balance and start to conduct as the two drains part, taking the rising side's resistor current, so the rising drain stays clear of VIN while the falling drain keeps its full swing. The fast corner went from 7 to 26 uA at 25 mV with the same sizes.

## Bandwidth of 220 kHz

With 1 uA a side and 3 MOhm of rppd in the loads, the pole at X was at 220 kHz, which costs 40 degrees at the planned 170 kHz crossover. Most of the capacitance at X was the rppd resistor's own capacitance to the substrate (about 48 fF per end for each 1000 um at 0.5 um width). The pair now runs 3 uA a side, so 770 kOhm gives the same swing, and the pole is at 1.2 to 1.5 MHz (6 to 9 degrees at 170 kHz). rhigh would have had a fifth of that capacitance, but its -2300 ppm/K made the gain fall by 40 % at the fast corner.

## Current at 25 mV fell by half when hot

The exponent of the output devices is the swing at X over n UT, and the swing itself came from a weak-inversion pair, so the boost fell roughly as 1/T squared. At the fast corner the drive was 9 uA against 14 uA at typical. The tail is now a reference mirror running at 24 times the density with 8 kOhm in its source, so its current follows n UT / R (4.9 uA at -40 C, 5.9 uA at 27 C, 7.2 uA at 125 C), and G2 stays within 165 to 260 uS over the corners, 2.0 to 3.6 V and -40 to 125 C.

## Random output offset

A 30-sample mismatch run at typical gave 0.68 uA sigma at the output. Load mismatch reaches X through the resistors and is amplified like the signal, and the first degeneration resistors were rhigh with 5 % sheet mismatch. With rppd degeneration and loads of 120/1 um instead of 60/0.5 um the sigma is 0.32 uA (1.5 mV at the input). Larger loads would lower it again at the cost of the pole at X.

## Release from calibration

In calibration both drains are held at VIN and the NMOS mirror gate at VSS. On release the push device turns on before the pull mirror has charged, so A2 sources a short pulse (up to 70 uA, about 1.5 pC) into the gate. The gate is at VIN at that moment, so the pulse pushes in the safe direction.
