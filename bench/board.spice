* BEAM
* Thin-film PZT beam: sinusoidal current in parallel with Cp, starting at a current zero.
.subckt beam_pzt PA PB params: freq=120 cp=30n vpoc=1.6 delay=0
ibeam beam_b beam_a sin(0 {6.283185*freq*cp*vpoc} {freq} {delay} 0 0)
cbeam beam_a beam_b {cp}
rleak beam_a beam_b 1g
rlead_a beam_a PA 0.5
rlead_b beam_b PB 0.5
.ends beam_pzt

* STORAGE CAPACITOR
.subckt board_store VSTORE TOP
vmeter VSTORE TOP 0
resr TOP esr 0.05
cstore esr 0 10u
.ends board_store

* INDUCTOR
* 2.2 mH with Q of 20 at 20 kHz, and the pad capacitance of each LX pin.
.subckt board_inductor LX1 LX2
cpad1 LX1 0 20p
cpad2 LX2 0 20p
vmeter LX1 coil 0
lext coil series 2.2m
rseries series LX2 13.8
.ends board_inductor

* SUPPLIES
.subckt board_supply VCHIP VDIG
vchip chip_source 0 {vdd}
rchip chip_source VCHIP 1
cchip VCHIP 0 100n
vdig dig_source 0 {vdig}
rdig dig_source VDIG 1
cdig VDIG 0 100n
.ends board_supply

* SOC
* The oscillator runs free and is gated glitch-free by CLK_REQ after a start-up delay, so no
* clock edge reaches the analog solver between extractions.
.subckt board_soc CLK CLK_REQ RST_N SECE_EN COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VDIG
+ params: sece_until=1 count=51 start=2u reset=2u clock=4meg
vreset reset_source 0 pwl(0 0 {reset} 0 {reset+2n} {vdig})
rreset reset_source RST_N 1k
vsece sece_source 0 pwl(0 {vdig} {sece_until} {vdig} {sece_until+2n} 0)
rsece sece_source SECE_EN 1k
vcount0 count_source0 0 {vdig*(floor(count/1)-2*floor(count/2))}
vcount1 count_source1 0 {vdig*(floor(count/2)-2*floor(count/4))}
vcount2 count_source2 0 {vdig*(floor(count/4)-2*floor(count/8))}
vcount3 count_source3 0 {vdig*(floor(count/8)-2*floor(count/16))}
vcount4 count_source4 0 {vdig*(floor(count/16)-2*floor(count/32))}
vcount5 count_source5 0 {vdig*(floor(count/32)-2*floor(count/64))}
vcount6 count_source6 0 {vdig*(floor(count/64)-2*floor(count/128))}
rcount0 count_source0 COUNT0 1k
rcount1 count_source1 COUNT1 1k
rcount2 count_source2 COUNT2 1k
rcount3 count_source3 COUNT3 1k
rcount4 count_source4 COUNT4 1k
rcount5 count_source5 COUNT5 1k
rcount6 count_source6 COUNT6 1k

xrequest CLK_REQ 0 0 VDIG VDIG request_buffered sky130_fd_sc_hd__buf_1
arequest [request_buffered] [request_digital] soc_request
aoscillator oscillator_control clock_free soc_oscillator
voscillator oscillator_control 0 0
ainvert clock_free clock_low soc_invert
aenable request_digital clock_low null null clock_enable null soc_enable
agate [clock_free clock_enable] clock_digital soc_gate
aclock [clock_digital] [clock_analog] soc_clock_out
xdriver clock_analog 0 0 VDIG VDIG clock_driven sky130_fd_sc_hd__buf_2
rclock clock_driven CLK 100

.model soc_request adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay={start} fall_delay=10n)
.model soc_oscillator d_osc(cntl_array=[-1 1] freq_array=[{clock} {clock}] rise_delay=1p fall_delay=1p)
.model soc_invert d_inverter(rise_delay=1p fall_delay=1p)
.model soc_enable d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model soc_gate d_and(rise_delay=1p fall_delay=1p)
.model soc_clock_out dac_bridge(out_low=0 out_high={vdig} t_rise=1n t_fall=1n)
.ends board_soc

* SUPPLIES AT POWER-UP
* VCHIP ramps from zero while VDIG is still absent.
.subckt board_supply_ramp VCHIP VDIG params: ramp=1m dig_start=3m
vchip chip_source 0 pwl(0 0 {ramp} {vdd})
rchip chip_source VCHIP 1
cchip VCHIP 0 100n
vdig dig_source 0 pwl(0 0 {dig_start} 0 {dig_start+10u} {vdig})
rdig dig_source VDIG 1
cdig VDIG 0 100n
.ends board_supply_ramp

