* Wadlo start-up from enable with the clock stopped in the ramp, 80 us after enable
.model cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wadlo_cal.vvp"])
.include $ROOT/ip/wadlo_analog.spice
.include $ROOT/benches/cal_logic.inc
.include $ROOT/benches/power_up.inc
.include $ROOT/benches/enable.inc

* the clock input pulled to VSS through 100 Ohm from 84.3 us, mid-ramp, so it stays low
VSTOPG stop_gain 0 pwl(0 0 84.3u 0 84.31u 0.01)
BSTOP clk_in 0 i = v(clk_in) * v(stop_gain)

* constant load with 0.2 V of compliance
BLOAD vout 0 i = {iload} * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
save v(vout) v(done) v(fast) v(bleed) v(cal)
tran 100n 500u 0 100n uic
meas tran vout_end_v avg v(vout) from=480u to=500u
meas tran vout_low_v min v(vout) from=300u to=500u
meas tran vout_high_v max v(vout) from=300u to=500u
meas tran done_end find v(done) at=500u
meas tran fast_end find v(fast) at=500u
meas tran bleed_end find v(bleed) at=500u
meas tran cal_end find v(cal) at=500u
.endc
.end
