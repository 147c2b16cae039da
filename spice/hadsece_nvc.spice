.subckt hadsece_nvc PA PB VREC HOLD_H PG_H IB VCHIP VSS

* BIAS
* Every ratio is made from the W=4 L=4 unit of the IB diode, in parallel or in series. The kit's
* narrow-width bins shift the threshold enough to spoil a ratio made by width in weak inversion.
Xmib IB IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmt1 t1 IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice IB
Xmt21 t2 IB t21 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half IB
Xmt22 t21 IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmt31 t3 IB t31 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmt32 t31 IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmt41 o4 IB t41 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter IB
Xmt42 t41 IB t42 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmt43 t42 IB t43 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmt44 t43 IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PREAMPLIFIER
* The input pair has its n-well at VCHIP. The body effect lifts its sources by about 0.5 V,
* which leaves room for diode loads in strong inversion with both inputs near VSS. The diode
* loads bound the swing of p1 and p2, so neither stage saturates far on a 10 mV input.
Xmi1a p1a PA t1 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=120 L=10 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3 $ 1200 um2, 0.5 mV sigma
Xmi1b p1b PB t1 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=120 L=10 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3
Xmlda1 p1a p1a lda1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmlda2 lda1 p1a lda2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmlda3 lda2 p1a lda3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmlda4 lda3 p1a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmldb1 p1b p1b ldb1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmldb2 ldb1 p1b ldb2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmldb3 ldb2 p1b ldb3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmldb4 ldb3 p1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND PREAMPLIFIER
Xmi2a p2a p1a t2 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmi2b p2b p1b t2 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xml2a1 p2a p2a l2a1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xml2a2 l2a1 p2a l2a2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xml2a3 l2a2 p2a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xml2b1 p2b p2b l2b1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xml2b2 l2b1 p2b l2b2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xml2b3 l2b2 p2b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DECISION STAGE
* The cascodes have their gates at VSS and keep the swing of o3 off p2a. mcl holds o3 below
* about 1.4 V, so o3 moves less than 1 V either way to reach the trip point of mcs. mcs has the
* current density of the mirror and trips where the mirror balances.
Xmi3a k3a p2a t3 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmi3b k3b p2b t3 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmk3a o3 VSS k3a VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmk3b d3 VSS k3b VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmcl VSS VSS o3 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmm3a o3 d3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmm3b d3 d3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmcs o4 o3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1.68 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo1p cb o4 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmo1n cb o4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmo2p c cb VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmo2n c cb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HYSTERESIS
* A few nA into the mirror diode d3 while c is high gives 0.8 mV of hysteresis at the input at tt
* and 1.0 mV at ss_cold. It keeps the charge that a swap injects into PA and PB from making the
* output chatter on a slow crossing, which the drawn comparator did with 0.3 mV at ss_cold and
* with 0.5 mV at a 50 mV peak.
Xmhy1 hs IB hy1 VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhy2 hy1 IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhsw d3 cb hs VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD LATCH
* c is high while PA is above PB. The latch is transparent while HOLD_H is low.
Xmihp holdb HOLD_H VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmihn holdb HOLD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmtgn c holdb m VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmtgp c HOLD_H m VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmil1p sb m VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmil1n sb m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmil2p s sb VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmil2n s sb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmtkn s HOLD_H m VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmtkp s holdb m VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PAIR LOGIC
* Each pair turns off only once the other pair gate is high, so the pairs overlap and VREC
* never floats. PG_H low forces both gates low.
Xmx1pa x1 sb VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmx1pb x1 g2 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmx1na x1 sb mx1_x VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmx1nb mx1_x g2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmy1pa y1 PG_H VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmy1pb y1 x1 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmy1na y1 PG_H my1_x VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmy1nb my1_x x1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmx2pa x2 s VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmx2pb x2 g1 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmx2na x2 s mx2_x VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmx2nb mx2_x g1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmy2pa y2 PG_H VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmy2pb y2 x2 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmy2na y2 PG_H my2_x VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmy2nb my2_x x2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE DRIVERS
Xmd1ap a1 y1 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmd1an a1 y1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmd1bp b1 a1 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmd1bn b1 a1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmd1cp g1 b1 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=100 L=0.5 ad=29 as=29 pd=200.58 ps=200.58
Xmd1cn g1 b1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
Xmd2ap a2 y2 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmd2an a2 y2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmd2bp b2 a2 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmd2bn b2 a2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmd2cp g2 b2 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=100 L=0.5 ad=29 as=29 pd=200.58 ps=200.58
Xmd2cn g2 b2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* SWITCHES
* g1 closes PA to VREC and PB to VSS, g2 the other pair.
Xmha PA g1 VREC VSS sky130_fd_pr__nfet_g5v0d10v5 W=500 L=0.5 nf=50 m=10 ad=72.5 as=75.4 pd=514.5 ps=535.1 $ 5 mm for about 0.6 ohm at VREC = 0
Xmlb PB g1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=500 L=0.5 nf=50 m=10 ad=72.5 as=75.4 pd=514.5 ps=535.1
Xmhb PB g2 VREC VSS sky130_fd_pr__nfet_g5v0d10v5 W=500 L=0.5 nf=50 m=10 ad=72.5 as=75.4 pd=514.5 ps=535.1
Xmla PA g2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=500 L=0.5 nf=50 m=10 ad=72.5 as=75.4 pd=514.5 ps=535.1

* UNPOWERED CLAMP
* Without VCHIP the beam can swing PA or PB by twice Vp,oc, and only the leakage of the switches
* held it, at 5.2 V for Vp,oc 3 V and 5.9 V for 3.5 V at ff_hot, against the 5.5 V that the gate
* oxide of the input pair takes. Each pin gets a shunt whose gate charges from the pin through
* three long diodes and is held at VSS by VCHIP. A plain stack of diode-connected PMOS cannot do
* it: four of W=100 L=0.5 need 4.7 V for 148 uA at ss_cold and leak 22 nA at 1.8 V at ff_hot.
Xmsa PA za VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xmza1 PA PA za1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, for under 1 nA at 1.8 V
Xmza2 za1 za1 za2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmza3 za2 za2 za VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmra za VCHIP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmsb PB zb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xmzb1 PB PB zb1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmzb2 zb1 zb1 zb2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmzb3 zb2 zb2 zb VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmrb zb VCHIP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUBSTRATE PNP
* The driver drains on g1 and g2 forward-bias into their n-well if VCHIP falls faster than the
* gates discharge, which only happens at power-down.
Xq1 VSS VCHIP g1 sky130_fd_pr__pnp_05v5_W0p68L0p68
Xq2 VSS VCHIP g2 sky130_fd_pr__pnp_05v5_W0p68L0p68

.ends hadsece_nvc
