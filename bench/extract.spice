hadsece extract: V_REC 1 us after TG1 and N1 open, first extraction from rest, count 51

.include $ROOT/spice/hadsece.spice
.include $ROOT/bench/board.spice

.param clock=4meg
.param freq=120
.param cp=30n
.param count=51
.param vstore0=1.2
.param t_stop={0.5/freq+0.23m}
.csparam vstore0={vstore0}
.csparam t_stop={t_stop}
.csparam half_chip={vdd/2}

* CHANNEL
xdut PA PB VREC VSTORE LX1 LX2 CLK CLK_REQ RST_N SECE_EN
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VCHIP VDIG 0 hadsece

* BOARD
xbeam PA PB beam_pzt freq={freq} cp={cp} vpoc=1.6
xstore VSTORE cstore_top board_store
xinductor LX1 LX2 board_inductor
xsupply VCHIP VDIG board_supply
xsoc CLK CLK_REQ RST_N SECE_EN COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VDIG
+ board_soc count={count} clock={clock}

.include $ROOT/bench/channel_start.spice

* ngspice drops its truncation tolerance from 7 to 1 once XSPICE parts are present, which
* multiplies the time points at every clock edge. The channel benches restore the usual 7.
.options xtrtol=7

.control
set num_threads=1
save v(vrec) v(pa) v(pb) v(lx1) v(lx2) v(vstore) v(xdut.tg1_on) v(xdut.n1_on) v(xdut.xsece.tg1_g)
+ v.xstore.vmeter#branch v.xinductor.vmeter#branch v(cstore_top)
tran 2u $&t_stop 0 2u uic

* STATE AT THE START
meas tran vstore_start find v(cstore_top) at=0.1m
let vstore_error_mv=abs(vstore_start-vstore0)*1000
echo "vstore_start_v = $&vstore_start"
echo "vstore_error_mv = $&vstore_error_mv"

* OPENING
* TG1 opens when its gate falls through half of V_CHIP, whether the handover latch or the
* sequencer opened it. The sequencer's TG1_ON follows up to a few clocks later.
meas tran t_close when v(xdut.tg1_on)=0.9 rise=1
meas tran t_open when v(xdut.xsece.tg1_g)=half_chip fall=1 from=$&t_close
meas tran t_command when v(xdut.tg1_on)=0.9 fall=1
meas tran vrec_open find v(vrec) at=$&t_open
let t_end=t_open+1u
meas tran vrec_end find v(vrec) at=$&t_end
let vrec_end_mv=abs(vrec_end)*1000
let vrec_open_mv=vrec_open*1000
let ring_us=(t_open-t_close)*1e6
let command_lag_us=(t_command-t_open)*1e6
echo "vrec_end_mv = $&vrec_end_mv"
echo "vrec_open_mv = $&vrec_open_mv"
echo "ring_us = $&ring_us"
echo "command_lag_us = $&command_lag_us"

* TRANSFER CHARGE
meas tran t_park when v(xdut.n1_on)=0.9 rise=1 from=$&t_open
meas tran q_store integ v.xstore.vmeter#branch from=$&t_open to=$&t_park
meas tran q_inductor integ v.xinductor.vmeter#branch from=$&t_open to=$&t_park
let transfer_store_nc=q_store*1e9
let transfer_inductor_nc=q_inductor*1e9
echo "transfer_store_nc = $&transfer_store_nc"
echo "transfer_inductor_nc = $&transfer_inductor_nc"

* PINS
* From the closing of TG1 to 20 us after the park, so the whole of the current in L_EXT.
let t_after=t_park+20u
let lx2_over=v(lx2)-v(vstore)
meas tran lx2_peak max v(lx2) from=$&t_close to=$&t_park
meas tran lx2_over_max max lx2_over from=$&t_close to=$&t_after
meas tran lx2_low min v(lx2) from=$&t_open to=$&t_park
meas tran lx2_low_all min v(lx2) from=$&t_close to=$&t_after
meas tran lx1_low min v(lx1) from=$&t_close to=$&t_after
meas tran pa_low min v(pa) from=$&t_close to=$&t_after
meas tran pb_low min v(pb) from=$&t_close to=$&t_after
meas tran vrec_low min v(vrec) from=$&t_close to=$&t_after
echo "lx2_peak_v = $&lx2_peak"
echo "lx2_over_store_v = $&lx2_over_max"
echo "lx2_min_v = $&lx2_low"
echo "lx2_floor_v = $&lx2_low_all"
echo "lx1_min_v = $&lx1_low"
echo "pa_min_v = $&pa_low"
echo "pb_min_v = $&pb_low"
echo "vrec_min_v = $&vrec_low"
.endc

.end
