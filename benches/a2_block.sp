* A2 alone: output current at +-25 mV of input into the pass gate equivalent

* supply and controls, run mode
VIN VIN 0 {vdd}
VCAL CALS 0 0
RCAL CALS CAL 1k
VCALB CALBS 0 {vdd}
RCALB CALBS CALB 1k

* bias current, sunk as wadlo_bias does
IBIAS IB 0 1u

* INN: 1.2 V through an RC of 26 kOhm and 5.4 pF
VREF REFS 0 1.2
XRREF REFS INN 0 rppd w=1u l=100u
XCREF INN 0 cap_cmim w=60u l=60u

* INP: steps of +25 and -25 mV with 50 ns edges, from 1 kOhm
VSTEP STEPS 0 pwl(0 1.2 10u 1.2 10.05u 1.225 20u 1.225 20.05u 1.2 30u 1.2 30.05u 1.175 40u 1.175 40.05u 1.2)
RSTEP STEPS INP 1k

* device under test, output through an ammeter into the gate
XA2 VIN 0 INP INN OUTA CAL CALB IB wadlo_a2
VSENSE OUTA GATE 0

* Gate equivalent: R_G and C_G of the pass device, held at VIN - 0.9 V (the middle of the
* gate's range from light to full load) by a bench source through 100 Ohm.
XRG VIN GATE 0 rppd w=1u l=135u
XCG GATE VIN cap_cmim w=77.5u l=77.5u
VHOLD HOLDS 0 {vdd-0.9}
RHOLD HOLDS GATE 100

.control
set num_threads=1
save i(VSENSE)
tran 10n 50u
meas tran ipos25 find i(VSENSE) at=19u
meas tran ineg25 find i(VSENSE) at=39u
let iout = 1e6*min(abs(ipos25), abs(ineg25))
if (ipos25 gt 0) * (ineg25 lt 0)
  echo "iout_ua = $&iout"
else
  echo "A2 output has the wrong sign"
end
.endc
.end
