#!/usr/bin/env tclsh

# Usage: tclsh model/run.tcl harvest_tb +r_ring=5.4

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh model/run.tcl TESTBENCH ?+NAME=VALUE ...?"
    exit 2
}
set top [lindex $argv 0]
set sources [list rtl/hadsece_seq.sv model/hadsece_model.sv model/hadsece_board.sv model/$top.sv]
file mkdir build/model
set vvp build/model/$top.vvp

if {[catch {exec iverilog -g2012 -Wall -o $vvp {*}$sources 2>@1} message]} {
    puts stderr $message
    exit 1
}
if {[catch {exec vvp -n $vvp {*}[lrange $argv 1 end] 2>@1} output]} {
    puts $output
    exit 1
}
puts $output
