trim_step: trim DAC step at A1's input from -40 to 125 C

* operating point: FB through the divider's impedance, GATE load with 3 uA in A1
.param ilight=3u
.param vtarget={vdd - 35k*(15u + ilight)}

* supply, bias and reference
VVIN vin 0 {vdd}
IIB ib 0 1u
IIREF iref 0 1u
VREF ref_source 0 0.6
RREF ref_source inn 10k
RSS vin ss 10k

* FB servo: the source behind 150 kOhm moves until A1 carries ilight
BFB fb_source 0 V = 0.6 - (v(out) - vtarget)
RFB fb_source inp 150k

* GATE equivalent
XRG vin out vin rppd w=1u l=134u b=0
XCG out vin cap_cmim w=77u l=77u
IGBREF vin gb_ref 15u
XMGBD gb_ref gb_ref 0 0 sg13_hv_nmos w=10u l=2u ng=1
XMGB out gb_ref 0 0 sg13_hv_nmos w=10u l=2u ng=1

* run-mode controls and code through source resistors
VCAL cal_source 0 0
VCALB calb_source 0 {vdd}
VFAST fast_source 0 0
VFASTB fastb_source 0 {vdd}
VCRST crst_source 0 0
VCRSTB crstb_source 0 {vdd}
RCAL cal_source cal 1k
RCALB calb_source calb 1k
RFAST fast_source fast 1k
RFASTB fastb_source fastb 1k
RCRST crst_source crst 1k
RCRSTB crstb_source crstb 1k
VD0 d0_source 0 0
VD1 d1_source 0 0
VD2 d2_source 0 0
VD3 d3_source 0 0
VD4 d4_source 0 0
VE0 d0b_source 0 0
VE1 d1b_source 0 0
VE2 d2b_source 0 0
VE3 d3b_source 0 0
VE4 d4b_source 0 0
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

* device under test
XA1 vin 0 inp inn ss out cmp tp tn cal calb fast fastb crst crstb ib wadlo_a1
XDAC vin 0 iref d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b tp tn cal calb fast fastb wadlo_trimdac
XCMP cmp 0 cparasitic c=5f

.control
set num_threads=1
save vin inp inn out
setplot const
let supply = 0
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 125
let steps = vector(3)
let offsets = vector(2)
let low_code = 8
let high_code = 24
let ok = 1
let t = 0
let k = 0
let b = 0
let code = 0
let rest = 0
let bit = 0
let high_level = 0
let low_level = 0
let temp_now = 0
let step_now_mv = 0
op
let supply = v(vin)

* offset at two codes, at each temperature
while t < 3
  let temp_now = temps[t]
  option temp = $&temp_now
  let k = 0
  while k < 2
    if k = 0
      let code = low_code
    else
      let code = high_code
    end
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
    if abs(v(out) - v(vin) + 35k*18u) > 0.05
      let ok = 0
    end
    let offsets[k] = v(inp) - v(inn)
    let k = k + 1
  end
  let steps[t] = (offsets[1] - offsets[0])/(high_code - low_code)
  let step_now_mv = steps[t]*1e3
  echo "step at $&temp_now C: $&step_now_mv mV"
  let t = t + 1
end

* figures
let step_min_mv = 1e3*vecmin(steps)
let step_max_mv = 1e3*vecmax(steps)
let drift = abs(steps/steps[1] - 1)
let drift_pct = 100*vecmax(drift)
if ok = 1
  if step_min_mv > 0
    echo "step_min_mv = $&step_min_mv"
    echo "step_max_mv = $&step_max_mv"
    echo "drift_pct = $&drift_pct"
  else
    echo "trim step has the wrong sign, no figure printed"
  end
else
  echo "FB servo did not reach the operating point, no figure printed"
end
.endc
.end
