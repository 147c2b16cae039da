hadsece vdigloss: VDIG lost in the middle of the first extraction, switch gates and LX2 while it is absent

.include $ROOT/spice/hadsece.spice
.include $ROOT/bench/board.spice

.param vstore0=1.2
.param loss_delay=8u
.csparam vstore0={vstore0}
.csparam dig_half={vdig/2}

* CHANNEL
xdut PA PB VREC VSTORE LX1 LX2 CLK CLK_REQ RST_N SECE_EN
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VCHIP VDIG 0 hadsece

* BOARD
xbeam PA PB beam_pzt freq=120 cp=30n vpoc=1.6
xstore VSTORE cstore_top board_store
xinductor LX1 LX2 board_inductor
xsoc CLK CLK_REQ RST_N SECE_EN COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VDIG
+ board_soc count=51

* VDIG LOSS
* The SoC's supply fails loss_delay after CLK_REQ rises, and returns 300 us later. The ring
* starts about 2.8 us after CLK_REQ and meets the zero of V_REC about 12.8 us later, so 8 us
* falls about 5 us into the ring and 12.5 us about 3 us before the zero, whatever the trigger
* delay. The SoC pulls RST_N low from 3 us after the loss,
* once its own cells are dead, until 20 us after VDIG returns, as a power-on reset would.
* An earlier reset would open TG1 through the sequencer instead of through the shifters.
aloss_request [CLK_REQ] [loss_request] loss_sense
aloss_one loss_one loss_high
aloss_latch loss_one loss_request null loss_back loss null loss_latch
aloss_back loss loss_back loss_length
aloss_reset loss loss_reset loss_reset_hold
aloss_out [loss loss_reset] [loss_a reset_a] loss_out
.model loss_sense adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay={loss_delay} fall_delay=1n)
.model loss_high d_pullup
.model loss_latch d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n)
.model loss_length d_buffer(rise_delay=300u fall_delay=1n)
.model loss_reset_hold d_buffer(rise_delay=3u fall_delay=20u)
.model loss_out dac_bridge(out_low=0 out_high=1 t_rise=1u t_fall=1u)

* SUPPLIES
vchip chip_source 0 {vdd}
rchip chip_source VCHIP 1
cchip VCHIP 0 100n
bdig dig_source 0 v={vdig}*(1-v(loss_a))
rdig dig_source VDIG 1
cdig VDIG 0 100n
breset reset_source 0 v={vdig}*(1-v(reset_a))
rreset reset_source RST_N 100

.include $ROOT/bench/channel_start.spice

* ngspice drops its truncation tolerance from 7 to 1 once XSPICE parts are present, which
* multiplies the time points at every clock edge. The channel benches restore the usual 7.
.options xtrtol=7

.control
set num_threads=1
save v(xdut.xsece.tg1_g) v(xdut.xsece.n1_g) v(xdut.xsece.n2_g) v(xdut.xsece.p2_g)
+ v(vrec) v(lx1) v(lx2) v(vstore) v(vdig) v(vchip) v(pa) v(pb) v(xdut.hold_h) v(cstore_top) v(loss_a)
tran 2u 4.8m 0 2u uic

* STATE AT THE START
meas tran vstore_start find v(cstore_top) at=0.1m
let vstore_error_mv=abs(vstore_start-vstore0)*1000
echo "vstore_start_v = $&vstore_start"
echo "vstore_error_mv = $&vstore_error_mv"

* LOSS INSIDE THE RING
meas tran t_loss when v(loss_a)=0.5 rise=1
meas tran t_back when v(loss_a)=0.5 fall=1
let t_before=t_loss-0.5u
meas tran tg1_before find v(xdut.xsece.tg1_g) at=$&t_before
meas tran vrec_before find v(vrec) at=$&t_before
let loss_in_ring=(tg1_before-vrec_before) gt 1
echo "loss_in_ring = $&loss_in_ring"
echo "vrec_at_loss_v = $&vrec_before"

* SWITCHES WITHOUT VDIG
* TG1 and P2 open, N1 and N2 closed from V_CHIP, from 20 us after the loss until VDIG returns.
let tg1_gate=v(xdut.xsece.tg1_g)
let tg1_a=v(vrec)
let tg1_b=v(lx1)
let p2_gate=v(xdut.xsece.p2_g)
let p2_a=v(lx2)
let p2_b=v(vstore)
let n1_gate=v(xdut.xsece.n1_g)
let n2_gate=v(xdut.xsece.n2_g)
let gate_chip=v(vchip)
let t_settled=t_loss+20u
let gate_window=(time ge t_settled)*(time le t_back)
source $ROOT/bench/measure/switch_gates.ngs
echo "open_gate_max_v = $&open_gate_max"
echo "park_gate_sag_v = $&park_gate_sag"
meas tran hold_max max v(xdut.hold_h) from=$&t_settled to=$&t_back
echo "hold_h_max_v = $&hold_max"
meas tran t_dig_gone when v(vdig)=dig_half fall=1
let tg1_drive=tg1_gate-tg1_a
meas tran t_tg1_open when tg1_drive=0.3 fall=1 from=$&t_dig_gone
let open_delay_us=(t_tg1_open-t_dig_gone)*1e6
echo "open_delay_us = $&open_delay_us"

* PINS WITH CURRENT IN L_EXT
let t_after=t_back+100u
meas tran lx2_peak max v(lx2) from=$&t_loss to=$&t_after
meas tran lx2_low min v(lx2) from=$&t_loss to=$&t_after
meas tran lx1_low min v(lx1) from=$&t_loss to=$&t_after
meas tran pa_low min v(pa) from=$&t_loss to=$&t_after
meas tran pb_low min v(pb) from=$&t_loss to=$&t_after
echo "lx2_peak_v = $&lx2_peak"
echo "lx2_min_v = $&lx2_low"
echo "lx1_min_v = $&lx1_low"
echo "pa_min_v = $&pa_low"
echo "pb_min_v = $&pb_low"
.endc

.end
