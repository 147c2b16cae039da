rising edges: starts high, three rises and four falls
vsignal signal 0 pwl(0 1 2u 1 2.01u 0 4u 0 4.01u 1 8u 1 8.01u 0 10u 0 10.01u 1 14u 1 14.01u 0 16u 0 16.01u 1 20u 1 20.01u 0)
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
