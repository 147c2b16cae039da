set rows 10 ;# switch rows, the m of Xmha, Xmlb, Xmhb and Xmla

# Magic writes every cell it holds, so writes are kept to the cells made here. The kit's PNP is
# read from the PDK and must never be written back.
set made {}
load hadsece_nvc

source [file join [file dirname [info script]] lib devices.tcl]

# PLACEMENT AND BUSES
# A row holds devices of one type with their rings bottom-aligned 0.4 um apart, under one well.
# Sources and drains drop in metal2 to a channel below the row, gates rise to a channel above it,
# and every net in a channel runs on its own metal3 track. Nets in more than one channel are
# joined by metal2 spines to the left of the rows, where the slow comparator nodes start, so
# their tracks stay short.
set layout {}
set count 0

# The kit's PNP has its terminals on local interconnect: collector ring, base ring, emitter.
set pnp sky130_fd_pr__rf_pnp_05v5_W0p68L0p68

proc row {type devices} {
    global layout count
    set body [expr {$type eq "n" ? "VSS" : "VCHIP"}]
    set x 0
    set placed {}
    set height 0
    foreach device $devices {
        lassign $device name w l nf d g s
        if {$name eq "dummy"} {
            set d $body; set g $body; set s $body
            set name "dummy[incr count]"
        }
        if {$w eq "pnp"} {
            set x [expr {$x + 1.0}]
            lappend placed [list $name pnp $x $l $nf]
            set x [expr {$x + 3.98}]
            continue
        }
        set cell [mos $type $w $l $nf]
        lassign [dict get $cell ring] rx1 ry1 rx2 ry2
        set cx [expr {$x - $rx1}]
        set x [expr {$cx + $rx2 + 0.4}]
        set height [expr {max($height, $ry2 - $ry1)}]
        lappend placed [list $name $cell $cx $d $g $s]
    }
    lappend layout [list $type $body $placed $height [expr {$x - 0.4}]]
}

# PREAMPLIFIER PAIRS AND LOADS
# Pairs are interdigitated with dummies at both ends of their rows.
set first {}
foreach unit {a b b a a b b a a b b a} {
    lappend first [list Xmi1$unit 20 10 1 p1$unit [expr {$unit eq "a" ? "PA" : "PB"}] t1]
}
row p [concat {{dummy 20 10 1}} $first {{dummy 20 10 1}}]

set second {{Xmcl 1 1 1 VSS VSS o3} {Xmk3a 1 1 1 o3 VSS k3a} {Xmk3b 1 1 1 d3 VSS k3b} {dummy 4 4 1}}
foreach unit {a b b a} {lappend second [list Xmi3$unit 4 4 1 k3$unit p2$unit t3]}
lappend second {dummy 4 4 1} {dummy 8 8 1}
foreach unit {a b b a} {lappend second [list Xmi2$unit 8 8 1 p2$unit p1$unit t2]}
lappend second {dummy 8 8 1}
row p $second

row n {
    {dummy 1 20 1}
    {Xmlda1 1 20 1 p1a p1a lda1} {Xmldb1 1 20 1 p1b p1b ldb1}
    {Xmldb2 1 20 1 ldb1 p1b ldb2} {Xmlda2 1 20 1 lda1 p1a lda2}
    {Xmlda3 1 20 1 lda2 p1a lda3} {Xmldb3 1 20 1 ldb2 p1b ldb3}
    {Xmldb4 1 20 1 ldb3 p1b VSS} {Xmlda4 1 20 1 lda3 p1a VSS}
    {dummy 1 20 1}
}

row n {
    {Xmcs 0.42 1.68 1 o4 o3 VSS}
    {dummy 1 8 1}
    {Xmm3a 1 8 1 o3 d3 VSS} {Xmm3b 1 8 1 d3 d3 VSS} {Xmm3b 1 8 1 d3 d3 VSS} {Xmm3a 1 8 1 o3 d3 VSS}
    {dummy 1 8 1}
    {dummy 0.42 20 1}
    {Xml2a1 0.42 20 1 p2a p2a l2a1} {Xml2b1 0.42 20 1 p2b p2b l2b1}
    {Xml2b2 0.42 20 1 l2b1 p2b l2b2} {Xml2a2 0.42 20 1 l2a1 p2a l2a2}
    {Xml2a3 0.42 20 1 l2a2 p2a VSS} {Xml2b3 0.42 20 1 l2b2 p2b VSS}
    {dummy 0.42 20 1}
}

# BIAS AND HYSTERESIS
row p {
    {Xmt41 4 4 1 o4 IB t41} {Xmt42 4 4 1 t41 IB t42} {Xmt43 4 4 1 t42 IB t43} {Xmt44 4 4 1 t43 IB VCHIP}
    {Xmhsw 0.42 0.5 1 d3 cb hs}
    {Xmt31 4 4 1 t3 IB t31} {Xmt32 4 4 1 t31 IB VCHIP}
    {Xmt21 4 4 1 t2 IB t21} {Xmt22 4 4 1 t21 IB VCHIP}
    {Xmib 4 4 1 IB IB VCHIP} {Xmt1 4 4 1 t1 IB VCHIP} {Xmt1 4 4 1 t1 IB VCHIP}
    {Xmhy1 0.42 20 1 hs IB hy1} {Xmhy2 0.42 20 1 hy1 IB VCHIP}
}

# LOGIC AND DRIVERS
row p {
    {Xmo1p 1 0.5 1 cb o4 VCHIP} {Xmo2p 1 0.5 1 c cb VCHIP}
    {Xmihp 1 0.5 1 holdb HOLD_H VCHIP} {Xmtgp 1 0.5 1 c HOLD_H m} {Xmtkp 1 0.5 1 s holdb m}
    {Xmil1p 1 0.5 1 sb m VCHIP} {Xmil2p 1 0.5 1 s sb VCHIP}
    {Xmx1pa 1 0.5 1 x1 sb VCHIP} {Xmx1pb 1 0.5 1 x1 g2 VCHIP}
    {Xmy1pa 1 0.5 1 y1 PG_H VCHIP} {Xmy1pb 1 0.5 1 y1 x1 VCHIP}
    {Xmx2pa 1 0.5 1 x2 s VCHIP} {Xmx2pb 1 0.5 1 x2 g1 VCHIP}
    {Xmy2pa 1 0.5 1 y2 PG_H VCHIP} {Xmy2pb 1 0.5 1 y2 x2 VCHIP}
    {Xmd1ap 2 0.5 1 a1 y1 VCHIP} {Xmd1bp 5 0.5 2 b1 a1 VCHIP} {Xmd1cp 10 0.5 10 g1 b1 VCHIP}
    {Xmd2ap 2 0.5 1 a2 y2 VCHIP} {Xmd2bp 5 0.5 2 b2 a2 VCHIP} {Xmd2cp 10 0.5 10 g2 b2 VCHIP}
}

row n {
    {Xmo1n 0.5 0.5 1 cb o4 VSS} {Xmo2n 0.5 0.5 1 c cb VSS}
    {Xmihn 0.5 0.5 1 holdb HOLD_H VSS} {Xmtgn 0.5 0.5 1 c holdb m} {Xmtkn 0.5 0.5 1 s HOLD_H m}
    {Xmil1n 0.5 0.5 1 sb m VSS} {Xmil2n 0.5 0.5 1 s sb VSS}
    {Xmx1na 1 0.5 1 x1 sb mx1_x} {Xmx1nb 1 0.5 1 mx1_x g2 VSS}
    {Xmy1na 1 0.5 1 y1 PG_H my1_x} {Xmy1nb 1 0.5 1 my1_x x1 VSS}
    {Xmx2na 1 0.5 1 x2 s mx2_x} {Xmx2nb 1 0.5 1 mx2_x g1 VSS}
    {Xmy2na 1 0.5 1 y2 PG_H my2_x} {Xmy2nb 1 0.5 1 my2_x x2 VSS}
    {Xmd1an 1 0.5 1 a1 y1 VSS} {Xmd1bn 5 0.5 1 b1 a1 VSS} {Xmd1cn 5 0.5 10 g1 b1 VSS}
    {Xmd2an 1 0.5 1 a2 y2 VSS} {Xmd2bn 5 0.5 1 b2 a2 VSS} {Xmd2cn 5 0.5 10 g2 b2 VSS}
    {Xq1 pnp VCHIP g1} {Xq2 pnp VCHIP g2}
}

# UNPOWERED CLAMPS
row n {
    {Xmza1 0.42 20 1 PA PA za1} {Xmza2 0.42 20 1 za1 za1 za2} {Xmza3 0.42 20 1 za2 za2 za}
    {Xmra 1 1 1 za VCHIP VSS} {Xmsa 10 0.5 2 PA za VSS}
    {Xmsb 10 0.5 2 PB zb VSS} {Xmrb 1 1 1 zb VCHIP VSS}
    {Xmzb3 0.42 20 1 zb2 zb2 zb} {Xmzb2 0.42 20 1 zb1 zb1 zb2} {Xmzb1 0.42 20 1 PB PB zb1}
}

# CHANNELS
proc need {key net} {
    global nets
    if {![info exists nets($key)]} {set nets($key) {}}
    if {[lsearch -exact $nets($key) $net] < 0} {lappend nets($key) $net}
}

set index 0
foreach placed $layout {
    lassign $placed type body devices
    foreach device $devices {
        lassign $device name cell cx d g s
        if {$cell eq "pnp"} {
            need "$index below" $d
            need "$index below" $g
            continue
        }
        need "$index above" $g
        need "$index below" $s
        need "$index below" $d
    }
    need "$index below" $body
    incr index
}
foreach net {PA PB VSS g1 g2} {need link $net}

# Tracks from the top down, 1 um apart
set y 0
proc stack {key} {
    global nets track y
    set y [expr {$y - 1.5}]
    foreach net [lsort $nets($key)] {
        set track($key,$net) $y
        set y [expr {$y - 1.0}]
    }
    set y [expr {$y - 0.5}]
}

set taps {}
set index 0
foreach placed $layout {
    lassign $placed type body devices height width
    stack "$index above"
    set top [expr {$y - 0.5}]
    set bottom [expr {$top - $height}]

    foreach device $devices {
        lassign $device name cell cx d g s
        if {$cell eq "pnp"} {
            set py [expr {$bottom - 0.13}]
            box values 0 0 0 0
            getcell $pnp 0 child 0 0 parent [um $cx] [um $py]
            identify $name
            rect mcon [expr {$cx+1.9}] $bottom [expr {$cx+2.07}] [expr {$bottom+0.17}]
            rect metal1 [expr {$cx+1.8}] [expr {$bottom-0.06}] [expr {$cx+2.17}] [expr {$bottom+0.26}]
            rect mcon [expr {$cx+1.04}] [expr {$py+1.905}] [expr {$cx+1.21}] [expr {$py+2.075}]
            lappend taps [list $d [expr {$cx+1.125}] [expr {$py+1.99}] m1 "$index below"]
            lappend taps [list $g [expr {$cx+1.99}] [expr {$py+1.99}] m1 "$index below"]
            continue
        }
        lassign [dict get $cell ring] rx1 ry1 rx2 ry2
        set cy [expr {$bottom - $ry1}]
        box values 0 0 0 0
        getcell [dict get $cell name] 0 child 0 0 parent [um $cx] [um $cy]
        identify $name.[incr count]

        # gates joined on their pads
        set pads [dict get $cell pads]
        lassign [dict get $cell gate] gx1 gy1 gx2 gy2
        rect metal1 [expr {$cx+$gx1}] [expr {$cy+$gy1}] [expr {$cx+$gx2}] [expr {$cy+$gy2+0.03}]
        set gx [expr {$cx + ([lindex $pads 0 0] + [lindex $pads 0 2])/2}]
        lappend taps [list $g $gx [expr {$cy+$gy1+0.22}] m1 "$index above"]

        set column 0
        foreach c [dict get $cell columns] {
            lassign $c x1 y1 x2 y2
            set net [expr {$column % 2 ? $d : $s}]
            lappend taps [list $net [expr {$cx+($x1+$x2)/2}] [expr {$cy+$y1+0.12}] m1 "$index below"]
            incr column
        }
    }

    # body rail along the ring bottoms, one well over a row of PMOS
    set rail1 [expr {$bottom + 0.03}]
    set rail2 [expr {$bottom + 0.26}]
    rect metal1 0 $rail1 [expr {$width+1.1}] $rail2
    if {$type eq "p"} {rect nwell -0.33 [expr {$bottom-0.33}] [expr {$width+0.33}] [expr {$top+0.33}]}
    lappend taps [list $body [expr {$width+0.8}] [expr {($rail1+$rail2)/2}] m1 "$index below"]

    set y [expr {$bottom - 0.5}]
    stack "$index below"
    incr index
}
stack link
set linkbottom $y

# SWITCHES
# Four blocks of rows, two by two: VREC | Xmha | PA | Xmla | VSS above VREC | Xmhb | PB | Xmlb | VSS.
# Each row has its own ring, and the rings of stacked rows overlap exactly. Even columns join a
# metal3 strap in the lower half of the row, odd columns one in the upper half, and the straps
# run out to vertical metal3 buses between the blocks.
set switch [mos n 10 0.5 50]
lassign [dict get $switch ring] rx1 ry1 rx2 ry2
set pitch [expr {$ry2 - $ry1 - 0.29}]
set blockwidth [expr {$rx2 - $rx1}]
set columns [dict get $switch columns]
set pads [dict get $switch pads]
lassign [dict get $switch gate] gx1 gy1 gx2 gy2
lassign [lindex $columns 0] cx1 cy1 cx2 cy2
set middle [expr {($cy1 + $cy2)/2}]

# The buses are 30 um wide, so each adds about 0.06 ohm to its switch path.
set left0 33.5                                     ;# ring of the left blocks
set left1 [expr {$left0 + $blockwidth}]
set right0 [expr {$left1 + 31.5}]                  ;# ring of the right blocks
set right1 [expr {$right0 + $blockwidth}]
set vss0 [expr {$right1 + 3.5}]
set vss1 [expr {$right1 + 33.5}]
set gatex [dict create mha [expr {$left0 - 2.5}] mhb [expr {$left0 - 1.3}] mla [expr {$right1 + 1.3}] mlb [expr {$right1 + 2.5}]]
set top [expr {$linkbottom - 1.0}]
set boundary [expr {$top - $rows*$pitch - 0.145}] ;# between the upper and the lower blocks
set floor [expr {$top - 2*$rows*$pitch - 0.29}]

proc block {name x0 gate escape row} {
    global switch columns pads gatex top pitch ry1 ry2 gx1 gy1 gx2 gy2 middle left0 right1 vss1
    set cx [expr {$x0 - [lindex [dict get $switch ring] 0]}]
    set cy [expr {$top - $ry2 - $row*$pitch}]
    box values 0 0 0 0
    getcell [dict get $switch name] 0 child 0 0 parent [um $cx] [um $cy]
    identify $name.$row

    # columns up to metal3
    set column 0
    foreach c $columns {
        lassign $c x1 y1 x2 y2
        set x [expr {$cx + ($x1+$x2)/2}]
        rect metal1 [expr {$x-0.22}] [expr {$cy+$y1-0.03}] [expr {$x+0.22}] [expr {$cy+$y2+0.03}]
        rect metal2 [expr {$x-0.22}] [expr {$cy+$y1-0.03}] [expr {$x+0.22}] [expr {$cy+$y2+0.03}]
        rect via1 [expr {$x-0.13}] [expr {$cy+$y1+0.06}] [expr {$x+0.13}] [expr {$cy+$y2-0.06}]
        if {$column % 2} {
            rect via2 [expr {$x-0.14}] [expr {$cy+$middle+0.55}] [expr {$x+0.14}] [expr {$cy+$y2-0.3}]
        } else {
            rect via2 [expr {$x-0.14}] [expr {$cy+$y1+0.3}] [expr {$x+0.14}] [expr {$cy+$middle-0.55}]
        }
        incr column
    }
    set first [expr {$cx + [lindex $columns 0 0] - 0.3}]
    set last [expr {$cx + [lindex $columns end 2] + 0.3}]
    lassign [lindex $columns 0] x1 y1 x2 y2
    rect metal3 [expr {$x0 < $left0 + 1 ? 0 : $first - 3.0}] [expr {$cy+$y1+0.2}] $last [expr {$cy+$middle-0.45}]
    rect metal3 $first [expr {$cy+$middle+0.45}] [expr {$x0 < $left0 + 1 ? $last + 3.0 : $vss1}] [expr {$cy+$y2-0.2}]

    # gate pads to the gate bus beside the block
    set bus [dict get $gatex $gate]
    set x1 [expr {$escape eq "left" ? $bus : $cx + $gx1}]
    set x2 [expr {$escape eq "left" ? $cx + $gx2 : $bus}]
    rect metal1 [expr {$x1 - 0.22}] [expr {$cy+$gy1}] [expr {$x2 + 0.22}] [expr {$cy+$gy2+0.03}]
    via1 $bus [expr {$cy+($gy1+$gy2)/2}]

    # ring bottom joined to VSS on the right
    if {$escape eq "right"} {
        set r1 [expr {$cy + $ry1 + 0.03}]
        set r2 [expr {$cy + $ry1 + 0.26}]
        rect metal1 $left0 $r1 [expr {$vss1 - 2.0}] $r2
        via1 [expr {$vss1 - 2.5}] [expr {($r1+$r2)/2}]
        via2 [expr {$vss1 - 2.5}] [expr {($r1+$r2)/2}]
    }
}

for {set row 0} {$row < $rows} {incr row} {
    block Xmha $left0 mha left $row
    block Xmla $right0 mla right $row
    block Xmhb $left0 mhb left [expr {$row + $rows}]
    block Xmlb $right0 mlb right [expr {$row + $rows}]
}

# buses
set mid0 [expr {$left1 + 0.3}]
set mid1 [expr {$right0 - 0.3}]
rect metal3 0 $floor 30.0 $top
rect metal3 $vss0 $floor $vss1 $top
rect metal3 $mid0 [expr {$boundary + 0.3}] $mid1 $top
rect metal3 $mid0 $floor $mid1 [expr {$boundary - 0.3}]
foreach {gate lowest} [list mha $boundary mhb $floor mla $boundary mlb $floor] {
    set x [dict get $gatex $gate]
    rect metal2 [expr {$x-0.25}] $lowest [expr {$x+0.25}] $top
}
set pbx [expr {$mid1 - 1.0}]
rect metal2 [expr {$pbx-0.25}] [expr {$boundary - 2.0}] [expr {$pbx+0.25}] $top
via2 $pbx [expr {$boundary - 1.5}]

lappend taps [list PA [expr {$mid0 + 1.0}] [expr {$top - 0.4}] m3 link]
lappend taps [list PB $pbx $top m2 link]
lappend taps [list VSS [expr {$vss0 + 1.0}] [expr {$top - 0.4}] m3 link]
lappend taps [list g1 [dict get $gatex mha] $top m2 link]
lappend taps [list g2 [dict get $gatex mhb] $top m2 link]
lappend taps [list g2 [dict get $gatex mla] $top m2 link]
lappend taps [list g1 [dict get $gatex mlb] $top m2 link]

# WIRES
# Spines for nets that reach more than one channel
set spines [dict create]
foreach key [array names track] {
    lassign [split $key ,] channel net
    dict lappend spines $net $track($key)
}
set x -1.5
foreach net [lsort [dict keys $spines]] {
    set ys [dict get $spines $net]
    if {[llength $ys] < 2} {
        dict unset spines $net
        continue
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect metal2 [expr {$x-0.25}] [expr {$y1-0.25}] [expr {$x+0.25}] [expr {$y2+0.25}]
    foreach y $ys {via2 $x $y}
    dict set spines $net [list $x $y1 $y2]
    set x [expr {$x - 1.2}]
}

# Drops from every terminal to its track
foreach tap $taps {
    lassign $tap net x y kind channel
    set ty $track($channel,$net)
    lappend span($channel,$net) $x
    switch $kind {
        m1 {via1 $x $y}
        m3 {via2 $x $y}
    }
    rect metal2 [expr {$x-0.22}] [expr {min($y,$ty)}] [expr {$x+0.22}] [expr {max($y,$ty)}]
    via2 $x $ty
}
foreach key [array names span] {
    lassign [split $key ,] channel net
    set xs $span($key)
    if {[dict exists $spines $net]} {lappend xs [lindex [dict get $spines $net] 0]}
    set ty $track($key)
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs]-0.25}] [expr {$ty-0.25}] [expr {[tcl::mathfunc::max {*}$xs]+0.25}] [expr {$ty+0.25}]
}

# PORTS
set number 0
foreach net {PA PB VREC HOLD_H PG_H IB VCHIP VSS} {
    incr number
    switch $net {
        PA {set area [list $mid0 [expr {$top - 3}] $mid1 [expr {$top - 1}]]; set layer metal3}
        PB {set area [list $mid0 [expr {$floor + 1}] $mid1 [expr {$floor + 3}]]; set layer metal3}
        VREC {set area [list 0 [expr {$boundary - 1}] 30.0 [expr {$boundary + 1}]]; set layer metal3}
        VSS {set area [list $vss0 [expr {$boundary - 1}] $vss1 [expr {$boundary + 1}]]; set layer metal3}
        default {
            lassign [dict get $spines $net] x y1 y2
            set area [list [expr {$x-0.25}] [expr {$y2-1.0}] [expr {$x+0.25}] $y2]
            set layer metal2
        }
    }
    box values {*}[lmap v $area {um $v}]
    label $net c $layer
    port make $number
}

# SAVE
select top cell
writeall force hadsece_nvc {*}$made
gds write hadsece_nvc
quit -noprompt
