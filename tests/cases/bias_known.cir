bias start-up case: settles 0.36 ms after the ramp, PG_H from 2.2 to 3.3 ms, 2 uA at the end
voutput output 0 pwl(0 0 1m 0 1.4m 50n 5m 50n)
routput output 0 1k
vgood good 0 pwl(0 0 2.2m 0 2.21m 3.3 3.3m 3.3 3.31m 0)
rgood good 0 1k
vsupply supply 0 pwl(0 0 1m 3.3)
rsupply supply 0 1k
vdrawn drawn 0 pwl(0 -5u 4.4m -5u 4.41m -2u 5m -2u)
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
echo "bias_settle_ms = $&bias_settle_ms"
echo "bias_iout_na = $&bias_iout_na"
echo "bias_icore_ua = $&bias_icore_ua"
echo "bias_good_ms = $&bias_good_ms"
.endc
.end
