hadsece peak: extractions started at the V_REC peak, Vp,oc 0.5 V, four half cycles

.include $ROOT/spice/hadsece.spice
.include $ROOT/bench/board.spice

.param vstore0=1.2
.csparam vstore0={vstore0}

* CHANNEL
xdut PA PB VREC VSTORE LX1 LX2 CLK CLK_REQ RST_N SECE_EN
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VCHIP VDIG 0 hadsece

* BOARD
xbeam PA PB beam_pzt freq=120 cp=30n vpoc=0.5
xstore VSTORE cstore_top board_store
xinductor LX1 LX2 board_inductor
xsupply VCHIP VDIG board_supply
xsoc CLK CLK_REQ RST_N SECE_EN COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VDIG
+ board_soc count=51

.include $ROOT/bench/channel_start.spice

* ngspice drops its truncation tolerance from 7 to 1 once XSPICE parts are present, which
* multiplies the time points at every clock edge. The channel benches restore the usual 7.
.options xtrtol=7

* The run ends 330 us after the fourth peak, past the 150 us allowed for TRIG and the 50 us
* that the clock may take to start.
.control
set num_threads=1
save v(xdut.tg1_on) v(xdut.vm_h) v(vrec) v(cstore_top)
tran 2u 17m 0 2u uic

* STATE AT THE START
meas tran vstore_start find v(cstore_top) at=0.1m
let vstore_error_mv=abs(vstore_start-vstore0)*1000
echo "vstore_start_v = $&vstore_start"
echo "vstore_error_mv = $&vstore_error_mv"

* EXTRACTIONS
let edge_signal=v(xdut.tg1_on) gt 0.9
let edge_gate=time ge 0
source $ROOT/bench/measure/rising_edges.ngs
echo "extractions = $&edge_count"
meas tran vm_max max v(xdut.vm_h)
meas tran vrec_peak max v(vrec)
echo "vm_h_max_v = $&vm_max"
echo "vrec_peak_v = $&vrec_peak"
.endc

.end
