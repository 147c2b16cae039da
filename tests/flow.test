package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source flow/run.tcl

proc case {name} {
    return tests/cases/flow_$name
}

# Figures from the route report and OpenSTA logs of two corners named slow and fast.
proc read_case {route slow fast} {
    figures [case $route] [dict create slow [case $slow] fast [case $fast]]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no figure $name in: $text"
    }
    return $value
}

# KNOWN REPORTS
test known-setup {setup slack of the routed sequencer, slow corner the worse} {
    figure [read_case route_known.json sta_slow.log sta_fast.log] setup_slack_ns
} 47.6452
test known-hold {hold slack of the routed sequencer, fast corner the worse} {
    figure [read_case route_known.json sta_slow.log sta_fast.log] hold_slack_ns
} 0.1624
test known-corners {each corner is printed too} {
    set text [read_case route_known.json sta_slow.log sta_fast.log]
    list [figure $text setup_slack_fast_ns] [figure $text hold_slack_slow_ns]
} {49.1627 0.3157}
test known-route {the final count, not a count of an earlier iteration} {
    figure [read_case route_known.json sta_slow.log sta_fast.log] route_violations
} 0
test dirty-route {violations left after the last iteration} {
    figure [read_case route_dirty.json sta_slow.log sta_fast.log] route_violations
} 3

# UNEQUAL CORNERS
# One corner has the worse setup slack and the other the worse hold slack, in both orders.
test unequal-setup {negative setup slack at the slow corner} {
    figure [read_case route_known.json sta_late.log sta_early.log] setup_slack_ns
} -1.2500
test unequal-setup-swapped {negative setup slack at the fast corner} {
    figure [read_case route_known.json sta_early.log sta_late.log] setup_slack_ns
} -1.2500
test unequal-hold {smaller hold slack at the fast corner} {
    figure [read_case route_known.json sta_late.log sta_early.log] hold_slack_ns
} 0.0500
test unequal-hold-swapped {smaller hold slack at the slow corner} {
    figure [read_case route_known.json sta_early.log sta_late.log] hold_slack_ns
} 0.0500

# BROKEN REPORTS
test garbled-slack {a slack line without a value gives no figure} {
    catch {read_case route_known.json sta_slow.log sta_garbled.log}
} 1
test infinite-slack {an unconstrained design's infinite slack gives no figure} {
    catch {read_case route_known.json sta_infinite.log sta_fast.log}
} 1
test warning-slack {a log with an SDC warning gives no figure} {
    catch {read_case route_known.json sta_warning.log sta_fast.log}
} 1
test garbled-route {a count that is not a number gives no figure} {
    catch {read_case route_garbled.json sta_slow.log sta_fast.log}
} 1
test missing-route {a missing route report gives no figure} {
    catch {read_case route_missing.json sta_slow.log sta_fast.log}
} 1
test missing-slack {a missing OpenSTA log gives no figure} {
    catch {read_case route_known.json sta_slow.log sta_missing.log}
} 1

# WHOLE SCRIPT
test missing-flow {a flow that cannot start fails the script and prints no figure} {
    set work [file join $root build tests flow_missing]
    file mkdir $work
    set status [catch {exec env FLOW_HOME=[file join $work nothing] tclsh flow/run.tcl $work \
        > $work/output.txt 2>/dev/null}]
    set channel [open $work/output.txt]
    set output [read $channel]
    close $channel
    list $status $output
} {1 {}}

cleanupTests
