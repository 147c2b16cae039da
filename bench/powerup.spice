hadsece powerup: switch gates while V_CHIP ramps with VDIG absent for 3 ms, beam running

.include $ROOT/spice/hadsece.spice
.include $ROOT/bench/board.spice

* CHANNEL
xdut PA PB VREC VSTORE LX1 LX2 CLK CLK_REQ RST_N SECE_EN
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VCHIP VDIG 0 hadsece

* BOARD
xbeam PA PB beam_pzt freq=120 cp=30n vpoc=1.6
xstore VSTORE cstore_top board_store
xinductor LX1 LX2 board_inductor
xsupply VCHIP VDIG board_supply_ramp ramp=1m dig_start=3m
xsoc CLK CLK_REQ RST_N SECE_EN COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VDIG
+ board_soc count=51 reset=3.1m

.ic v(cstore_top)=1.2

* ngspice drops its truncation tolerance from 7 to 1 once XSPICE parts are present, which
* multiplies the time points at every clock edge. The channel benches restore the usual 7.
.options xtrtol=7

.control
set num_threads=1
save v(xdut.xsece.tg1_g) v(xdut.xsece.n1_g) v(xdut.xsece.n2_g) v(xdut.xsece.p2_g) v(xdut.xsece.cl_g)
+ v(vrec) v(lx1) v(lx2) v(vstore) v(xdut.pg_h) v(vchip)
tran 5u 3.5m uic

* SWITCHES WITHOUT VDIG
* TG1 and P2 stay open over the whole ramp. N1 and N2 follow V_CHIP, checked once power-good
* has risen, because below its threshold V_CHIP is too low to matter for either.
let tg1_gate=v(xdut.xsece.tg1_g)
let tg1_a=v(vrec)
let tg1_b=v(lx1)
let p2_gate=v(xdut.xsece.p2_g)
let p2_a=v(lx2)
let p2_b=v(vstore)
let n1_gate=v(xdut.xsece.n1_g)
let n2_gate=v(xdut.xsece.n2_g)
let gate_chip=v(vchip)
let gate_window=time le 3m
source $ROOT/bench/measure/switch_gates.ngs
echo "open_gate_max_v = $&open_gate_max"
meas tran pg_rise when v(xdut.pg_h)=1.5 rise=1
let gate_window=(time ge pg_rise)*(time le 3m)
source $ROOT/bench/measure/switch_gates.ngs
echo "park_gate_sag_v = $&park_gate_sag"
meas tran clamp_max max v(xdut.xsece.cl_g) from=0 to=3m
echo "clamp_gate_max_v = $&clamp_max"
let pg_rise_ms=pg_rise*1e3
echo "pg_rise_ms = $&pg_rise_ms"
.endc

.end
