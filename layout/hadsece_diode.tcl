load hadsece_diode
set made {}  ;# generated device cells, written beside the top cell

source [file join [file dirname [info script]] lib devices.tcl]

proc via3 {x y} {
    rect metal3 [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}]
    rect metal4 [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}]
    rect via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# DEVICE CELLS
proc resistor {l nx} {
    global cells made
    set key "res $l $nx"
    if {[info exists cells($key)]} {return $cells($key)}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        l $l nx $nx snake 1 hv_guard 1 viagb 100]
    writeall force $name
    lappend made $name
    set s [shapes $name]
    set cells($key) [dict create name $name ring [bounds [dict get $s mvpsubdiff]] \
        ends [lsort -real -index 0 [dict get $s xpolycontact]]]
    return $cells($key)
}

# FLOORPLAN
# Rows run left to right with their rings 0.4 um apart (resistors 1 um, for the HV implant).
# Gates rise to a channel above their row and every other terminal drops to a channel below it,
# where each net has its own metal3 track. Nets that reach more than one channel are joined by
# metal2 spines right of the rows. The common-gate pair takes two rows, each with Xm2 between
# the halves of Xm1 and a dummy at either end.
set rows {
    {p {
        {Xmp3a 16 16 1 sink IB sink1} {Xmp3b 16 16 1 sink1 IB sink2}
        {Xmp3c 16 16 1 sink2 IB sink3} {Xmp3d 16 16 1 sink3 IB VCHIP}
        {Xisp 2 16 1 starvep IB VCHIP} {Xmp5 2 16 1 idle IB VCHIP}
    }}
    {p {
        {Xmp1a 16 16 1 load IB VCHIP} {Xmp1b 16 16 1 load IB VCHIP} {Xmpb 16 16 1 IB IB VCHIP}
        {Xmp2 16 16 1 ref IB VCHIP} {Xmp1c 16 16 1 load IB VCHIP} {Xmp1d 16 16 1 load IB VCHIP}
    }}
    {p {
        {Xiep 1 1 1 enable idle starvep} {Xmx 4 1 1 gate idle load}
        {Xipp 1 0.5 1 pgb PG_H VCHIP} {Xrnp1 2 0.5 1 runp HOLD_H VCHIP} {Xrnp2 2 0.5 1 run pgb runp}
        {Xrbp 1 0.5 1 runb run VCHIP} {Xsp 1 0.5 1 stage runb gate}
        {Xi2p 2 0.5 1 VM_H conductb VCHIP} {Xi1p 1 4 1 conductb conduct VCHIP}
        {Xmd1 1 2 1 conduct sense VCHIP} {Xmp4 2 16 1 sense IB VCHIP}
    }}
    {n {
        {Xmd 10 1 1 idle VREC VSS} {Xmne 4 1 1 VREC enable recsink} {Xien 1 1 1 enable idle starven}
        {Xisn 2 8 1 starven sink VSS}
        {Xipn 1 0.5 1 pgb PG_H VSS} {Xrnn1 1 0.5 1 run HOLD_H VSS} {Xrnn2 1 0.5 1 run pgb VSS}
        {Xrbn 1 0.5 1 runb run VSS} {Xsn 1 0.5 1 stage run gate}
        {Xmhg 1 0.5 1 gate HOLD_H VSS} {Xmpg 1 0.5 1 gate pgb VSS}
        {Xi2n 1 0.5 1 VM_H conductb VSS} {Xi1n 1 4 1 conductb conduct VSS}
        {Xmd2 2 8 1 conduct sink VSS} {Xmr 4 0.5 1 sense gate VSTORE}
    }}
    {n {
        {Xmnr 2 8 9 recsink sink VSS} {Xmnv 2 8 4 VSTORE sink VSS}
    }}
    {n {
        {Xmnr 2 8 9 recsink sink VSS} {Xmns 2 8 1 sink sink VSS}
    }}
    {n {
        {dummy 4 10 1}
        {Xm1 4 10 6 stage ref VREC} {Xm2 4 10 3 ref ref VSTORE} {Xm1 4 10 6 stage ref VREC}
        {dummy 4 10 1}
    }}
    {n {
        {dummy 4 10 1}
        {Xm1 4 10 6 stage ref VREC} {Xm2 4 10 2 ref ref VSTORE} {Xm1 4 10 6 stage ref VREC}
        {dummy 4 10 1}
    }}
    {n {
        {XP1 4 0.5 10 VREC gate VSTORE} {XP1 4 0.5 10 VREC gate VSTORE}
        {XP1 4 0.5 10 VREC gate VSTORE} {XP1 4 0.5 10 VREC gate VSTORE}
    }}
    {r {
        {Xrz0 53.75 40 gate rz1} {Xrz1 53.75 40 rz1 rz2} {Xrz2 53.75 40 rz2 rz3} {Xrz3 53.75 40 rz3 comp}
    }}
}

# NETS OF EACH CHANNEL
proc need {channel net} {
    global nets
    if {![info exists nets($channel)] || [lsearch -exact $nets($channel) $net] < 0} {
        lappend nets($channel) $net
    }
}

set index 0
foreach row $rows {
    lassign $row type devices
    set body [expr {$type eq "p" ? "VCHIP" : "VSS"}]
    need "$index below" $body
    foreach device $devices {
        if {$type eq "r"} {
            lassign $device name l nx a b
            need "$index below" $a
            need "$index below" $b
            continue
        }
        lassign $device name w l nf d g s
        if {$name eq "dummy"} continue
        need "$index above" $g
        need "$index below" $d
        need "$index below" $s
    }
    incr index
}

# ROW WIDTHS
# Rows are aligned on the right, next to the spines, and the conduction sense sits at the right
# end of its rows: its nets move on a few nA, so their wires are kept short.
proc cell_of {type device} {
    if {$type eq "r"} {
        lassign $device name l nx
        return [resistor $l $nx]
    }
    lassign $device name w l nf
    return [mos $type $w $l $nf]
}

set right 0
foreach row $rows {
    lassign $row type devices
    set gap [expr {$type eq "r" ? 1.0 : 0.4}]
    set width [expr {-$gap}]
    foreach device $devices {
        lassign [dict get [cell_of $type $device] ring] rx1 ry1 rx2 ry2
        set width [expr {$width + $rx2 - $rx1 + $gap}]
    }
    set right [expr {max($right, $width)}]
}

# PLACEMENT
set y 0
proc channel {key} {
    global nets track y
    if {![info exists nets($key)]} return
    set y [expr {$y - 1.5}]
    foreach net [lsort $nets($key)] {
        set track($key,$net) $y
        set y [expr {$y - 1.0}]
    }
}

set taps {}
set count 0
set index 0
foreach row $rows {
    lassign $row type devices
    set body [expr {$type eq "p" ? "VCHIP" : "VSS"}]
    channel "$index above"
    set top [expr {$y - 1.0}]

    set gap [expr {$type eq "r" ? 1.0 : 0.4}]
    set width [expr {-$gap}]
    foreach device $devices {
        lassign [dict get [cell_of $type $device] ring] rx1 ry1 rx2 ry2
        set width [expr {$width + $rx2 - $rx1 + $gap}]
    }
    set placed {}
    set height 0
    set left [expr {$right - $width}]
    set x $left
    foreach device $devices {
        set cell [cell_of $type $device]
        lassign [dict get $cell ring] rx1 ry1 rx2 ry2
        lappend placed [list $device $cell [expr {$x - $rx1}] $ry1]
        set height [expr {max($height, $ry2 - $ry1)}]
        set x [expr {$x + $rx2 - $rx1 + $gap}]
    }
    set bottom [expr {$top - $height}]

    foreach item $placed {
        lassign $item device cell cx ry1
        set cy [expr {$bottom - $ry1}]
        box values 0 0 0 0
        getcell [dict get $cell name] 0 child 0 0 parent [um $cx] [um $cy]
        identify [lindex $device 0]_[incr count]

        if {$type eq "r"} {
            lassign $device name l nx a b
            foreach end [dict get $cell ends] net [list $a $b] {
                lassign $end x1 y1 x2 y2
                set ex [expr {$cx + ($x1+$x2)/2}]
                rect locali [expr {$cx+$x1}] [expr {$cy+$y1}] [expr {$cx+$x2}] [expr {$cy+$y2}]
                rect mcon [expr {$cx+$x1+0.05}] [expr {$cy+$y1+0.1}] [expr {$cx+$x2-0.05}] [expr {$cy+$y2-0.1}]
                rect metal1 [expr {$ex-0.22}] [expr {$cy+$y1+0.05}] [expr {$ex+0.22}] [expr {$cy+$y2-0.05}]
                lappend taps [list $net $ex [expr {$cy+$y1+0.3}] "$index below"]
            }
            continue
        }

        lassign $device name w l nf d g s
        if {$name eq "dummy"} {set d $body; set g $body; set s $body}

        # Gate pads are joined in metal1, and the gate's via sits on a tab above them, because a
        # via on a pad itself comes within 0.14 um of the drain and source columns.
        lassign [bounds [dict get $cell pads]] gx1 gy1 gx2 gy2
        rect metal1 [expr {$cx+$gx1-0.06}] [expr {$cy+$gy1-0.03}] [expr {$cx+$gx2+0.06}] [expr {$cy+$gy2+0.03}]
        set gx [expr {$cx + ($gx1 + [lindex [dict get $cell pads] 0 2])/2}]
        rect metal1 [expr {$gx-0.215}] [expr {$cy+$gy1-0.03}] [expr {$gx+0.215}] [expr {$cy+$gy2+0.45}]
        set side [expr {$name eq "dummy" ? "below" : "above"}]
        lappend taps [list $g $gx [expr {$cy+$gy2+0.265}] "$index $side" gate]

        set column 0
        foreach c [dict get $cell columns] {
            lassign $c x1 y1 x2 y2
            set net [expr {$column % 2 ? $d : $s}]
            lappend taps [list $net [expr {$cx+($x1+$x2)/2}] [expr {$cy+$y1+0.25}] "$index below"]
            incr column
        }
    }

    # body rail along the ring bottoms, and one n-well over a PMOS row
    rect metal1 $left [expr {$bottom+0.03}] [expr {$right+1.5}] [expr {$bottom+0.26}]
    lappend taps [list $body [expr {$right+1.0}] [expr {$bottom+0.145}] "$index below"]
    if {$type eq "p"} {rect nwell [expr {$left-0.33}] [expr {$bottom-0.33}] [expr {$right+0.33}] [expr {$top+0.33}]}

    set y [expr {$bottom - 0.5}]
    channel "$index below"
    incr index
}

# COMPENSATION CAPACITORS
# Three units placed one by one, top plates joined in metal4 above them and bottom plates in
# metal3 below them.
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 1]
writeall force $mim
lappend made $mim
set plate [bounds [dict get [shapes $mim] mimcapcontact]]
lassign $plate px1 py1 px2 py2
set capy [expr {$y - 20.0}]
set captop [expr {$capy + 17.0}]
set capfloor [expr {$capy - 17.0}]
for {set unit 0} {$unit < 3} {incr unit} {
    set capx [expr {$right - 18.0 - 36.0*$unit}]
    box values 0 0 0 0
    getcell $mim 0 child 0 0 parent [um $capx] [um $capy]
    identify Xcc$unit
    rect metal4 [expr {$capx-3}] [expr {$capy+$py2-1}] [expr {$capx+3}] [expr {$captop+0.5}]
    rect metal3 [expr {$capx-3}] [expr {$capfloor-0.5}] [expr {$capx+3}] [expr {$capy-14}]
}
set y [expr {$capfloor - 2.0}]

# SPINES
foreach key [array names track] {
    lassign [split $key ,] channel net
    lappend levels($net) $track($key)
}
set ports {VREC VSTORE VM_H HOLD_H PG_H IB VCHIP VSS}
set x [expr {$right + 3.0}]
set quiet {sense conduct conductb VM_H gate stage run runb}  ;# nearest the rows
set order $quiet
foreach net [lsort [array names levels]] {
    if {$net ni $quiet} {lappend order $net}
}
foreach net $order {
    if {[llength $levels($net)] < 2 && $net ni [concat $ports comp run runb stage gate]} continue
    set ys $levels($net)
    if {$net eq "comp"} {lappend ys [expr {$captop}]}
    if {$net eq "VSS"} {lappend ys [expr {$capfloor}]}
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect metal2 [expr {$x-0.25}] [expr {$y1-0.25}] [expr {$x+0.25}] [expr {$y2+0.25}]
    foreach level $ys {via2 $x $level}
    set spine($net) [list $x $y1 $y2]
    set x [expr {$x + 1.2}]
}

# capacitor plates to their spines
lassign $spine(comp) cx
rect metal4 [expr {$right-93.0}] [expr {$captop-0.5}] [expr {$cx+0.4}] [expr {$captop+0.5}]
via3 $cx $captop
lassign $spine(VSS) vx
rect metal3 [expr {$right-93.0}] [expr {$capfloor-0.5}] [expr {$vx+0.25}] [expr {$capfloor+0.5}]

# TRACKS AND DROPS
foreach tap $taps {
    lassign $tap net x y channel kind
    set level $track($channel,$net)
    lappend reach($channel,$net) $x
    if {$kind eq "gate"} {via1 $x $y 0.215 0.185} else {via1 $x $y}
    rect metal2 [expr {$x-0.22}] [expr {min($y,$level)}] [expr {$x+0.22}] [expr {max($y,$level)}]
    via2 $x $level
}
foreach key [array names reach] {
    lassign [split $key ,] channel net
    set xs $reach($key)
    if {[info exists spine($net)]} {lappend xs [lindex $spine($net) 0]}
    set level $track($key)
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs]-0.25}] [expr {$level-0.25}] \
        [expr {[tcl::mathfunc::max {*}$xs]+0.25}] [expr {$level+0.25}]
}

# PORTS AND PROBED NETS
# run, runb, stage and gate are labelled for the loop-gain bench, which opens the loop there.
set number 0
foreach net $ports {
    lassign $spine($net) x y1 y2
    box values [um [expr {$x-0.25}]] [um [expr {$y2-1.0}]] [um [expr {$x+0.25}]] [um $y2]
    label $net c metal2
    port make [incr number]
}
foreach net {run runb stage gate} {
    lassign $spine($net) x y1 y2
    box values [um [expr {$x-0.25}]] [um [expr {$y2-1.0}]] [um [expr {$x+0.25}]] [um $y2]
    label $net c metal2
}

# SAVE
select top cell
writeall force hadsece_diode {*}$made
gds write hadsece_diode
quit -noprompt
