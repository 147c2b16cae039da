settling time: current of the wrong sign
vsignal signal 0 pwl(0 0 0.5m -50n 5m -50n)
rsignal signal 0 1k
.control
set num_threads=1
tran 10u 5m
let settle_signal=v(signal)
let settle_start=1m
let settle_floor=25n
source bench/measure/settle.ngs
let settle_ms=settle_time*1e3
echo "settle_ms = $&settle_ms"
.endc
.end
