hadsece sece: SECE switches with bias, one extraction from Cp at V_STORE ended by the handover latch

.include $ROOT/bench/board.spice

.param clock=250n
.param count=51
.param cp=30n
.param vstore0=1.2
.param follow=3
.param tmax=20n
.param grid=8n
.param t_hold=1u
.param t_ring={t_hold+clock}
.param t_ceiling={t_ring+(count+4)*clock+probe}
.param t_zero={t_ring+1.5708*sqrt(2.2m*cp)}
.param t_stop={t_ring+(2*count+4)*clock+2u}
.param fault=0
.param t_fault={t_ring+(count-1)*clock}
.param dig_loss=0
.param pg_loss=0
.param losses=1
.param probe=0
.param t_probe={t_ring+1u}
.param t_probe_stop={t_probe+40u}
.param loss_shift=-3u
.param t_loss={t_zero+loss_shift}
.param t_loss_stop={t_loss+(dig_loss ? 30u : 10u)}
.param t_window={fault ? t_fault : (dig_loss+pg_loss ? t_loss : t_zero-0.4u)}
.param window={probe ? 0 : (fault ? 8u : (dig_loss ? 4.5u : 2u))}
.csparam t_stop={t_stop}
.csparam losses={losses}
.csparam tmax={tmax}
.csparam t_loss={t_loss}
.csparam t_loss_stop={t_loss_stop}
.csparam t_fault={t_fault}
.csparam t_probe_stop={t_probe_stop}
.csparam half_chip={vdd/2}
.csparam half_dig={vdig/2}

* BLOCK AND BIAS
xdut VREC LX1 LX2 VSTORE TG1_ON N1_ON N2_ON HOLD ZERO HOLD_H PG_H IB_METER VCHIP_SECE VDIG 0 hadsece_sece
vib IB_METER IB_SECE 0
vchip_sece VCHIP VCHIP_SECE 0
xbias IB_NVC IB_DIODE IB_PKD IB_SECE PG_BIAS VCHIP 0 hadsece_bias
xload_nvc IB_NVC IB_NVC VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_diode IB_DIODE IB_DIODE VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_pkd IB_PKD IB_PKD VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_hold_h HOLD_H 0 0.5p
cw_pg_bias PG_BIAS 0 0.5p
cw_zero ZERO 0 0.1p

* FINE STEPS
* The handover, the fault and the losses are resolved in steps of about 1 ns: the charge
* of cgrid follows a 125 MHz sine inside the window, and its truncation error sets the
* step there. With the 20 ns steps used elsewhere the zero comparator's decision is
* integrated too coarsely and the opening moved by about 12 mV.
vgrid_sine grid_sine 0 sin(0 1 {1/grid} 0 0 0)
vgrid_gate grid_gate 0 pwl(0 0 {t_window} 0 {t_window+1n} 1 {t_window+window} 1 {t_window+window+1n} 0)
bgrid grid 0 v=v(grid_sine)*v(grid_gate)
cgrid grid 0 1n

* POWER-GOOD LOSS
vpg_keep pg_keep 0 pwl(0 1 {t_loss} 1 {t_loss+100n} {1-pg_loss})
bpg PG_H 0 v=v(PG_BIAS)*v(pg_keep)

* PIEZO CAPACITANCE
* The channel's NVC puts its two switches, about 2.1 ohm, between Cp and VREC. With probe=1
* a source takes Cp's place and ramps V_REC down through the zero comparator's threshold at
* 1 mV/us, slowly enough that its delay adds under 1 mV.
cp beam 0 {cp}
rnvc beam VREC 2.1
vprobe probe_source 0 pwl(0 {vstore0} {t_ring} {vstore0} {t_probe} 0.03 {t_probe_stop} -0.01)
rprobe probe_source beam {probe ? 0.1 : 1g}

* INDUCTOR
cpad1 LX1 0 20p
cpad2 LX2 0 20p
vinductor LX1 coil 0
lext coil series 2.2m
rseries series LX2 13.8

* STORAGE
xstore VSTORE cstore_top board_store

* SUPPLIES
* VDIG falls in 1 us in the loss case, for the block and the sequencer's output cells alike.
vchip chip_source 0 {vdd}
rchip chip_source VCHIP 1
cchip VCHIP 0 100n
vdig dig_source 0 pwl(0 {vdig} {t_loss} {vdig} {t_loss+1u} {vdig*(1-dig_loss)})
rdig dig_source VDIG 1
cdig VDIG 0 100n

* SEQUENCER
* N2 opens at t_hold and TG1 closes one clock later. The ring ends three clocks after ZERO
* rises, or at COUNT + 4 clocks, and N1 parks COUNT clocks after that. With fault=1 every
* control falls at clock COUNT - 1 of the ring and N2 stays open.
vseq_hold hold_a 0 pwl(0 0 {t_hold} 0 {t_hold+1n} 1)
vseq_ring ring_a 0 pwl(0 0 {t_ring} 0 {t_ring+1n} 1)
vseq_ceiling ceiling_a 0 pwl(0 0 {t_ceiling} 0 {t_ceiling+1n} 1)
vseq_fault fault_a 0 pwl(0 0 {t_fault} 0 {t_fault+1n} {fault})
aseq_in [hold_a ring_a ceiling_a fault_a] [ring_hold ring_start ring_ceiling ring_fault] seq_sense
azero_in [ZERO] [zero_seen] zero_sense
azero_late zero_seen zero_late seq_follow
amove_clock [zero_late ring_ceiling] move_clock seq_or
aone one seq_high
amove one move_clock null null moved null seq_dff
apark moved parked seq_park
ahold_n ring_hold hold_n seq_inv
amoved_n moved moved_n seq_inv
aparked_n parked parked_n seq_inv
afault_n ring_fault fault_n seq_inv
atg1 [ring_start moved_n fault_n] tg1_d seq_and
an1_or [moved_n parked] n1_or seq_or
an1 [n1_or fault_n] n1_d seq_and
an2_or [hold_n moved] n2_or seq_or
an2 [n2_or fault_n] n2_d seq_and
ahold [ring_hold parked_n fault_n] hold_d seq_and
aseq_out [tg1_d n1_d n2_d hold_d] [tg1_source n1_source n2_source hold_source] seq_out
xbtg1 tg1_source 0 0 VDIG VDIG TG1_ON sky130_fd_sc_hd__buf_2
xbn1 n1_source 0 0 VDIG VDIG N1_ON sky130_fd_sc_hd__buf_2
xbn2 n2_source 0 0 VDIG VDIG N2_ON sky130_fd_sc_hd__buf_2
xbhold hold_source 0 0 VDIG VDIG HOLD sky130_fd_sc_hd__buf_2

.model seq_sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model zero_sense adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=1p fall_delay=1p)
.model seq_follow d_buffer(rise_delay={follow*clock} fall_delay=1n)
.model seq_or d_or(rise_delay=1p fall_delay=1p)
.model seq_and d_and(rise_delay=1p fall_delay=1p)
.model seq_inv d_inverter(rise_delay=1p fall_delay=1p)
.model seq_high d_pullup
.model seq_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model seq_park d_buffer(rise_delay={count*clock} fall_delay=1n)
.model seq_out dac_bridge(out_low=0 out_high={vdig} t_rise=2n t_fall=2n)

.ic v(beam)={vstore0} v(VREC)={vstore0} v(cstore_top)={vstore0} v(xstore.esr)={vstore0}

* ngspice drops its truncation tolerance from 7 to 1 once XSPICE parts are present, which
* multiplies the time points at every edge. The usual 7 is restored.
.options xtrtol=7

.control
set num_threads=1
save v(VREC) v(beam) v(LX1) v(LX2) v(VSTORE) v(VCHIP) v(TG1_ON) v(N1_ON) v(N2_ON) v(HOLD) v(HOLD_H)
+ v(ZERO) v(xdut.tg1_g) v(xdut.n1_g) v(xdut.n2_g) v(xdut.p2_g) v(xdut.zset) v(xdut.handover)
+ v(xdut.tg1_h) v(xdut.n1_h) v(xdut.n2_h) v.xstore.vmeter#branch vinductor#branch
+ vdig#branch vchip_sece#branch vib#branch
tran 2n $&t_stop 0 $&tmax

* OPENING AT THE ZERO
* V_REC is read as the latch fires, a few ns before TG1's channel charge reaches it.
meas tran t_latch when v(xdut.handover)=$&half_chip rise=1
meas tran t_open when v(xdut.tg1_g)=$&half_chip fall=1
meas tran t_park when v(N1_ON)=$&half_dig rise=1 from=$&t_open
meas tran vrec_latch find v(VREC) at=$&t_latch
let t_before=t_latch-300n
let t_late=t_latch-100n
meas tran vrec_before find v(VREC) at=$&t_before
meas tran vrec_late find v(VREC) at=$&t_late
let slope=(vrec_before-vrec_late)/200n
let slope_mv_per_us=slope*1e-3
let open_after_zero_ns=(t_open-t_latch-vrec_latch/slope)*1e9
let t_end=t_open+1u
meas tran vrec_1us find v(VREC) at=$&t_end
let vrec_open_mv=abs(vrec_latch)*1000
let vrec_end_mv=abs(vrec_1us)*1000
echo "slope_mv_per_us = $&slope_mv_per_us"
echo "vrec_open_mv = $&vrec_open_mv"
echo "open_after_zero_ns = $&open_after_zero_ns"
echo "vrec_end_mv = $&vrec_end_mv"
set ring_latch=$&t_latch
set ring_open=$&t_open
set ring_vrec=$&vrec_latch
set ring_slope=$&slope

* TRANSFER
meas tran i_open find vinductor#branch at=$&t_open
let pstore=v(VSTORE)*v.xstore.vmeter#branch
meas tran e_store integ pstore from=$&t_open to=$&t_park
meas tran q_store integ v.xstore.vmeter#branch from=$&t_open to=$&t_park
meas tran q_inductor integ vinductor#branch from=$&t_open to=$&t_park
let eta=e_store/(0.5*2.2m*i_open^2)
let i_open_ma=i_open*1000
let q_store_nc=q_store*1e9
let q_inductor_nc=q_inductor*1e9
echo "i_open_ma = $&i_open_ma"
echo "eta = $&eta"
echo "q_store_nc = $&q_store_nc"
echo "q_inductor_nc = $&q_inductor_nc"

* LX RANGE
meas tran lx2_peak max v(LX2) from=$&t_open to=$&t_park
meas tran lx2_low min v(LX2) from=0 to=$&t_park
meas tran lx1_low min v(LX1) from=0 to=$&t_park
echo "lx2_peak_v = $&lx2_peak"
echo "lx2_min_v = $&lx2_low"
echo "lx1_min_v = $&lx1_low"

* SHIFTER AND DRIVER DELAYS
meas tran d_tg1_on trig v(TG1_ON) val=$&half_dig rise=1 targ v(xdut.tg1_g) val=$&half_chip rise=1
meas tran s1_on trig v(TG1_ON) val=$&half_dig rise=1 targ v(xdut.tg1_h) val=$&half_chip rise=1
meas tran s1_off trig v(TG1_ON) val=$&half_dig fall=1 targ v(xdut.tg1_h) val=$&half_chip fall=1
meas tran s2_on trig v(N1_ON) val=$&half_dig rise=1 targ v(xdut.n1_h) val=$&half_chip rise=1
meas tran s2_off trig v(N1_ON) val=$&half_dig fall=1 targ v(xdut.n1_h) val=$&half_chip fall=1
meas tran s3_on trig v(N2_ON) val=$&half_dig rise=1 targ v(xdut.n2_h) val=$&half_chip rise=1
meas tran s3_off trig v(N2_ON) val=$&half_dig fall=1 targ v(xdut.n2_h) val=$&half_chip fall=1
meas tran s4_on trig v(HOLD) val=$&half_dig rise=1 targ v(HOLD_H) val=$&half_chip rise=1
meas tran s4_off trig v(HOLD) val=$&half_dig fall=1 targ v(HOLD_H) val=$&half_chip fall=1
let tg1_on_ns=d_tg1_on*1e9
let skew=vector(4)
let skew[0]=abs(s1_on-s1_off)
let skew[1]=abs(s2_on-s2_off)
let skew[2]=abs(s3_on-s3_off)
let skew[3]=abs(s4_on-s4_off)
let shift_skew_ns=vecmax(skew)*1e9
echo "tg1_on_ns = $&tg1_on_ns"
echo "shift_skew_ns = $&shift_skew_ns"

* SUPPLY CURRENT PARKED
meas tran idig_park avg vdig#branch from=0.2u to=0.9u
meas tran isece_park avg vchip_sece#branch from=0.2u to=0.9u
meas tran ib_park avg vib#branch from=0.2u to=0.9u
let ib_na=ib_park*1e9
let isece_park_na=(isece_park-ib_park)*1e9
let idig_park_na=-idig_park*1e9
echo "ib_na = $&ib_na"
echo "isece_park_na = $&isece_park_na"
echo "idig_park_na = $&idig_park_na"

* CONTROLS LOW AT CLOCK COUNT - 1
alterparam fault=1
reset
tran 2n $&t_stop 0 $&tmax
meas tran lx2_reset max v(LX2) from=$&t_fault to=$&t_stop
meas tran lx2_reset_low min v(LX2) from=$&t_fault to=$&t_stop
meas tran lx1_reset_low min v(LX1) from=$&t_fault to=$&t_stop
echo "lx2_reset_peak_v = $&lx2_reset"
echo "lx2_reset_min_v = $&lx2_reset_low"
echo "lx1_reset_min_v = $&lx1_reset_low"

* SUPPLY LOSSES
* Skipped with losses=0, for the mismatch rows, which need only the extraction and the fault.
if losses > 0.5

* VDIG LOST 3 US BEFORE THE ZERO
* The source of each NMOS switch is the lower of its two terminals.
alterparam fault=0
alterparam dig_loss=1
reset
tran 2n $&t_loss_stop 0 $&tmax
let t_settled=t_loss+20u
let tg1_source=(v(VREC)+v(LX1)-abs(v(VREC)-v(LX1)))/2
let p2_source=(v(LX2)+v(VSTORE)-abs(v(LX2)-v(VSTORE)))/2
let tg1_drive=v(xdut.tg1_g)-tg1_source
let p2_drive=v(xdut.p2_g)-p2_source
let n1_droop=v(VCHIP)-v(xdut.n1_g)
let n2_droop=v(VCHIP)-v(xdut.n2_g)
meas tran lx1_dig_low min v(LX1) from=$&t_loss to=$&t_loss_stop
meas tran lx1_dig_high max v(LX1) from=$&t_loss to=$&t_loss_stop
meas tran lx2_dig_low min v(LX2) from=$&t_loss to=$&t_loss_stop
meas tran lx2_dig_high max v(LX2) from=$&t_loss to=$&t_loss_stop
meas tran tg1_dig max tg1_drive from=$&t_settled to=$&t_loss_stop
meas tran p2_dig max p2_drive from=$&t_settled to=$&t_loss_stop
meas tran n1_dig max n1_droop from=$&t_settled to=$&t_loss_stop
meas tran n2_dig max n2_droop from=$&t_settled to=$&t_loss_stop
meas tran hold_dig max v(HOLD_H) from=$&t_settled to=$&t_loss_stop
meas tran t_dig_open when v(xdut.tg1_g)=$&half_chip fall=1
meas tran dig_latch max v(xdut.handover) from=$&t_loss to=$&t_loss_stop
let dig_open_after_loss_us=(t_dig_open-t_loss)*1e6
let dig_zero_seen=dig_latch gt $&half_chip
echo "lx1_dig_min_v = $&lx1_dig_low"
echo "lx1_dig_peak_v = $&lx1_dig_high"
echo "lx2_dig_min_v = $&lx2_dig_low"
echo "lx2_dig_peak_v = $&lx2_dig_high"
echo "dig_open_after_loss_us = $&dig_open_after_loss_us"
echo "dig_zero_seen = $&dig_zero_seen"
echo "tg1_dig_gate_v = $&tg1_dig"
echo "p2_dig_gate_v = $&p2_dig"
echo "n1_dig_droop_v = $&n1_dig"
echo "n2_dig_droop_v = $&n2_dig"
echo "hold_dig_max_v = $&hold_dig"

* VDIG LOST 1.5 US BEFORE THE ZERO
* The latch opens TG1 first, and the defaults take over from P2 in the transfer.
alterparam loss_shift=-1.5u
reset
tran 2n $&t_loss_stop 0 $&tmax
let t_settled=t_loss+20u
let tg1_source=(v(VREC)+v(LX1)-abs(v(VREC)-v(LX1)))/2
let p2_source=(v(LX2)+v(VSTORE)-abs(v(LX2)-v(VSTORE)))/2
let tg1_drive=v(xdut.tg1_g)-tg1_source
let p2_drive=v(xdut.p2_g)-p2_source
let n1_droop=v(VCHIP)-v(xdut.n1_g)
let n2_droop=v(VCHIP)-v(xdut.n2_g)
meas tran lx1_digt_low min v(LX1) from=$&t_loss to=$&t_loss_stop
meas tran lx1_digt_high max v(LX1) from=$&t_loss to=$&t_loss_stop
meas tran lx2_digt_low min v(LX2) from=$&t_loss to=$&t_loss_stop
meas tran lx2_digt_high max v(LX2) from=$&t_loss to=$&t_loss_stop
meas tran tg1_digt max tg1_drive from=$&t_settled to=$&t_loss_stop
meas tran p2_digt max p2_drive from=$&t_settled to=$&t_loss_stop
meas tran n1_digt max n1_droop from=$&t_settled to=$&t_loss_stop
meas tran n2_digt max n2_droop from=$&t_settled to=$&t_loss_stop
meas tran digt_latch max v(xdut.handover) from=$&t_loss to=$&t_loss_stop
let dig_transfer_zero_seen=digt_latch gt $&half_chip
echo "lx1_dig_transfer_min_v = $&lx1_digt_low"
echo "lx1_dig_transfer_peak_v = $&lx1_digt_high"
echo "lx2_dig_transfer_min_v = $&lx2_digt_low"
echo "lx2_dig_transfer_peak_v = $&lx2_digt_high"
echo "dig_transfer_zero_seen = $&dig_transfer_zero_seen"
echo "tg1_dig_transfer_gate_v = $&tg1_digt"
echo "p2_dig_transfer_gate_v = $&p2_digt"
echo "n1_dig_transfer_droop_v = $&n1_digt"
echo "n2_dig_transfer_droop_v = $&n2_digt"

* POWER-GOOD LOST 3 US BEFORE THE ZERO
alterparam dig_loss=0
alterparam pg_loss=1
alterparam loss_shift=-3u
reset
tran 2n $&t_loss_stop 0 $&tmax
let t_settled=t_loss+2u
let tg1_source=(v(VREC)+v(LX1)-abs(v(VREC)-v(LX1)))/2
let p2_source=(v(LX2)+v(VSTORE)-abs(v(LX2)-v(VSTORE)))/2
let tg1_drive=v(xdut.tg1_g)-tg1_source
let p2_drive=v(xdut.p2_g)-p2_source
let n1_droop=v(VCHIP)-v(xdut.n1_g)
let n2_droop=v(VCHIP)-v(xdut.n2_g)
meas tran lx1_pg_low min v(LX1) from=$&t_loss to=$&t_loss_stop
meas tran lx1_pg_high max v(LX1) from=$&t_loss to=$&t_loss_stop
meas tran lx2_pg_low min v(LX2) from=$&t_loss to=$&t_loss_stop
meas tran lx2_pg_high max v(LX2) from=$&t_loss to=$&t_loss_stop
meas tran tg1_pg max tg1_drive from=$&t_settled to=$&t_loss_stop
meas tran p2_pg max p2_drive from=$&t_settled to=$&t_loss_stop
meas tran n1_pg max n1_droop from=$&t_settled to=$&t_loss_stop
meas tran n2_pg max n2_droop from=$&t_settled to=$&t_loss_stop
meas tran t_pg_n2 when v(xdut.n2_g)=$&half_chip rise=1 from=$&t_loss
meas tran t_pg_open when v(xdut.tg1_g)=$&half_chip fall=1 from=$&t_loss
let pg_n2_lead_ns=(t_pg_open-t_pg_n2)*1e9
echo "lx1_pg_min_v = $&lx1_pg_low"
echo "lx1_pg_peak_v = $&lx1_pg_high"
echo "lx2_pg_min_v = $&lx2_pg_low"
echo "lx2_pg_peak_v = $&lx2_pg_high"
echo "pg_n2_lead_ns = $&pg_n2_lead_ns"
echo "tg1_pg_gate_v = $&tg1_pg"
echo "p2_pg_gate_v = $&p2_pg"
echo "n1_pg_droop_v = $&n1_pg"
echo "n2_pg_droop_v = $&n2_pg"
* POWER-GOOD LOST 2 US AFTER THE ZERO
* P2 carries about 3 mA into C_STORE when the defaults take over, and N1 must close before
* P2 opens.
alterparam loss_shift=2u
reset
tran 2n $&t_loss_stop 0 $&tmax
let t_settled=t_loss+2u
let tg1_source=(v(VREC)+v(LX1)-abs(v(VREC)-v(LX1)))/2
let p2_source=(v(LX2)+v(VSTORE)-abs(v(LX2)-v(VSTORE)))/2
let tg1_drive=v(xdut.tg1_g)-tg1_source
let p2_drive=v(xdut.p2_g)-p2_source
let n1_droop=v(VCHIP)-v(xdut.n1_g)
let n2_droop=v(VCHIP)-v(xdut.n2_g)
meas tran lx1_pgt_low min v(LX1) from=$&t_loss to=$&t_loss_stop
meas tran lx1_pgt_high max v(LX1) from=$&t_loss to=$&t_loss_stop
meas tran lx2_pgt_low min v(LX2) from=$&t_loss to=$&t_loss_stop
meas tran lx2_pgt_high max v(LX2) from=$&t_loss to=$&t_loss_stop
meas tran tg1_pgt max tg1_drive from=$&t_settled to=$&t_loss_stop
meas tran p2_pgt max p2_drive from=$&t_settled to=$&t_loss_stop
meas tran n1_pgt max n1_droop from=$&t_settled to=$&t_loss_stop
meas tran n2_pgt max n2_droop from=$&t_settled to=$&t_loss_stop
meas tran t_pgt_n1 when v(xdut.n1_g)=$&half_chip rise=1 from=$&t_loss
meas tran t_pgt_p2 when v(xdut.p2_g)=$&half_chip fall=1 from=$&t_loss
let pg_transfer_n1_lead_ns=(t_pgt_p2-t_pgt_n1)*1e9
echo "lx1_pg_transfer_min_v = $&lx1_pgt_low"
echo "lx1_pg_transfer_peak_v = $&lx1_pgt_high"
echo "lx2_pg_transfer_min_v = $&lx2_pgt_low"
echo "lx2_pg_transfer_peak_v = $&lx2_pgt_high"
echo "pg_transfer_n1_lead_ns = $&pg_transfer_n1_lead_ns"
echo "tg1_pg_transfer_gate_v = $&tg1_pgt"
echo "p2_pg_transfer_gate_v = $&p2_pgt"
echo "n1_pg_transfer_droop_v = $&n1_pgt"
echo "n2_pg_transfer_droop_v = $&n2_pgt"

* STATIC THRESHOLD OF THE ZERO COMPARATOR
* The delay is counted in the ring above, from V_REC crossing this threshold to TG1's gate
* at half swing.
alterparam pg_loss=0
alterparam loss_shift=-3u
alterparam probe=1
reset
tran 20n $&t_probe_stop 0 $&tmax
meas tran t_threshold when v(xdut.handover)=$&half_chip rise=1
meas tran vrec_threshold find v(VREC) at=$&t_threshold
let zero_threshold_mv=vrec_threshold*1000
let t_crossing = $ring_latch - (vrec_threshold - $ring_vrec) / $ring_slope
let zero_delay_ns = ($ring_open - t_crossing) * 1e9
echo "zero_threshold_mv = $&zero_threshold_mv"
echo "zero_delay_ns = $&zero_delay_ns"

end
.endc

.end
