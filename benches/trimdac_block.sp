* Trim DAC alone: differential current into TP and TN at every code, run mode

* supply, bias and run-mode controls through source resistors
VVIN vin 0 {vdd}
IIREF iref 0 1u
VCAL cal_source 0 0
VCALB calb_source 0 {vdd}
VFAST fast_source 0 0
VFASTB fastb_source 0 {vdd}
RCAL cal_source cal 1k
RCALB calb_source calb 1k
RFAST fast_source fast 1k
RFASTB fastb_source fastb 1k

* code bits through the shifters' output resistance
VD0 d0_source 0 0
VD1 d1_source 0 0
VD2 d2_source 0 0
VD3 d3_source 0 0
VD4 d4_source 0 0
VE0 d0b_source 0 {vdd}
VE1 d1b_source 0 {vdd}
VE2 d2b_source 0 {vdd}
VE3 d3b_source 0 {vdd}
VE4 d4b_source 0 {vdd}
RD0 d0_source d0 1k
RD1 d1_source d1 1k
RD2 d2_source d2 1k
RD3 d3_source d3 1k
RD4 d4_source d4 1k
RD0B d0b_source d0b 1k
RD1B d1b_source d1b 1k
RD2B d2b_source d2b 1k
RD3B d3b_source d3b 1k
RD4B d4b_source d4b 1k

* TP and TN held at A1's first-stage level through 10 kOhm
VTP tp_source 0 0.55
VTN tn_source 0 0.55
RTP tp_source tp 10k
RTN tn_source tn 10k

* device under test
XDAC vin 0 iref d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b tp tn cal calb fast fastb wadlo_trimdac

.control
set num_threads=1
save vin tp tn i(VTP) i(VTN)
setplot const
let supply = 0
let differences = vector(32)
let steps = vector(31)
let ok = 1
let code = 0
let b = 0
let rest = 0
let bit = 0
let high_level = 0
let low_level = 0
op
let supply = v(vin)

* current moved from TN to TP at each code
while code < 32
  let b = 0
  let rest = code
  while b < 5
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let high_level = bit*supply
    let low_level = (1 - bit)*supply
    alter vd$&b dc = $&high_level
    alter ve$&b dc = $&low_level
    let b = b + 1
  end
  op
  if (abs(v(tp) - 0.55) > 0.02) + (abs(v(tn) - 0.55) > 0.02)
    let ok = 0
  end
  let differences[code] = i(VTN) - i(VTP)
  let code = code + 1
end

* Each step moves one unit from TN to TP, so the difference changes by two units.
let code = 1
while code < 32
  let steps[code - 1] = (differences[code] - differences[code - 1])/2
  let code = code + 1
end
let unit_na = 1e9*(differences[31] - differences[0])/62
let step_min_na = 1e9*vecmin(steps)
let step_max_na = 1e9*vecmax(steps)
if ok = 1
  echo "unit_na = $&unit_na"
  echo "step_min_na = $&step_min_na"
  echo "step_max_na = $&step_max_na"
else
  echo "TP or TN left its held level, no figure printed"
end
.endc
.end
