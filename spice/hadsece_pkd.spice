.subckt hadsece_pkd VREC VM_H TRIG VM IB VCHIP VDIG VSS

* BIAS MIRROR
Xmpb IB IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmpt1 tailh IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmpt2 taild IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmpt3 taill IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmpt4 tailr IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmpl1 peakx IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmpl2 lowb IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmpl3 floorb IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PEAK HOLD
* The transconductor charges hold through the diode-connected Xmhd, which cannot discharge it,
* so hold keeps the highest VREC plus the offset of the pair. Once VREC falls below that, drive
* swings down by the gain of the pair, and the same pair serves as the peak comparator, so its
* offset cancels. Near zero VREC, Xmhr ties hold to VREC.
Xmha1 hmid VREC tailh VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmha2 hmir VREC hmid VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ self-cascode, one pfet held the gain near 150
Xmhb1 dmid hold tailh VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmhb2 drive hold dmid VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmhm1 hmir hmir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmhm2 drive hmir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmhd drive drive hold VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmhr hold lowd VREC VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to VREC, so it sees no drain voltage near the peak
Xch hold VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45 $ 4 pF, so the kick of drive through Xmhd and Xmhb2 stays small

* PEAK COMPARATOR
* drive sits a few hundred mV above hold while VREC rises or stays flat, and falls below VREC
* once VREC is a fraction of a millivolt under hold. The offset of this pair divides by that gain.
Xmda dmir drive taild VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmdb xhigh VREC taild VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmdm1 dmir dmir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmdm2 xhigh dmir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmpn peakx xhigh VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLOOR COMPARATOR
* The hold and its comparator mean little near zero, so a peak counts only above about 0.2 V.
* The VREC input is 20 times wider and its mirror 10 times stronger, which puts the trip at
* nVt ln 200 (about 0.18 to 0.22 V from 0 to 70 C).
Xmra rmir VREC tailr VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmrb floorx VSS tailr VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmrm1 rmir rmir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmrm2 floorx rmir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmfl floorb floorx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ZERO COMPARATOR
* The VREC input is twice as wide, so low rises below about 25 mV (nVt ln 2, 22 to 29 mV
* from 0 to 70 C).
Xmla low VREC taill VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmlb lmir VSS taill VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmlm1 lmir lmir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmlm2 low lmir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmln lowb low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOGIC BUFFERS
Xibp1 peakn peakx VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xibn1 peakn peakx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xibp3 peakd peakn VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xibn3 peakd peakn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xibp2 lowd lowb VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xibn2 lowd lowb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ARMED LATCH
* armed is set only while VM_H is high and vmlateb, its slower inverse, is low, and cleared
* when VREC is back near zero. A current-starved inverter keeps it in between. Its 6 nA moves
* the 0.2 pF of armed by well under a volt in any time step, so neither a long step nor a kick
* can set armed while VM_H is low, and the trigger gate never races the latch.
* Set and clear are limited to 50 nA as well. A hard switch that lets go of the node within one
* long time step leaves the trapezoidal ringing current on the capacitor, which in simulation
* moved such a node by volts.
Xvd1p vmlateb VM_H VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvd1n vmlateb VM_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcvd vmlateb VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xvhp vmhb VM_H VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvhn vmhb VM_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xasc asrc IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xas1 aset vmhb asrc VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xas2 armed vmlateb aset VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xar armed lowd aclr VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xarc aclr nkeep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xca armed VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xaip armedb armed VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xain armedb armed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xak1 keepp IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xak2 armed armedb keepp VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xak3 armed armedb keepn VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xak4 keepn nkeep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xakb nkeep IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xakd nkeep nkeep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PEAK LATCH
* rising is set once VREC is above the floor with no peak pending, and cleared near zero. It is
* built as armed is.
* peaked = rising and peak and not VM_H, so the peak path stays blocked while P1 conducts.
Xifp1 above floorb VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xifn1 above floorb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xifp2 floord above VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xifn2 floord above VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrsc rsrc IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xgs1 seen1 peakd rsrc VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgs2 rising floord seen1 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrr rising lowd rclr VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrrc rclr nkeep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcr rising VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xrip risingb rising VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrin risingb rising VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrk1 keepr IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrk2 rising risingb keepr VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrk3 rising risingb keeprn VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrk4 keeprn nkeep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgp1 peaked1 peakn VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgp2 peaked2 risingb peaked1 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgp3 peaked VM_H peaked2 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgp4 peaked peakn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgp5 peaked risingb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgp6 peaked VM_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIGGER
* trig_h = not VM_H and not low and (armed or peaked)
Xga1 any1 armed VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xga2 noneset peaked any1 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xga3 noneset armed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xga4 noneset peaked VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgt1 trig1 VM_H VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgt2 trig2 lowd trig1 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgt3 trig_h noneset trig2 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgt4 trig_h VM_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgt5 trig_h lowd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgt6 trig_h noneset VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEVEL SHIFT TO VDIG
* Inverters on VDIG read the VCHIP-level signals directly, and their outputs sit at VSS
* whenever VDIG is absent.
Xsp1 trigb trig_h VDIG VDIG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsn1 trigb trig_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp2 TRIG trigb VDIG VDIG sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsn2 TRIG trigb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsp3 vmb VM_H VDIG VDIG sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsn3 vmb VM_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp4 VM vmb VDIG VDIG sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsn4 VM vmb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cw_drive drive VSS 5f
cw_xhigh xhigh VSS 5f
cw_peakx peakx VSS 5f
cw_floorx floorx VSS 5f
cw_floorb floorb VSS 5f
cw_low low VSS 5f
cw_trig_h trig_h VSS 10f
cw_vmhb vmhb VSS 5f
cw_armedb armedb VSS 5f
cw_risingb risingb VSS 5f
cw_peaked peaked VSS 5f
cw_noneset noneset VSS 5f
.ends hadsece_pkd
