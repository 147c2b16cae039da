package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source bench/logic.tcl

proc case {name} {
    set channel [open tests/cases/$name.log]
    set text [read $channel]
    close $channel
    return $text
}

# FIGURES OF THE SEQUENCER BENCHES
test logic-known {three failed checks read as 3} {
    figure [case logic_known] failures
} 3
test logic-checks {the number of checks beside them} {
    figure [case logic_known] checks
} 76
test reset-known {two unknown outputs read as 2} {
    figure [case reset_known] reset_unknowns
} 2
test logic-missing {a run without its failures line gives no figure} {
    catch {figure [case logic_missing] failures}
} 1
test logic-garbled {a garbled number gives no figure} {
    catch {figure [case logic_garbled] failures}
} 1
test logic-twice {two failures lines give no figure} {
    catch {figure [case logic_twice] failures}
} 1
test logic-other-name {reset_unknowns is not read from the logic bench} {
    catch {figure [case logic_known] reset_unknowns}
} 1

cleanupTests
