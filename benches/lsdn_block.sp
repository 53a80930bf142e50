* Down-shifter alone: delay from A to Y into one logic input, both edges, EN high

* supplies
VVIN vin 0 {vdd}
VAON vdd_aon 0 {vdd_aon}

* A: a copy of A1's comparator output stage, fed with 5 ns edges through 1 kOhm
VDECIDE decide_source 0 pulse({vdd} 0 50n 5n 5n 500n 1u)
RDECIDE decide_source decide 1k
XDRIVEP a decide vin vin sg13_hv_pmos w=2u l=0.4u ng=1
XDRIVEN a decide 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

* EN: CAL high, through the up-shifter's output resistance
VEN en_source 0 {vdd}
REN en_source en 1k

* device under test
XSHIFT vin vdd_aon 0 a en y wadlo_lsdn

* load: the logic's input cell
XBUF cmp_cell y vdd_aon 0 sg13g2_buf_1

.control
set num_threads=1
save vin vdd_aon a y
tran 0.1n 1u
let half_aon = 0.5*v(vdd_aon)[0]
let half_in = 0.5*v(vin)[0]
let rise_delay = -1
let fall_delay = -1
meas tran rise_delay trig v(a) val=$&half_in rise=1 targ v(y) val=$&half_aon rise=1
meas tran fall_delay trig v(a) val=$&half_in fall=1 targ v(y) val=$&half_aon fall=1
* A failed measure leaves its -1, so the figure is printed only when both were found.
if rise_delay gt 0 and fall_delay gt 0
  let delay_ns = 1e9*max(rise_delay, fall_delay)
  echo "delay_ns = $&delay_ns"
end
.endc
.end
