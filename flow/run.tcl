#!/usr/bin/env tclsh

set design hadsece_seq
set corners {slow fast}

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

# REPORT READING
# Every reader raises an error where its report or value is missing, so no figure is printed
# from part of a run.
proc read_report {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc decimal {value} {
    regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value
}

proc route_violations {path} {
    set text [read_report $path]
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $text]
    if {[llength $found] != 2} {
        error "no single detailedroute__route__drc_errors in $path"
    }
    set count [lindex $found 1]
    if {![string is digit -strict $count]} {
        error "route violations '$count' in $path are not a count"
    }
    return $count
}

# Slack as OpenSTA's report_worst_slack prints it. Its log must be free of warnings and errors,
# because a port or command that the SDC misses is only a warning there.
proc worst_slack {path side} {
    set text [read_report $path]
    if {[regexp -line {^(Warning|Error).*$} $text line]} {
        error "$path: $line"
    }
    set found [regexp -all -inline -line "^worst slack $side (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "no single worst $side slack in $path"
    }
    set slack [lindex $found 1]
    if {![decimal $slack]} {
        error "worst $side slack '$slack' in $path is not a number"
    }
    return $slack
}

# Lines "name = value" for the route report and a dictionary of corners and OpenSTA logs.
proc figures {route logs} {
    set lines {}
    dict for {corner log} $logs {
        foreach {side name} {max setup min hold} {
            set slack [worst_slack $log $side]
            lappend lines "${name}_slack_${corner}_ns = $slack"
            if {![info exists worst($name)] || $slack < $worst($name)} {
                set worst($name) $slack
            }
        }
    }
    if {![info exists worst(setup)]} {
        error "no corner to read"
    }
    lappend lines "setup_slack_ns = $worst(setup)" "hold_slack_ns = $worst(hold)"
    lappend lines "route_violations = [route_violations $route]"
    return [join $lines \n]
}

# The tests source this file for the readers alone.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

# SETUP
set flow [file dirname [file normalize [info script]]]
if {[llength $argv] > 1} {
    fail "usage: tclsh flow/run.tcl ?FOLDER?"
} elseif {[llength $argv] == 1} {
    set work [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/flow
}
set work [file normalize $work]
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$flow/config.mk WORK_HOME=$work NUM_CORES=2]
set base sky130hd/$design/base
set results $work/results/$base

# FLOW
# An earlier run's results are removed first, because the flow's make follows neither config.mk
# nor the script run after the clock tree.
foreach folder {logs objects reports results} {
    file delete -force $work/$folder/sky130hd/$design
}
file mkdir $work
if {[catch {exec {*}$make >& $work/flow.log}]} {
    fail "the flow failed, see $work/flow.log"
}

# ONE CORNER AT A TIME
# The SPEF is read again after the SDC, because OpenSTA times a load set after the first read
# wrongly until then.
set logs {}
foreach corner $corners {
    set key [string toupper $corner]_LIB_FILES
    if {[catch {exec {*}$make -s --no-print-directory print-$key} line]
            || ![regexp "^$key: (\\S+)$" $line -> liberty]} {
        fail "no Liberty file for the $corner corner: $line"
    }
    set script $work/sta_$corner.tcl
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty $liberty" \
        "read_verilog $results/6_final.v" \
        "link_design $design" \
        "read_spef $results/6_final.spef" \
        "set ::clock_tree_built 1" \
        "source $flow/hadsece_seq.sdc" \
        "read_spef $results/6_final.spef" \
        "check_setup -verbose" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4" \
        "report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout}" \
        "report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout}"] \n]
    close $channel
    if {[catch {exec sta -no_init -exit $script >& $work/sta_$corner.log}]} {
        fail "OpenSTA failed at the $corner corner, see $work/sta_$corner.log"
    }
    dict set logs $corner $work/sta_$corner.log
}

# FIGURES
if {[catch {figures $work/logs/$base/5_2_route.json $logs} text]} {
    fail $text
}
puts $text
