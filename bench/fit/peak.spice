hadsece fit peak: detector on a rectified sine of 1 V that never reaches V_STORE

.include $ROOT/bench/board.spice

.param freq=120
.param vpeak=1.0
.param t_stop={0.25/freq+400u}
.csparam t_stop={t_stop}

* DETECTOR AND BIAS
xdut VREC VM_H TRIG VM IB_PKD VCHIP VDIG 0 hadsece_pkd
xbias IB_NVC IB_DIODE IB_PKD IB_SECE PG_H VCHIP 0 hadsece_bias
xload_nvc IB_NVC IB_NVC VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_diode IB_DIODE IB_DIODE VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_sece IB_SECE IB_SECE VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* SEQUENCER PINS
xin_trig TRIG 0 0 VDIG VDIG trig_seq sky130_fd_sc_hd__buf_1
xin_vm VM 0 0 VDIG VDIG vm_seq sky130_fd_sc_hd__buf_1
cw_trig TRIG 0 0.1p
cw_vm VM 0 0.1p

* VREC AND VM_H
bvrec vrec_source 0 v = vpeak*abs(sin(6.283185*freq*time))
rvrec vrec_source VREC 1k
cw_vrec VREC 0 2p
rvm_h VM_H 0 1k
cw_vm_h VM_H 0 0.2p

* BOARD
xsupply VCHIP VDIG board_supply

.control
set num_threads=1
save v(VREC) v(TRIG)
tran 1u $&t_stop 0 1u
set wr_singlescale
set wr_vecnames
wrdata peak.txt v(VREC) v(TRIG)
.endc

.end
