#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# UNIT TESTS
foreach test [lsort [glob -nocomplain -directory tests *.test]] {
    set name [file rootname [file tail $test]]
    set status [catch {exec tclsh $test 2>@1} output]
    puts $output
    set ok [expr {$status == 0 && [regexp {Failed\s+0} $output]}]
    report $name $ok "see the output above"
}

# SIGN-OFF
file mkdir build/ci
foreach config [lsort [glob -directory signoff *.toml]] {
    if {[string match *.limits.toml $config]} {
        continue
    }
    set name [file rootname [file tail $config]]
    set log build/ci/$name.log
    set status [catch {exec signoff run $config >& $log} message]
    set channel [open $log]
    set text [string trimright [read $channel]]
    close $channel
    puts $text
    set verdict [lindex [split $text \n] end]
    set ok [expr {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]}]
    report "signoff $name" $ok $verdict
}

# OPEN ITEMS
puts "\nOpen items (signoff/pending):"
set open ""
if {[file exists signoff/pending]} {
    set channel [open signoff/pending]
    set open [string trimright [read $channel]]
    close $channel
}
puts [expr {$open eq "" ? "(none)" : $open}]

puts "\n$passed passed, $failed failed"
exit [expr {$failed > 0}]
