comparator: A1 in CAL, decision time for half a step and the offset moved from CAL to run

* supply, bias and reference
VVIN vin 0 {vdd}
IIB ib 0 1u
IIREF iref 0 1u
VREF ref_source 0 0.6
RREF ref_source inn 10k
RSS vin ss 10k

* bench selectors: FB servo, injection servo in run, injection servo in CAL
VSELFB select_fb 0 0
VSELRUN select_run 0 0
VSELCAL select_cal 0 0
VFINE fine_set 0 0.55

* FB behind the divider's impedance, at VREF unless its servo is selected
.param ilight=3u
.param vtarget={vdd - 35k*(15u + ilight)}
BFB fb_source 0 V = 0.6 - v(select_fb)*(v(out) - vtarget)
RFB fb_source inp 150k

* trim current injected into the mirror node through 10 MOhm
BFINE fine_source 0 V = v(fine_set) - 100*v(select_run)*(v(out) - vtarget) + 100*v(select_cal)*(v(tn) - v(xa1.trip))
RFINE fine_source tp 10meg
VFINEI tp tp_dut 0

* GATE equivalent
XRG vin out vin rppd w=1u l=134u b=0
XCG out vin cap_cmim w=77u l=77u
IGBREF vin gb_ref 15u
XMGBD gb_ref gb_ref 0 0 sg13_hv_nmos w=10u l=2u ng=1
XMGB out gb_ref 0 0 sg13_hv_nmos w=10u l=2u ng=1

* control drivers: a level and an edge in series, then the driver
.subckt control_driver SOURCE OUT OUTB VDD VSS
RSOURCE SOURCE IN 1k
XN1 OUTB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XP1 OUTB IN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XN2 OUT OUTB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XP2 OUT OUTB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
.ends

VCALL cal_level 0 0
VCALE cal_source cal_level PWL(0 0 1 0)
XCAL cal_source cal calb vin 0 control_driver

VFASTL fast_level 0 0
VFASTE fast_source fast_level PWL(0 0 1 0)
XFAST fast_source fast fastb vin 0 control_driver

VCRSTL crst_level 0 0
VCRSTE crst_source crst_level PWL(0 0 1 0)
XCRST crst_source crst crstb vin 0 control_driver

VD0L d0_level 0 0
VD0E d0_source d0_level PWL(0 0 1 0)
XD0 d0_source d0 d0b vin 0 control_driver

VD1L d1_level 0 0
VD1E d1_source d1_level PWL(0 0 1 0)
XD1 d1_source d1 d1b vin 0 control_driver

VD2L d2_level 0 0
VD2E d2_source d2_level PWL(0 0 1 0)
XD2 d2_source d2 d2b vin 0 control_driver

VD3L d3_level 0 0
VD3E d3_source d3_level PWL(0 0 1 0)
XD3 d3_source d3 d3b vin 0 control_driver

VD4L d4_level 0 0
VD4E d4_source d4_level PWL(0 0 1 0)
XD4 d4_source d4 d4b vin 0 control_driver

* device under test, CMP loaded by a shifter input
XA1 vin 0 inp inn ss out cmp tp_dut tn cal calb fast fastb crst crstb ib wadlo_a1
XDAC vin 0 iref d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b tp_dut tn cal calb fast fastb wadlo_trimdac
XMLS 0 cmp 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XCMP cmp 0 cparasitic c=3f
.control
set num_threads=1
save vin inp inn out tn tp cmp crst vfinei#branch xa1.trip
setplot const
let supply = 0
let half_supply = 0
let rest = 0
let level = 0
let offset_15 = 0
let offset_16 = 0
let inject_15 = 0
let inject_16 = 0
let inject_cal = 0
let tp_cal = 0
let step_mv = 0
let step_current = 0
let shift_steps = 0
let shift = 0
let sign = 1
let run_count = 0
let target = 0
let fine_level = 0
let old_code = 0
let old_bit = 0
let delta = 0
let crst_fall = 0
let cmp_cross = 0
let cmp_sample = 0
let cmp_start = 0
let decide = vector(2)
let ok = 1
op
let supply = v(vin)
let half_supply = supply/2

* run mode, FB servo: the step in mV
alter vselfb dc = 1
alter vd4l dc = 0
alter vd3l dc = $&supply
alter vd2l dc = $&supply
alter vd1l dc = $&supply
alter vd0l dc = $&supply
op
let offset_15 = v(inp) - v(inn)
alter vd4l dc = $&supply
alter vd3l dc = 0
alter vd2l dc = 0
alter vd1l dc = 0
alter vd0l dc = 0
op
let offset_16 = v(inp) - v(inn)
let step_mv = 1e3*(offset_16 - offset_15)

* run mode, FB at VREF, injection servo: the step in injected current
alter vselfb dc = 0
alter vselrun dc = 1
op
let inject_16 = i(vfinei)
alter vd4l dc = 0
alter vd3l dc = $&supply
alter vd2l dc = $&supply
alter vd1l dc = $&supply
alter vd0l dc = $&supply
op
let inject_15 = i(vfinei)
let step_current = inject_16 - inject_15

* CAL, injection that balances the first stage at the reset level, code 16
alter vselrun dc = 0
alter vselcal dc = 1
alter vcall dc = $&supply
alter vd4l dc = $&supply
alter vd3l dc = 0
alter vd2l dc = 0
alter vd1l dc = 0
alter vd0l dc = 0
op
let inject_cal = i(vfinei)
let tp_cal = v(tp)
let shift_steps = (inject_cal - inject_16)/step_current + 0.5
let shift = abs(shift_steps)*step_mv
alter vselcal dc = 0
echo "step $&step_mv mV, $&step_current A; CAL trip $&inject_cal A, run $&inject_16 A"

* half a step each way, code stepped to 16 from the opposite state with CRST
let run_count = 0
while run_count < 2
  if run_count = 0
    let sign = 1
    let old_code = 17
  else
    let sign = -1
    let old_code = 15
  end
  let target = inject_cal + sign*step_current/2
  let fine_level = tp_cal + target*10e6
  alter vfine dc = $&fine_level
  let rest = old_code
  let old_bit = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level = old_bit*supply
  let delta = (0 - old_bit)*supply
  alter vd0l dc = $&level
  alter @vd0e[pwl] = [ 0 0 3u 0 3.005u $&delta 10u $&delta ]
  let old_bit = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level = old_bit*supply
  let delta = (0 - old_bit)*supply
  alter vd1l dc = $&level
  alter @vd1e[pwl] = [ 0 0 3u 0 3.005u $&delta 10u $&delta ]
  let old_bit = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level = old_bit*supply
  let delta = (0 - old_bit)*supply
  alter vd2l dc = $&level
  alter @vd2e[pwl] = [ 0 0 3u 0 3.005u $&delta 10u $&delta ]
  let old_bit = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level = old_bit*supply
  let delta = (0 - old_bit)*supply
  alter vd3l dc = $&level
  alter @vd3e[pwl] = [ 0 0 3u 0 3.005u $&delta 10u $&delta ]
  let old_bit = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level = old_bit*supply
  let delta = (1 - old_bit)*supply
  alter vd4l dc = $&level
  alter @vd4e[pwl] = [ 0 0 3u 0 3.005u $&delta 10u $&delta ]
  alter @vcrste[pwl] = [ 0 0 3u 0 3.005u $&supply 4u $&supply 4.005u 0 10u 0 ]
  tran 2n 5.5u
  meas tran crst_edge when v(crst)=$&half_supply fall=1
  meas tran cmp_edge when v(cmp)=$&half_supply cross=last
  meas tran cmp_at_sample find v(cmp) at=5u
  meas tran cmp_at_start find v(cmp) at=2.9u
  let crst_fall = crst_edge
  let cmp_cross = cmp_edge
  let cmp_sample = cmp_at_sample
  let cmp_start = cmp_at_start
  let decide[run_count] = cmp_cross - crst_fall
  if decide[run_count] < 0
    let decide[run_count] = 0
  end
  if sign > 0
    if cmp_sample < 0.9*supply
      let ok = 0
    end
    if cmp_start > 0.1*supply
      let ok = 0
    end
  else
    if cmp_sample > 0.1*supply
      let ok = 0
    end
    if cmp_start < 0.9*supply
      let ok = 0
    end
  end
  let run_count = run_count + 1
end

* figures
let decide_us = 1e6*vecmax(decide)
let shift_mv = shift
if ok = 1
  echo "decide_us = $&decide_us"
else
  echo "CMP did not start opposite or did not settle to the right state after CRST, no decision time printed"
end
if step_current > 0
  echo "shift_mv = $&shift_mv"
else
  echo "trim step has the wrong sign, no shift printed"
end
.endc
.end
