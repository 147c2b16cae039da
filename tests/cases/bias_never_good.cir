bias start-up case: PG_H never rises above half of V_CHIP
voutput output 0 pwl(0 0 1m 0 1.4m 50n 5m 50n)
routput output 0 1k
vgood good 0 pwl(0 0 2.2m 0 2.21m 1.5 5m 1.5)
rgood good 0 1k
vsupply supply 0 pwl(0 0 1m 3.3)
rsupply supply 0 1k
vdrawn drawn 0 -2u
rdrawn drawn 0 1k
.control
set num_threads=1
tran 10u 5m
set measure=bench/measure
let bias_output=v(output)
let bias_good=v(good)
let bias_supply=v(supply)
let bias_supply_current=v(drawn)
let bias_start=1m
source bench/measure/bias_case.ngs
echo "bias_good_ms = $&bias_good_ms"
.endc
.end
