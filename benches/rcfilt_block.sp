* RC filter alone: time constants from a 20 mV step at IN, FAST low and FAST high

* supply and controls through the shifter's output resistance
VVIN vin 0 {vdd}
VFAST fast_source 0 0
VFASTB fastb_source 0 {vdd}
RFAST fast_source fast 1k
RFASTB fastb_source fastb 1k

* IN: VOUT at 1.2 V, a 20 mV step with a 20 ns edge from 1 Ohm
VSTEP step_source 0 pwl(0 1.2 10u 1.2 10.02u 1.22)
RSTEP step_source in 1

* device under test
XFILT in out 0 fast fastb wadlo_rcfilt

* load: A2's INN device with its half of the tail current
XMLOAD vin out tail 0 sg13_hv_nmos w=60u l=2u ng=4
ITAIL tail 0 3u

.control
set num_threads=1
save vin out
setplot const
let start = 10.01u
let level = 1.2 + 0.632*0.02
let supply = 0
let tau_long_ms = 0
let tau_short_us = 0
op
let supply = v(vin)

* long constant, FAST low
tran 2u 6m 0 5u
meas tran cross_long when v(out)=$&level cross=1
let tau_long_ms = 1e3*(cross_long - start)

* short constant, FAST high
alter vfast dc = $&supply
alter vfastb dc = 0
tran 2n 12u 0 5n
meas tran cross_short when v(out)=$&level cross=1
let tau_short_us = 1e6*(cross_short - start)

echo "tau_long_ms = $&tau_long_ms"
echo "tau_short_us = $&tau_short_us"
.endc
.end
