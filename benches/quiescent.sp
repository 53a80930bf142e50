* Wadlo quiescent current at 0.1 mA, from a transient after the loop has settled
.include $ROOT/ip/wadlo_analog.spice
.include $ROOT/benches/settled.inc

VIN vin 0 {vdd}
XDUT vin 0 vout vref ibias aon en_a cal fast bleed crst t0 t1 t2 t3 t4 cmp_lv gate gate gate
+ wadlo_analog_core
RFAST fast 0 1k
RBLEED bleed 0 1k
VSENSE vout load 0
* load with 0.2 V of compliance, so that no operating point can pull VOUT below VSS
BLOAD load 0 i = {iload} * min(1, max(v(load), 0) / 0.2)

.control
set num_threads=1
* Where Newton, gmin and source stepping all fail, the operating point comes from 1 ms of
* transient, long enough for the soft start to reach its rail.
optran 1 1 1 1u 1m 0
save v(vout) i(VIN) i(VSENSE)
tran 100n 200u
meas tran iin avg i(VIN) from=100u to=200u
meas tran il avg i(VSENSE) from=100u to=200u
meas tran vo avg v(vout) from=100u to=200u
let iq_ua = (-iin - il) * 1e6
let vout_v = vo
echo "iq_ua = $&iq_ua"
echo "vout_v = $&vout_v"
.endc
.end
