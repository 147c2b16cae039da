hadsece idle: mean V_CHIP current with the beam idle and the clock stopped

.include $ROOT/spice/hadsece.spice
.include $ROOT/bench/board.spice

.param vstore0=1.2
.csparam vstore0={vstore0}

* CHANNEL
xdut PA PB VREC VSTORE LX1 LX2 CLK CLK_REQ RST_N SECE_EN
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VCHIP VDIG 0 hadsece

* BOARD
xbeam PA PB beam_pzt freq=120 cp=30n vpoc=0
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
save v.xsupply.vchip#branch v.xsupply.vdig#branch v(clk) v(cstore_top)
tran 10u 6m 0 10u uic

* STATE AT THE START
meas tran vstore_start find v(cstore_top) at=0.1m
let vstore_error_mv=abs(vstore_start-vstore0)*1000
echo "vstore_start_v = $&vstore_start"
echo "vstore_error_mv = $&vstore_error_mv"

* Averaged after start-up, so the decoupling capacitors carry no charging current.
meas tran ichip avg v.xsupply.vchip#branch from=4m to=6m
meas tran idig avg v.xsupply.vdig#branch from=4m to=6m
meas tran clock_max max v(clk) from=0 to=6m
let ichip_ua=-ichip*1e6
let idig_ua=-idig*1e6
echo "ichip_ua = $&ichip_ua"
echo "idig_ua = $&idig_ua"
echo "clock_max_v = $&clock_max"
.endc

.end
