# GEOMETRY
proc um {value} {return [format %.3fum [expr {round($value*200)/200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y {dx 0.22} {dy 0.22}} {
    rect metal1 [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
    rect metal2 [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# Rectangles of a generated cell by layer, from its .mag (0.005 um units, centred)
proc shapes {cell} {
    set file [open $cell.mag]
    set found [dict create]
    set layer ""
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend found $layer [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
    }
    close $file
    return $found
}

proc bounds {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# DEVICES
# A MOS cell is made once for each size. Its columns alternate source and drain from the left.
proc mos {type w l nf} {
    global cells made
    set key "$type $w $l $nf"
    if {[info exists cells($key)]} {return $cells($key)}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 \
        w $w l $l nf $nf m 1 guard 1 viagb 100 topc 1 botc 0]
    writeall force $name
    lappend made $name
    set s [shapes $name]
    set diff [expr {$type eq "n" ? "mvndiffc" : "mvpdiffc"}]
    set tap [expr {$type eq "n" ? "mvpsubdiff" : "mvnsubdiff"}]
    set columns [lsort -real -index 0 [dict get $s $diff]]
    set pads [lsort -real -index 0 [dict get $s polycont]]
    set ring [bounds [dict get $s $tap]]
    set gate [bounds [dict get $s polycont]]
    set cells($key) [dict create name $name columns $columns pads $pads ring $ring gate $gate]
    return $cells($key)
}
