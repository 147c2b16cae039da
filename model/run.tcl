#!/usr/bin/env tclsh

# Usage: tclsh model/run.tcl harvest_tb +r_ring=5.4
#        tclsh model/run.tcl --verilator harvest_tb +r_ring=5.4

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set simulator icarus
if {[lindex $argv 0] eq "--verilator"} {
    set simulator verilator
    set argv [lrange $argv 1 end]
}
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh model/run.tcl ?--verilator? TESTBENCH ?+NAME=VALUE ...?"
    exit 2
}
set top [lindex $argv 0]
set plusargs [lrange $argv 1 end]
set sources [list rtl/hadsece_seq.sv model/hadsece_model.sv model/hadsece_board.sv model/$top.sv]

# BUILD
# Verilator builds with two jobs and the compiler's default flags. ZERODLY only notes that the
# model's delays are computed at run time.
if {$simulator eq "verilator"} {
    set dir build/model/verilator/$top
    file mkdir $dir
    set command [list verilator --binary --timing -Wno-ZERODLY -j 2 --top-module $top -Mdir $dir]
    set image [list $dir/V$top]
} else {
    set dir build/model
    file mkdir $dir
    set command [list iverilog -g2012 -Wall -o $dir/$top.vvp]
    set image [list vvp -n $dir/$top.vvp]
}
if {[catch {exec {*}$command {*}$sources 2>@1} message]} {
    puts stderr $message
    exit 1
}

# RUN
if {[catch {exec {*}$image {*}$plusargs 2>@1} output]} {
    puts $output
    exit 1
}
puts $output
