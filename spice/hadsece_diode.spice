.subckt hadsece_diode VREC VSTORE VM_H HOLD_H PG_H IB VCHIP VSS

* BIAS MIRROR
Xmpb IB IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp1a load IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp1b load IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp1c load IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp1d load IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp2 ref IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp3a sink IB sink1 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units in series for a quarter
Xmp3b sink1 IB sink2 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp3c sink2 IB sink3 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp3d sink3 IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp4 sense IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmp5 idle IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STAGE ENABLE
* The gate current and the VREC sink run only once VREC is above about 0.6 V. Below that the
* sink leaves saturation and m1 would feed VREC from VCHIP.
Xmd idle VREC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xiep enable idle starvep VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starved, as idle moves slowly
Xien enable idle starven VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xisp starvep IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xisn starven sink VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmx gate idle load VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMMON-GATE STAGE
* The VREC device is 1.2 times wider per unit current, which sets VREC - VSTORE near +7 mV
* at balance. Both are 200 um2 or more for 0.7 mV sigma of the pair. The stage runs at four
* units (200 nA), because the gate must slew about 1.4 V at turn-on with V_STORE at 1.5 V.
Xm1 stage ref VREC VSS sky130_fd_pr__nfet_g5v0d10v5 W=96 L=10 ad=27.84 as=27.84 pd=192.58 ps=192.58
Xm2 ref ref VSTORE VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* RETURN SINKS
* The common-gate currents flow from VCHIP into VREC and VSTORE, so matched sinks take them
* back out. The VREC sink is about 1.1 times larger so that the block never feeds VREC
* while the stage runs.
Xmns sink sink VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmne VREC enable recsink VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmnr recsink sink VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 m=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmnv VSTORE sink VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOOP COMPENSATION
* The beam node is an integrator of its own (Cp), so the gate node needs a zero: 8 Mohm in
* series with 5.5 pF.
Xrz0 gate rz1 VSS sky130_fd_pr__res_high_po W=0.35 L=2150
Xrz1 rz1 rz2 VSS sky130_fd_pr__res_high_po W=0.35 L=2150
Xrz2 rz2 rz3 VSS sky130_fd_pr__res_high_po W=0.35 L=2150
Xrz3 rz3 comp VSS sky130_fd_pr__res_high_po W=0.35 L=2150
Xcc0 comp VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcc1 comp VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcc2 comp VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* PASS DEVICE P1
* NMOS because its gate can reach VCHIP. At V_STORE 1.5 V and ss_cold the body effect leaves
* it under 0.1 V of overdrive, so it is four rows of W = 40 um: at 80 uA one row needed the
* gate at VCHIP and still dropped 22 mV, and four rows keep the gate in regulation.
XP1 VREC gate VSTORE VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 m=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* CONDUCTION SENSE
* A 1/40 replica of P1 against 6 nA pulls sense down to VSTORE once P1 carries a few tens of
* nA. Sense is then read from VCHIP by a PMOS, because its low level can reach 1.5 V.
Xmr sense gate VSTORE VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmd1 conduct sense VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmd2 conduct sink VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi1p conductb conduct VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1n conductb conduct VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2p VM_H conductb VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi2n VM_H conductb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FORCED OFF
* HOLD_H and a low PG_H ground the gate and open m1 from it, while ref stays biased. A grounded
* ref would take tens of microseconds to recover after the release, and the charge on the
* compensation capacitor would lift the gate and turn P1 on backwards meanwhile. With ref live,
* m1 ties the gate to VREC as soon as it is switched back.
Xipp pgb PG_H VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xipn pgb PG_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrnp1 runp HOLD_H VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrnp2 run pgb runp VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrnn1 run HOLD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrnn2 run pgb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrbp runb run VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrbn runb run VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn stage run gate VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp stage runb gate VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmhg gate HOLD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmpg gate pgb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hadsece_diode
