* Wadlo pass device with its gate resistor, replica gate sink, bleed feed-forward and pull-up

.subckt wadlo_pass VIN VSS GATE VOUT OFFB IREF BLEED
* pass device, 4 mm at L = 0.4 um: 45 mA at VSG 1.22 V (ss, 2.0 V, -40 C), cgg 4.6 pF at 20 mA
XMP VOUT GATE VIN VIN sg13_hv_pmos w=4000u l=0.4u ng=400
XCG GATE VSS cparasitic c=500f

* R_G, 45 kOhm of rppd: gate pole near 0.6 MHz with 5.5 pF
XRG VIN GATE VSS rppd w=2u l=346u

* bias: 1 uA in, folded to an NMOS line
XMPD IREF IREF VIN VIN sg13_hv_pmos w=4u l=4u ng=1
XMPC NB IREF VIN VIN sg13_hv_pmos w=4u l=4u ng=1
XMND NB NB VSS VSS sg13_hv_nmos w=4u l=4u ng=1

* replica of the pass device at the 0.1 mA density, 80 um at 2 uA
XMR D1 Z VIN VIN sg13_hv_pmos w=80u l=0.4u ng=8
XMRS1 D1 NB VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMRS2 D1 NB VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XCD1 D1 VIN cap_cmim w=18u l=18u

* R_rep = 8 x R_G in the same segments, so VSG_R / R_rep tracks R_G
XRR1 VIN NR1 VSS rppd w=2u l=346u
XRR2 NR1 NR2 VSS rppd w=2u l=346u
XRR3 NR2 NR3 VSS rppd w=2u l=346u
XRR4 NR3 NR4 VSS rppd w=2u l=346u
XRR5 NR4 NR5 VSS rppd w=2u l=346u
XRR6 NR5 NR6 VSS rppd w=2u l=346u
XRR7 NR6 NR7 VSS rppd w=2u l=346u
XRR8 NR7 Z VSS rppd w=2u l=346u

* follower closing the loop: carries VSG_R / R_rep, about 1.8 uA
XMF NF D1 Z Z sg13_hv_pmos w=4u l=1u ng=1
XMFD NF NF VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* I_GB, 8 units: VSG_R / R_G
XMGB1 GATE NF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMGB2 GATE NF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMGB3 GATE NF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMGB4 GATE NF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMGB5 GATE NF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMGB6 GATE NF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMGB7 GATE NF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMGB8 GATE NF VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* margin, 3 uA into GATE: A1 sinks about 3 uA at 0.1 mA, where its G1 w1 is 1.2 S/s
XMM1 GATE IREF VIN VIN sg13_hv_pmos w=4u l=4u ng=1
XMM2 GATE IREF VIN VIN sg13_hv_pmos w=4u l=4u ng=1
XMM3 GATE IREF VIN VIN sg13_hv_pmos w=4u l=4u ng=1

* bleed feed-forward, 4.5 uA: R_G current step from 0.1 to 5 mA (4.4 uA ss, 5.0 uA tt, 6.0 uA ff)
XMFS GATE BLEED NFF VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMFF1 NFF NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMFF2 NFF NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMFF3 NFF NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMFF4 NFF NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMFF5 NFF NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMFF6 NFF NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMFF7 NFF NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMFF8 NFF NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMFF9 NFF NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* current limit
* A 2 um copy of the pass device (1/2000) into 11.4 kOhm. Past 60 to 100 mA of output its drop opens
* XMLC, and that current, mirrored 32 times, lifts GATE against A1 and A2. The copy carries 50 nA at
* 0.1 mA.
XMLS sense GATE VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
* 44 um: a settled short gives 68 mA at the fast corner and 86 mA typical
XRLS sense VSS VSS rppd w=1u l=44u b=0
XMLC lift sense VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XMLD lift lift VIN VIN sg13_hv_pmos w=2u l=1u ng=1
* 32 units, so the lift outpulls A2's 0.8 mA sink when a short strikes. Four let GATE fall to 0.5 V
* and the input peak at 0.68 A.
XMLM GATE lift VIN VIN sg13_hv_pmos w=64u l=1u ng=32

* pull-up, holds GATE at VIN while OFFB is low
XMPU GATE OFFB VIN VIN sg13_hv_pmos w=10u l=0.4u ng=1
.ends wadlo_pass
