* Up-shifter alone: delay from A to Y and YB into the gate loads, both edges

* supplies
VVIN vin 0 {vdd}
VAON vdd_aon 0 {vdd_aon}

* A: the logic's output cell, fed with 1 ns edges through 1 kOhm
VDRIVE drive_source 0 pulse(0 {vdd_aon} 50n 1n 1n 500n 1u)
RDRIVE drive_source drive 1k
XBUF a drive vdd_aon 0 sg13g2_buf_1

* device under test
XSHIFT vdd_aon vin 0 a y yb wadlo_lsup

* gate loads, 0.5 pF on each output
XCY y 0 cap_cmim w=18u l=18u
XCYB yb 0 cap_cmim w=18u l=18u

.control
set num_threads=1
save vin vdd_aon a y yb
tran 0.1n 1u
let half_aon = 0.5*v(vdd_aon)[0]
let half_in = 0.5*v(vin)[0]
let y_rise = -1
let yb_fall = -1
let y_fall = -1
let yb_rise = -1
meas tran y_rise trig v(a) val=$&half_aon rise=1 targ v(y) val=$&half_in rise=1
meas tran yb_fall trig v(a) val=$&half_aon rise=1 targ v(yb) val=$&half_in fall=1
meas tran y_fall trig v(a) val=$&half_aon fall=1 targ v(y) val=$&half_in fall=1
meas tran yb_rise trig v(a) val=$&half_aon fall=1 targ v(yb) val=$&half_in rise=1
* A failed measure leaves its -1, so the figure is printed only when all four were found.
if y_rise gt 0 and yb_fall gt 0 and y_fall gt 0 and yb_rise gt 0
  let delay_ns = 1e9*max(max(y_rise, yb_fall), max(y_fall, yb_rise))
  echo "delay_ns = $&delay_ns"
end
.endc
.end
