* A2 drive: output current at +-25 mV, G2 and quiescent current at the gate operating point

* supply and controls
VIN VIN 0 {vdd}
VSUP VIN VINA 0
VCAL CALS 0 0
RCAL CALS CAL 1k
VCALB CALBS 0 {vdd}
RCALB CALBS CALB 1k
VFAST FASTS 0 0
RFAST FASTS FAST 1k
VFASTB FASTBS 0 {vdd}
RFASTB FASTBS FASTB 1k

* bias current, sunk as wadlo_bias does
IBIAS IB 0 1u

* INN: 1.2 V through the long filter
VREF REFS 0 1.2
RREF REFS REF 10
XFILT REF INN 0 FAST FASTB wadlo_rcfilt

* INP: steps of +-2, +-25 and +-60 mV with 50 ns edges, from 10 Ohm
VSTEP STEPS 0 pwl(0 1.2 10u 1.2 10.05u 1.202 20u 1.202 20.05u 1.198 30u 1.198 30.05u 1.225
+ 40u 1.225 40.05u 1.2 50u 1.2 50.05u 1.175 60u 1.175 60.05u 1.2 70u 1.2 70.05u 1.26
+ 80u 1.26 80.05u 1.2 90u 1.2 90.05u 1.14 100u 1.14 100.05u 1.2)
RSTEP STEPS INP 10

* device under test, output through an ammeter into the gate
XA2 VINA 0 INP INN OUTA CAL CALB IB wadlo_a2
VSENSE OUTA GATE 0

* Gate equivalent: R_G and C_G of the pass device, held at VIN - 0.9 V (the middle of the
* gate's range from light to full load) by a bench source through 100 Ohm.
XRG VIN GATE 0 rppd w=1u l=135u
XCG GATE VIN cap_cmim w=77.5u l=77.5u
VHOLD HOLDS 0 {vdd-0.9}
RHOLD HOLDS GATE 100

.control
set num_threads=1
save i(VSENSE) i(VSUP)
tran 10n 110u
meas tran iq0 find i(VSENSE) at=9u
meas tran isup find i(VSUP) at=9u
meas tran ipos2 find i(VSENSE) at=19u
meas tran ineg2 find i(VSENSE) at=29u
meas tran ipos25 find i(VSENSE) at=39u
meas tran ineg25 find i(VSENSE) at=59u
meas tran ipos60 find i(VSENSE) at=79u
meas tran ineg60 find i(VSENSE) at=99u
let iout = 1e6*min(abs(ipos25), abs(ineg25))
let i60 = 1e6*min(abs(ipos60), abs(ineg60))
let g2 = 1e6*(ipos2 - ineg2)/4e-3
let iq = 1e6*isup
let ioff = 1e9*iq0
let sign_ok = (ipos25 gt 0) * (ineg25 lt 0) * (ipos60 gt ipos25) * (ineg60 lt ineg25)
if sign_ok
  echo "iout_ua = $&iout"
  echo "i60_ua = $&i60"
  echo "g2_us = $&g2"
  echo "iq_ua = $&iq"
  echo "ioff_na = $&ioff"
else
  echo "A2 output has the wrong sign or clips below 60 mV"
end
.endc
.end
