# Runs a recorded run and keeps its log: tclsh scripts/record.tcl LOG COMMAND ARGS...
# signoff sim exits non-zero after its report when a row misses, and a recorded run keeps such
# a result. A run that stops before the report's last line fails, and leaves only LOG.part.

set log [lindex $argv 0]
set command [lrange $argv 1 end]
if {$log eq "" || [llength $command] == 0} {
    puts stderr "usage: tclsh scripts/record.tcl LOG COMMAND ARGS..."
    exit 2
}

file mkdir [file dirname $log]
set status [catch {exec {*}$command >& $log.part} message]

set channel [open $log.part]
set lines [split [string trimright [read $channel]] \n]
close $channel
if {![string match "Not a sign-off*" [lindex $lines end]]} {
    puts stderr "record.tcl: $log.part ends before the report: [lindex $lines end]"
    exit 1
}
file rename -force $log.part $log
if {$status} {
    puts "record.tcl: $log kept, with rows that missed"
}
