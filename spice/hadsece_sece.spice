.subckt hadsece_sece_inv A Y VCHIP VSS wp=2 wn=1
XP Y A VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

.subckt hadsece_sece_nand A B Y VCHIP VSS wp=2 wn=2
XPA Y A VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A mid VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB mid B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

.subckt hadsece_sece_nor A B Y VCHIP VSS wp=4 wn=1
XPA mid A VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B mid VCHIP sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

.subckt hadsece_sece_nor3 A B C Y VCHIP VSS wp=6 wn=1
XPA m1 A VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB m2 B m1 VCHIP sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C m2 VCHIP sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC Y C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

.subckt hadsece_sece_shift IN OUT_H PG_H PGB_H VCHIP VDIG VSS
* INPUT INVERTER
XIP INB IN VDIG VDIG sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LATCH
* The set path is opened and the reset path closed while PG_H is low, which the
* block drives low whenever power-good or VDIG is missing, so the latch goes off
* and stays off without VDIG even after power-good.
XSET A IN SG VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSEN SG PG_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRST B INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRPG B PGB_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA A B VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB B A VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
XO1 B BB VCHIP VSS hadsece_sece_inv wp=2 wn=1
XO2 BB OUT_H VCHIP VSS hadsece_sece_inv wp=4 wn=2
.ends

.subckt hadsece_sece_comp VSTORE LX2 OUT EN ENB PB VCHIP VSS wi=20
* SWITCHED MIRRORS
* One wide device a branch, for about 2.5 uA from the 50 nA input diode.
XM1 D1 PB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
XS1 NG ENB D1 VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 D2 PB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
XS2 O1 ENB D2 VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 D3 PB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
XS3 NB ENB D3 VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-GATE INPUT PAIR
XMR NG NG VSTORE VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 40 um2 each, about 1.5 mV sigma
XMI O1 NG LX2 VSS sky130_fd_pr__nfet_g5v0d10v5 w={wi} l=2 ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}

* O1 is held within one gate drop of NG, so while NG is still charging after
* enable O1 cannot rise and fire the output before the pair has settled.
XOC O1 O1 NG VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND STAGE
XMD NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS O2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP O2 O1 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOI O2 OUT_RAW VCHIP VSS hadsece_sece_inv wp=2 wn=1

* OUTPUT BLANKING
* The idle mirror drains dump their charge into NG and O1 at enable, which can
* fire the output for a few ns. OUT is held low for about 100 ns after enable.
XBP DL EN VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN DL EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBC DL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XBI DL READY VCHIP VSS hadsece_sece_inv wp=2 wn=1
XBO OUT_RAW READY OUTB VCHIP VSS hadsece_sece_nand wp=2 wn=2
XBO2 OUTB OUT VCHIP VSS hadsece_sece_inv wp=2 wn=1

* RESET WHILE DISABLED
XRG NG ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRO O1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB NB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt hadsece_sece VREC LX1 LX2 VSTORE TG1_ON N1_ON N2_ON HOLD HOLD_H PG_H IB VCHIP VDIG VSS
* BIAS INPUT
XMB IB IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VDIG PRESENT
* A quarter of IB pulls DIGB up, and any VDIG above about 0.7 V pulls it down. With VDIG
* absent the shifters are held off even after power-good, so a VDIG lost in the ring
* cannot leave TG1 and N1 closed.
XDGP DIGB IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDGN DIGB VDIG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDGI DIGB DIGOK VCHIP VSS hadsece_sece_inv wp=1 wn=1
XOKA PG_H DIGOK OKB_H VCHIP VSS hadsece_sece_nand wp=2 wn=2
XOKB OKB_H OK_H VCHIP VSS hadsece_sece_inv wp=4 wn=2

* LEVEL SHIFTERS
XLTG1 TG1_ON TG1_H OK_H OKB_H VCHIP VDIG VSS hadsece_sece_shift
XLN1 N1_ON N1_H OK_H OKB_H VCHIP VDIG VSS hadsece_sece_shift
XLN2 N2_ON N2_H OK_H OKB_H VCHIP VDIG VSS hadsece_sece_shift
XLHOLD HOLD HOLD_H OK_H OKB_H VCHIP VDIG VSS hadsece_sece_shift

* TG1 DRIVER
XDT1 TG1_H T1 VCHIP VSS hadsece_sece_inv wp=4 wn=2
XDT2 T1 T2 VCHIP VSS hadsece_sece_inv wp=16 wn=8
XDT3 T2 T3 VCHIP VSS hadsece_sece_inv wp=50 wn=25
XDT4 T3 TG1_G VCHIP VSS hadsece_sece_inv wp=320 wn=160

* N1 DRIVER
* N1 also closes as soon as P2 has conducted and opened again, so LX2 is parked at
* zero current instead of ringing on its pad capacitance until the end of COUNT.
XDN1 N1_H DONE U1 VCHIP VSS hadsece_sece_nor wp=8 wn=2
XDN1C U1 N1C_H VCHIP VSS hadsece_sece_inv wp=2 wn=1
XDN2 U1 U2 VCHIP VSS hadsece_sece_inv wp=16 wn=8
XDN3 U2 U3 VCHIP VSS hadsece_sece_inv wp=50 wn=25
* N1 turns on hard but off in two steps. A fast path drops its gate to two
* NMOS gate drops, above the Miller plateau at every corner, and a weak path
* then lets LX2 rise at about 5 V/us, so the comparators have time to take over.
XDN4P N1_G U3 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=320 l=0.5 ad=92.8 as=92.8 pd=640.58 ps=640.58
XDN4A N1_G U3 U4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN4B U4 U3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN4F N1_G U3 K1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN4K K1 K1 K2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN4L K2 K2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* N2 DRIVER
XDM1 N2_H V1 VCHIP VSS hadsece_sece_inv wp=4 wn=2
XDM2 V1 V2 VCHIP VSS hadsece_sece_inv wp=16 wn=8
XDM3 V2 V3 VCHIP VSS hadsece_sece_inv wp=40 wn=20
XDM4 V3 N2_G VCHIP VSS hadsece_sece_inv wp=100 wn=50

* TRANSFER ENABLE
XEN1 N1_H N1B_H VCHIP VSS hadsece_sece_inv wp=2 wn=1
XEN2 N2_H N1B_H XFRB VCHIP VSS hadsece_sece_nand wp=2 wn=2
XEN3 XFRB XFR VCHIP VSS hadsece_sece_inv wp=2 wn=1

* P2 ACTIVE DIODE
XCP2 VSTORE LX2 P2CMP XFR XFRB IB VCHIP VSS hadsece_sece_comp
XP2A P2CMP XFR P2B VCHIP VSS hadsece_sece_nand wp=2 wn=2
XP2B P2B P2L VCHIP VSS hadsece_sece_inv wp=4 wn=2
XP2C P2L W1 VCHIP VSS hadsece_sece_inv wp=12 wn=6
XP2D W1 P2_G VCHIP VSS hadsece_sece_inv wp=50 wn=25

* END OF TRANSFER
* DLY falls as soon as P2 closes and rises again 40 to 120 ns after it opens. SEEN
* remembers the fall on its capacitor until the transfer is disabled, and DONE is SEEN
* with DLY high. SEEN is a dynamic node rather than a latch, because a latch here could
* settle in its other state during the fast edges of the handover.
XDLP DLY P2L VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLN DLY P2L VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDLC DLY VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XDLI DLY DLYB VCHIP VSS hadsece_sece_inv wp=2 wn=1
XSNP SEEN DLY VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNN SEEN XFRB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSN SEEN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XSNI SEEN SEENB VCHIP VSS hadsece_sece_inv wp=2 wn=1
XSN3 SEENB DLYB DONE VCHIP VSS hadsece_sece_nor wp=4 wn=1

* LX2 CLAMP ARMING
* Inductor current can only flow once N1 has conducted, so the clamp is armed only
* for about 40 us after N1 is commanded open, and never during power-up, when the
* comparator has too little V_CHIP to decide. ARMB hangs from V_CHIP on its capacitor,
* so it ramps up with V_CHIP and reads disarmed before the bias runs.
XARM ARMS IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a third of the input diode
XARS ARMB N1_H ARMS VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XARR ARMB N1_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XARC ARMB VCHIP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XARIP ARM ARMB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, for the slow ramp on ARMB
XARIN ARM ARMB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XARI2 ARM ARMD VCHIP VSS hadsece_sece_inv wp=2 wn=1

* LX2 CLAMP
* Armed while N1 is commanded open, P2 is off and the arming window runs, whatever
* PG_H does. Its input device is four times wider, which sets the trip point about
* 50 mV above VSTORE, so that offset can never hold the clamp on against reverse current.
* The 80 ohm on the drain side keeps LX2 above that trip point down to about 0.6 mA,
* so the clamp does not chatter while the current is large.
XCE1 N1C_H P2L ARMD CLEN VCHIP VSS hadsece_sece_nor3 wp=6 wn=1
XCE2 CLEN CLENB VCHIP VSS hadsece_sece_inv wp=2 wn=1
XCCL VSTORE LX2 CLCMP CLEN CLENB IB VCHIP VSS hadsece_sece_comp wi=80
XCLA CLCMP CLEN CLB VCHIP VSS hadsece_sece_nand wp=2 wn=2
XCLB CLB CLL VCHIP VSS hadsece_sece_inv wp=4 wn=2
XCLC CLL W2 VCHIP VSS hadsece_sece_inv wp=16 wn=8
XCLD W2 CL_G VCHIP VSS hadsece_sece_inv wp=60 wn=30

* SWITCHES
XTG1 VREC TG1_G LX1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 m=40  $ 4 mm for 0.55 ohm at V_REC = 0, for the residual with a 1% fast clock
XN1 LX2 N1_G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 m=40
XN2 LX1 N2_G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 m=10
XP2 LX2 P2_G VSTORE VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 m=3  $ NMOS, so no p+ sits on LX2
XRCL LX2 CLD VSS sky130_fd_pr__res_high_po w=5.73 l=3 m=3
XCL CLD CL_G VSTORE VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 m=6  $ holds 5 mA within 0.8 V at V_STORE = 1.5 V, ss_cold

* WIRE LOADS
cw_vrec VREC VSS 300f
cw_lx1 LX1 VSS 300f
cw_lx2 LX2 VSS 300f
cw_vstore VSTORE VSS 300f
cw_tg1g TG1_G VSS 200f
cw_n1g N1_G VSS 200f
cw_n2g N2_G VSS 60f
cw_p2g P2_G VSS 40f
cw_clg CL_G VSS 30f
cw_ib IB VSS 50f
cw_digb DIGB VSS 10f
cw_done DONE VSS 5f
.ends
