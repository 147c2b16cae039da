hadsece p1loop: loop gain of the active diode's regulation, P1 carrying ibeam from Cp into C_STORE at 1.2 V

.include $ROOT/bench/board.spice

.param cp=30n
.param ibeam=36u
.param vstore0=1.2
.csparam vdd={vdd}

* ACTIVE DIODE, DETECTOR AND BIAS
xdut VREC VSTORE VM_H HOLD_H PG_H IB_DIODE VCHIP 0 hadsece_diode
xpkd VREC VM_H TRIG VM IB_PKD VCHIP VDIG 0 hadsece_pkd
xbias IB_NVC IB_DIODE IB_PKD IB_SECE PG_H VCHIP 0 hadsece_bias
xload_nvc IB_NVC IB_NVC VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_sece IB_SECE IB_SECE VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_vrec VREC 0 2p
cw_vm_h VM_H 0 0.2p
cw_trig TRIG 0 0.1p
cw_vm VM 0 0.1p
rhold HOLD_H 0 2k

* BEAM AT ITS OPERATING POINT
* The beam current comes from a source behind 1 Mohm. An ideal current source into V_REC leaves
* the operating point without a solution at ff_hot, and the 1 uS is under 1% of P1's conductance.
vbeam beam_source 0 {vstore0+ibeam*1meg}
rbeam beam_source VREC 1meg
cbeam VREC 0 {cp}

* STORE
* C_STORE is held at vstore0 through 1 kohm, which leaves it an AC short above about 20 Hz.
vstore store_source 0 {vstore0}
rstore store_source cstore_top 1k
xstore VSTORE cstore_top board_store
xsupply VCHIP VDIG board_supply

* LOOP BREAK
* The loop is opened at the transmission gate between the common-gate stage and P1's gate
* node: run and runb are held so that it is off, and the probe carries the stage current
* instead. Tian's probe: vinject in series, gate above stage, and iinject into the stage.
vrun xdut.run 0 0
vrunb xdut.runb 0 {vdd}
vinject xdut.gate xdut.stage dc 0 ac 1
iinject 0 xdut.stage dc 0 ac 0

* The guess at V_REC and V_STORE keeps the operating point from failing, because the transient
* op that ngspice falls back to starts C_STORE from zero and leaves P1 off.
.nodeset v(VREC)={vstore0+0.007} v(VSTORE)={vstore0} v(cstore_top)={vstore0}
.csparam ibeam={ibeam}

.control
set num_threads=1
save v(VREC) v(VSTORE) v(xdut.gate) v(xdut.stage) i(vinject) i(vstore) v(IB_DIODE)

* OPERATING POINT
op
let gate_v=v(xdut.gate)
let drop_mv=(v(VREC)-v(VSTORE))*1000
let store_ua=i(vstore)*1e6
let stage_na=i(vinject)*1e9
echo "gate_v = $&gate_v"
echo "drop_mv = $&drop_mv"
echo "store_ua = $&store_ua"
echo "stage_na = $&stage_na"
let carried=abs(store_ua*1e-6/ibeam-1) lt 0.05
let regulating=(drop_mv gt 0) and (drop_mv lt 50)
let op_ok=carried and regulating

* TIAN PROBE
ac dec 40 1 100meg
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1 100meg

* The return ratio is 1/(i2 + vg1) - 1, with vg1 the gate voltage under the voltage injection
* and i2 the current from the stage to the gate under the current injection.
let loop=1/(ac1.v(xdut.gate)-ac2.i(vinject))-1
let loop_db=db(loop)
let loop_deg=180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
let unity_khz=unity_hz/1000
meas ac phase_at_unity find loop_deg at=unity_hz
let phase_margin_deg=180+phase_at_unity
echo "unity_khz = $&unity_khz"

* The margin is printed only where P1 carries the beam current at a small forward drop, so a
* wrong operating point leaves the figure missing.
if op1.op_ok
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "operating point off: P1 does not carry ibeam"
end
.endc

.end
