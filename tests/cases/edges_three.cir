rising edges: three pulses
vsignal signal 0 pwl(0 0 2u 0 2.01u 1 4u 1 4.01u 0 8u 0 8.01u 1 10u 1 10.01u 0 14u 0 14.01u 1 16u 1 16.01u 0)
rsignal signal 0 1k
.control
set num_threads=1
tran 0.1u 30u
let edge_signal=v(signal) gt 0.5
let edge_gate=time ge 0
source bench/measure/rising_edges.ngs
echo "edge_count = $&edge_count"
.endc
.end
