#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts merge_fingers.tcl]
set cases [file join $root tests cases]
set output [file join [temporaryDirectory] merged.spice]

proc merge {name} {
    global script cases output
    file delete -force $output
    set status [catch {exec tclsh $script [file join $cases $name] $output 2>@1} message]
    if {$status} {
        return [list failed $message]
    }
    set channel [open $output]
    set text [read $channel]
    close $channel
    return [list merged [regexp -all -inline -line {^X.*$} $text]]
}

test three_fingers {three parallel fingers become one device with nf=3 and the summed areas} -body {
    merge merge_three.spice
} -result {merged {{X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=30 as=6 ps=60 w=30 l=0.5 nf=3}}}

test swapped_ends {a finger with source and drain swapped joins its neighbours, its areas swapped} -body {
    merge merge_swapped.spice
} -result {merged {{X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=12 as=5 ps=20 w=20 l=0.5 nf=2}}}

test other_gate {fingers on other gates, lengths or widths stay apart} -body {
    merge merge_apart.spice
} -result {merged {{X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=10 l=0.5} {X2 d h s b sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=10 l=0.5} {X3 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=10 l=1} {X4 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=5 l=0.5}}}

test suffixes {SPICE suffixes are read, so 1.5k adds as 1500} -body {
    merge merge_suffix.spice
} -result {merged {{X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=1501 pd=10.5 as=2 ps=20 w=20 l=0.5 nf=2}}}

test capacitors_pass {capacitors and resistors pass unchanged} -body {
    merge merge_three.spice
    set channel [open $output]
    set text [read $channel]
    close $channel
    regexp -all -line {^C1 d s 1.5e-15$} $text
} -result 1

test garbled {an unreadable parameter fails} -body {
    lindex [merge merge_garbled.spice] 0
} -result failed

test missing_file {a missing netlist fails} -body {
    lindex [merge merge_absent.spice] 0
} -result failed

test no_subcircuit {a file without a subcircuit fails} -body {
    lindex [merge merge_empty.spice] 0
} -result failed

cleanupTests
