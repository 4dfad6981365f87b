# ==============================================================
# sd_integrator.tcl  Magic layout of the MIM integrator
# ==============================================================
# C_int's 3 x 3 block lies at the bottom, with vint on the top plates. The
# switches sit in one row above it. Drain, source and body leave the row
# downwards to metal2 tracks over the block, and the gates and the PMOS
# well leave upwards to the logic tracks, so no logic wire comes near vint.

source [file join [file dirname [info script]] draw.tcl]
start_cell sd_integrator

# ==============================================================
# C_int
# ==============================================================
# The kit's array generator joins the top plates of a column with a metal4
# strap at the column's centre and the bottom plates through a metal4 strap
# at the column's right edge, both running the full height of the block.
set cap [generate cint sky130_fd_pr__cap_mim_m3_1 0 0 w 30 l 30 nx 3 ny 3]
lassign $cap cap_x1 cap_y1 cap_x2 cap_y2
set cap_pitch 33.06
set strap 0.26
for {set column 0} {$column < 3} {incr column} {
    set top_x($column)    [expr {$cap_x1 + 15.20 + $column * $cap_pitch}]
    set bottom_x($column) [expr {$cap_x1 + 31.60 + $column * $cap_pitch}]
}

# vint bar above the block, on the top plate straps
set bar_y1 [expr {$cap_y2 + 1.0}]
set bar_y2 [expr {$cap_y2 + 2.0}]
for {set column 0} {$column < 3} {incr column} {
    rect m4 [expr {$top_x($column) - $strap}] $cap_y2 [expr {$top_x($column) + $strap}] $bar_y2
}
rect m4 [expr {$top_x(0) - $strap}] $bar_y1 [expr {$top_x(2) + $strap}] $bar_y2

# gnd bar below the block, on the bottom plate straps
for {set column 0} {$column < 3} {incr column} {
    rect m4 [expr {$bottom_x($column) - $strap}] [expr {$cap_y1 - 2.0}] [expr {$bottom_x($column) + $strap}] $cap_y1
}
rect m4 [expr {$cap_x1}] [expr {$cap_y1 - 2.0}] [expr {$cap_x2}] [expr {$cap_y1 - 1.0}]

# ==============================================================
# Tracks over the block, bottom to top
# ==============================================================
set pitch 0.7
set track(gnd)        [expr {$bar_y2 + 1.0}]
set track(vhold_rst)  [expr {$track(gnd) + $pitch}]
set track(iref)       [expr {$track(gnd) + 2 * $pitch}]
set track(drain)      [expr {$track(gnd) + 3 * $pitch}]
set row_y             [expr {$track(drain) + 1.1}]

# ==============================================================
# Switch row
# ==============================================================
# MOS with the gate contact on top and metal1 on the left side of its
# body ring. Returns the x of the left and right diffusion strips, the
# gate, the body strip and the top and bottom of the cell.
proc mos {type name w l x y} {
    set device [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set b [generate $name $device $x $y w $w l $l nf 1 m 1 topc 1 botc 0 viagl 100]
    lassign $b x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    set strip_x [expr {$l / 2.0 + 0.145}]
    return [dict create left [expr {$xc - $strip_x}] right [expr {$xc + $strip_x}] gate $xc \
                body [expr {$x1 + 0.265}] x1 $x1 x2 $x2 top $y2 bottom $y1 \
                gate_y [expr {$y2 - ($type eq "n" ? 0.72 : 0.78)}] strip_y [expr {$y1 + ($type eq "n" ? 0.8 : 0.85)}]]
}

# PMOS first, so its well stays clear of the NMOS rings
set x [expr {($cap_x1 + $cap_x2) / 2 - 8.0}]
set device(rstp)  [mos p xmrstp 4 0.15 $x $row_y]
set x [expr {[dict get $device(rstp) x2] + 1.2}]
set device(rstn)  [mos n xmrstn 4 0.15 $x $row_y]
set x [expr {[dict get $device(rstn) x2] + 0.8}]
set device(steer) [mos n xmsteer 0.84 1 $x $row_y]
set x [expr {[dict get $device(steer) x2] + 0.8}]
set device(dump)  [mos n xmdump 0.84 1 $x $row_y]

set row_top 0
foreach name [array names device] {
    set row_top [expr {max($row_top, [dict get $device($name) top])}]
}

# ==============================================================
# Stubs
# ==============================================================
# metal1 from a device at y_from to a track at y_to, via1 on the track
proc stub {x y_from y_to} {
    rect m1 [expr {$x - 0.13}] [expr {min($y_from, $y_to) - 0.13}] [expr {$x + 0.13}] [expr {max($y_from, $y_to) + 0.13}]
    via1 $x $y_to
}

# reset gate: vhold on the outer strips, vint on the inner ones
stub [dict get $device(rstp) left]  [dict get $device(rstp) strip_y] $track(vhold_rst)
stub [dict get $device(rstp) right] [dict get $device(rstp) strip_y] $track(drain)
stub [dict get $device(rstn) left]  [dict get $device(rstn) strip_y] $track(drain)
stub [dict get $device(rstn) right] [dict get $device(rstn) strip_y] $track(vhold_rst)
stub [dict get $device(rstn) body]  [expr {[dict get $device(rstn) bottom] + 0.45}] $track(gnd)

# Steering pair in one orientation: each drain drops the same metal1 stub
# to the same track, vint leaving it to the left and vhold to the right
# over the same length.
foreach name {steer dump} {
    stub [dict get $device($name) left]  [dict get $device($name) strip_y] $track(drain)
    stub [dict get $device($name) right] [dict get $device($name) strip_y] $track(iref)
    stub [dict get $device($name) body]  [expr {[dict get $device($name) bottom] + 0.45}] $track(gnd)
}

# ==============================================================
# Tracks
# ==============================================================
set right_edge $cap_x2
set vint_x [expr {[dict get $device(rstp) x1] - 1.5}]
set steer_drain [dict get $device(steer) left]
set dump_drain  [dict get $device(dump) left]
set drain_run [expr {$steer_drain - $vint_x}]
set vhold_x [expr {$dump_drain + $drain_run}]

proc track_m2 {y x1 x2} { rect m2 [expr {$x1 - 0.16}] [expr {$y - 0.15}] [expr {$x2 + 0.16}] [expr {$y + 0.15}] }

track_m2 $track(drain) $vint_x $steer_drain
track_m2 $track(drain) $dump_drain $vhold_x
track_m2 $track(iref) [dict get $device(steer) right] $right_edge
track_m2 $track(vhold_rst) [dict get $device(rstp) left] $vhold_x
track_m2 $track(gnd) [dict get $device(rstn) body] $bottom_x(2)

# vint down to its bar: metal2, then via2 and via3
set bar_y [expr {($bar_y1 + $bar_y2) / 2}]
via1 $vint_x $track(drain)
rect m2 [expr {$vint_x - 0.16}] [expr {$bar_y - 0.16}] [expr {$vint_x + 0.16}] $track(drain)
via2 $vint_x $bar_y
via3 $vint_x $bar_y

# vhold: the drain track and the reset gate's track joined on metal3
rect m3 [expr {$vhold_x - 0.2}] [expr {$track(vhold_rst) - 0.2}] [expr {$vhold_x + 0.2}] [expr {$track(drain) + 0.2}]
via2 $vhold_x $track(drain)
via2 $vhold_x $track(vhold_rst)

# gnd: the last bottom plate strap rises to the ring track
rect m4 [expr {$bottom_x(2) - $strap}] $cap_y2 [expr {$bottom_x(2) + $strap}] [expr {$track(gnd) + 0.2}]
via2 $bottom_x(2) $track(gnd)
via3 $bottom_x(2) $track(gnd)

# ==============================================================
# Logic pins above the row
# ==============================================================
# Each gate and the PMOS well rise on their own metal1 stub to a pin at
# the top edge. Tracks run side by side along the row would couple rst's
# edges into bs.
set pin_y [expr {$row_top + 1.5}]
set pins [dict create \
    vddd [list [dict get $device(rstp) body] [expr {[dict get $device(rstp) top] - 0.45}]] \
    rstb [list [dict get $device(rstp) gate]  [dict get $device(rstp) gate_y]] \
    rst  [list [dict get $device(rstn) gate]  [dict get $device(rstn) gate_y]] \
    bs   [list [dict get $device(steer) gate] [dict get $device(steer) gate_y]] \
    bsb  [list [dict get $device(dump) gate]  [dict get $device(dump) gate_y]]]
dict for {net pin} $pins {
    lassign $pin x y
    stub $x $y $pin_y
}

# ==============================================================
# Ports
# ==============================================================
proc port_label {net layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
    port make
}

dict for {net pin} $pins {
    set x [lindex $pin 0]
    port_label $net metal2 [expr {$x - 0.16}] [expr {$pin_y - 0.16}] [expr {$x + 0.16}] [expr {$pin_y + 0.16}]
}
port_label iref  metal2 [expr {$right_edge - 0.5}] [expr {$track(iref) - 0.15}] $right_edge [expr {$track(iref) + 0.15}]
port_label vint  metal4 [expr {$top_x(0) - $strap}] $bar_y1 [expr {$top_x(0) + $strap}] $bar_y2
port_label gnd   metal4 [expr {$bottom_x(2) - $strap}] [expr {$cap_y1 - 2.0}] [expr {$bottom_x(2) + $strap}] [expr {$cap_y1 - 1.0}]
port_label vhold metal3 [expr {$vhold_x - 0.2}] [expr {$track(vhold_rst) - 0.2}] [expr {$vhold_x + 0.2}] [expr {$track(drain) + 0.2}]

# ==============================================================
# Output
# ==============================================================
finish_cell sd_integrator [format "9 MIM units, 4 switches, drain run %.2f um" $drain_run]
