* Wadlo output divider, FB = TOP / 2

.subckt wadlo_divider TOP FB VSS
* upper arm, 4 x 287.5 um of rppd at 1 um (1150 um2 an arm, 1.35 mV at 3 sigma)
XRU1 TOP NU1 VSS rppd w=1u l=287.5u
XRU2 NU1 NU2 VSS rppd w=1u l=287.5u
XRU3 NU2 NU3 VSS rppd w=1u l=287.5u
XRU4 NU3 FB VSS rppd w=1u l=287.5u

* lower arm, same segments
XRL1 FB NL1 VSS rppd w=1u l=287.5u
XRL2 NL1 NL2 VSS rppd w=1u l=287.5u
XRL3 NL2 NL3 VSS rppd w=1u l=287.5u
XRL4 NL3 VSS VSS rppd w=1u l=287.5u

* FB wire to A1
XCFB FB VSS cparasitic c=50f

* capacitors across both arms, 8.4 pF each
* When CAL falls A1's FB gate, held at VREF, is switched onto FB and brings its charge with it.
* On FB's own 0.15 pF that kicked FB by 0.2 V; with A1 extracted, 13 pF left 5.5 mV at the slow
* corner and 16.9 pF leaves 3.1 to 4.1 mV. Equal capacitors on equal arms keep FB at VOUT / 2 at
* every frequency, so the loop is unchanged; 10 pF across the upper arm alone stopped
* stability_ramp's operating point at 44.5 mA.
XCU TOP FB cap_cmim w=75u l=75u
XCL FB VSS cap_cmim w=75u l=75u
.ends wadlo_divider
