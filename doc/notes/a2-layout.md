# A2 layout: the load resistors and the coupling of X1 and X2

The load resistors are 1500 um of 0.5 um rppd a side. Each is drawn as two bent kit cells of ten stripes (l = 73.88 um, b = 9, ps = 0.7 um, 750 um of effective length each), placed A B B A between two-stripe dummies tied to VSS. Two bent cells cannot interleave stripe by stripe, because each cell's bends close the gaps between its stripes, so the common centroid is made of halves. The schematic lists the same four cells, and the extraction reports the same l, b and ps, so the schematic and the extracted netlist simulate the same resistance. The model counts the bends in the effective length, which stays at 1500 um a side as before.

The cells sit one stripe pitch apart, closer than their implant and salicide block spacing allows, so pSD, SalBlock and EXTBlock are drawn as one area over the bodies. A first version that also covered the contact heads was read by Magic as four resistors of 0.16 by 10.44 um. The area now stops at the bottom of the bodies.

The first extraction had 31 fF between X1 and X2, from their Metal2 tracks and Metal3 columns running side by side. For a differential signal that coupling counts twice. It moved A2's transconductance corner into a shorted output from 1.32 MHz (schematic with its estimated wire loads) to 0.99 MHz at typ. With a quiet net between the tracks of X1 and X2 in every row and their columns kept apart, the coupling is 3.4 fF and the corner is 1.14 MHz. X1 and X2 still carry about 70 fF of wiring each, against the 5 fF that the schematic estimated.

| A2, typ, G2 into a shorted output | G2 | Corner |
|---|---|---|
| Schematic with estimated wire loads | 215.7 uS | 1.32 MHz |
| Schematic without wire loads | 215.7 uS | 1.49 MHz |
| Extracted, X1 and X2 tracks side by side | 215.7 uS | 0.99 MHz |
| Extracted, as drawn | 215.7 uS | 1.14 MHz |

The array's tracks share heights with the lower transistor row's tracks. A column order that put X1's column left of ND's shorted their tracks, so the columns of the array's nets come after those of the lower row.
