* wadlo_softstart: reference ramp for A1 and output bleed
.subckt wadlo_softstart VIN VSS IREF FB VOUT SS CAL CALB BLEED BLEEDB
* BLEEDB is not used inside: the bleed switch needs only BLEED.

* bias in, 10:1 down to 0.1 uA
* Long unit fingers in moderate inversion (gm/ID near 10) keep the ratio within a few percent
* over VIN - SS from 0.6 to 3.6 V, which sets the slope together with the capacitor.
XMR IREF IREF VIN VIN sg13_hv_pmos w=20u l=8u ng=10
XMS D IREF VIN VIN sg13_hv_pmos w=2u l=8u ng=1

* steering, minimum size, wells on the common source
XST SS CAL D D sg13_hv_pmos w=1u l=1u ng=1
XSD VSS CALB D D sg13_hv_pmos w=1u l=1u ng=1

* ramp capacitor: 6.7 pF, 15 mV/us at SS
* At 10 mV/us VOUT arrived at 107 to 123 us, and at the fast corner and 0.1 mA the residue of the
* arrival had not decayed when FAST fell (VOUT 1.2141 V). At 15 mV/us it arrives some 20 us earlier.
XCS SS VSS cap_cmim w=66.5u l=66.5u

* SS follows FB in calibration, minimum switch
XSF SS CAL FB VSS sg13_hv_nmos w=1u l=0.45u ng=1

* bleed, 4.5 mA at 1.2 V, switch wide for under 60 Ohm at 2.0 V
* At 2 mA the pass device still had to shed 20 mA at arrival and VOUT overshot by 50 mV.
* 4.5 mA matches the gate feed-forward in wadlo_pass (the R_G current step from 0.1 to 5 mA).
XRB VOUT BL VSS rppd w=20u l=18u
XMB BL BG VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
* gate resistor, about 130 kOhm: the switch's gate charge stretches each edge to 60 or 70 ns
* Switched in one nanosecond, the bleed current rang VOUT against the bond wire by 20 mV.
XRBG BLEED BG VSS rhigh w=0.5u l=40u b=0

* SS wire to A1
XCW SS VSS cparasitic c=20f
.ends wadlo_softstart
