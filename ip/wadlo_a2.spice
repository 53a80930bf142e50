* wadlo_a2: fast Class AB OTA at the pass gate
.subckt wadlo_a2 VIN VSS INP INN OUT CAL CALB IB

* bias input and tail reference
XMB0 IB IB VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMB1 NB IB VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMB2 NB NB VSS VSS sg13_hv_nmos w=4u l=1u ng=1

* The tail runs 24 times the density of its reference across RT, so its 6 uA rises
* with temperature and holds G2 against the falling gm/ID of the pair and the output devices.
XMT T NB TS VSS sg13_hv_nmos w=96u l=1u ng=8
XRT TS VSS VSS rppd w=1u l=31u

* input pair
XM1 X1 INP S1 VSS sg13_hv_nmos w=60u l=2u ng=4
XM2 X2 INN S2 VSS sg13_hv_nmos w=60u l=2u ng=4
XRS1 S1 T VSS rppd w=1u l=31u
XRS2 S2 T VSS rppd w=1u l=31u

* loads with local common-mode feedback
XMP1 X1 C VIN VIN sg13_hv_pmos w=80u l=1u ng=4
XMP2 X2 C VIN VIN sg13_hv_pmos w=80u l=1u ng=4
XRL1 X1 C VSS rppd w=0.5u l=1500u
XRL2 X2 C VSS rppd w=0.5u l=1500u

* rising-side clamp
* Each device conducts from the rising drain into C, so the falling side keeps its full
* swing when the rising side nears VIN (at 125 C VIN - C is only about 0.3 V).
XMC1 C X2 X1 VIN sg13_hv_pmos w=4u l=0.5u ng=1
XMC2 C X1 X2 VIN sg13_hv_pmos w=4u l=0.5u ng=1

* push and pull outputs
XMO1 OUT X1 VIN VIN sg13_hv_pmos w=9.5u l=1u ng=1
XMO2 ND X2 VIN VIN sg13_hv_pmos w=9.5u l=1u ng=1
XMN1 ND ND VSS VSS sg13_hv_nmos w=20u l=2u ng=2
XMN2 OUT ND VSS VSS sg13_hv_nmos w=20u l=2u ng=2

* off in calibration
XSX1 X1 CALB VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XSX2 X2 CALB VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XSNB NB CAL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSND ND CAL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* wire loads
XCW1 X1 VSS cparasitic c=5f
XCW2 X2 VSS cparasitic c=5f
XCWO OUT VSS cparasitic c=10f
.ends wadlo_a2
