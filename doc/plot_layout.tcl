# Makes doc/CELL.png from the built layout (make layout, then tclsh doc/plot_layout.tcl CELL WIDTH).
# The cell and its subcells are read from build/layout, or from the kit's cells where a subcell is
# the kit's own, flattened, and drawn by ImageMagick.

lassign $argv top width
if {$top eq "" || ![string is integer -strict $width]} {
    puts stderr "usage: tclsh doc/plot_layout.tcl CELL WIDTH"
    exit 1
}
set folder build/layout
set kit_folder [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_pr mag]

# LAYER COLOURS
proc colour {layer} {
    switch -glob -- $layer {
        nwell        {return "#40a04030"}
        *diff*       {return "#30a03080"}
        *poly*       {return "#d0303090"}
        metal1       {return "#3060e070"}
        metal2       {return "#d040d060"}
        metal3       {return "#20a0a050"}
        metal4       {return "#e0a02060"}
        mimcap*      {return "#e0a02060"}
        default      {return ""}
    }
}

# FLATTENING
proc flatten {cell transform} {
    global folder kit_folder rects
    set path [file join $folder $cell.mag]
    if {![file exists $path]} {
        set path [file join $kit_folder $cell.mag]
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    lassign $transform a b c d e f
    set layer ""
    set child ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^use (\S+)} $line -> child]} continue
        if {[regexp {^transform (.*)$} $line -> values] && $child ne ""} {
            lassign $values ca cb cc cd ce cf
            flatten $child [list [expr {$a*$ca + $b*$cd}] [expr {$a*$cb + $b*$ce}] [expr {$a*$cc + $b*$cf + $c}] \
                [expr {$d*$ca + $e*$cd}] [expr {$d*$cb + $e*$ce}] [expr {$d*$cc + $e*$cf + $f}]]
            set child ""
            continue
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2] && [colour $layer] ne ""} {
            set u1 [expr {$a*$x1 + $b*$y1 + $c}]; set v1 [expr {$d*$x1 + $e*$y1 + $f}]
            set u2 [expr {$a*$x2 + $b*$y2 + $c}]; set v2 [expr {$d*$x2 + $e*$y2 + $f}]
            lappend rects($layer) [list [expr {min($u1,$u2)}] [expr {min($v1,$v2)}] [expr {max($u1,$u2)}] [expr {max($v1,$v2)}]]
        }
    }
}

flatten $top {1 0 0 0 1 0}

# DRAWING
set x1 1e12; set y1 1e12; set x2 -1e12; set y2 -1e12
foreach layer [array names rects] {
    foreach r $rects($layer) {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
}
set scale [expr {($width - 20.0)/($x2 - $x1)}]
set height [expr {int(($y2 - $y1)*$scale) + 20}]

set drawing [file join [pwd] build $top.mvg]
set out [open $drawing w]
puts $out "viewbox 0 0 $width $height"
puts $out "fill white rectangle 0 0 $width $height"
foreach layer {nwell mvpsubdiff mvnsubdiff mvndiff mvpdiff poly ppolyres metal1 metal2 metal3 mimcap metal4} {
    if {![info exists rects($layer)]} continue
    puts $out "fill [colour $layer]"
    foreach r $rects($layer) {
        lassign $r a b c d
        set px1 [expr {10 + ($a - $x1)*$scale}]
        set px2 [expr {10 + ($c - $x1)*$scale}]
        set py1 [expr {10 + ($y2 - $d)*$scale}]
        set py2 [expr {10 + ($y2 - $b)*$scale}]
        puts $out [format "rectangle %.1f,%.1f %.1f,%.1f" $px1 $py1 $px2 $py2]
    }
}
close $out
exec convert -size ${width}x$height mvg:$drawing -colors 64 doc/$top.png
file delete $drawing
