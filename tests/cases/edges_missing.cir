rising edges: no input signal
vsignal signal 0 pwl(0 0 2u 0 2.01u 1)
rsignal signal 0 1k
.control
set num_threads=1
tran 0.1u 30u
let edge_gate=time ge 0
source bench/measure/rising_edges.ngs
echo "edge_count = $&edge_count"
.endc
.end
