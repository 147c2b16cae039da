hadsece harvest: energy per cycle into C_STORE in VM-SECE, then in VM-only, 120 Hz, Cp 30 nF

.include $ROOT/spice/hadsece.spice
.include $ROOT/bench/board.spice

.param freq=120
.param cp=30n
.param vpoc=1.6
.param vstore0=1.2
.param count=51
.param period={1/freq}
.param sece_until={period+0.17m}
.csparam period={period}
.csparam vstore0={vstore0}

* CHANNEL
xdut PA PB VREC VSTORE LX1 LX2 CLK CLK_REQ RST_N SECE_EN
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VCHIP VDIG 0 hadsece

* BOARD
xbeam PA PB beam_pzt freq={freq} cp={cp} vpoc={vpoc}
xstore VSTORE cstore_top board_store
xinductor LX1 LX2 board_inductor
xsupply VCHIP VDIG board_supply
xsoc CLK CLK_REQ RST_N SECE_EN COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VDIG
+ board_soc sece_until={sece_until} count={count}

.include $ROOT/bench/channel_start.spice

* ngspice drops its truncation tolerance from 7 to 1 once XSPICE parts are present, which
* multiplies the time points at every clock edge. The channel benches restore the usual 7.
.options xtrtol=7

.control
set num_threads=1
save v(cstore_top) v.xstore.vmeter#branch v.xinductor.vmeter#branch v(lx2) v(xdut.n1_on)
let t_stop=2.5*period+0.17m
tran 2u $&t_stop 0 2u uic

* STATE AT THE START
meas tran vstore_start find v(cstore_top) at=0.3m
let vstore_error_mv=abs(vstore_start-vstore0)*1000
echo "vstore_start_v = $&vstore_start"
echo "vstore_error_mv = $&vstore_error_mv"

* VM-SECE
let p_store=v(cstore_top)*v.xstore.vmeter#branch
let t_sece_end=0.3m+period
meas tran e_sece integ p_store from=0.3m to=$&t_sece_end
let e_sece_nj=e_sece*1e9
echo "e_sece_nj = $&e_sece_nj"

* VM-ONLY
let t_vm_start=1.5*period
let t_vm_end=2.5*period
meas tran vstore_vm find v(cstore_top) at=$&t_vm_start
echo "vstore_vm_start_v = $&vstore_vm"
meas tran e_vm integ p_store from=$&t_vm_start to=$&t_vm_end
let e_vm_nj=e_vm*1e9
echo "e_vm_nj = $&e_vm_nj"
let gain=e_sece/e_vm
echo "gain = $&gain"

* FIRST TRANSFER
meas tran t_ring_end when v(xdut.n1_on)=0.9 fall=1
meas tran t_park when v(xdut.n1_on)=0.9 rise=1 from=$&t_ring_end
meas tran q_store integ v.xstore.vmeter#branch from=$&t_ring_end to=$&t_park
meas tran q_inductor integ v.xinductor.vmeter#branch from=$&t_ring_end to=$&t_park
let q_store_nc=q_store*1e9
let q_inductor_nc=q_inductor*1e9
echo "transfer_store_nc = $&q_store_nc"
echo "transfer_inductor_nc = $&q_inductor_nc"
meas tran lx2_peak max v(lx2) from=0.3m to=$&t_sece_end
echo "lx2_peak_v = $&lx2_peak"
.endc

.end
