hadsece fit nvc: NVC swaps on a slow crossing of PA - PB both ways, and its path drop at two load currents

.param freq=120
.param vpoc=1.6
.param vstore0=1.2
.param slope={6.283185*freq*vpoc}
.param start={-slope*100u}
.param turn={slope*60u}
.param i_low=0.2m
.param i_high=2m

* SOURCE
* PA - PB crosses zero rising at 100 us and falling at 770 us with the slope of the beam at its
* zero. In between it sits at V_STORE while the load steps.
vbeam sa PB pwl(0 {start} 160u {turn} 170u {vstore0} 700u {vstore0} 710u {turn} 830u {-turn})
rbeam sa PA 10
cbeam PA PB 30n

* NVC, BIAS AND LOADS
xnvc PA PB VREC 0 PG_H IB_NVC VCHIP 0 hadsece_nvc
xbias IB_NVC IB_DIODE IB_PKD IB_SECE PG_H VCHIP 0 hadsece_bias
xl2 IB_DIODE IB_DIODE VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 IB_PKD IB_PKD VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 IB_SECE IB_SECE VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
rload VREC 0 100k
cw_vrec VREC 0 2p
vload VREC load 0
iload load 0 pwl(0 0 300u 0 310u {i_low} 450u {i_low} 460u {i_high} 600u {i_high} 610u 0)

* SUPPLY
vchip vsrc 0 {vdd}
rchip vsrc VCHIP 1

.control
set num_threads=1
save v(PA) v(PB) v(VREC) v(xnvc.g1) v(xnvc.g2) vload#branch
tran 1u 1m 0 1u
set wr_singlescale
set wr_vecnames
wrdata nvc.txt v(PA) v(PB) v(VREC) v(xnvc.g1) v(xnvc.g2) vload#branch
.endc

.end
