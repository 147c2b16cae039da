hadsece range: VM-SECE energy per cycle into C_STORE over one cycle from Cp = 0, at any point of the stated ranges

.include $ROOT/spice/hadsece.spice
.include $ROOT/bench/board.spice

.param freq=120
.param cp=30n
.param vpoc=1.6
.param vstore0=1.2
.param count=51
.param period={1/freq}
.csparam period={period}
.csparam vstore0={vstore0}
.csparam ideal={2*cp*vstore0*(2*vpoc-vstore0)+cp*vstore0*vstore0}

* CHANNEL
xdut PA PB VREC VSTORE LX1 LX2 CLK CLK_REQ RST_N SECE_EN
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VCHIP VDIG 0 hadsece

* BOARD
xbeam PA PB beam_pzt freq={freq} cp={cp} vpoc={vpoc}
xstore VSTORE cstore_top board_store
xinductor LX1 LX2 board_inductor
xsupply VCHIP VDIG board_supply
xsoc CLK CLK_REQ RST_N SECE_EN COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VDIG
+ board_soc count={count}

.include $ROOT/bench/channel_start.spice

* ngspice drops its truncation tolerance from 7 to 1 once XSPICE parts are present, which
* multiplies the time points at every clock edge. The channel benches restore the usual 7.
.options xtrtol=7

.control
set num_threads=1
save v(cstore_top) v.xstore.vmeter#branch v(vrec) v(lx2)
let t_end=0.3m+period
let t_stop=t_end+0.17m
tran 2u $&t_stop 0 2u uic

* STATE AT THE START
meas tran vstore_start find v(cstore_top) at=0.3m
let vstore_error_mv=abs(vstore_start-vstore0)*1000
echo "vstore_start_v = $&vstore_start"
echo "vstore_error_mv = $&vstore_error_mv"

* VM-SECE
* The ideal is 2 Cp V (2 Vp,oc - V) from the rectifier and Cp V^2 from two extractions.
let p_store=v(cstore_top)*v.xstore.vmeter#branch
meas tran e_sece integ p_store from=0.3m to=$&t_end
let e_sece_nj=e_sece*1e9
let ideal_nj=ideal*1e9
let fraction=e_sece/ideal
echo "e_sece_nj = $&e_sece_nj"
echo "ideal_nj = $&ideal_nj"
echo "fraction = $&fraction"

* WHOLE RUN
meas tran vstore_min min v(cstore_top) from=0.1m to=$&t_stop
meas tran vrec_max max v(vrec) from=0.1m to=$&t_stop
meas tran lx2_peak max v(lx2) from=0.1m to=$&t_stop
meas tran lx2_low min v(lx2) from=0.1m to=$&t_stop
let vrec_over_mv=(vrec_max-vstore_start)*1000
echo "vstore_min_v = $&vstore_min"
echo "vrec_over_mv = $&vrec_over_mv"
echo "lx2_peak_v = $&lx2_peak"
echo "lx2_min_v = $&lx2_low"
.endc

.end
