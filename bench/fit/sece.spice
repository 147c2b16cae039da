hadsece fit sece: one extraction from Cp at V_STORE through the NVC, the SECE switches and L_EXT, count 51

.include $ROOT/bench/board.spice

.param cp=30n
.param vstore0=1.2
.param count=51
.param clock=250n
.param t_hold=1u
.param t_ring={t_hold+clock}
.param t_open={t_ring+(count+4)*clock}
.param t_park={t_open+count*clock}
.param t_stop={t_park+1u}
.csparam t_stop={t_stop}

* NVC, SECE SWITCHES AND BIAS
* The NVC sits in the ring path as in the channel, and HOLD_H keeps its pair while V_REC rings
* down to zero.
xnvc PA PB VREC HOLD_H PG_H IB_NVC VCHIP 0 hadsece_nvc
xsece VREC LX1 LX2 VSTORE TG1_ON N1_ON N2_ON HOLD ZERO HOLD_H PG_H IB_SECE VCHIP VDIG 0 hadsece_sece
xbias IB_NVC IB_DIODE IB_PKD IB_SECE PG_H VCHIP 0 hadsece_bias
xload_diode IB_DIODE IB_DIODE VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_pkd IB_PKD IB_PKD VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_vrec VREC 0 2p
cw_hold_h HOLD_H 0 0.5p
cw_pg_h PG_H 0 0.5p

* PIEZO CAPACITANCE
cbeam beam_a beam_b {cp}
rlead_a beam_a PA 0.5
rlead_b beam_b PB 0.5

* INDUCTOR
cpad1 LX1 0 20p
cpad2 LX2 0 20p
vinductor LX1 coil 0
lext coil series 2.2m
rseries series LX2 13.8

* STORAGE AND SUPPLIES
xstore VSTORE cstore_top board_store
xsupply VCHIP VDIG board_supply

* SEQUENCER OUTPUTS
* The order of the sequencer: N2 opens, TG1 closes, then TG1 and N1 open as N2 closes for count
* clocks, and N1 closes again at the end. The commands follow at the ceiling of count + 4 clocks,
* so the handover latch of the block ends the ring at the zero of V_REC before them.
vtg1 tg1_source 0 pwl(0 0 {t_ring} 0 {t_ring+2n} {vdig} {t_open} {vdig} {t_open+2n} 0)
vn1 n1_source 0 pwl(0 {vdig} {t_open} {vdig} {t_open+2n} 0 {t_park} 0 {t_park+2n} {vdig})
vn2 n2_source 0 pwl(0 {vdig} {t_hold} {vdig} {t_hold+2n} 0 {t_open} 0 {t_open+2n} {vdig})
vhold hold_source 0 pwl(0 0 {t_hold} 0 {t_hold+2n} {vdig} {t_park} {vdig} {t_park+2n} 0)
xbtg1 tg1_source 0 0 VDIG VDIG TG1_ON sky130_fd_sc_hd__buf_2
xbn1 n1_source 0 0 VDIG VDIG N1_ON sky130_fd_sc_hd__buf_2
xbn2 n2_source 0 0 VDIG VDIG N2_ON sky130_fd_sc_hd__buf_2
xbhold hold_source 0 0 VDIG VDIG HOLD sky130_fd_sc_hd__buf_2

.ic v(beam_a)={vstore0} v(beam_b)=0 v(cstore_top)={vstore0} v(xstore.esr)={vstore0}

.control
set num_threads=1
save v(PA) v(PB) v(VREC) v(LX1) v(LX2) v(VSTORE) vinductor#branch v.xstore.vmeter#branch v(xsece.tg1_g) v(xsece.p2_g)
+ v(xsece.handover)
tran 2n $&t_stop 0 10n
set wr_singlescale
set wr_vecnames
wrdata sece.txt v(PA) v(PB) v(VREC) v(LX1) v(LX2) v(VSTORE) vinductor#branch v.xstore.vmeter#branch v(xsece.tg1_g) v(xsece.p2_g)
+ v(xsece.handover)
.endc

.end
