#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "loop.tcl: $message"
    exit 1
}

if {[llength $argv] < 4} {
    fail "usage: tclsh bench/loop.tcl DECK CELL NET INSTANCE..."
}
set instances [lassign $argv deck cell net]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)

# NETLIST WITH THE LOOP BROKEN
# The gates of the named instances move from NET to NET_return, and a series source joins the
# two. The gates are the only load on that side, so a voltage injection reads the loop gain.
set channel [open $env(SIGNOFF_NETLIST)]
set text [string map [list "\n+" " "] [read $channel]]
close $channel
set inside 0
set moved {}
set lines {}
foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
        set inside 1
    } elseif {$inside && $first eq ".ends"} {
        lappend lines "vloop ${net}_return $net dc 0 ac 1"
        set inside 0
    } elseif {$inside && [lsearch -exact -nocase $instances $first] >= 0} {
        if {[lindex $words 2] ne $net} {
            fail "the gate of [lindex $words 0] is [lindex $words 2], not $net"
        }
        set line [join [lreplace $words 2 2 ${net}_return]]
        lappend moved $first
    }
    lappend lines $line
}
foreach instance $instances {
    if {[lsearch -exact -nocase $moved $instance] < 0} {
        fail "no instance $instance in $cell"
    }
}
set channel [open [file join $dir loop_cells.spice] w]
puts $channel [join $lines "\n"]
close $channel

# DECK
set channel [open $deck]
set body [string map [list {$ROOT} $root] [read $channel]]
close $channel
set title [lindex [split $body "\n"] 0]
set rest {}
foreach line [lrange [split $body "\n"] 1 end] {
    if {[regexp {^\.param\s+(\w+)\s*=} $line -> name]
            && [info exists env(SIGNOFF_[string toupper $name])]} {
        set line ".param $name=$env(SIGNOFF_[string toupper $name])"
    }
    lappend rest $line
}
set rest [join $rest "\n"]
set run [file join $dir loop.sp]
set channel [open $run w]
puts $channel $title
puts $channel ".include $env(SIGNOFF_HEADER)"
puts $channel ".include [file join $dir loop_cells.spice]"
puts $channel $rest
close $channel

# RUN
cd $dir
set status [catch {exec ngspice -b $run 2>@1} output]
set channel [open [file join $dir loop.log] w]
puts $channel $output
close $channel
puts $output
if {$status != 0} {
    fail "ngspice failed, see loop.log"
}
if {[regexp -nocase -line {^.*(error|failed).*$} $output found]} {
    fail "ngspice reported: $found"
}
