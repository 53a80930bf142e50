* wadlo_rcfilt: low-pass copy of VOUT for A2
.subckt wadlo_rcfilt IN OUT VSS FAST FASTB

* short constant, R_F with the switch into C: 0.2 us. The ramp makes VOUT lead VFILT by S tau_F,
* and at 2.5 us that 50 mV drove A2 past its linear range, so it fought A1 with 40 uA through the ramp.
XRF IN MID VSS rppd w=0.5u l=15u

* long constant, R_S: 48 MOhm, about 1.4 ms with C. Eight bent devices of sixteen stripes,
* each 2030 um in the model's terms. A poly space of 0.5 um keeps the drawn stripes at l: below
* 0.4 um the PCell pushes the contacts out and shortens the stripes.
XRS1 MID S1 VSS rhigh w=0.5u l=125.94u b=15 ps=0.5u
XRS2 S1 S2 VSS rhigh w=0.5u l=125.94u b=15 ps=0.5u
XRS3 S2 S3 VSS rhigh w=0.5u l=125.94u b=15 ps=0.5u
XRS4 S3 S4 VSS rhigh w=0.5u l=125.94u b=15 ps=0.5u
XRS5 S4 S5 VSS rhigh w=0.5u l=125.94u b=15 ps=0.5u
XRS6 S5 S6 VSS rhigh w=0.5u l=125.94u b=15 ps=0.5u
XRS7 S6 S7 VSS rhigh w=0.5u l=125.94u b=15 ps=0.5u
XRS8 S7 OUT VSS rhigh w=0.5u l=125.94u b=15 ps=0.5u

* bypass of R_S while FAST is high, PMOS wide for a few kOhm at 1.2 V from VIN = 2.0 V
* The PMOS well sits on IN, so its junctions at MID and OUT see no bias in steady state and
* leak nothing through R_S. The NMOS, minimum size, only covers the ramp below about 0.8 V.
XSP MID FASTB OUT IN sg13_hv_pmos w=10u l=0.4u ng=2
XSN MID FAST OUT VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* filter capacitor, bottom plate on VSS: 25 pF
XC1 OUT VSS cap_cmim w=65u l=65u
XC2 OUT VSS cap_cmim w=65u l=65u
XC3 OUT VSS cap_cmim w=65u l=65u
XC4 OUT VSS cap_cmim w=65u l=65u
.ends wadlo_rcfilt
