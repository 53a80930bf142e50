* Wadlo 5-bit trim DAC with a gm-replica unit current
.subckt wadlo_trimdac VIN VSS IREF D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B TP TN CAL CALB FAST FASTB

* bias
* 125 nA a 1 um finger at L = 4 um, as in A1
XMPB IREF IREF VIN VIN sg13_hv_pmos w=8u l=4u ng=8

* fixed voltage across rppd
* 250 nA through 60 kOhm gives 15 mV, small against 2 n UT so the pair stays linear.
* The diode sets the pair's common mode near A1's 0.6 V. The resistor is bent into eight
* stripes whose length with the seven bends is the 230 um of one straight stripe.
XMVF top IREF VIN VIN sg13_hv_pmos w=2u l=4u ng=2
XR0 top bottom VSS rppd w=1u l=27.19u b=7 ps=0.7u
XMVD bottom bottom VSS VSS sg13_hv_nmos w=2u l=4u ng=2

* replica pair, a quarter of A1's pair
* W/L = 15 on 250 nA is A1's current density, so its gm is a quarter of gm1 at every
* corner and temperature, and its output 15 mV x gm1/4 (about 50 nA) follows gm1
XMRT rtail IREF VIN VIN sg13_hv_pmos w=2u l=4u ng=2

* ramp tail, 15 times the replica's
* A1's tail rises sixteenfold while CAL is low and FAST high. The replica's tail follows in the
* same ratio, so the unit current keeps pace with gm1 and the step in mV holds in both states.
* Ten-micron fingers, as in A1's ramp tail: the extraction makes each finger a device.
XMRX rtail ramp_bias VIN VIN sg13_hv_pmos w=30u l=4u ng=3
XRBC IREF CAL ramp_mid VIN sg13_hv_pmos w=1u l=0.4u ng=1
XRBF ramp_mid FASTB ramp_bias VIN sg13_hv_pmos w=1u l=0.4u ng=1
XRUC ramp_bias CALB VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XRUF ramp_bias FAST VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMRA ra top rtail VIN sg13_hv_pmos w=30u l=2u ng=2
XMRB unit bottom rtail VIN sg13_hv_pmos w=30u l=2u ng=2
* long devices in moderate inversion: their mismatch lands in full on the difference
XMNA ra ra VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMNC unit ra VSS VSS sg13_hv_nmos w=2u l=20u ng=1

* unit reference, five units
* The difference current splits five ways, 10 nA a unit, so a code step is 2 I_U / gm1 =
* 1.5 mV. L = 8 um keeps the units in weak inversion well above the switches' leakage.
XU0 unit unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XU1 unit unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XU2 unit unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XU3 unit unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XU4 unit unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1

* code x I_U to TP, the rest to TN

* bit 0, 1 unit
XC0 s0 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XP0 TP D0 s0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XN0 TN D0B s0 VSS sg13_hv_nmos w=1u l=0.45u ng=1

* bit 1, 2 units
XC1 s1 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC2 s1 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XP1 TP D1 s1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XN1 TN D1B s1 VSS sg13_hv_nmos w=1u l=0.45u ng=1

* bit 2, 4 units
XC3 s2 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC4 s2 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC5 s2 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC6 s2 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XP2 TP D2 s2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XN2 TN D2B s2 VSS sg13_hv_nmos w=1u l=0.45u ng=1

* bit 3, 8 units
XC7 s3 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC8 s3 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC9 s3 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC10 s3 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC11 s3 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC12 s3 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC13 s3 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC14 s3 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XP3 TP D3 s3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XN3 TN D3B s3 VSS sg13_hv_nmos w=1u l=0.45u ng=1

* bit 4, 16 units
XC15 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC16 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC17 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC18 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC19 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC20 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC21 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC22 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC23 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC24 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC25 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC26 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC27 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC28 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC29 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XC30 s4 unit VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XP4 TP D4 s4 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XN4 TN D4B s4 VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends wadlo_trimdac
