hadsece fit p1: active diode and detector at two steady beam currents into C_STORE, then the current ramps through zero

.include $ROOT/bench/board.spice

.param freq=120
.param cp=30n
.param vpoc=1.6
.param vstore0=1.2
.param ipeak={6.283185*freq*cp*vpoc}
.param i_low={ipeak/4}
.param ramp={ipeak*6.283185*freq}
.param t_zero={1000u+ipeak/ramp}
.param t_stop={t_zero+1.5m}
.csparam t_stop={t_stop}

* ACTIVE DIODE, DETECTOR AND BIAS
xdut VREC VSTORE VM_H HOLD_H PG_H IB_DIODE VCHIP 0 hadsece_diode
xpkd VREC VM_H TRIG VM IB_PKD VCHIP VDIG 0 hadsece_pkd
xbias IB_NVC IB_DIODE IB_PKD IB_SECE PG_H VCHIP 0 hadsece_bias
xload_nvc IB_NVC IB_NVC VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_sece IB_SECE IB_SECE VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* LOADS
cw_vrec VREC 0 2p
cw_vm_h VM_H 0 0.2p
xin_trig TRIG 0 0 VDIG VDIG trig_seq sky130_fd_sc_hd__buf_1
xin_vm VM 0 0 VDIG VDIG vm_seq sky130_fd_sc_hd__buf_1
cw_trig TRIG 0 0.1p
cw_vm VM 0 0.1p
rhold HOLD_H 0 2k
cw_hold_h HOLD_H 0 0.2p

* BEAM
* A quarter of the peak current, then the peak current, then a ramp through zero with the slope
* of the sine at its zero.
ibeam 0 beam pwl(0 {i_low} 700u {i_low} 720u {ipeak} 1000u {ipeak} {t_stop} {ipeak-ramp*(t_stop-1000u)})
vbeam beam VREC 0
cbeam VREC 0 {cp}

* BOARD
xstore VSTORE cstore_top board_store
xsupply VCHIP VDIG board_supply

.ic v(cstore_top)={vstore0} v(xstore.esr)={vstore0} v(VREC)={vstore0-0.05}

.control
set num_threads=1
save v(VREC) v(VSTORE) v(VM_H) v(TRIG) vbeam#branch
tran 1u $&t_stop 0 1u
set wr_singlescale
set wr_vecnames
wrdata p1.txt v(VREC) v(VSTORE) v(VM_H) v(TRIG) vbeam#branch
.endc

.end
