hadsece biasloop: loop gain of the self-biased core of the bias, broken at the gates of its four-unit NMOS

* BIAS AND MIRROR LOADS
xbias ib1 ib2 ib3 ib4 pg_h VCHIP 0 hadsece_bias
vsense ib1m ib1 0
xl1 ib1m ib1m VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib3 ib3 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib4 ib4 VCHIP VCHIP sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpg pg_h 0 50f

* SUPPLY
vchip VCHIP 0 {vdd}

* The loop is positive feedback. Its margin is read as the peak of 1/(1 - T), the gain from a
* disturbance to the core current relative to no loop at all. In the zero-current state the loop
* gain is near zero too, so no figure is printed there.
.control
set num_threads=1
op
let iout_na=1e9*i(vsense)
let vn=v(xbias.vn)
let vp=v(xbias.vp)
let start_v=v(xbias.start)
echo "iout_na = $&iout_na"
echo "vn_v = $&vn"
echo "vp_v = $&vp"
echo "start_v = $&start_v"
set iout="$&iout_na"

ac dec 40 1 100meg
let loop=v(xbias.vn)/v(xbias.vn_return)
let loop_mag=mag(loop)
let dc_gain=loop_mag[0]
let peak_gain=vecmax(loop_mag)
let sensitivity_peak=vecmax(mag(1/(1-loop)))
echo "dc_gain = $&dc_gain"
echo "peak_gain = $&peak_gain"
if $iout > 25
  echo "sensitivity_peak = $&sensitivity_peak"
else
  echo "biasloop: the core is in its zero-current state"
end
.endc

.end
