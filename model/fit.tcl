namespace eval fit {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Conditions of the harvest bench, where the benches fit the model, and what they fit
    variable harvest {freq 120 cp 30e-9 vpoc 1.6 vstore0 1.2 count 51 cstore 10e-6 l_ext 2.2e-3 r_ext 13.8}
    variable parameters {r_nvc t_nvc v_p1 r_p1 t_p1_off t_trig_zero t_trig_peak r_ring r_transfer t_p2_off
        v_zero t_zero i_q}
}

# The stimulus with the fitted parameters in it, as the model's plusargs take them
proc fit::settings {stimulus fit} {
    variable parameters
    foreach name $parameters {
        dict set stimulus $name [dict get $fit $name]
    }
    return $stimulus
}

proc fit::print {fit} {
    variable parameters
    foreach name $parameters {
        puts [format "%s = %.6g" $name [dict get $fit $name]]
    }
}

proc fit::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# WAVEFORMS
# A waveform is the text that ngspice's wrdata writes with wr_singlescale and wr_vecnames: one
# line of names, then one line of numbers a time point. It is read into a dict of columns.
proc fit::read_waveform {path} {
    if {![file exists $path]} {
        error "no waveform $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set names [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {[llength $names] < 2} {
        error "$path: no line of names"
    }
    set columns {}
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path line $number: [llength $values] values for [llength $names] names"
        }
        foreach name $names value $values {
            if {![finite $value]} {
                error "$path line $number: $value is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns [lindex $names 0]]] < 2} {
        error "$path: fewer than two time points"
    }
    return $columns
}

# ngspice prints nan or inf for a measure that failed, which is no value.
proc fit::finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        return 0
    }
    return 1
}

proc fit::column {wave name} {
    if {![dict exists $wave $name]} {
        error "no column $name in the waveform"
    }
    return [dict get $wave $name]
}

# Time of the first crossing of level at or after from, linear between points.
proc fit::crossing {times values level edge {from -Inf}} {
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $from} {
            set rising [expr {$v0 < $level && $v1 >= $level}]
            set falling [expr {$v0 > $level && $v1 <= $level}]
            if {($edge eq "rise" && $rising) || ($edge eq "fall" && $falling)} {
                set t [expr {$t0 + ($level - $v0) / double($v1 - $v0) * ($t1 - $t0)}]
                if {$t >= $from} {
                    return $t
                }
            }
        }
        set t0 $t1
        set v0 $v1
    }
    error "no $edge through $level after $from"
}

proc fit::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t outside the waveform"
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 $times v1 $values {
        if {$t1 >= $t} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
}

# Trapezoidal integral from start to stop, with the end segments cut at the limits.
proc fit::integral {times values start stop} {
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop < $start} {
        error "integral from $start to $stop outside the waveform"
    }
    set sum 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        if {$b > $a} {
            set slope [expr {($v1 - $v0) / double($t1 - $t0)}]
            set va [expr {$v0 + $slope * ($a - $t0)}]
            set vb [expr {$v0 + $slope * ($b - $t0)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $sum
}

proc fit::combine {expression args} {
    set result {}
    foreach {*}$args {
        lappend result [expr $expression]
    }
    return $result
}

proc fit::peak_time {times values} {
    set best [lindex $values 0]
    set at [lindex $times 0]
    foreach t $times v $values {
        if {$v > $best} {
            set best $v
            set at $t
        }
    }
    return $at
}

# LOG FIGURES
proc fit::figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
        error "no figure $name"
    }
    if {![finite $value]} {
        error "figure $name is $value"
    }
    return $value
}

# Slope and intercept of the drop against the current through the points at two times.
proc fit::line {time drop current t_low t_high least what} {
    set d_low [value_at $time $drop $t_low]
    set d_high [value_at $time $drop $t_high]
    set i_low [value_at $time $current $t_low]
    set i_high [value_at $time $current $t_high]
    if {abs($i_high - $i_low) < $least} {
        error "$what $i_low and $i_high are too close for a slope"
    }
    set slope [expr {($d_high - $d_low) / ($i_high - $i_low)}]
    return [list $slope [expr {$d_low - $slope * $i_low}]]
}

# BLOCK FITS
# NVC: the swap delay is the mean of the rising swap (g1) and the falling one (g2); the path
# resistance is the slope of the drop between two load currents, so the input offset drops out.
proc fit::nvc {wave vdd t_low t_high} {
    set time [column $wave time]
    set pa [column $wave v(pa)]
    set pb [column $wave v(pb)]
    set vrec [column $wave v(vrec)]
    set load [column $wave vload#branch]
    set input [combine {$a - $b} a $pa b $pb]
    set half [expr {$vdd / 2.0}]

    set up [crossing $time $input 0 rise]
    set g1 [crossing $time [column $wave v(xnvc.g1)] $half rise [expr {$up - 50e-6}]]
    set down [crossing $time $input 0 fall $g1]
    set g2 [crossing $time [column $wave v(xnvc.g2)] $half rise [expr {$down - 50e-6}]]
    set t_nvc [expr {0.5 * ($g1 - $up + $g2 - $down)}]

    set drop [combine {$a - $b - $c} a $pa b $pb c $vrec]
    set current [combine {$i + $v / 100e3} i $load v $vrec]
    lassign [line $time $drop $current $t_low $t_high 1e-6 "load currents"] r_nvc
    return [dict create r_nvc $r_nvc t_nvc $t_nvc]
}

# P1: a straight line through the drops at two steady currents gives v_p1 and r_p1. The delays
# count from the zero of the beam current.
proc fit::p1 {wave vdd vdig t_low t_high} {
    set time [column $wave time]
    set beam [column $wave vbeam#branch]
    set vm_h [column $wave v(vm_h)]
    set drop [combine {$a - $b} a [column $wave v(vrec)] b [column $wave v(vstore)]]

    lassign [line $time $drop $beam $t_low $t_high 1e-9 "beam currents"] r_p1 v_p1

    set zero [crossing $time $beam 0 fall]
    set on [crossing $time $vm_h [expr {$vdd / 2.0}] rise]
    set off [crossing $time $vm_h [expr {$vdd / 2.0}] fall $on]
    set trig [crossing $time [column $wave v(trig)] [expr {$vdig / 2.0}] rise $on]
    return [dict create v_p1 $v_p1 r_p1 $r_p1 t_p1_off [expr {$off - $zero}] \
        t_trig_zero [expr {$trig - $zero}]]
}

proc fit::peak {wave vdig} {
    set time [column $wave time]
    set top [peak_time $time [column $wave v(vrec)]]
    set trig [crossing $time [column $wave v(trig)] [expr {$vdig / 2.0}] rise]
    return [dict create t_trig_peak [expr {$trig - $top}]]
}

# SECE: each on-chip resistance is the energy lost on chip over the integral of the square of the
# inductor current, over the ring (until TG1 opens) or over the transfer (until the inductor
# current is zero). The transfer loss is what the inductor delivers less what reaches C_STORE,
# because N1 still carries the current while LX2 rises to V_STORE at the handover.
proc fit::sece {wave vdd} {
    set time [column $wave time]
    set current [column $wave vinductor#branch]
    set pa [column $wave v(pa)]
    set pb [column $wave v(pb)]
    set lx1 [column $wave v(lx1)]
    set lx2 [column $wave v(lx2)]
    set store [combine {$v * $i} v [column $wave v(vstore)] i [column $wave v.xstore.vmeter#branch]]
    set half [expr {$vdd / 2.0}]
    set square [combine {$i * $i} i $current]
    set start [lindex $time 0]

    set open [crossing $time [column $wave v(xsece.tg1_g)] $half fall]
    set ring [combine {($a - $b - $c + $d) * $i} a $pa b $pb c $lx1 d $lx2 i $current]
    set ring_square [integral $time $square $start $open]
    if {$ring_square <= 0} {
        error "no ring current before TG1 opens"
    }
    set r_ring [expr {[integral $time $ring $start $open] / $ring_square}]

    set zero [crossing $time $current 0 fall $open]
    set delivered [combine {($d - $c) * $i} c $lx1 d $lx2 i $current]
    set transfer_square [integral $time $square $open $zero]
    if {$transfer_square <= 0} {
        error "no transfer current after TG1 opens"
    }
    set loss [expr {[integral $time $delivered $open $zero] - [integral $time $store $open $zero]}]
    set r_transfer [expr {$loss / $transfer_square}]

    set p2_off [crossing $time [column $wave v(xsece.p2_g)] $half fall $open]
    set residual [value_at $time [combine {$a - $b} a $pa b $pb] [expr {$open + 1e-6}]]
    return [dict create r_ring $r_ring r_transfer $r_transfer t_p2_off [expr {$p2_off - $zero}] \
        residual $residual]
}

# ZERO COMPARATOR: taken as V_REC where the handover latch sets, and the delay from there to the
# opening of TG1, so the model opens TG1 where the block does at this slope of V_REC. The latch
# drives TG1's gate down within a few ns, which the run's 10 ns steps may not resolve, so an
# opening up to 20 ns before the latch in the interpolated waveform is taken as no delay.
proc fit::zero {wave vdd} {
    set time [column $wave time]
    set half [expr {$vdd / 2.0}]
    set latch [crossing $time [column $wave v(xsece.handover)] $half rise]
    set open [crossing $time [column $wave v(xsece.tg1_g)] $half fall]
    if {$open < $latch - 20e-9} {
        error "TG1 opened before the handover latch set"
    }
    set delay [expr {max($open - $latch, 0.0)}]
    return [dict create v_zero [value_at $time [column $wave v(vrec)] $latch] t_zero $delay]
}

# RUNS
# Each block deck gets the corner's header and netlist in front, and the stimulus in place of
# its own .param lines of the same name. Files it includes from the project are inlined, because
# the channel netlist names the sequencer image by $ROOT, which ngspice does not expand. ngspice
# also lowercases that path, so it reaches the project through a link named root in the run
# folder, whatever the case of the project's own path.
proc fit::expand {path} {
    variable root
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set text {}
    foreach line $lines {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> name]} {
            lappend text {*}[expand [file join $root $name]]
        } else {
            lappend text [string map [list {$ROOT} ./root] $line]
        }
    }
    return $text
}

proc fit::prepare {deck dir stimulus} {
    set lines [expand $deck]
    set text [list [lindex $lines 0] ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists $stimulus $name]} {
            set line ".param $name=[dict get $stimulus $name]"
        }
        lappend text $line
    }
    set link [file join $dir root]
    if {[catch {file lstat $link status}]} {
        file link -symbolic $link $fit::root
    }
    set path [file join $dir [file rootname [file tail $deck]].sp]
    set channel [open $path w]
    puts $channel [join $text "\n"]
    close $channel
    return $path
}

proc fit::simulate {deck dir stimulus} {
    set name [file rootname [file tail $deck]]
    file delete [file join $dir $name.txt]
    set path [prepare $deck $dir $stimulus]
    set old [pwd]
    cd $dir
    set status [catch {exec -ignorestderr ngspice -b $path 2>@1} output]
    cd $old
    set channel [open [file join $dir $name.log] w]
    puts $channel $output
    close $channel
    if {$status != 0} {
        error "ngspice failed on $name, see $name.log"
    }
    if {[regexp -nocase -line {^(\s*error.*|.*aborted.*|.*timestep too small.*|.*mismatched xspice.*|.*unable to open.*|.*not a valid.*)$} $output found]} {
        error "ngspice on $name: $found"
    }
    return $output
}

# The fit at the corner that signoff sets, with the board and beam of stimulus.
proc fit::run {stimulus} {
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDIG} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set vdig $::env(SIGNOFF_VDIG)
    set decks [file join $root bench fit]

    simulate $decks/nvc.spice $dir $stimulus
    set fit [nvc [read_waveform [file join $dir nvc.txt]] $vdd 440e-6 590e-6]

    simulate $decks/p1.spice $dir $stimulus
    set fit [dict merge $fit [p1 [read_waveform [file join $dir p1.txt]] $vdd $vdig 690e-6 990e-6]]

    simulate $decks/peak.spice $dir $stimulus
    set fit [dict merge $fit [peak [read_waveform [file join $dir peak.txt]] $vdig]]

    simulate $decks/sece.spice $dir $stimulus
    set wave [read_waveform [file join $dir sece.txt]]
    set start [lindex [column $wave v(vstore)] 0]
    if {abs($start - [dict get $stimulus vstore0]) > 0.01} {
        error "V_STORE starts at $start V in the SECE run, so its initial state was lost"
    }
    set fit [dict merge $fit [sece $wave $vdd] [zero $wave $vdd]]

    set log [simulate $decks/quiescent.spice $dir $stimulus]
    dict set fit i_q [figure $log i_q]
    return $fit
}

# MODEL
# The testbench is compiled with the model, its board and the sequencer RTL, and run with the
# stimulus and the fit as plusargs.
proc fit::model {testbench dir settings} {
    variable root
    set name [file rootname [file tail $testbench]]
    set sources [list rtl/hadsece_seq.sv model/hadsece_model.sv model/hadsece_board.sv $testbench]
    set image [file join $dir $name.vvp]
    file delete $image
    if {[catch {exec -ignorestderr iverilog -g2012 -o $image {*}[lmap source $sources {file join $root $source}] 2>@1} output]} {
        error "iverilog failed on $name: $output"
    }
    set plusargs [lmap {key value} $settings {format +%s=%s $key $value}]
    set status [catch {exec -ignorestderr vvp -n $image {*}$plusargs 2>@1} output]
    set channel [open [file join $dir $name.log] w]
    puts $channel $output
    close $channel
    if {$status != 0} {
        error "vvp failed on $name, see $name.log"
    }
    return $output
}
