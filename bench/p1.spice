hadsece p1: active diode and detector over one half cycle of beam current from zero into C_STORE at 1.2 V, then an extraction

.include $ROOT/bench/board.spice

.param freq=120
.param cp=30n
.param vpoc=1.6
.param ipeak={6.283185*freq*cp*vpoc}
.param vstore0=1.2
.param tmax=2u
.param tstop={0.54/freq}
.csparam freq={freq}
.csparam tstop={tstop}
.csparam vdd={vdd}
.csparam tmax={tmax}
.csparam vdig={vdig}
.csparam ipeak={ipeak}
.csparam cp={cp}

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
cw_hold_h HOLD_H 0 0.2p

* EXTRACTION
* HOLD_H rises 150 us after the current zero, the latest TRIG that p1_trigger_after_zero
* allows, and stays high for 26 us as for a count of 51. A bench switch to a 40 mV source
* takes VREC down meanwhile, so that the release finds VREC far below VSTORE, as after a real
* extraction.
* The pulse is timed rather than taken from TRIG, because an XSPICE bridge on TRIG shifts the
* time steps enough to move the detector's decision at the turn-on of P1.
.param hold_start=150u
.param hold_width=26u
vhold hold_drive 0 pwl(0 0 {0.5/freq+hold_start} 0 {0.5/freq+hold_start+10n} {vdd}
+ {0.5/freq+hold_start+hold_width} {vdd} {0.5/freq+hold_start+hold_width+10n} 0)
rhold hold_drive HOLD_H 2k
rpull VREC pull_drain 100
xpull pull_drain hold_drive pull_source 0 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
vfloor pull_source 0 40m

* BEAM
* The beam runs on into reversed current after the half cycle, so that VREC stays below VSTORE
* after the release and any reverse conduction of P1 shows.
ibeam 0 VREC sin(0 {ipeak} {freq} 0 0 0)
cbeam VREC 0 {cp}

* BOARD
xstore VSTORE cstore_top board_store
xsupply VCHIP VDIG board_supply

.ic v(cstore_top)={vstore0} v(xstore.esr)={vstore0} v(VREC)=0

.control
set num_threads=1
save v(VREC) v(VSTORE) v(VM_H) v(TRIG) v(HOLD_H) v.xstore.vmeter#branch
tran 1u $&tstop 0 $&tmax

let half=0.5/freq
let quarter=0.25/freq

* TURN-ONS
let edge_signal=v(VM_H) gt vdd/2
let edge_gate=time ge 0
source $ROOT/bench/measure/rising_edges.ngs
let turn_ons=edge_count
echo "turn_ons = $&turn_ons"

* DROP AT PEAK CURRENT
let drop=v(VREC)-v(VSTORE)
meas tran drop_at_peak find drop at=$&quarter
let drop_mv=drop_at_peak*1000
echo "drop_mv = $&drop_mv"

* CHARGE
let istore=v.xstore.vmeter#branch
meas tran charge integ istore from=0 to=$&tstop
let charge_nc=charge*1e9
echo "charge_nc = $&charge_nc"
let ireturn=-istore*(istore lt 0)
meas tran returned integ ireturn from=$&half to=$&tstop
let reverse_nc=returned*1e9
echo "reverse_nc = $&reverse_nc"

* CHARGE AUDIT
* Up to 100 us after the current zero, before the extraction pulse. The source has delivered
* Ip (1 - cos(2 pi f t)) / (2 pi f), of which Cp keeps Cp V(VREC), and C_STORE may take no more
* than the rest plus 20 nA over the window.
let t_audit=half+100u
meas tran q_audit integ istore from=0 to=$&t_audit
meas tran vrec_audit find v(VREC) at=$&t_audit
let q_source=ipeak*(1-cos(6.283185*freq*t_audit))/(6.283185*freq)
let q_allowed=q_source-cp*vrec_audit+20n*t_audit
let audit_ratio=q_audit/q_allowed
let q_source_nc=q_source*1e9
echo "q_source_nc = $&q_source_nc"
echo "audit_ratio = $&audit_ratio"

* TRIGGER
let mid_chip=vdd/2
* The beam current crosses zero at the half period, and no TRIG may rise before it.
let edge_signal=v(TRIG) gt vdig/2
let edge_gate=time lt half
source $ROOT/bench/measure/rising_edges.ngs
let early_trigs=edge_count
echo "early_trigs = $&early_trigs"
let mid_dig=vdig/2
meas tran t_trig when v(TRIG)=mid_dig rise=1 td=$&half
let trig_delay_us=(t_trig-half)*1e6
echo "trig_delay_us = $&trig_delay_us"
meas tran t_hold when v(HOLD_H)=mid_chip rise=1
let hold_after_trig_us=(t_hold-t_trig)*1e6
echo "hold_after_trig_us = $&hold_after_trig_us"

* AFTER THE RELEASE
meas tran t_release when v(HOLD_H)=mid_chip fall=1
let t_after=t_release+50u
meas tran vrec_after find v(VREC) at=$&t_after
let vrec_after_hold_mv=vrec_after*1000
echo "vrec_after_hold_mv = $&vrec_after_hold_mv"
.endc

.end
