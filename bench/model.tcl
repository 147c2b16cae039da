#!/usr/bin/env tclsh

source [file join [file dirname [info script]] .. model fit.tcl]

set stimulus $fit::harvest

# The channel deck is the harvest deck up to its control section, which stops after the
# VM-SECE window here, so that only its two extractions are simulated.
proc channel_deck {dir} {
    set channel [open [file join $fit::root bench harvest.spice]]
    set text [read $channel]
    close $channel
    set start [string first "\n.control" $text]
    if {$start < 0} {
        error "no control section in bench/harvest.spice"
    }
    set channel [open [file join $fit::root bench fit channel.ngs]]
    set control [read $channel]
    close $channel
    set path [file join $dir channel.spice]
    set channel [open $path w]
    puts $channel "[string range $text 0 $start]$control\n.end"
    close $channel
    return $path
}

# With the argument "alone" the bench stops after the model, for the rows on the model's own
# figures, which then cost no transistor run of the channel.
set alone [expr {[lindex $argv 0] eq "alone"}]

if {[catch {
    set dir $env(SIGNOFF_DIR)

    # FIT
    set fit [fit::run $stimulus]

    # MODEL
    set settings [fit::settings [dict merge $stimulus {sece_en 1}] $fit]
    set output [fit::model model/harvest_tb.sv $dir $settings]
    set e_model [fit::figure $output e_sece_nj]
    set e_model_vm [fit::figure $output e_vm_nj]

    # TRANSISTORS
    if {!$alone} {
        set output [fit::simulate [channel_deck $dir] $dir $stimulus]
        set store_error [fit::figure $output vstore_error_mv]
        if {$store_error > 10} {
            error "V_STORE is $store_error mV off at the start of the window, so the .ic was lost"
        }
        set e_transistor [fit::figure $output e_sece_nj]
        if {$e_transistor <= 0} {
            error "transistor energy $e_transistor nJ"
        }
    }
} message]} {
    fit::fail $message
}

puts [format "e_model_nj = %.4f" $e_model]
puts [format "e_model_vm_nj = %.4f" $e_model_vm]
if {!$alone} {
    puts [format "error_pct = %.4f" [expr {abs($e_model - $e_transistor) / $e_transistor * 100}]]
    puts [format "e_transistor_nj = %.4f" $e_transistor]
    puts [format "ring_residual_mv = %.4f" [expr {[dict get $fit residual] * 1e3}]]
}
fit::print $fit
