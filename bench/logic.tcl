#!/usr/bin/env tclsh

# Returns the whole number printed once as "name = N", and fails on none, two or a garbled one.
proc figure {text name} {
    set lines [regexp -all -inline -line "^$name = .*$" $text]
    if {[llength $lines] != 1} {
        error "expected one line $name, found [llength $lines]"
    }
    if {![regexp "^$name = (\\d+)\\s*$" [lindex $lines 0] -> value]} {
        error "garbled line: [lindex $lines 0]"
    }
    return [scan $value %d]
}

# Compiles one testbench with the sequencer and the model, runs it and returns its output.
proc simulate {top dir} {
    set sources {rtl/hadsece_seq.sv model/hadsece_model.sv model/hadsece_board.sv}
    set vvp [file join $dir $top.vvp]
    exec iverilog -g2012 -Wall -o $vvp {*}$sources bench/$top.sv 2>@1
    set status [catch {exec vvp -n $vvp 2>@1} output]
    set log [open [file join $dir $top.log] w]
    puts $log $output
    close $log
    if {$status} {
        error "$top failed: [string range $output end-400 end]"
    }
    return $output
}

proc main {} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir build/logic
    }
    file mkdir $dir

    set bench [simulate logic_tb $dir]
    set reset [simulate reset_tb $dir]
    if {[figure $bench checks] == 0} {
        error "logic_tb made no check"
    }
    set failures [figure $bench failures]
    set unknowns [figure $reset reset_unknowns]

    foreach line [split $bench \n] {
        if {[string match FAIL* $line]} {
            puts $line
        }
    }
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr $message
        exit 1
    }
}
