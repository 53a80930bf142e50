* Wadlo current limit: VOUT shorted to VSS through 0.1 Ohm from the settled regulator at 0.1 mA
.include $ROOT/ip/wadlo_analog.spice
.include $ROOT/benches/settled.inc

VIN vin 0 {vdd}
XDUT vin 0 vpin vref ibias aon en_a cal fast bleed crst t0 t1 t2 t3 t4 cmp_lv gate gate gate
+ wadlo_analog_core
RFAST fast 0 1k
RBLEED bleed 0 1k

* output current at the pin, capacitor and loads behind it
VPIN vpin vout 0

* light load with 0.2 V of compliance
BLOAD vout 0 i = 1e-4 * min(1, max(v(vout), 0) / 0.2)

* short, a conductance rising linearly from zero at 10 us to 10 S (0.1 Ohm) at 11 us
* It is armed only for the transient, because a DC sweep here evaluated the PWL at odd times
* and shorted single points of the static curve.
VSHORT short 0 pwl(0 0 10u 0 11u 1)
VARM arm 0 0
BSHORT vout 0 i = 10 * v(arm) * v(short) * v(vout)

* resistive load for the static curve, 0 in the transient
VRAMP ramp 0 0
BRAMP vout 0 i = v(ramp) * v(vout)

.control
set num_threads=1
* Where Newton, gmin and source stepping all fail, the operating point comes from 1 ms of
* transient, long enough for the soft start to reach its rail.
optran 1 1 1 1u 1m 0
save v(vin) v(vout) v(gate) i(VIN) i(VPIN)

* static curve: output current where VOUT has fallen by 5 %
dc VRAMP 0 0.3 0.5m
meas dc iknee find i(VPIN) when v(vout)=1.14 fall=1
let knee_ma = iknee * 1e3
echo "knee_ma = $&knee_ma"

* short from the settled point
alter VARM dc = 1
tran 100n 2m 0 500n
meas tran iout_before avg i(VPIN) from=1.45m to=1.5m
meas tran iout_late avg i(VPIN) from=1.95m to=2m
meas tran iin_min min i(VIN) from=9u to=2m
meas tran iout_max max i(VPIN) from=9u to=2m
meas tran gate_late avg v(gate) from=1.95m to=2m
meas tran vin_late avg v(vin) from=1.95m to=2m
meas tran vout_late avg v(vout) from=1.95m to=2m
let limit_1500us_ma = iout_before * 1e3
let limit_ma = iout_late * 1e3
let input_peak_ma = -iin_min * 1e3
let output_peak_ma = iout_max * 1e3
let gate_v = gate_late
let vin_gate_v = vin_late - gate_late
let vout_short_mv = vout_late * 1e3
echo "limit_1500us_ma = $&limit_1500us_ma"
echo "limit_ma = $&limit_ma"
echo "input_peak_ma = $&input_peak_ma"
echo "output_peak_ma = $&output_peak_ma"
echo "gate_v = $&gate_v"
echo "vin_gate_v = $&vin_gate_v"
echo "vout_short_mv = $&vout_short_mv"
.endc
.end
