hadsece pkd: peak and zero-crossing detector on a rectified sine, then on a P1 conduction that ends

.include $ROOT/bench/board.spice

.param freq=120
.param vpeak=1.0
.param vstore0=1.2
.param vpoc=1.6
.param half={0.5/freq}
.param ton={acos(1-vstore0/vpoc)/(6.283185*freq)}
.param tvm={2*half+ton}
.param tzc={3*half}
.param tend={3*half+ton+0.5m}
.param tmax=2u
.csparam vdd={vdd}
.csparam vdig={vdig}
.csparam half={half}
.csparam tvm={tvm}
.csparam tend={tend}
.csparam tmax={tmax}

* DETECTOR AND BIAS
xdut VREC VM_H TRIG VM IB_PKD VCHIP_PKD VDIG 0 hadsece_pkd
vmeter_pkd VCHIP VCHIP_PKD 0
xbias IB_NVC IB_DIODE IB_PKD IB_SECE PG_H VCHIP 0 hadsece_bias
xload_nvc IB_NVC IB_NVC VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_diode IB_DIODE IB_DIODE VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_sece IB_SECE IB_SECE VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* SEQUENCER PINS
xin_trig TRIG 0 0 VDIG VDIG trig_seq sky130_fd_sc_hd__buf_1
xin_vm VM 0 0 VDIG VDIG vm_seq sky130_fd_sc_hd__buf_1
cw_trig TRIG 0 0.1p
cw_vm VM 0 0.1p

* VREC
* First half cycle: a rectified sine that never reaches VSTORE, so only its peak can fire. The
* small peak case reruns it at 0.5 V.
* Second and third: VREC rises from zero as on an emptied beam, is held at VSTORE while VM_H
* is high, and falls back to zero once the beam current reverses.
bvrec vrec_source 0 v = time < 2*half ? vpeak*abs(sin(6.283185*freq*time))
+ : time < tvm ? vpoc*(1-cos(6.283185*freq*(time-2*half)))
+ : time < tzc ? vstore0
+ : max(vstore0-vpoc*(1-cos(6.283185*freq*(time-tzc))), 0)
rvrec vrec_source VREC 1k
cw_vrec VREC 0 2p

* VM_H
vvm_h vm_h_source 0 pwl(0 0 {tvm} 0 {tvm+20n} {vdd} {tzc} {vdd} {tzc+20n} 0)
rvm_h vm_h_source VM_H 1k
cw_vm_h VM_H 0 0.2p

* BOARD
xsupply VCHIP VDIG board_supply

.control
set num_threads=1
save v(VREC) v(VM_H) v(TRIG) i(vmeter_pkd)
tran 1u $&tend 0 $&tmax

let mid_chip=vdd/2
let mid_dig=vdig/2

* PEAK CASE
let t_peak=half/2
meas tran t_trig1 when v(TRIG)=mid_dig rise=1
let peak_delay_us=(t_trig1-t_peak)*1e6
echo "peak_delay_us = $&peak_delay_us"

* ZERO-CROSSING CASE
meas tran t_vm_fall when v(VM_H)=mid_chip fall=1
meas tran t_trig2 when v(TRIG)=mid_dig rise=1 from=$&tvm
let zc_delay_us=(t_trig2-t_vm_fall)*1e6
echo "zc_delay_us = $&zc_delay_us"

* FALSE TRIGGERS
let edge_signal=v(TRIG) gt mid_dig
let edge_gate=(deriv(v(VREC)) gt 0) + (v(VM_H) gt mid_chip)
source $ROOT/bench/measure/rising_edges.ngs
let false_trigs=edge_count
echo "false_trigs = $&false_trigs"
let edge_gate=time ge 0
source $ROOT/bench/measure/rising_edges.ngs
echo "trig_count = $&edge_count"

* RELEASE
meas tran t_rel1 when v(TRIG)=mid_dig fall=1
meas tran t_rel2 when v(TRIG)=mid_dig fall=2
meas tran vrec_rel1 find v(VREC) at=t_rel1
meas tran vrec_rel2 find v(VREC) at=t_rel2
let release_mv=max(vrec_rel1, vrec_rel2)*1000
echo "release_mv = $&release_mv"

* SUPPLY CURRENT
* Mean over the whole run, including the 50 nA of the IB diode.
meas tran ichip avg i(vmeter_pkd) from=0 to=$&tend
let ichip_na=ichip*1e9
echo "ichip_na = $&ichip_na"

* SMALL PEAK CASE
alterparam vpeak=0.5
reset
save v(TRIG)
tran 1u $&half 0 $&tmax
* Vectors made by let belong to the plot of the first run, so they are made again here.
let mid_dig=vdig/2
let t_peak=half/2
meas tran t_trig_small when v(TRIG)=mid_dig rise=1
let peak_delay_small_us=(t_trig_small-t_peak)*1e6
echo "peak_delay_small_us = $&peak_delay_small_us"
.endc

.end
