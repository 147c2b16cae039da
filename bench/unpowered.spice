hadsece unpowered: pins and gate oxides when both supplies are lost after an extraction and stay at 0 for two beam cycles

.include $ROOT/spice/hadsece.spice
.include $ROOT/bench/board.spice

.param cp=49n freq=160 vpoc=3
.param vstore0=1.2
.param count={floor(6.2832e6*sqrt(2.2e-3*cp)+0.5)}
.param period={1/freq}
.param t_edge=20u
.param t_stop={2.75*period+0.3m}
.csparam vstore0={vstore0}
.csparam period={period}
.csparam t_stop={t_stop}

* CHANNEL
xdut PA PB VREC VSTORE LX1 LX2 CLK CLK_REQ RST_N SECE_EN
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VCHIP VDIG 0 hadsece

* BOARD
* COUNT is the quarter period of L_EXT with Cp in 4 MHz clocks (51 at 30 nF).
xbeam PA PB beam_pzt freq={freq} cp={cp} vpoc={vpoc}
xstore VSTORE cstore_top board_store
xinductor LX1 LX2 board_inductor
xsoc CLK CLK_REQ RST_N SECE_EN COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VDIG
+ board_soc count={count}

* SUPPLY LOSS
* Both supplies fall 20 us after the first extraction ends, when Cp has just been emptied, so
* the next half cycle swings the beam by twice Vp,oc from zero with nothing to take its charge.
* The SoC pulls RST_N low with them. The latch is armed at a quarter period, so the fall of
* CLK_REQ after reset does not count.
varm arm_source 0 pwl(0 0 {0.25*period} 0 {0.25*period+1u} 1)
aloss_arm [arm_source] [armed] loss_arm
aloss_request [CLK_REQ] [loss_request] loss_sense
aloss_done loss_request request_done loss_invert
aloss_latch armed request_done null null loss_now null loss_latch
aloss_after loss_now loss loss_after
aloss_out [loss] [loss_a] loss_out
.model loss_arm adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n)
.model loss_sense adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=1n fall_delay=1n)
.model loss_invert d_inverter(rise_delay=1n fall_delay=1n)
.model loss_latch d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n)
.model loss_after d_buffer(rise_delay=20u fall_delay=1n)
.model loss_out dac_bridge(out_low=0 out_high=1 t_rise={t_edge} t_fall=1u)

* SUPPLIES
bchip chip_source 0 v={vdd}*(1-v(loss_a))
rchip chip_source VCHIP 1
cchip VCHIP 0 100n
bdig dig_source 0 v={vdig}*(1-v(loss_a))
rdig dig_source VDIG 1
cdig VDIG 0 100n
breset reset_source 0 v={vdig}*(1-v(loss_a))
rreset reset_source RST_N 100

.include $ROOT/bench/channel_start.spice

* ngspice drops its truncation tolerance from 7 to 1 once XSPICE parts are present, which
* multiplies the time points at every clock edge. The channel benches restore the usual 7.
.options xtrtol=7

.control
set num_threads=1
save v(pa) v(pb) v(vrec) v(vstore) v(cstore_top) v(vchip) v(lx1)
+ v(xdut.xnvc.g1) v(xdut.xnvc.g2) v(xdut.xnvc.t1) v(xdut.xnvc.p1a) v(xdut.xnvc.p1b)
+ v(xdut.xnvc.za) v(xdut.xnvc.za1) v(xdut.xnvc.za2) v(xdut.xnvc.zb) v(xdut.xnvc.zb1) v(xdut.xnvc.zb2)
+ v(xdut.xdiode.gate) v(xdut.xdiode.idle) v(xdut.xdiode.ref) v(xdut.xdiode.stage)
+ v(xdut.xdiode.enable) v(xdut.xdiode.recsink)
+ v(xdut.xpkd.hmid) v(xdut.xpkd.hmir) v(xdut.xpkd.tailh) v(xdut.xpkd.xhigh) v(xdut.xpkd.taild)
+ v(xdut.xpkd.rmir) v(xdut.xpkd.tailr) v(xdut.xpkd.low) v(xdut.xpkd.taill)
+ v(xdut.xpkd.lowd) v(xdut.xpkd.hold)
+ v(xdut.xsece.tg1_g) v(xdut.xsece.n2_g) v(xdut.xsece.xzc.ng)
tran 2u $&t_stop 0 2u uic

* STATE AT THE START
meas tran vstore_start find v(cstore_top) at=0.1m
let vstore_error_mv=abs(vstore_start-vstore0)*1000
echo "vstore_start_v = $&vstore_start"
echo "vstore_error_mv = $&vstore_error_mv"

* LOSS
* The window opens once V_CHIP is below 0.1 V.
meas tran t_absent when v(vchip)=0.1 fall=1
let absent_cycles=(t_stop-t_absent)/period
echo "absent_cycles = $&absent_cycles"

* PINS WITHOUT V_CHIP
meas tran pa_max max v(pa) from=$&t_absent to=$&t_stop
meas tran pb_max max v(pb) from=$&t_absent to=$&t_stop
meas tran pa_min min v(pa) from=$&t_absent to=$&t_stop
meas tran pb_min min v(pb) from=$&t_absent to=$&t_stop
meas tran vrec_max max v(vrec) from=$&t_absent to=$&t_stop
let beam=abs(v(pa)-v(pb))
meas tran beam_max max beam from=$&t_absent to=$&t_stop
echo "pa_max_v = $&pa_max"
echo "pb_max_v = $&pb_max"
echo "pa_min_v = $&pa_min"
echo "pb_min_v = $&pb_min"
echo "vrec_max_v = $&vrec_max"
echo "beam_max_v = $&beam_max"

* GATE OXIDES
* Every device with a terminal on PA, PB, VREC or LX1 is covered, gate to drain, to source and
* to body: the four NVC switches, its input pair and its unpowered clamps, P1 and the diode
* devices on VREC, the detector inputs on VREC and Xmhr, TG1, N2 and the zero comparator's
* input device. Every other node of the channel is driven from V_CHIP, VDIG or V_STORE, or
* meets those pins only through a device that is off. A run at tt that saved every node, before
* the zero comparator was added, found no other node outside -1.7 to 2.0 V without V_CHIP.
* The running maximum of two vectors a and b is (a + b + |a - b|)/2.
let nvc=abs(v(xdut.xnvc.g1)-v(pa))
let term=abs(v(xdut.xnvc.g1)-v(pb))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.g1)-v(vrec))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.g1))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.g2)-v(pa))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.g2)-v(pb))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.g2)-v(vrec))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.g2))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(pa)-v(xdut.xnvc.t1))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(pa)-v(vchip))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(pa)-v(xdut.xnvc.p1a))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(pb)-v(xdut.xnvc.t1))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(pb)-v(vchip))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(pb)-v(xdut.xnvc.p1b))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(pa))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(pb))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.za)-v(pa))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.za))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(pa)-v(xdut.xnvc.za1))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.za1)-v(xdut.xnvc.za2))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.za1))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.za2)-v(xdut.xnvc.za))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.za2))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(vchip)-v(xdut.xnvc.za))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.zb)-v(pb))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.zb))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(pb)-v(xdut.xnvc.zb1))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.zb1)-v(xdut.xnvc.zb2))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.zb1))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.zb2)-v(xdut.xnvc.zb))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(xdut.xnvc.zb2))
let nvc=(nvc+term+abs(nvc-term))/2
let term=abs(v(vchip)-v(xdut.xnvc.zb))
let nvc=(nvc+term+abs(nvc-term))/2

let diode=abs(v(xdut.xdiode.gate)-v(vrec))
let term=abs(v(xdut.xdiode.gate)-v(vstore))
let diode=(diode+term+abs(diode-term))/2
let term=abs(v(xdut.xdiode.gate))
let diode=(diode+term+abs(diode-term))/2
let term=abs(v(vrec)-v(xdut.xdiode.idle))
let diode=(diode+term+abs(diode-term))/2
let term=abs(v(vrec))
let diode=(diode+term+abs(diode-term))/2
let term=abs(v(xdut.xdiode.ref)-v(vrec))
let diode=(diode+term+abs(diode-term))/2
let term=abs(v(xdut.xdiode.ref)-v(xdut.xdiode.stage))
let diode=(diode+term+abs(diode-term))/2
let term=abs(v(xdut.xdiode.enable)-v(vrec))
let diode=(diode+term+abs(diode-term))/2
let term=abs(v(xdut.xdiode.enable)-v(xdut.xdiode.recsink))
let diode=(diode+term+abs(diode-term))/2

let pkd=abs(v(vrec)-v(vchip))
let term=abs(v(vrec)-v(xdut.xpkd.hmid))
let pkd=(pkd+term+abs(pkd-term))/2
let term=abs(v(vrec)-v(xdut.xpkd.hmir))
let pkd=(pkd+term+abs(pkd-term))/2
let term=abs(v(vrec)-v(xdut.xpkd.tailh))
let pkd=(pkd+term+abs(pkd-term))/2
let term=abs(v(vrec)-v(xdut.xpkd.xhigh))
let pkd=(pkd+term+abs(pkd-term))/2
let term=abs(v(vrec)-v(xdut.xpkd.taild))
let pkd=(pkd+term+abs(pkd-term))/2
let term=abs(v(vrec)-v(xdut.xpkd.rmir))
let pkd=(pkd+term+abs(pkd-term))/2
let term=abs(v(vrec)-v(xdut.xpkd.tailr))
let pkd=(pkd+term+abs(pkd-term))/2
let term=abs(v(vrec)-v(xdut.xpkd.low))
let pkd=(pkd+term+abs(pkd-term))/2
let term=abs(v(vrec)-v(xdut.xpkd.taill))
let pkd=(pkd+term+abs(pkd-term))/2
let term=abs(v(xdut.xpkd.lowd)-v(vrec))
let pkd=(pkd+term+abs(pkd-term))/2
let term=abs(v(xdut.xpkd.lowd)-v(xdut.xpkd.hold))
let pkd=(pkd+term+abs(pkd-term))/2
let term=abs(v(xdut.xpkd.lowd))
let pkd=(pkd+term+abs(pkd-term))/2

let sece=abs(v(xdut.xsece.tg1_g)-v(vrec))
let term=abs(v(xdut.xsece.tg1_g)-v(lx1))
let sece=(sece+term+abs(sece-term))/2
let term=abs(v(xdut.xsece.tg1_g))
let sece=(sece+term+abs(sece-term))/2
let term=abs(v(xdut.xsece.n2_g)-v(lx1))
let sece=(sece+term+abs(sece-term))/2
let term=abs(v(xdut.xsece.n2_g))
let sece=(sece+term+abs(sece-term))/2
let term=abs(v(xdut.xsece.xzc.ng)-v(vrec))
let sece=(sece+term+abs(sece-term))/2
let term=abs(v(xdut.xsece.xzc.ng))
let sece=(sece+term+abs(sece-term))/2

meas tran nvc_max max nvc from=$&t_absent to=$&t_stop
meas tran diode_max max diode from=$&t_absent to=$&t_stop
meas tran pkd_max max pkd from=$&t_absent to=$&t_stop
meas tran sece_max max sece from=$&t_absent to=$&t_stop
let stress=vecmax(nvc_max)
if diode_max gt stress
  let stress=diode_max
end
if pkd_max gt stress
  let stress=pkd_max
end
if sece_max gt stress
  let stress=sece_max
end
echo "nvc_gate_stress_v = $&nvc_max"
echo "diode_gate_stress_v = $&diode_max"
echo "pkd_gate_stress_v = $&pkd_max"
echo "sece_gate_stress_v = $&sece_max"
echo "gate_stress_max_v = $&stress"
.endc

.end
