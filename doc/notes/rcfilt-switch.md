# RC filter: the bypass switch

The switch across R_S must short it while FAST is high and leak nothing into the capacitor node while FAST is low, because R_S is 48 MOhm and 1 pA across it moves VFILT by 48 uV. A plain NMOS would leak its drain junction to the substrate at 125 C. The switch is a PMOS with its well on IN, so in steady state its junctions at both ends sit at zero bias. The simulated offset of VFILT from VOUT at the fast corner (125 C) is below 1 uV.

A PMOS alone does not conduct while VOUT is below about 0.7 V, which is the start of the soft-start ramp from an empty output. The filter would then follow VOUT through R_S only and lag by hundreds of millivolts when the PMOS turns on. A minimum NMOS in parallel covers the low part of the ramp. Its drain junction is small, and it leaks only while VOUT is near 1.2 V with the long constant selected, where the offset above includes it.
