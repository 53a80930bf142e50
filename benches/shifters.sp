Wadlo calibration logic through the level shifters, with a comparator stand-in

.include $ROOT/benches/cal_logic.inc
.model cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wadlo_cal.vvp"])

.param answer = 12
* The delays below are read on the edges that a search for code 12 makes.
.csparam answer = {answer}

* supplies
VVIN vin 0 {vdd}
VAON vdd_aon 0 {vdd_aon}

* clock and enable through the pad resistance
* d_cosim passes no EN edge at time zero, so the logic clears at the first clock edge with EN low.
VCLK clk_src 0 pulse(0 {vdd_aon} 20n 5n 5n 995n 2u)
RCLK clk_src clk_in 1k
VEN en_src 0 pwl(0 0 4.3u 0 4.31u {vdd_aon})
REN en_src en_in 1k

* logic
XLOGIC vdd_aon 0 clk_in en_in cmp_lv en_a cal fast bleed crst trim0 trim1 trim2 trim3 trim4 done
+ cal_logic

* up-shifter with its gate loads, 0.5 pF on each output
.subckt lsup_loaded VDD_AON VIN VSS A Y YB
XSHIFT VDD_AON VIN VSS A Y YB wadlo_lsup
XCY Y VSS cap_cmim w=18u l=18u
XCYB YB VSS cap_cmim w=18u l=18u
.ends

* up-shifters, one loaded block a control line
XUENA vdd_aon vin 0 en_a en_a_y en_a_yb lsup_loaded
XUCAL vdd_aon vin 0 cal cal_y cal_yb lsup_loaded
XUFAST vdd_aon vin 0 fast fast_y fast_yb lsup_loaded
XUBLEED vdd_aon vin 0 bleed bleed_y bleed_yb lsup_loaded
XUCRST vdd_aon vin 0 crst crst_y crst_yb lsup_loaded
XUTRIM0 vdd_aon vin 0 trim0 trim0_y trim0_yb lsup_loaded
XUTRIM1 vdd_aon vin 0 trim1 trim1_y trim1_yb lsup_loaded
XUTRIM2 vdd_aon vin 0 trim2 trim2_y trim2_yb lsup_loaded
XUTRIM3 vdd_aon vin 0 trim3 trim3_y trim3_yb lsup_loaded
XUTRIM4 vdd_aon vin 0 trim4 trim4_y trim4_yb lsup_loaded

* comparator stand-in
* It answers high while the code is at or below the answer, shows the opposite state while
* CRST is high, and settles through 100 kOhm into 2 pF, like A1 deciding in about 0.5 us.
BCODE code 0 V = 16*u(v(trim4_y)-{vdd/2}) + 8*u(v(trim3_y)-{vdd/2}) + 4*u(v(trim2_y)-{vdd/2})
+ + 2*u(v(trim1_y)-{vdd/2}) + u(v(trim0_y)-{vdd/2})
BCMP cmp_src 0 V = {vdd} * abs(u({answer}+0.5-v(code)) - u(v(crst_y)-{vdd/2}))
RCMP cmp_src cmp 100k
CCMP cmp 0 2p

* down-shifter, gated by CAL
XDCMP vin vdd_aon 0 cmp cal_y cmp_lv wadlo_lsdn

.control
set num_threads=1
save vin vdd_aon en_in done cmp_lv en_a cal fast bleed crst trim0 trim1 trim2 trim3 trim4
+ en_a_y en_a_yb cal_y cal_yb fast_y fast_yb bleed_y bleed_yb crst_y crst_yb
+ trim0_y trim0_yb trim1_y trim1_yb trim2_y trim2_yb trim3_y trim3_yb trim4_y trim4_yb
* DONE rises at 148 us, edge 72 of the clock after enable
tran 10n 160u

let rail_aon = v(vdd_aon)[0]
let rail_in = v(vin)[0]
let half_aon = 0.5*rail_aon
let half_in = 0.5*rail_in
let last = length(time) - 1
let worst = -1
let missing = 0

* delays of every edge that the run holds, Y and YB, from 2 us on
foreach sig en_a bleed crst trim3 trim2 trim1 trim0
  let delay = -1
  meas tran delay trig v($sig) val=$&half_aon td=2u rise=1 targ v({$sig}_y) val=$&half_in td=2u rise=1
  if delay lt 0
    let missing = missing + 1
  end
  if delay gt worst
    let worst = delay
  end
  let delay = -1
  meas tran delay trig v($sig) val=$&half_aon td=2u rise=1 targ v({$sig}_yb) val=$&half_in td=2u fall=1
  if delay lt 0
    let missing = missing + 1
  end
  if delay gt worst
    let worst = delay
  end
end
foreach sig cal fast bleed crst trim4 trim1 trim0
  let delay = -1
  meas tran delay trig v($sig) val=$&half_aon td=2u fall=1 targ v({$sig}_y) val=$&half_in td=2u fall=1
  if delay lt 0
    let missing = missing + 1
  end
  if delay gt worst
    let worst = delay
  end
  let delay = -1
  meas tran delay trig v($sig) val=$&half_aon td=2u fall=1 targ v({$sig}_yb) val=$&half_in td=2u rise=1
  if delay lt 0
    let missing = missing + 1
  end
  if delay gt worst
    let worst = delay
  end
end

* enable to done
let done_time = -1
meas tran done_time trig v(en_in) val=$&half_aon rise=1 targ v(done) val=$&half_aon rise=1

* logic cleared before the first clock edge, with EN low from the start
let early_state = -1
meas tran early_state find v(cal_y) at=0.5u
let cleared = early_state gt 0.9*rail_in
meas tran early_state find v(trim4_y) at=0.5u
let cleared = cleared and early_state gt 0.9*rail_in
meas tran early_state find v(en_a_y) at=0.5u
let cleared = cleared and early_state lt 0.1*rail_in

* final code and levels, every pair full swing and complementary
let code = 0
let bad_levels = 0
let weight = 1
foreach sig trim0 trim1 trim2 trim3 trim4
  let high = v({$sig}_y)[last]
  let low = v({$sig}_yb)[last]
  if high gt 0.9*rail_in
    let code = code + weight
    if low gt 0.1*rail_in
      let bad_levels = bad_levels + 1
    end
  else
    if high gt 0.1*rail_in or low lt 0.9*rail_in
      let bad_levels = bad_levels + 1
    end
  end
  let weight = 2*weight
end
foreach sig en_a fast cal bleed crst
  let high = v({$sig}_y)[last]
  let low = v({$sig}_yb)[last]
  if (high gt 0.1*rail_in and high lt 0.9*rail_in) or (low gt 0.1*rail_in and low lt 0.9*rail_in) or (high gt 0.5*rail_in and low gt 0.5*rail_in) or (high lt 0.5*rail_in and low lt 0.5*rail_in)
    let bad_levels = bad_levels + 1
  end
end
let run_mode = v(en_a_y)[last] gt 0.9*rail_in and v(cal_y)[last] lt 0.1*rail_in and v(fast_y)[last] lt 0.1*rail_in and v(bleed_y)[last] lt 0.1*rail_in and v(done)[last] gt 0.9*rail_aon and v(cmp_lv)[last] lt 0.1*rail_aon

let unknown = 0
if missing gt 0 or bad_levels gt 0 or code ne answer or done_time lt 0 or run_mode eq 0 or cleared eq 0
  let unknown = 1
end

echo "trim_code = $&code"
if done_time gt 0
  let done_us = done_time*1e6
  echo "done_us = $&done_us"
end
if missing eq 0
  let shifter_delay_ns = worst*1e9
  echo "shifter_delay_ns = $&shifter_delay_ns"
end
echo "unknown = $&unknown"
.endc

.end
