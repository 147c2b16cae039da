package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Figures of harvest_tb that the two simulators must share, each printed once as "name = value"
set names {e_sece_nj e_vm_nj gain}

proc figures {text} {
    global names
    set values {}
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = .*$" $text]
        if {[llength $lines] != 1} {
            error "expected one line $name, found [llength $lines]"
        }
        if {![regexp "^$name = (\\S+)\\s*$" [lindex $lines 0] -> value]
                || ![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
            error "garbled line: [lindex $lines 0]"
        }
        dict set values $name $value
    }
    return $values
}

# Names whose values differ by more than 0.1 %
proc disagreeing {first second} {
    set names {}
    dict for {name value} $first {
        set other [dict get $second $name]
        if {abs($value - $other) > 1e-3 * abs($other)} {
            lappend names $name
        }
    }
    return $names
}

proc case {name} {
    set channel [open tests/cases/model_$name.log]
    set text [read $channel]
    close $channel
    return $text
}

# One run of harvest_tb, given the options of model/run.tcl
proc harvest {args} {
    if {[catch {exec tclsh model/run.tcl {*}$args harvest_tb 2>@1} output]} {
        error "harvest_tb $args failed: [string range $output end-400 end]"
    }
    return [figures $output]
}

# READER
test model-known {the three figures of a run} {
    figures [case icarus]
} {e_sece_nj 178.0025 e_vm_nj 54.3397 gain 3.2757}
test model-missing {a run without its gain line gives no figures} {
    catch {figures [case missing]}
} 1
test model-garbled {a value that is not a number gives no figures} {
    catch {figures [case garbled]}
} 1
test model-agree {two runs within 0.1 %} {
    disagreeing [figures [case icarus]] [figures [case verilator]]
} {}
test model-unreset {the sequencer left unreset loses the first extraction} {
    disagreeing [figures [case icarus]] [figures [case verilator_unreset]]
} {e_sece_nj e_vm_nj gain}

# BOTH SIMULATORS
test model-icarus {harvest_tb in Icarus} -body {
    set ::icarus [harvest]
    dict size $::icarus
} -result 3
test model-verilator {harvest_tb in Verilator} -body {
    set ::verilator [harvest --verilator]
    dict size $::verilator
} -result 3
test model-simulators {the two simulators agree within 0.1 %} -body {
    disagreeing $::icarus $::verilator
} -result {}

cleanupTests
