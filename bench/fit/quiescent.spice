hadsece fit quiescent: operating point of every analog block with the beam idle and the switches parked

.include $ROOT/bench/board.spice

.param vstore0=1.2

* ANALOG BLOCKS
xbias IB_NVC IB_DIODE IB_PKD IB_SECE PG_H VCHIP 0 hadsece_bias
xnvc PA PB VREC HOLD_H PG_H IB_NVC VCHIP 0 hadsece_nvc
xdiode VREC VSTORE VM_H HOLD_H PG_H IB_DIODE VCHIP 0 hadsece_diode
xpkd VREC VM_H TRIG VM IB_PKD VCHIP VDIG 0 hadsece_pkd
xsece VREC LX1 LX2 VSTORE TG1_ON N1_ON N2_ON HOLD ZERO HOLD_H PG_H IB_SECE VCHIP VDIG 0 hadsece_sece
cw_vrec VREC 0 2p
xin_trig TRIG 0 0 VDIG VDIG trig_seq sky130_fd_sc_hd__buf_1
xin_vm VM 0 0 VDIG VDIG vm_seq sky130_fd_sc_hd__buf_1

* SEQUENCER OUTPUTS AT REST
* N1 and N2 closed, TG1 and HOLD open.
vparked parked 0 {vdig}
xbtg1 0 0 0 VDIG VDIG TG1_ON sky130_fd_sc_hd__buf_2
xbn1 parked 0 0 VDIG VDIG N1_ON sky130_fd_sc_hd__buf_2
xbn2 parked 0 0 VDIG VDIG N2_ON sky130_fd_sc_hd__buf_2
xbhold 0 0 0 VDIG VDIG HOLD sky130_fd_sc_hd__buf_2

* BOARD
xbeam PA PB beam_pzt vpoc=0
xinductor LX1 LX2 board_inductor
vstore VSTORE 0 {vstore0}
vchip_meter VCHIP_SOURCE VCHIP 0
xsupply VCHIP_SOURCE VDIG board_supply

.control
set num_threads=1
op
let iq=vchip_meter#branch
echo "i_q = $&iq"
.endc

.end
