# Makes the datasheet's curves in doc/ from the runs of `make datasheet`: energy per cycle against
# V_STORE, the gain against the beam's open-circuit amplitude, and one extraction's waveforms.
# ngspice draws them through gnuplot.

set runs build/runs
set cp 30e-9

# FIGURES OF A RUN
proc figures {log names} {
    if {![file isfile $log]} {
        error "no run log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found {}
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
            error "$log: no single number for $name"
        }
        lappend found [lindex $values 1]
    }
    return $found
}

# Points of a sweep, sorted by the swept parameter named in each run's folder
proc sweep {folder parameter names} {
    set points {}
    foreach run [glob -nocomplain -directory $folder/spec/harvest -type d tt_${parameter}_*] {
        regexp "tt_${parameter}_(\[0-9.\]+)\$" $run -> value
        lappend points [list $value {*}[figures $run/run.log $names]]
    }
    if {[llength $points] < 3} {
        error "$folder: fewer than three runs of the sweep"
    }
    return [lsort -real -index 0 $points]
}

proc column {points index} {
    set values {}
    foreach point $points {
        lappend values [lindex $point $index]
    }
    return [join $values " "]
}

# CURVES
set energy [sweep $runs/datasheet_vstore vstore0 {vstore_start_v e_sece_nj e_vm_nj}]
set gain [sweep $runs/datasheet_vpoc vpoc {e_sece_nj e_vm_nj gain}]

set deck [file join [pwd] build datasheet plots.sp]
file mkdir [file dirname $deck]
set channel [open $deck w]
puts $channel "hadsece datasheet curves
* A batch deck needs a circuit and an analysis, even one that draws only
rplaceholder node 0 1
.control
op
set gnuplot_terminal=png/quit
compose v_store values [column $energy 1]
compose e_vm values [column $energy 3]
compose e_sece values [column $energy 2]
let ideal_vm = 4*$cp*v_store*(1.6-v_store)*1e9
let ideal_sece = (2*$cp*v_store*(3.2-v_store) + $cp*v_store*v_store)*1e9
gnuplot energy e_sece e_vm ideal_sece ideal_vm vs v_store title 'Energy per cycle at typical, 120 Hz, Cp 30 nF, Vp,oc 1.6 V' xlabel 'V_STORE (V)' ylabel 'nJ'
compose vpoc values [column $gain 0]
compose gain values [column $gain 3]
gnuplot gain gain vs vpoc title 'VM-SECE over VM-only at typical, 120 Hz, Cp 30 nF, V_STORE 1.2 V' xlabel 'Vp,oc (V)' ylabel 'gain'
.endc
.end"
close $channel

cd [file dirname $deck]
file delete -force energy.png gain.png
exec ngspice -b plots.sp >& plots.log
cd ../..
foreach {made target} {energy.png doc/datasheet_energy.png gain.png doc/datasheet_gain.png} {
    if {![file isfile build/datasheet/$made]} {
        error "ngspice wrote no build/datasheet/$made"
    }
    file copy -force build/datasheet/$made $target
}

# EXTRACTION WAVEFORMS
# bench/wave.spice draws its own picture in its run folder.
set picture $runs/datasheet_wave/spec/wave/tt/extraction.png
if {![file isfile $picture]} {
    error "no picture $picture"
}
file copy -force $picture doc/datasheet_extraction.png
