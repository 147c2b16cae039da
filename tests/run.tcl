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
# The configurations run side by side, because the drawn blocks' own runs are short and mostly
# single-threaded, and would otherwise wait for the channel's. Each writes its log and then its
# exit status, by a rename, so that the status file is whole once it exists.
file mkdir build/ci
set names {}
foreach config [lsort [glob -directory signoff *.toml]] {
    if {[string match *.limits.toml $config]} {
        continue
    }
    set name [file rootname [file tail $config]]
    file delete -force build/ci/$name.log build/ci/$name.part build/ci/$name.status
    exec sh -c {signoff run "$1" > "$2.log" 2>&1; echo $? > "$2.part"; mv "$2.part" "$2.status"} \
        sh $config build/ci/$name &
    lappend names $name
}

foreach name $names {
    while {![file exists build/ci/$name.status]} {
        after 5000
    }
    set channel [open build/ci/$name.status]
    set status [string trim [read $channel]]
    close $channel
    set channel [open build/ci/$name.log]
    set text [string trimright [read $channel]]
    close $channel
    puts $text
    set verdict [lindex [split $text \n] end]
    set ok [expr {$status eq "0" && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]}]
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
