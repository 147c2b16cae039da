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

.subckt hadsece_sece_comp VSTORE LX2 OUT EN ENB NG PB VCHIP VSS wr=20
* SWITCHED MIRRORS
* One device a branch, for about 2 uA from the 50 nA input diode, and half that into O2.
* They are kept to 100 um2 so that the first stage is light and the shared bias line
* settles within about two microseconds after the comparators switch.
XM1 D1 PB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XS1 NG ENB D1 VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 D2 PB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XS2 O1 ENB D2 VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 D3 PB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
XS3 O2 ENB D3 VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 D4 PB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XS4 NB ENB D4 VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-GATE INPUT PAIR
XMR NG NG VSTORE VSS sky130_fd_pr__nfet_g5v0d10v5 w={wr} l=2 ad={wr*0.29} as={wr*0.29} pd={2*(wr+0.29)} ps={2*(wr+0.29)}  $ 40 um2 each for P2, about 1.5 mV sigma
XMI O1 NG LX2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SECOND STAGE
* XMN runs at MR's current density, so O1 trips at about NG, where MI's drain sits as low as
* MR's. A PMOS stage from V_CHIP here made O1 rise to near V_CHIP, and the difference in
* drain voltage put up to 15 mV of offset on the comparator at V_STORE 0.8 V, ff_hot.
XMN O2 O1 VSTORE VSS sky130_fd_pr__nfet_g5v0d10v5 w={wr/4} l=1 ad={wr*0.0725} as={wr*0.0725} pd={wr/2+0.58} ps={wr/2+0.58}  $ short, to keep O1 light

* THIRD STAGE
XMD NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS OUT_RAW NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP OUT_RAW O2 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
XRP O2 EN VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB NB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRQ OUT_RAW ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt hadsece_sece_zero VREC OUT EN ENB DUMP PB VCHIP VSS
* SWITCHED MIRRORS
* While DUMP is high the mirror currents run into the diode XK0 instead of the comparator,
* so that the mirrors keep their drain voltages. Switching them off here would move the
* shared bias line by about 45 mV and slow the other two comparators threefold for a
* couple of microseconds.
XM1 D1 PB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XS1 NG ENB D1 VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK1 D1 DUMP SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 D2 PB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XS2 O1 ENB D2 VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2 D2 DUMP SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 D3 PB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58  $ twice the others
XS3 O2 ENB D3 VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK3 D3 DUMP SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK0 SINK SINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-GATE INPUT PAIR
* MI is 0.73 of MR, and the mirror below trips once MI takes half of its branch
* current, which puts the threshold about 12 mV above VSS. 44 and 60 um2.
XMR NG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMI O1 NG VREC VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58

* CURRENT GAIN STAGE
* O1 is held by a diode, so the first stage swings a few tens of mV, and XMS mirrors the
* diode's current four times against twice the branch current.
XOC O1 O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS O2 O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XOI O2 O2B VCHIP VSS hadsece_sece_inv wp=2 wn=1

* OUTPUT BLANKING
XBP DL EN VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN DL EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBC DL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XBI DL READY VCHIP VSS hadsece_sece_inv wp=2 wn=1
XBJ READY WAIT VCHIP VSS hadsece_sece_inv wp=2 wn=1
XBO O2B WAIT OUT VCHIP VSS hadsece_sece_nor wp=4 wn=1

* RESET WHILE DISABLED
XRG NG ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRO O1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB O2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt hadsece_sece VREC LX1 LX2 VSTORE TG1_ON N1_ON N2_ON HOLD ZERO HOLD_H PG_H IB VCHIP VDIG VSS
* BIAS INPUT
XMB IB IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDIG PRESENT
* A quarter of IB pulls DIGB up, and any VDIG above about 0.7 V pulls it down. With VDIG
* absent the shifters are held off even after power-good, and the switches take their
* defaults below.
XDGP DIGB IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDGN DIGB VDIG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* DIGB ramps over microseconds, and the first stage's own edge coupled back into it and
* made OK fall, rise and fall again. XDGF pulls DIGB up once it has crossed, so DIGOK
* falls exactly once.
XDGF DIGB DIGOK VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDGI DIGB DIGOK VCHIP VSS hadsece_sece_inv wp=1 wn=1

* OK SIGNALS
* OKN is power-good and VDIG present, through a Schmitt inverter so that a slow or noisy
* input still gives one sharp edge. The defaults take OKB_D, which rises two stages after
* OKB_S and falls 20 to 60 ns after it. The shifters take OK_L and OKB_L, which release them
* at once but reset them only after OKB_D has risen, and the latch clears from OKD after
* that. Whichever way OK moves, a switch therefore never passes through its open state
* between the sequencer's command and its default.
XOKA PG_H DIGOK OKA VCHIP VSS hadsece_sece_nand wp=2 wn=2
XSP1 SX OKA VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 OKN OKA SX VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP3 SX OKN VSS VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1 OKN OKA SY VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 SY OKA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3 SY OKN VCHIP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOKS OKN OKB_S VCHIP VSS hadsece_sece_inv wp=4 wn=2
XODP OKX OKB_S VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XODN OKX OKB_S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XODC OKX VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XODI OKX OKB_D VCHIP VSS hadsece_sece_inv wp=4 wn=2
XODJ OKB_D OKD VCHIP VSS hadsece_sece_inv wp=2 wn=1
XOLA OKB_S OKB_D OK_L VCHIP VSS hadsece_sece_nand wp=4 wn=4
XOLB OK_L OKB_L VCHIP VSS hadsece_sece_inv wp=4 wn=2

* LEVEL SHIFTERS
XLTG1 TG1_ON TG1_H OK_L OKB_L VCHIP VDIG VSS hadsece_sece_shift
XLN1 N1_ON N1_H OK_L OKB_L VCHIP VDIG VSS hadsece_sece_shift
XLN2 N2_ON N2_H OK_L OKB_L VCHIP VDIG VSS hadsece_sece_shift
XLHOLD HOLD HOLD_H OK_L OKB_L VCHIP VDIG VSS hadsece_sece_shift

* TG1 COMMAND DELAYED
* TG1_D follows TG1_H up at once and down 20 to 60 ns later. It keeps the latch set and the
* comparators biased across the skew of the sequencer's outputs, and it opens TG1 after N2
* has closed wherever the sequencer or the defaults open TG1 without the latch. TDX hangs
* from V_CHIP on its capacitor, so it ramps up with V_CHIP and reads TG1 open at power-up,
* when its weak pull-up cannot yet conduct.
XTDP TDX TG1_H VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTDN TDX TG1_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTDC TDX VCHIP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XTDI TDX TG1_D VCHIP VSS hadsece_sece_inv wp=2 wn=1
XTDJ TG1_D TG1_DB VCHIP VSS hadsece_sece_inv wp=2 wn=1
XTGI TG1_H TG1B_H VCHIP VSS hadsece_sece_inv wp=2 wn=1

* ZERO COMPARATOR
* Biased only while TG1 is commanded closed.
XZC VREC ZSET TG1_H TG1B_H ZDUMP IB VCHIP VSS hadsece_sece_zero
XZDA COMPEN TG1B_H ZDUMPB VCHIP VSS hadsece_sece_nand wp=2 wn=2
XZDB ZDUMPB ZDUMP VCHIP VSS hadsece_sece_inv wp=2 wn=1

* HANDOVER LATCH
* Set by the zero comparator, cleared once TG1_D has fallen and whenever OK is lost. It
* holds the handover against the step of V_REC when TG1 opens, which can turn the
* comparator back.
XLR TG1_D OKD CLEAR VCHIP VSS hadsece_sece_nand wp=2 wn=2
XLQ CLEAR HANDOVERB HANDOVER VCHIP VSS hadsece_sece_nor wp=4 wn=1
XLQB ZSET HANDOVER HANDOVERB VCHIP VSS hadsece_sece_nor wp=4 wn=1

* ZERO OUTPUT
* Two stages on VDIG, so that ZERO reads low when V_CHIP is absent.
XZD1 HANDOVER ZEROB VDIG VSS hadsece_sece_inv wp=2 wn=1
XZD2 ZEROB ZERO VDIG VSS hadsece_sece_inv wp=4 wn=2

* SWITCH COMMANDS
* The latch overrides the sequencer: TG1 and N1 open, N2 closes. Without OK, N1 and N2
* close and TG1 opens, so the coil current circulates in N1 and N2 as after a reset.
XCN1A N1_H OKB_D N1A VCHIP VSS hadsece_sece_nor wp=4 wn=1
XCN1E N1A HANDOVER N1E VCHIP VSS hadsece_sece_nor wp=4 wn=1
XCN1B N1E N1EB VCHIP VSS hadsece_sece_inv wp=2 wn=1
XCN2B V1 N2E VCHIP VSS hadsece_sece_inv wp=2 wn=1

* TG1 opens only once N2's gate is high, wherever the latch or the defaults open it, because
* with the coil current flowing any gap between the two drives LX1 onto N2's body diode.
XCKX HANDOVER OKB_D RELEASEB VCHIP VSS hadsece_sece_nor wp=4 wn=1
XCKS N2_G N2SB VCHIP VSS hadsece_sece_inv wp=2 wn=1
XCKL RELEASEB N2SB TG1_OFF VCHIP VSS hadsece_sece_nor wp=4 wn=1
XCTC TG1_DB TG1_OFF TC VCHIP VSS hadsece_sece_nor wp=4 wn=1

* TG1 DRIVER
XDT1 TC T1 VCHIP VSS hadsece_sece_inv wp=4 wn=2
XDT2 T1 T2 VCHIP VSS hadsece_sece_inv wp=16 wn=8
XDT3 T2 T3 VCHIP VSS hadsece_sece_inv wp=50 wn=25
XDT4 T3 TG1_G VCHIP VSS hadsece_sece_inv wp=320 wn=160

* N1 DRIVER
* N1 also closes as soon as P2 has conducted and opened again, so LX2 is parked at
* zero current instead of ringing on its pad capacitance until the end of COUNT.
XDN1 N1E DONE U1 VCHIP VSS hadsece_sece_nor wp=8 wn=2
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
XDN4M N1_G U3 K3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN4N K3 K3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ narrow and long, so it stops above the Miller plateau

* N2 DRIVER
XDM1 N2_H HANDOVER OKB_D V1 VCHIP VSS hadsece_sece_nor3 wp=12 wn=2
XDM2 V1 V2 VCHIP VSS hadsece_sece_inv wp=16 wn=8
XDM3 V2 V3 VCHIP VSS hadsece_sece_inv wp=40 wn=20
XDM4 V3 N2_G VCHIP VSS hadsece_sece_inv wp=100 wn=50

* TRANSFER ENABLE
XEN2 N2E N1EB XFRB VCHIP VSS hadsece_sece_nand wp=2 wn=2
XEN3 XFRB XFR VCHIP VSS hadsece_sece_inv wp=2 wn=1

* COMPARATOR BIAS
* P2's and the clamp's comparators are biased together from the start of the ring until
* the park, or while the clamp is armed, so that they have settled by the handover and no
* comparator switches on or off while the other must decide.
XCB1 TG1_D XFR CLG COMPENB VCHIP VSS hadsece_sece_nor3 wp=6 wn=1
XCB2 COMPENB COMPEN VCHIP VSS hadsece_sece_inv wp=2 wn=1

* P2 ACTIVE DIODE
XCP2 VSTORE LX2 P2CMP COMPEN COMPENB P2NG IB VCHIP VSS hadsece_sece_comp
* XFRD follows the transfer enable up at once and down 20 to 60 ns later. Where the
* defaults end a transfer, N1 then closes before P2 opens.
XXDP XFRX XFR VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XXDN XFRX XFR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXDC XFRX VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XXDI XFRX XFRD VCHIP VSS hadsece_sece_inv wp=2 wn=1
XP2A P2CMP XFRD P2B VCHIP VSS hadsece_sece_nand wp=2 wn=2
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
XARM ARMS IB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 20 nA, for the 40 us window
XARS ARMB N1E ARMS VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XARR ARMB N1E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XARC ARMB VCHIP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XARIP ARM ARMB VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, for the slow ramp on ARMB
XARIN ARM ARMB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XARI2 ARM ARMD VCHIP VSS hadsece_sece_inv wp=2 wn=1

* LX2 CLAMP
* Armed while N1 is commanded open, P2 is off and the arming window runs, whatever
* PG_H does. Its reference device is four times narrower, which sets the trip point about
* 50 mV above VSTORE, so that offset can never hold the clamp on against reverse current.
* The 80 ohm on the drain side keeps LX2 above that trip point down to about 0.6 mA,
* so the clamp does not chatter while the current is large.
XCE1 N1C_H P2L ARMD CLG VCHIP VSS hadsece_sece_nor3 wp=6 wn=1
XCCL VSTORE LX2 CLCMP COMPEN COMPENB CLNG IB VCHIP VSS hadsece_sece_comp wr=5
* While the clamp conducts XCLH widens its comparator's reference device threefold, which
* lowers the trip point to about 10 mV above VSTORE. Without it the clamp turned off and on
* again every few ns once the current fell below about 0.6 mA, and each turn-off sent LX2
* up by a few hundred mV.
XCLH CLNK CLNG VSTORE VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCLS CLNG CLB CLNK VCHIP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLA CLCMP CLG CLB VCHIP VSS hadsece_sece_nand wp=2 wn=2
XCLB CLB CLL VCHIP VSS hadsece_sece_inv wp=4 wn=2
XCLC CLL W2 VCHIP VSS hadsece_sece_inv wp=16 wn=8
XCLD W2 CL_G VCHIP VSS hadsece_sece_inv wp=60 wn=30

* SWITCHES
XTG1 VREC TG1_G LX1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 m=40  $ 4 mm for 0.55 ohm at V_REC = 0, for the residual with a 1% fast clock
XN1 LX2 N1_G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 m=40
XN2 LX1 N2_G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 m=10
XP2 LX2 P2_G VSTORE VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 m=5  $ NMOS, so no p+ sits on LX2; 500 um for 6.6 mA within 0.3 V at V_STORE = 1.5 V, ss_cold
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
cw_zero ZERO VSS 20f
.ends
