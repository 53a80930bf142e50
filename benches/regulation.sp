* Wadlo output error after enable and calibration, load ramped from 0.1 to 20 mA after start-up
.model cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wadlo_cal.vvp"])
.include $ROOT/ip/wadlo_analog.spice
.include $ROOT/benches/cal_logic.inc
.include $ROOT/benches/enable.inc

* 0.1 mA to 200 us, ramp to 20 mA by 400 us; 0.2 V of compliance for the start from 0 V
VPROFILE profile 0 pwl(0 0.1m 200u 0.1m 400u 20m)
BLOAD vout 0 i = v(profile) * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
save v(vout) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(aon)
tran 100n 500u 0 100n uic
meas tran done_at when v(done)=0.6 rise=1
meas tran light avg v(vout) from=180u to=200u
meas tran heavy avg v(vout) from=480u to=500u
let light_mv = (light - 1.2) * 1e3
let heavy_mv = (heavy - 1.2) * 1e3
let error_mv = max(abs(light_mv), abs(heavy_mv))
let code = 0
* the rail ramps up from 0 V, so the logic threshold is taken at the end of the run
let half = v(aon)[length(v(aon)) - 1] / 2
let bit = 1
foreach node t0 t1 t2 t3 t4
  let level = v($node)[length(v($node)) - 1]
  if level > half
    let code = code + bit
  end
  let bit = bit * 2
end
let done_us = (done_at - 4.3u) * 1e6
echo "done_us = $&done_us"
echo "light_mv = $&light_mv"
echo "heavy_mv = $&heavy_mv"
echo "error_mv = $&error_mv"
echo "trim_code = $&code"
.endc
.end
