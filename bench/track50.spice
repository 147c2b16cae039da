hadsece track50: NVC tracking, 50 mV peak at 120 Hz

.param peak=50m freq=120 cbeam=17n
.param maxstep=2u
.csparam maxstep={maxstep}

* SUPPLY
vchip vsrc 0 {vdd}
rchip vsrc vchip 1

* BEAM
* The source floats, so the NVC alone sets the level of PA and PB.
vbeam sa pb sin(0 {peak} {freq})
rbeam sa pa 1k
cbeam pa pb {cbeam}

* NVC, BIAS AND LOADS
xnvc pa pb vrec hold_h pg_h ib_nvc vchip 0 hadsece_nvc
xbias ib_nvc ib2 ib3 ib4 pg_h vchip 0 hadsece_bias
xl2 ib2 ib2 vchip vchip sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib3 ib3 vchip vchip sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib4 ib4 vchip vchip sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
rload vrec 0 100k
rhold hold_h 0 10k

* INTEGRATION
* The NVC holds Cp against VSS through about 0.6 ohm, a 10 ns time constant under a 2 us step.
* The trapezoidal rule keeps such a node ringing from step to step with no damping, and at a
* swap the ringing current (up to 1 mA) lands on Cp as a 60 mV jump. Gear damps it.
.options method=gear

* START STATE
* The bench starts with `tran ... uic` from this state instead of an operating point, which
* converges only through ngspice's transient fallback. Supply and bias start at their working
* point with power-good high, and the comparator has settled long before the measured cycle,
* which runs from a quarter period to five quarters and holds both crossings of the input.
.ic v(vchip)={vdd} v(vsrc)={vdd} v(pg_h)={vdd}
.ic v(xbias.vn)=0.6 v(xbias.vp)=2.4 v(xbias.start)={vdd} v(xbias.pgq)={vdd}

.control
set num_threads=1
save pa pb vrec
tran 1u 10.417m 0 $&maxstep uic
let period = 8.3333m
let error = abs(v(vrec) - abs(v(pa) - v(pb)))
let late = error*(time ge period/4)
let worst = 1e3*vecmax(late)
let tworst = 1e3*vecmax(time*(late ge vecmax(late)))
echo "error_mv = $&worst"
echo "error_at_ms = $&tworst"
.endc
.end
