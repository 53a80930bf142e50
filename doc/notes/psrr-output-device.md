# Supply rejection limited by A1's output device

The first closed-loop psrr run gave 39.2 to 40.2 dB at 10 kHz, 10 mA and 2.0 V (typ, slow, fast), against 40 dB.
With VOUT held by a 1 F bench capacitor, A1 still drew 0.97 uA per volt of input ripple and A2 0.16 uA/V.
GATE follows VIN through R_G, so the drain of A1's output device (L = 1 um) swings with the supply, and its rds
turns that swing into current, which R_G turns back into 50 mV/V of pass gate drive.

A cascode on the output device raised the psrr to 49 dB, but the operating point of the stability bench then
failed at the slow corner and 20 mA (NaN in every node after gmin and source stepping), so it was dropped.
The output device is now 40/2 um instead of 20/1 um, with its trip replica and comparator copy at the same length.
psrr is 44.6 to 45.2 dB (signoff sim psrr, schematic, typ, slow and fast), and the comparator's decision time
rose from 0.16 to 0.40 us at typ because the comparator copy loads the first-stage node more.

R_G was raised from 35 to 45 kOhm in the same round, which gave 1.4 dB and cost the 20 mA phase margin
8 degrees at the slow corner (62 degrees).
