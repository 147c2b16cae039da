hadsece holdloop: loop gain of the detector's peak-hold follower while V_REC rises

.param itrack=3n
.param vrec_dc=0.5

* DETECTOR AND BIAS
xdut VREC VM_H TRIG VM IB_PKD VCHIP VDIG 0 hadsece_pkd
xbias IB_NVC IB_DIODE IB_PKD IB_SECE PG_H VCHIP 0 hadsece_bias
xload_nvc IB_NVC IB_NVC VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_diode IB_DIODE IB_DIODE VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_sece IB_SECE IB_SECE VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_trig TRIG 0 0.1p
cw_vm VM 0 0.1p

* INPUTS
vvrec vrec_source 0 {vrec_dc}
rvrec vrec_source VREC 1k
cw_vrec VREC 0 2p
vvm_h VM_H 0 0

* TRACKING
* While V_REC rises the hold capacitor takes C dV/dt through Xmhd, 3 nA for a 1.0 V peak at
* 120 Hz. This sink stands for that charge, so that Xmhd conducts as it does while tracking.
itrack xdut.hold 0 {itrack}

* SUPPLIES
vchip VCHIP 0 {vdd}
vdig VDIG 0 {vdig}

.control
set num_threads=1
op
let hold_v=v(xdut.hold)
let drive_v=v(xdut.drive)
let offset_mv=1000*(v(xdut.hold)-v(VREC))
let drive_above_hold_mv=1000*(v(xdut.drive)-v(xdut.hold))
echo "hold_v = $&hold_v"
echo "drive_v = $&drive_v"
echo "offset_mv = $&offset_mv"
echo "drive_above_hold_mv = $&drive_above_hold_mv"

ac dec 40 1 100meg
let loop=-v(xdut.hold)/v(xdut.hold_return)
let loop_db=db(loop)
let loop_phase=180/pi*cph(loop)
let dc_gain_db=loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let phase_margin_deg=180+phase_at_unity
let unity_khz=unity_hz/1000
echo "unity_khz = $&unity_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
