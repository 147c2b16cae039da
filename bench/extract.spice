hadsece extract: V_REC 1 us after TG1 and N1 open, first extraction from rest, count 51

.include $ROOT/spice/hadsece.spice
.include $ROOT/bench/board.spice

.param clock=4meg

.param vstore0=1.2
.csparam vstore0={vstore0}

* CHANNEL
xdut PA PB VREC VSTORE LX1 LX2 CLK CLK_REQ RST_N SECE_EN
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VCHIP VDIG 0 hadsece

* BOARD
xbeam PA PB beam_pzt freq=120 cp=30n vpoc=1.6
xstore VSTORE cstore_top board_store
xinductor LX1 LX2 board_inductor
xsupply VCHIP VDIG board_supply
xsoc CLK CLK_REQ RST_N SECE_EN COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VDIG
+ board_soc count=51 clock={clock}

.include $ROOT/bench/channel_start.spice

* ngspice drops its truncation tolerance from 7 to 1 once XSPICE parts are present, which
* multiplies the time points at every clock edge. The channel benches restore the usual 7.
.options xtrtol=7

.control
set num_threads=1
save v(vrec) v(lx2) v(xdut.tg1_on) v(xdut.n1_on) v.xstore.vmeter#branch v.xinductor.vmeter#branch v(cstore_top)
tran 2u 4.4m 0 2u uic

* STATE AT THE START
meas tran vstore_start find v(cstore_top) at=0.1m
let vstore_error_mv=abs(vstore_start-vstore0)*1000
echo "vstore_start_v = $&vstore_start"
echo "vstore_error_mv = $&vstore_error_mv"

meas tran t_open when v(xdut.tg1_on)=0.9 fall=1
meas tran vrec_open find v(vrec) when v(xdut.tg1_on)=0.9 fall=1
let t_end=t_open+1u
meas tran vrec_end find v(vrec) at=$&t_end
let vrec_end_mv=abs(vrec_end)*1000
let vrec_open_mv=vrec_open*1000
echo "vrec_end_mv = $&vrec_end_mv"
echo "vrec_open_mv = $&vrec_open_mv"

* TRANSFER CHARGE
meas tran t_park when v(xdut.n1_on)=0.9 rise=1 from=$&t_open
meas tran q_store integ v.xstore.vmeter#branch from=$&t_open to=$&t_park
meas tran q_inductor integ v.xinductor.vmeter#branch from=$&t_open to=$&t_park
let transfer_store_nc=q_store*1e9
let transfer_inductor_nc=q_inductor*1e9
echo "transfer_store_nc = $&transfer_store_nc"
echo "transfer_inductor_nc = $&transfer_inductor_nc"
let t_ring=t_open-13u
meas tran lx2_peak max v(lx2) from=$&t_ring to=$&t_park
echo "lx2_peak_v = $&lx2_peak"
meas tran lx2_low min v(lx2) from=$&t_open to=$&t_park
echo "lx2_min_v = $&lx2_low"
.endc

.end
