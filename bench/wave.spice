hadsece wave: one extraction at typical for the datasheet, count 51, Cp 30 nF, V_STORE 1.2 V

.include $ROOT/spice/hadsece.spice
.include $ROOT/bench/board.spice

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
+ board_soc count=51

.include $ROOT/bench/channel_start.spice

* ngspice drops its truncation tolerance from 7 to 1 once XSPICE parts are present, which
* multiplies the time points at every clock edge. The channel benches restore the usual 7.
.options xtrtol=7

.control
set num_threads=1
save v(vrec) v(lx1) v(lx2) v(cstore_top) v(xdut.tg1_on) v(xdut.n1_on) v.xinductor.vmeter#branch
tran 2u 4.4m 0 2u uic

meas tran vstore_start find v(cstore_top) at=0.1m
let vstore_error_mv=abs(vstore_start-vstore0)*1000
echo "vstore_start_v = $&vstore_start"
echo "vstore_error_mv = $&vstore_error_mv"

* WINDOW
meas tran t_close when v(xdut.tg1_on)=0.9 rise=1
meas tran t_open when v(xdut.tg1_on)=0.9 fall=1
meas tran t_park when v(xdut.n1_on)=0.9 rise=1 from=$&t_open
let ring_us=(t_open-t_close)*1e6
let transfer_us=(t_park-t_open)*1e6
echo "ring_us = $&ring_us"
echo "transfer_us = $&transfer_us"
let t_from=t_close-4u
let t_to=t_park+6u

* PLOT
* Time in microseconds from the closing of TG1, inductor current in mA.
let t_us=(time-t_close)*1e6
let vrec=v(vrec)
let lx2=v(lx2)
let il_ma=v.xinductor.vmeter#branch*1e3
setscale vrec t_us
setscale lx2 t_us
setscale il_ma t_us
let from_us=t_from*1e6-t_close*1e6
let to_us=t_to*1e6-t_close*1e6
set gnuplot_terminal=png/quit
gnuplot extraction vrec lx2 il_ma xlimit $&from_us $&to_us title 'One extraction at typical' xlabel 'time from TG1 closing (us)' ylabel 'V, mA'
.endc

.end
