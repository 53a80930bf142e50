* Wadlo start-up from enable with the output still charged to {vstart}
.model cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wadlo_cal.vvp"])
.include $ROOT/ip/wadlo_analog.spice
.include $ROOT/benches/cal_logic.inc
.include $ROOT/benches/enable.inc
.include $ROOT/benches/startup_run.inc
.ic v(vcap)={vstart} v(vcap_top)={vstart} v(vout)={vstart}
.end
