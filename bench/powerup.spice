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

* GATE ABOVE SOURCE
* The source of each NMOS switch is the lower of its two terminals.
let tg1_source=(v(vrec)+v(lx1)-abs(v(vrec)-v(lx1)))/2
let p2_source=(v(lx2)+v(vstore)-abs(v(lx2)-v(vstore)))/2
let tg1_drive=v(xdut.xsece.tg1_g)-tg1_source
let p2_drive=v(xdut.xsece.p2_g)-p2_source
meas tran tg1_max max tg1_drive from=0 to=3m
meas tran n1_max max v(xdut.xsece.n1_g) from=0 to=3m
meas tran n2_max max v(xdut.xsece.n2_g) from=0 to=3m
meas tran p2_max max p2_drive from=0 to=3m
meas tran clamp_max max v(xdut.xsece.cl_g) from=0 to=3m
let gate_max=vecmax(tg1_max)
if n1_max gt gate_max
  let gate_max=n1_max
end
if n2_max gt gate_max
  let gate_max=n2_max
end
if p2_max gt gate_max
  let gate_max=p2_max
end
echo "gate_max_v = $&gate_max"
echo "clamp_gate_max_v = $&clamp_max"
meas tran pg_rise when v(xdut.pg_h)=1.5 rise=1
let pg_rise_ms=pg_rise*1e3
echo "pg_rise_ms = $&pg_rise_ms"
.endc

.end
