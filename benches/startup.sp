* Wadlo start-up from enable with the output at 0 V and the calibration logic in d_cosim
.model cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wadlo_cal.vvp"])
.include $ROOT/ip/wadlo_analog.spice
.include $ROOT/benches/cal_logic.inc
.include $ROOT/benches/power_up.inc
.include $ROOT/benches/enable.inc
.include $ROOT/benches/startup_run.inc
.end
