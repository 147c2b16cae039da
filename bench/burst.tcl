#!/usr/bin/env tclsh

source [file join [file dirname [info script]] .. model fit.tcl]

proc fail {message} {
    puts stderr "burst.tcl: $message"
    exit 1
}

# The fit is made at the conditions of the harvest bench, as for the bench model.
set stimulus {freq 120 cp 30e-9 vpoc 1.6 vstore0 1.2 count 51 cstore 10e-6 l_ext 2.2e-3 r_ext 13.8}
set parameters {r_nvc t_nvc v_p1 r_p1 t_p1_off t_trig_zero t_trig_peak r_ring r_transfer t_p2_off i_q}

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
    fail $message
}

puts [format "gain = %.4f" $gain]
puts [format "e_sece_uj = %.4f" $e_sece]
puts [format "e_vm_uj = %.4f" $e_vm]
foreach name $parameters {
    puts [format "%s = %.6g" $name [dict get $fit $name]]
}
