hadsece audit: charge into C_STORE against the charge the beam delivers, one VM-only cycle

.include $ROOT/spice/hadsece.spice
.include $ROOT/bench/board.spice

.param freq=120
.param cp=30n
.param vpoc=1.6
.param vstore0=1.2
.param period={1/freq}
.param ipeak={6.283185*freq*cp*vpoc}
.csparam period={period}
.csparam cp={cp}
.csparam ipeak={ipeak}
.csparam vstore0={vstore0}

* CHANNEL
xdut PA PB VREC VSTORE LX1 LX2 CLK CLK_REQ RST_N SECE_EN
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VCHIP VDIG 0 hadsece

* BOARD
* SECE_EN is low from the start, so no clock runs and the cycle is pure VM.
xbeam PA PB beam_pzt freq={freq} cp={cp} vpoc={vpoc}
xstore VSTORE cstore_top board_store
xinductor LX1 LX2 board_inductor
xsupply VCHIP VDIG board_supply
xsoc CLK CLK_REQ RST_N SECE_EN COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VDIG
+ board_soc sece_until=0 count=51

.include $ROOT/bench/channel_start.spice

* ngspice drops its truncation tolerance from 7 to 1 once XSPICE parts are present, which
* multiplies the time points at every clock edge. The channel benches restore the usual 7.
.options xtrtol=7

.control
set num_threads=1
save v(cstore_top) v.xstore.vmeter#branch v(xbeam.beam_a) v(xbeam.beam_b) v(lx1) v(lx2)
let t_stop=1.5*period
tran 2u $&t_stop 0 2u uic

* STATE AT THE START
* The first half cycle from rest is not periodic, so the window is the cycle after it,
* from one current zero of the beam to the next but one.
let t_start=0.5*period
let t_mid=period
meas tran vstore_start find v(cstore_top) at=$&t_start
let vstore_error_mv=abs(vstore_start-vstore0)*1000
echo "vstore_start_v = $&vstore_start"
echo "vstore_error_mv = $&vstore_error_mv"

* CHARGE INTO C_STORE
meas tran q_store integ v.xstore.vmeter#branch from=$&t_start to=$&t_stop

* CHARGE FROM THE BEAM
* The source current is Ip sin(2 pi f t), so each half cycle between its zeros delivers Ip/(pi f)
* in one direction s, negative in the first half of the window and positive in the second.
* Of that, the swing of Cp from one polarity to the other stays in Cp, and the beam's own
* 1 Gohm leak never reaches the pins, so each half delivers s (Q - Cp dV - leak) to the chip.
let v_beam=v(xbeam.beam_a)-v(xbeam.beam_b)
meas tran v_start find v_beam at=$&t_start
meas tran v_mid find v_beam at=$&t_mid
meas tran v_end find v_beam at=$&t_stop
meas tran leak_first integ v_beam from=$&t_start to=$&t_mid
meas tran leak_second integ v_beam from=$&t_mid to=$&t_stop
let q_half=ipeak/(3.141593/period)
let q_first=q_half+cp*(v_mid-v_start)+leak_first/1e9
let q_second=q_half-cp*(v_end-v_mid)-leak_second/1e9
let q_beam=q_first+q_second
let q_allowed=q_beam+20n*period
let q_store_nc=q_store*1e9
let q_beam_nc=q_beam*1e9
let audit_ratio=q_store/q_allowed
echo "q_store_nc = $&q_store_nc"
echo "q_beam_nc = $&q_beam_nc"
echo "audit_ratio = $&audit_ratio"
let beam_swing_v=v_mid-v_start
echo "beam_swing_v = $&beam_swing_v"

* PINS
meas tran lx1_low min v(lx1) from=$&t_start to=$&t_stop
meas tran lx2_low min v(lx2) from=$&t_start to=$&t_stop
echo "lx1_min_v = $&lx1_low"
echo "lx2_min_v = $&lx2_low"
.endc

.end
