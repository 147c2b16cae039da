#!/usr/bin/env tclsh

source [file join [file dirname [info script]] .. model fit.tcl]

set stimulus $fit::harvest
set parameters $fit::parameters

if {[catch {
    set fit [fit::run $stimulus]
    set settings $stimulus
    foreach name $parameters {
        dict set settings $name [dict get $fit $name]
    }
    set output [fit::model model/burst_tb.sv $env(SIGNOFF_DIR) $settings]
    set gain [fit::figure $output gain]
    set e_sece [fit::figure $output e_sece_uj]
    set e_vm [fit::figure $output e_vm_uj]
} message]} {
    fit::fail $message
}

puts [format "gain = %.4f" $gain]
puts [format "e_sece_uj = %.4f" $e_sece]
puts [format "e_vm_uj = %.4f" $e_vm]
foreach name $parameters {
    puts [format "%s = %.6g" $name [dict get $fit $name]]
}
