rising edges: six pulses
vsignal signal 0 pwl(0 0 2u 0 2.01u 1 3u 1 3.01u 0 6u 0 6.01u 1 7u 1 7.01u 0 10u 0 10.01u 1 11u 1 11.01u 0 14u 0 14.01u 1 15u 1 15.01u 0 18u 0 18.01u 1 19u 1 19.01u 0 22u 0 22.01u 1 23u 1 23.01u 0)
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
