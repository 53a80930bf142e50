* Wadlo loop gain at the pass gate with FAST and BLEED high, the ramp's operating points
.include $ROOT/ip/wadlo_analog.spice
.include $ROOT/benches/settled.inc

VIN vin 0 {vdd}
XDUT vin 0 vout vref ibias aon en_a cal fast bleed crst t0 t1 t2 t3 t4 cmp_lv ga1 ga gp
+ wadlo_analog_core
* FAST and BLEED high; {iload} is the pass current, of which the bleed draws about 4.5 mA
RFAST aon fast 1k
RBLEED aon bleed 1k
* load with 0.2 V of compliance, so that no operating point can pull VOUT below VSS
BLOAD vout 0 i = {iload - 4.5m} * min(1, max(v(vout), 0) / 0.2)

* A1's output current, and the probe between the amplifiers and the pass gate
VA1 ga ga1 0
VPROBE gp ga dc 0 ac 1
IPROBE 0 gp dc 0 ac 0

.csparam supply_level = {vdd}

.control
set num_threads=1
* Where Newton, gmin and source stepping all fail, the operating point comes from 1 ms of
* transient, long enough for the soft start to reach its rail. Its step was found by trial: at
* 2.0 V steps of 5 us stopped with 'timestep too small' at 24.5 and 44.5 mA, steps of 1 us at
* 44.5 mA in the AC's second operating point, and above 3 V steps of 1 us stopped so at 24.5 mA
* at the fast corner.
if supply_level > 3
  optran 1 1 1 5u 1m 0
else
  optran 1 1 1 2u 1m 0
end
* At 3.6 V and 44.5 mA, with ngspice's default gmin of 1e-12 S, Newton, gmin and source stepping
* failed and the transient fallback ended in NaN on every node at every step tried. A gmin of 1e-10 S
* converges at all three 3.6 V points and moves VOUT by 0.2 mV, but at 2.0 and 3.3 V it lost one point
* each, so it is set at 3.6 V alone (see the note on operating points).
if supply_level > 3.5
  option gmin=1e-10
end
set filetype=ascii
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
ac dec 20 1 100meg
write stability_v.raw v(ga) v(gp)
alter VPROBE ac = 0
alter IPROBE ac = 1
ac dec 20 1 100meg
write stability_i.raw i(VPROBE)
.endc
.end
