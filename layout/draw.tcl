# ==============================================================
# draw.tcl  Drawing primitives shared by the layout scripts
# ==============================================================
# Sourced by each block's script after `start_cell NAME`; every
# coordinate is in um and snapped to the 5 nm grid.

proc start_cell {name} {
    global out_dir scale
    set out_dir [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
    file mkdir $out_dir
    load $name -force
    snap internal
    box 0 0 1um 1um
    set scale [lindex [box values] 2]
}

proc grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pad {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc via1 {x y} { pad m1 $x $y 0.16; pad m2 $x $y 0.16; pad via1 $x $y 0.13 }
proc via2 {x y} { pad m2 $x $y 0.19; pad m3 $x $y 0.25; pad via2 $x $y 0.14 }
proc via3 {x y} { pad m3 $x $y 0.25; pad m4 $x $y 0.2; pad via3 $x $y 0.16 }

proc bbox_of {name} {
    global scale
    select cell $name
    set b [box values]
    select clear
    return [list [expr {[lindex $b 0] / double($scale)}] [expr {[lindex $b 1] / double($scale)}] \
                 [expr {[lindex $b 2] / double($scale)}] [expr {[lindex $b 3] / double($scale)}]]
}

proc generate {name device x y args} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::$device $name {*}$args
    return [bbox_of $name]
}

# Save the cell, write its GDS and print the bounding box of what is drawn
proc finish_cell {name summary} {
    global out_dir scale
    select top cell
    port renumber
    set b [box values]
    select clear
    set width  [expr {([lindex $b 2] - [lindex $b 0]) / double($scale)}]
    set height [expr {([lindex $b 3] - [lindex $b 1]) / double($scale)}]
    feedback why
    cd $out_dir
    save $name
    gds write $name.gds
    puts [format "%s: %s, bounding box %.3f x %.3f um, %.0f um2" $name $summary $width $height [expr {$width * $height}]]
    quit -noprompt
}
