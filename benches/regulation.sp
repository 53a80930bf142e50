* Wadlo calibration from enable to DONE; regulation_dc.py then reads the output error at DC with the code found
.model cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wadlo_cal.vvp"])
.include $ROOT/ip/wadlo_analog.spice
.include $ROOT/benches/cal_logic.inc
.include $ROOT/benches/power_up.inc

* The logic's outputs reach the regulator through 1 Ohm each, and bench sources reach the same lines
* through 1 TOhm. For the DC readings regulation_dc.py runs this netlist again, with the same seed and so
* the same mismatch sample, and swaps the two, so that bench sources hold the code found here.
XLOGIC aon 0 clk_in en_in cmp_lv l_en_a l_cal l_fast l_bleed l_crst l_t0 l_t1 l_t2 l_t3 l_t4 done
+ cal_logic
XDUT vin 0 vout vref ibias aon en_a cal fast bleed crst t0 t1 t2 t3 t4 cmp_lv ga ga ga
+ wadlo_analog_core
.subckt hand_over LOGIC BENCH LINE
RLOGIC LOGIC LINE 1
RBENCH BENCH LINE 1e12
.ends
VBENA b_en_a 0 0
VBCAL b_cal 0 0
VBFAST b_fast 0 0
VBBLEED b_bleed 0 0
VBCRST b_crst 0 0
VBT0 b_t0 0 0
VBT1 b_t1 0 0
VBT2 b_t2 0 0
VBT3 b_t3 0 0
VBT4 b_t4 0 0
XHENA l_en_a b_en_a en_a hand_over
XHCAL l_cal b_cal cal hand_over
XHFAST l_fast b_fast fast hand_over
XHBLEED l_bleed b_bleed bleed hand_over
XHCRST l_crst b_crst crst hand_over
XHT0 l_t0 b_t0 t0 hand_over
XHT1 l_t1 b_t1 t1 hand_over
XHT2 l_t2 b_t2 t2 hand_over
XHT3 l_t3 b_t3 t3 hand_over
XHT4 l_t4 b_t4 t4 hand_over

* 0.1 mA, and 19.9 mA more for the heavy reading; 0.2 V of compliance for the start from 0 V
VLIGHT light_level 0 0.1m
VEXTRA profile light_level 0
BLOAD vout 0 i = v(profile) * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
* every node from 147 us on, so that regulation_dc.py's DC readings start from a node set of the
* whole circuit's last state; DONE rises at 148 us
save all
tran 100n 151u 147u 100n uic
meas tran done_at when v(done)=0.6 rise=1
let supply_v = v(vin)[length(v(vin)) - 1]
let rail_v = v(aon)[length(v(aon)) - 1]
let code = 0
let bit = 1
foreach node l_t0 l_t1 l_t2 l_t3 l_t4
  let level = v($node)[length(v($node)) - 1]
  if level > rail_v / 2
    let code = code + bit
  end
  let bit = bit * 2
end
let done_us = (done_at - 4.3u) * 1e6
echo "done_us = $&done_us"
echo "trim_code = $&code"
echo "supply_v = $&supply_v"
echo "rail_v = $&rail_v"
linearize
set filetype=ascii
write state.raw
.endc
.end
