hadsece startup: bias after a 1 ms ramp, after a 100 ms ramp, and from the zero-current state

.param tramp=1m zero=0

* SUPPLIES
vchip vsrc 0 pwl(0 {zero*vdd} {tramp} {vdd})
rchip vsrc vchip 1
vload lsrc 0 pwl(0 {zero*vdd} {tramp} {vdd})
rload lsrc vload 1

* BIAS AND MIRROR LOADS
xbias ib1 ib2 ib3 ib4 pg_h vchip 0 hadsece_bias
vsense ib1m ib1 0
xl1 ib1m ib1m vload vload sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vload vload sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib3 ib3 vload vload sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib4 ib4 vload vload sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpg pg_h 0 50f

* ZERO-CURRENT STATE
* With the ramps every node starts at 0 V, which is the zero-current state at VCHIP = 0.
* At constant VCHIP the core gates sit at their rails and the start-up node stays low,
* where its leakage holds it while the core is off.
.ic v(xbias.vp)={zero*vdd} v(xbias.vn)=0 v(xbias.vr)=0 v(xbias.start)=0 v(xbias.pgq)=0

.control
set num_threads=1
save vchip pg_h i(vsense) i(vchip)
* setcs, because set would lower the case of the project path.
setcs measure = "$ROOT/bench/measure"

* A case that ends below 25 nA never started, so it reports its whole window after the ramp.

* 1 MS RAMP
alterparam tramp=1m
alterparam zero=0
reset
tran 2u 5m uic
let bias_output = i(vsense)
let bias_good = pg_h
let bias_supply = vchip
let bias_supply_current = i(vchip)
let bias_start = 1e-3
source $ROOT/bench/measure/bias_case.ngs
set r0_settle = "$&bias_settle_ms"
set r0_iout = "$&bias_iout_na"
set r0_icore = "$&bias_icore_ua"
set r0_pg = "$&bias_good_ms"

* 100 MS RAMP
alterparam tramp=100m
alterparam zero=0
reset
tran 20u 104m uic
let bias_output = i(vsense)
let bias_good = pg_h
let bias_supply = vchip
let bias_supply_current = i(vchip)
let bias_start = 100e-3
source $ROOT/bench/measure/bias_case.ngs
set r1_settle = "$&bias_settle_ms"
set r1_iout = "$&bias_iout_na"
set r1_icore = "$&bias_icore_ua"
set r1_pg = "$&bias_good_ms"

* ZERO-CURRENT STATE AT CONSTANT VCHIP
alterparam tramp=1u
alterparam zero=1
reset
tran 2u 4m uic
let bias_output = i(vsense)
let bias_good = pg_h
let bias_supply = vchip
let bias_supply_current = i(vchip)
let bias_start = 0
source $ROOT/bench/measure/bias_case.ngs
set r2_settle = "$&bias_settle_ms"
set r2_iout = "$&bias_iout_na"
set r2_icore = "$&bias_icore_ua"
set r2_pg = "$&bias_good_ms"

echo "settle_ms = $r0_settle"
echo "slow_ramp_ms = $r1_settle"
echo "zero_state_ms = $r2_settle"
echo "iout_na = $r0_iout $r1_iout $r2_iout"
echo "ichip_core_ua = $r0_icore $r1_icore $r2_icore"
echo "pg_high_ms = $r0_pg $r1_pg $r2_pg"
.endc
.end
