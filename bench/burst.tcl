#!/usr/bin/env tclsh

source [file join [file dirname [info script]] .. model fit.tcl]

set stimulus $fit::harvest

if {[catch {
    set fit [fit::run $stimulus]
    set output [fit::model model/burst_tb.sv $env(SIGNOFF_DIR) [fit::settings $stimulus $fit]]
    set gain [fit::figure $output gain]
    set e_sece [fit::figure $output e_sece_uj]
    set e_vm [fit::figure $output e_vm_uj]
} message]} {
    fit::fail $message
}

puts [format "gain = %.4f" $gain]
puts [format "e_sece_uj = %.4f" $e_sece]
puts [format "e_vm_uj = %.4f" $e_vm]
fit::print $fit
