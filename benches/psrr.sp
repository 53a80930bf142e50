* Wadlo supply rejection at 10 kHz, regulator in run mode
.include $ROOT/ip/wadlo_analog.spice
.include $ROOT/benches/settled.inc

VIN vin 0 dc {vdd} ac 1
XDUT vin 0 vout vref ibias aon en_a cal fast bleed crst t0 t1 t2 t3 t4 cmp_lv gate gate gate
+ wadlo_analog_core
RFAST fast 0 1k
RBLEED bleed 0 1k
* load with 0.2 V of compliance, so that no operating point can pull VOUT below VSS
BLOAD vout 0 i = {iload} * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
* Where Newton, gmin and source stepping all fail, the operating point comes from 1 ms of
* transient, long enough for the soft start to reach its rail.
optran 1 1 1 1u 1m 0
save v(vout)
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
ac dec 20 10 1meg
meas ac gain_db find vdb(vout) at=10k
let psrr_db = -gain_db
echo "psrr_db = $&psrr_db"
.endc
.end
