trim step probe
V1 a 0 {vdd}
R1 a 0 1k
.control
set num_threads=1
op
let x = v(a)
echo "step_min_mv = $&x"
.endc
.end
