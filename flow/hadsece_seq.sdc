# CLOCK
# The period stays a literal number, because the flow reads it from this line for synthesis.
create_clock -name clk -period 250 [get_ports clk]

# Setup keeps 1% of the period for the clock's tolerance (4.04 MHz at most).
set_clock_uncertainty -setup 2.5 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# RST_N, SECE_EN and COUNT are timed as outputs of SoC registers on CLK, and the outputs as inputs
# of such registers, each with a fifth of the period. RST_N keeps its budget, so its release is
# timed by the recovery and removal checks of every flop that it clears or sets.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set clocked [get_ports {rst_n sece_en count[*]}]
set outputs [all_outputs]
set_input_delay {*}$outside -max 50 $clocked
set_input_delay {*}$outside -min 0 $clocked
set_output_delay {*}$outside -max 50 $outputs
set_output_delay {*}$outside -min 0 $outputs

# ASYNCHRONOUS INPUTS
# TRIG and VM come from the detector and ZERO from the handover latch of the SECE switches, all
# on this die with no relation to CLK, so they get no outside delay. Each passes a two-stage
# synchroniser and TRIG also releases the arming flag's set, so their paths get a bound in place
# of a setup check, and no hold or removal check.
set asynchronous [get_ports {trig vm zero}]
set_input_delay {*}$outside 0 $asynchronous
set_max_delay -ignore_clock_latency 100 -from $asynchronous
set_false_path -hold -from $asynchronous
