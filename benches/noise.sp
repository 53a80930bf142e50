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

* Newton's start: without it, at typ and 0.1 mA, Newton, gmin and source stepping failed and the
* transient fallback ended in NaN; a transient from rest in run mode settles on a false state near
* 0.57 V, because the filter's long constant holds VFILT low
.nodeset v(vout)=1.2 v(xdut.vfilt)=1.2 v(xdut.fb)=0.6

.control
set num_threads=1
* Where Newton, gmin and source stepping all fail, the operating point comes from 1 ms of
* transient, long enough for the soft start to reach its rail.
optran 1 1 1 1u 1m 0
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
noise v(vout) VIN dec 20 10 100k
setplot noise2
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
