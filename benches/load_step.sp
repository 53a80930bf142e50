* Wadlo load step, 0.1 to 20 mA and back in 1 us, on the settled regulator
.include $ROOT/ip/wadlo_analog.spice
.include $ROOT/benches/settled.inc

VIN vin 0 {vdd}
XDUT vin 0 vout vref ibias aon en_a cal fast bleed crst t0 t1 t2 t3 t4 cmp_lv gate gate gate
+ wadlo_analog_core
RFAST fast 0 1k
RBLEED bleed 0 1k

* load, rising at 20 us and falling at 220 us
VSENSE vout load 0
ILOAD load 0 pwl(0 0.1m 20u 0.1m 21u 20m 220u 20m 221u 0.1m)

.control
set num_threads=1
* Where Newton, gmin and source stepping all fail, the operating point comes from 1 ms of
* transient, long enough for the soft start to reach its rail.
optran 1 1 1 1u 1m 0
set filetype=ascii
save v(vout) i(VSENSE)
* transient at ngspice's default reltol (note on simulation time); the AC benches keep 1e-4
option reltol=1e-3
tran 20n 420u 0 20n
write load_step.raw v(vout) i(VSENSE)
.endc
.end
