* Wadlo error amplifier A1, two-stage Class A OTA with a comparator mode
.subckt wadlo_a1 VIN VSS INP INN SS OUT CMP TP TN CAL CALB FAST FASTB CRST CRSTB IB
* TP is the mirror node and TN the first-stage node. The trim DAC sinks from both, so
* current taken from TP raises the first stage and with it the sink at OUT.

* bias
* 125 nA a 1 um finger at L = 4 um, moderate inversion for mirror matching
XMPB IB IB VIN VIN sg13_hv_pmos w=8u l=4u ng=8
XMNF bias_n IB VIN VIN sg13_hv_pmos w=2u l=4u ng=2
XMNB bias_n bias_n VSS VSS sg13_hv_nmos w=3u l=8u ng=3

* input switching
XSPN gate_p CALB INP VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSSN gate_ss CALB SS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSSP gate_ss CAL SS VIN sg13_hv_pmos w=2u l=0.4u ng=1
XSSU gate_ss CALB VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1

* half step in CAL
* 125 nA through 5.7 kOhm lifts the FB gate by 0.75 mV above VREF. Both are bias current
* across rppd, like the DAC's step, so the centring follows the step over corners.
* The switch is wide so that its on-resistance, outside the current path, stays small.
XSH half CAL INN VSS sg13_hv_nmos w=20u l=0.45u ng=2
XRH gate_p half VSS rppd w=1u l=22u b=0
XMHF half_feed IB VIN VIN sg13_hv_pmos w=1u l=4u ng=1
XMHS gate_p CALB half_feed VIN sg13_hv_pmos w=1u l=0.4u ng=1

* input pair
* 0.5 uA a side at W/L = 60, about 8 nA a square: weak inversion, gm/ID near 26, gm1 13 uS.
* The wells sit on VIN: the raised threshold keeps the pair and its tail saturated with SS near 0 V.
XMT tail IB VIN VIN sg13_hv_pmos w=8u l=4u ng=8
XM1 TN gate_p tail VIN sg13_hv_pmos w=60u l=1u ng=4
XM2 TP INN tail VIN sg13_hv_pmos w=60u l=1u ng=4
XMS TP gate_ss tail VIN sg13_hv_pmos w=60u l=1u ng=4
* 100 nA a square, large area for offset, node near 0.55 V close to the output stage's level
XM3 TP TP VSS VSS sg13_hv_nmos w=20u l=4u ng=2
XM4 TN TP VSS VSS sg13_hv_nmos w=20u l=4u ng=2

* slew boost
* An eighth-size copy of the pair on its own 125 nA tail. A side above two thirds of it
* (about 22 mV of error) pulls its sense node low and opens 10 uA into the main tail.
XAT aux_tail IB VIN VIN sg13_hv_pmos w=1u l=4u ng=1
XA1 aux_p gate_p aux_tail VIN sg13_hv_pmos w=7.5u l=1u ng=1
XA2 aux_n INN aux_tail VIN sg13_hv_pmos w=7.5u l=1u ng=1
XAS aux_n gate_ss aux_tail VIN sg13_hv_pmos w=7.5u l=1u ng=1
XADP aux_p aux_p VSS VSS sg13_hv_nmos w=2u l=8u ng=2
XADN aux_n aux_n VSS VSS sg13_hv_nmos w=2u l=8u ng=2
* copies at 1.5 times against one 125 nA finger
XACP sense_b aux_p VSS VSS sg13_hv_nmos w=3u l=8u ng=3
XACN sense_a aux_n VSS VSS sg13_hv_nmos w=3u l=8u ng=3
XATA sense_a IB VIN VIN sg13_hv_pmos w=1u l=4u ng=1
XATB sense_b IB VIN VIN sg13_hv_pmos w=1u l=4u ng=1
* 80 fingers, 10 uA
XBL boost IB VIN VIN sg13_hv_pmos w=80u l=4u ng=40
XBA tail sense_a boost VIN sg13_hv_pmos w=4u l=0.4u ng=1
XBB tail sense_b boost VIN sg13_hv_pmos w=4u l=0.4u ng=1

* second stage
XS1N TN CALB drive VSS sg13_hv_nmos w=2u l=0.45u ng=1
XS1P TN CAL drive VIN sg13_hv_pmos w=2u l=0.4u ng=1
* W/L = 20: 3 uA light load is 150 nA a square (gm/ID 21, gm6 64 uS), and the first stage
* can still drive it to 190 uA at the slow corner with SS at 0 V.
* L = 2 um for rds: GATE follows VIN, and at L = 1 um the device's own rds turned supply
* ripple into 1 uA/V at GATE, which R_G made 50 mV/V of pass gate drive.
XM6 OUT drive VSS VSS sg13_hv_nmos w=40u l=2u ng=4

* dominant pole
* C1 346 pF sets G1 w1 = beta gm1 gm6 / C1 to 1.2 S/s at 3 uA. gm6 is a weak-inversion
* figure, so C1 and its series resistor are ten times the plan's 50 pF and 1 MOhm.
* 156 kOhm in series puts the FAST zero at 3 kHz
XRZ drive hold VSS rppd w=0.5u l=300u b=0
XZN drive FASTB hold VSS sg13_hv_nmos w=4u l=0.45u ng=1
XZP drive FAST hold VIN sg13_hv_pmos w=4u l=0.4u ng=1
XC1 hold VSS cap_cmim w=480u l=480u

* trip replica, CAL only
* Five times the output device at 15 uA: the light-load level of the drive node, with
* current enough to preset C1 within 21 us at the slow corner
XTF trip_feed IB VIN VIN sg13_hv_pmos w=120u l=4u ng=60
XTS trip CALB trip_feed VIN sg13_hv_pmos w=10u l=0.4u ng=1
XM6R trip trip VSS VSS sg13_hv_nmos w=200u l=2u ng=20
XPRN trip CAL hold VSS sg13_hv_nmos w=10u l=0.45u ng=1
XPRP trip CALB hold VIN sg13_hv_pmos w=10u l=0.4u ng=1
* minimum complementary switch, its charge is about 0.05 step at the bare node
XCRN TN CRST trip VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCRP TN CRSTB trip VIN sg13_hv_pmos w=1u l=0.4u ng=1

* comparator
* A twelfth of the output device against two 125 nA fingers trips at the replica level.
* The decide node is held low in run mode. CMP high means VOUT would sit low.
XM7 decide TN VSS VSS sg13_hv_nmos w=3.33u l=2u ng=1
XM7F decide_feed IB VIN VIN sg13_hv_pmos w=2u l=4u ng=2
XM7S decide CALB decide_feed VIN sg13_hv_pmos w=2u l=0.4u ng=1
XM7D decide CALB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCIN decide_b decide VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCIP decide_b decide VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XCON CMP decide_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCOP CMP decide_b VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
.ends wadlo_a1
