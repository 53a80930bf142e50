* Wadlo start-up from enable with the output still charged to {vstart}
.model cal_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wadlo_cal.vvp"])
.include $ROOT/ip/wadlo_analog.spice
.include $ROOT/benches/cal_logic.inc
.include $ROOT/benches/power_up.inc
.include $ROOT/benches/enable.inc
.include $ROOT/benches/startup_run.inc

* output held at {vstart} through 0.1 Ohm while the supplies come up with EN low, released from
* 3.5 to 4 us, before EN rises at 4.3 us. Its level reaches {vstart} at 2 us, more slowly than
* VIN, so VOUT never rises above VIN through the pass device's drain junction, and with 1 uF it
* settles within 0.1 us. Through 1 Ohm (1 us) and a level rising until 3 us, VOUT was released
* some 0.19 V short of 1.19 V.
VHOLDL hold_level 0 pwl(0 0 2u {vstart})
VHOLDG hold_gain 0 pwl(0 10 3.5u 10 4u 0)
BHOLD vout 0 i = (v(vout) - v(hold_level)) * v(hold_gain)
.end
