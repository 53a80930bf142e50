* Wadlo output noise from 10 Hz to 100 kHz, bench reference noiseless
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
op
noise v(vout) VIN dec 20 10 100k
setplot noise2
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
