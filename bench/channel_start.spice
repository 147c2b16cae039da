* CHANNEL START STATE
* The channel benches start with `tran ... uic` from this state instead of an operating point.
* The DC solution of the whole channel needs gmin stepping and can fail, and ngspice then drops
* every .ic, C_STORE included. Supplies and storage start charged, and the bias core starts
* running with power-good high. Every other node starts at zero, and the latches settle within
* microseconds, long before any measured window.
.ic v(VCHIP)={vdd} v(VDIG)={vdig} v(cstore_top)={vstore0} v(xstore.esr)={vstore0}
.ic v(xdut.xbias.vn)=0.6 v(xdut.xbias.vp)=2.4 v(xdut.xbias.start)={vdd} v(xdut.xbias.pgq)={vdd}
.ic v(xdut.PG_H)={vdd}
