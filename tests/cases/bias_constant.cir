bias start-up case: a single supply value in place of the V_CHIP waveform
voutput output 0 pwl(0 0 1m 0 1.4m 50n 5m 50n)
routput output 0 1k
vgood good 0 pwl(0 0 2.2m 0 2.21m 3.3 5m 3.3)
rgood good 0 1k
vdrawn drawn 0 -2u
rdrawn drawn 0 1k
.control
set num_threads=1
tran 10u 5m
set measure=bench/measure
let bias_output=v(output)
let bias_good=v(good)
let bias_supply=3.3
let bias_supply_current=v(drawn)
let bias_start=1m
source bench/measure/bias_case.ngs
echo "bias_good_ms = $&bias_good_ms"
.endc
.end
