* Wadlo start-up from enable with the output still charged to {vstart}
.model cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wadlo_cal.vvp"])
.include $ROOT/ip/wadlo_analog.spice
.include $ROOT/benches/cal_logic.inc
.include $ROOT/benches/power_up.inc
.include $ROOT/benches/enable.inc
.include $ROOT/benches/startup_run.inc

* output held at {vstart} through 1 Ohm while the supplies come up with EN low, released from
* 3.5 to 4 us, before EN rises at 4.3 us. Its level follows the supplies' ramp, so VOUT never
* rises above VIN through the pass device's drain junction.
VHOLDL hold_level 0 pwl(0 0 3u {vstart})
VHOLDG hold_gain 0 pwl(0 1 3.5u 1 4u 0)
BHOLD vout 0 i = (v(vout) - v(hold_level)) * v(hold_gain)
.end
