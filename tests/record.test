package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set folder [makeDirectory record]

proc record {name} {
    global folder
    set log [file join $folder $name.log]
    file delete -force $log $log.part
    set status [catch {exec tclsh scripts/record.tcl $log tclsh tests/cases/record_$name.tcl} output]
    return [list $status [file exists $log] [file exists $log.part]]
}

# LOGS KEPT AND REFUSED
test record-met {a run that meets its rows keeps its log} {
    record met
} {0 1 0}
test record-missed {a run whose rows miss keeps its log and succeeds} {
    record missed
} {0 1 0}
test record-stopped {a run that stops before its report fails and leaves only the part file} {
    record stopped
} {1 0 1}
test record-usage {no command is refused} {
    catch {exec tclsh scripts/record.tcl [file join $folder none.log]}
} 1

cleanupTests
