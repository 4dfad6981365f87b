# ==============================================================
# strongarm.tcl  Magic layout of the StrongARM comparator
# ==============================================================
# The cell is mirrored about x = 0: the outn side (inp's units, xn, outn)
# is drawn at the left and outp's side is its mirror image. Devices come
# from the kit's generators in rows whose guard rings abut; metal1 stubs
# leave each row (drain and source down, gate up) to metal2 tracks in the
# channels between rows, and metal3 spines join a net's tracks.

source [file join [file dirname [info script]] draw.tcl]
start_cell strongarm

# ==============================================================
# Primitives
# ==============================================================
proc mirror {proc_name x1 y1 x2 y2} {
    $proc_name $x1 $y1 $x2 $y2
    $proc_name [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc m1 {x1 y1 x2 y2} { rect m1 $x1 $y1 $x2 $y2 }
proc m2 {x1 y1 x2 y2} { rect m2 $x1 $y1 $x2 $y2 }
proc m3 {x1 y1 x2 y2} { rect m3 $x1 $y1 $x2 $y2 }
proc rect_nwell {x1 y1 x2 y2} { rect nwell $x1 $y1 $x2 $y2 }

# vertical metal1 stub from a terminal at ya to a track at yb
proc stub {x ya yb} { m1 [expr {$x - 0.13}] [expr {min($ya, $yb) - 0.13}] [expr {$x + 0.13}] [expr {max($ya, $yb) + 0.13}] }

# horizontal metal2 track, wide enough at each end for its vias
proc track {xa xb y} { m2 [expr {min($xa, $xb) - 0.2}] [expr {$y - 0.15}] [expr {max($xa, $xb) + 0.2}] [expr {$y + 0.15}] }

# vertical metal3 spine
proc spine {x ya yb} { m3 [expr {$x - 0.2}] [expr {min($ya, $yb) - 0.25}] [expr {$x + 0.2}] [expr {max($ya, $yb) + 0.25}] }

# ==============================================================
# Devices
# ==============================================================
# One transistor centred on xc with its guard ring's lower edge at y. The
# ring carries metal1 on the side named (left, right or both), so that a
# row mirrored about the axis has its body contacts mirrored too. Returns
# x1 y1 x2 y2 and the heights of the gate contact and of the strip stubs.
proc mos {name type w l xc y ring gate} {
    set device [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set left   [expr {$ring in {left both} ? 100 : 0}]
    set right  [expr {$ring in {right both} ? 100 : 0}]
    set top    [expr {$gate eq "top"}]
    set x [expr {$xc - 0.715 - $l / 2.0}]
    set b [generate $name $device $x [expr {$y + 0.265}] w $w l $l nf 1 m 1 \
               topc $top botc [expr {!$top}] viagl $left viagr $right]
    lassign $b x1 y1 x2 y2
    if {abs(($x1 + $x2) / 2 - $xc) > 0.003} { error "$name: centred at [expr {($x1 + $x2) / 2}], not $xc" }
    if {$top} {
        set gate_y [expr {$y2 - ($type eq "n" ? 0.72 : 0.78)}]
    } else {
        set gate_y [expr {$y1 + 0.775}]
    }
    set strip_y [expr {$y1 + ($type eq "n" ? 0.8 : 0.85)}]
    return [list $x1 $y1 $x2 $y2 $gate_y $strip_y]
}

# centres of a device's two diffusion strips, inner (towards the axis) first
proc strips {xc l} {
    set d [expr {$l / 2.0 + 0.145}]
    if {$xc < 0} { return [list [expr {$xc + $d}] [expr {$xc - $d}]] }
    return [list [expr {$xc - $d}] [expr {$xc + $d}]]
}

# metal1 bar from a strip to the guard ring's metal1 beside it
proc ring_bar {strip_x ring_x y} { m1 [expr {min($strip_x, $ring_x) - 0.115}] [expr {$y - 0.13}] [expr {max($strip_x, $ring_x) + 0.115}] [expr {$y + 0.13}] }

# ==============================================================
# Floor plan
# ==============================================================
# Pitches of abutting rings, and the x of each spine (left side)
set pitch_long  1.93
set pitch_short 1.58
set x_xn    -6.2
set x_clk   -7.1
set x_vdd   -8.0
set x_gnd   -8.9
set x_edge  9.6
set t       0.7

# Rows, bottom to top
set y_rail_gnd  0.0
set y_clk_low   1.0
set y_tail_row  1.7

# ==============================================================
# Tail switch, on the axis
# ==============================================================
# One finger centred on the axis, gate contact below so that drain and
# source leave upwards; its drain strip is the tail node.
lassign [mos mtail n 2 0.15 0.0 $y_tail_row both bottom] x1 y1 x2 y2 gate_y strip_y
set tail_top $y2
set tail_mid [expr {($y1 + $y2) / 2}]
set tail_drain -0.22
set tail_source 0.22
stub 0.0 $gate_y $y_clk_low
via1 0.0 $y_clk_low
ring_bar $tail_source 0.965 [expr {$y1 + 2.0}]

# C1 tracks, bottom to top: shield, xn, shield, xp, shield, tail. Each
# drain track lies between two gnd shields, so that xn and xp see the
# same surroundings, and the tail is nearest the pair.
set y_shield0 [expr {$tail_top + 0.8}]
set y_xn1     [expr {$y_shield0 + $t}]
set y_shield1 [expr {$y_xn1 + $t}]
set y_xp1     [expr {$y_shield1 + $t}]
set y_shield2 [expr {$y_xp1 + $t}]
set y_tail    [expr {$y_shield2 + $t}]
stub $tail_drain [expr {$y1 + 2.0}] $y_tail
via1 $tail_drain $y_tail

# ==============================================================
# Input pair: dummy, A, B, B, A, dummy
# ==============================================================
# A (inp, drain xn) and B (inn, drain xp) are each two units about the
# axis. A's drain is its inner strip and B's its outer, so that each
# drain faces the other across the shared ring and the sources face the
# dummies and each other.
set y_quad [expr {$y_tail + 0.8}]
set quad_x [list [expr {-2.5 * $pitch_long}] [expr {-1.5 * $pitch_long}] [expr {-0.5 * $pitch_long}] \
                 [expr {0.5 * $pitch_long}] [expr {1.5 * $pitch_long}] [expr {2.5 * $pitch_long}]]
set quad_role {dummy a b b a dummy}
set quad_name {mdum_l minp_a minn_a minn_b minp_b mdum_r}
set tail_x {}
set xn_x {}
set xp_x {}
foreach xc $quad_x role $quad_role name $quad_name {
    set ring [expr {$xc < 0 ? "left" : "right"}]
    lassign [mos $name n 1 0.5 $xc $y_quad $ring top] x1 y1 x2 y2 gate_y strip_y
    lassign [strips $xc 0.5] inner outer
    if {$role eq "dummy"} {
        # gate, drain, source and body all on the ring, so netgen drops it
        set ring_x [expr {$xc < 0 ? $x1 + 0.265 : $x2 - 0.265}]
        m1 [expr {min($ring_x, $inner) - 0.115}] [expr {$strip_y - 0.06}] [expr {max($ring_x, $inner) + 0.115}] [expr {$gate_y + 0.115}]
        continue
    }
    if {$role eq "a"} {
        lappend xn_x $inner
        lappend tail_x $outer
    } else {
        lappend xp_x $outer
        lappend tail_x $inner
    }
    lappend gate_[set role] $xc
    set quad_gate_y $gate_y
    set quad_strip_y $strip_y
}
set quad_top $y2
set quad_mid [expr {($y1 + $y2) / 2}]

# sources to the tail track, which both drains' stubs cross twice
foreach x $tail_x {
    stub $x $quad_strip_y $y_tail
    via1 $x $y_tail
}
track [lindex $tail_x 0] [lindex $tail_x end] $y_tail

# the tail drain's via and the inner source's sit 0.35 um apart: one pad
# holds both, as a gap between them would break the metal spacing
foreach layer {m1 m2} { rect $layer -0.73 [expr {$y_tail - 0.16}] -0.06 [expr {$y_tail + 0.16}] }

# Drains: xn's track runs from its spine to the far A unit and xp's is
# its mirror image. The xp stubs run on unconnected to xn's height, so
# both drains carry the same metal1.
foreach x $xn_x {
    stub $x $quad_strip_y $y_xn1
    via1 $x $y_xn1
}
foreach x $xp_x {
    stub $x $quad_strip_y $y_xn1
    via1 $x $y_xp1
}
track $x_xn [lindex $xn_x end] $y_xn1
track [lindex $xn_x 0] [expr {-$x_xn}] $y_xp1
via2 $x_xn $y_xn1
via2 [expr {-$x_xn}] $y_xp1

# shields, tied down from the outer guard rings
set ring_outer [expr {2.5 * $pitch_long + 0.965}]
foreach y [list $y_shield0 $y_shield1 $y_shield2] {
    track -$ring_outer $ring_outer $y
    via1 -$ring_outer $y
    via1 $ring_outer $y
}
mirror m1 [expr {-$ring_outer - 0.115}] [expr {$y_shield0 - 0.16}] [expr {-$ring_outer + 0.115}] [expr {$y_quad + 1.0}]

# C2 tracks: inn and inp, from the pair's gates, then xn and xp and the
# outputs' spine feet, from the latch below it
set y_inn     [expr {$quad_top + 0.8}]
set y_inp     [expr {$y_inn + $t}]
set y_shield3 [expr {$y_inp + $t}]
set y_xn2     [expr {$y_shield3 + $t}]
set y_out2    [expr {$y_xn2 + $t}]
foreach x $gate_b {
    stub $x $quad_gate_y $y_inn
    via1 $x $y_inn
}
foreach x $gate_a {
    stub $x $quad_gate_y $y_inp
    via1 $x $y_inp
}
track [lindex $gate_b 0] $x_edge $y_inn
track -$x_edge [lindex $gate_a end] $y_inp

# a gnd shield keeps the input tracks, which are not mirror images, off
# xn and xp; it is tied up from the outer guard rings
track -$ring_outer $ring_outer $y_shield3
via1 -$ring_outer $y_shield3
via1 $ring_outer $y_shield3
mirror m1 [expr {-$ring_outer - 0.115}] [expr {$quad_top - 1.0}] [expr {-$ring_outer + 0.115}] [expr {$y_shield3 + 0.16}]

# ==============================================================
# Latch, NMOS: latn1 at the left, latn2 its mirror
# ==============================================================
set y_latn [expr {$y_out2 + 0.8}]
lassign [mos mlatn1 n 1 0.15 -0.79 $y_latn left top] x1 y1 x2 y2 latn_gate_y latn_strip_y
mos mlatn2 n 1 0.15 0.79 $y_latn right top
set latn_top $y2
set latn_mid [expr {($y1 + $y2) / 2}]
lassign [strips -0.79 0.15] latn_inner latn_outer

# source (outer) to xn, drain (inner) to the output spine's foot
mirror m1 [expr {$latn_outer - 0.13}] [expr {$y_xn2 - 0.13}] [expr {$latn_outer + 0.13}] [expr {$latn_strip_y + 0.13}]
mirror m1 [expr {$latn_inner - 0.13}] [expr {$y_out2 - 0.13}] [expr {$latn_inner + 0.13}] [expr {$latn_strip_y + 0.13}]
foreach side {1 -1} {
    via1 [expr {$side * $latn_outer}] $y_xn2
    via1 [expr {$side * $latn_inner}] $y_out2
    via2 [expr {$side * $latn_inner}] $y_out2
    via2 [expr {$side * $x_xn}] $y_xn2
}
mirror m2 [expr {$x_xn - 0.2}] [expr {$y_xn2 - 0.15}] [expr {$latn_outer + 0.2}] [expr {$y_xn2 + 0.15}]

# C3a: cross-coupled gates. outn's track is the lower, outp's the upper;
# each gate stub reaches the upper track, so both outputs carry the same
# metal1, and the tracks are mirror images.
set y_outn3 [expr {$latn_top + 0.8}]
set y_outp3 [expr {$y_outn3 + $t}]
stub -0.79 $latn_gate_y $y_outp3
stub 0.79 $latn_gate_y $y_outp3
via1 -0.79 $y_outp3
via1 0.79 $y_outn3
track $latn_inner 0.79 $y_outn3
track -0.79 [expr {-$latn_inner}] $y_outp3
via2 $latn_inner $y_outn3
via2 [expr {-$latn_inner}] $y_outp3

# C3b: xn and xp from the precharge, the outputs from the PMOS drains
set y_xn3  [expr {$y_outp3 + 0.8}]
set y_out3 [expr {$y_xn3 + $t}]

# ==============================================================
# PMOS row: prexn, preon, latp1 at the left, mirrored at the right
# ==============================================================
# The precharge units are shorter than the latch units, so their rings
# cannot be shared (the contacts of the two would clash): the pairs stand
# 0.6 um apart in one well.
set x_preo [expr {-0.79 - 2.11 - 0.6}]
set x_prex [expr {$x_preo - $pitch_short}]
set x_pring [expr {$x_prex - 0.79}]
set y_p [expr {$y_out3 + 0.8}]
set p_top 0.0
foreach {name w xc} [list mprexn 0.5 $x_prex  mpreon 0.5 $x_preo  mlatp1 1 -0.79] {
    foreach side {1 -1} {
        set x [expr {$side * $xc}]
        set device_name [expr {$side > 0 ? $name : [string map {prexn prexp preon preop latp1 latp2} $name]}]
        set ring [expr {$side > 0 ? "left" : "right"}]
        lassign [mos $device_name p $w 0.15 $x $y_p $ring top] x1 y1 x2 y2 gate_y strip_y
        set p_gate($name) $gate_y
        set p_strip $strip_y
        set p_top [expr {max($p_top, $y2)}]
        set p_bottom $y1
    }
}
set p_mid [expr {$p_bottom + 1.6}]
mirror rect_nwell [expr {$x_pring - 0.9}] $p_bottom 0 $p_top

# sources (outer strips) to the ring at their outer side
foreach xc [list $x_prex $x_preo -0.79] {
    lassign [strips $xc 0.15] inner outer
    set ring_x [expr {$xc - 0.79}]
    mirror m1 [expr {$ring_x - 0.115}] [expr {$p_strip - 0.13}] [expr {$outer + 0.115}] [expr {$p_strip + 0.13}]
}

# drains (inner strips): the outputs from latp and pre-o, xn and xp from pre-x
lassign [strips -0.79 0.15] latp_inner
lassign [strips $x_preo 0.15] preo_inner
lassign [strips $x_prex 0.15] prex_inner
mirror m1 [expr {$latp_inner - 0.13}] [expr {$y_out3 - 0.13}] [expr {$latp_inner + 0.13}] [expr {$p_strip + 0.13}]
mirror m1 [expr {$preo_inner - 0.13}] [expr {$y_out3 - 0.13}] [expr {$preo_inner + 0.13}] [expr {$p_strip + 0.13}]
mirror m1 [expr {$prex_inner - 0.13}] [expr {$y_xn3 - 0.13}] [expr {$prex_inner + 0.13}] [expr {$p_strip + 0.13}]
foreach side {1 -1} {
    via1 [expr {$side * $latp_inner}] $y_out3
    via1 [expr {$side * $preo_inner}] $y_out3
    via1 [expr {$side * $prex_inner}] $y_xn3
    via2 [expr {$side * $latp_inner}] $y_out3
    via2 [expr {$side * $x_xn}] $y_xn3
}
mirror m2 [expr {$preo_inner - 0.2}] [expr {$y_out3 - 0.15}] [expr {$latp_inner + 0.2}] [expr {$y_out3 + 0.15}]
mirror m2 [expr {$x_xn - 0.2}] [expr {$y_xn3 - 0.15}] [expr {$prex_inner + 0.2}] [expr {$y_xn3 + 0.15}]

# C4: PMOS gates, outn lower, outp upper as in C3a. clk reaches the
# precharge gates from its spines in two halves that stay clear of the
# middle, as one track across would run beside outp's track alone.
set y_outn4 [expr {$p_top + 0.8}]
set y_outp4 [expr {$y_outn4 + $t}]
set y_clk4  [expr {$y_outp4 + $t}]
stub -0.79 $p_gate(mlatp1) $y_outp4
stub 0.79 $p_gate(mlatp1) $y_outp4
via1 -0.79 $y_outp4
via1 0.79 $y_outn4
track $latn_inner 0.79 $y_outn4
track -0.79 [expr {-$latn_inner}] $y_outp4
via2 $latn_inner $y_outn4
via2 [expr {-$latn_inner}] $y_outp4
foreach xc [list $x_prex $x_preo [expr {-$x_preo}] [expr {-$x_prex}]] {
    set name [expr {abs($xc) > abs($x_preo) ? "mprexn" : "mpreon"}]
    stub $xc $p_gate($name) $y_clk4
    via1 $xc $y_clk4
}

# ==============================================================
# Spines
# ==============================================================
# xn and xp: the pair's drains (C1), the latch sources (C2), the
# precharge (C3b); xp's spine starts at xn's height, so both are as long
spine $x_xn $y_xn1 $y_xn3
spine [expr {-$x_xn}] $y_xn1 $y_xn3

# outputs, from the latch drains to the cell's top, where they are labelled
set y_out_top [expr {$y_clk4 + 1.0}]
spine $latn_inner $y_out2 $y_out_top
spine [expr {-$latn_inner}] $y_out2 $y_out_top

# clk, in from the bottom track and up both sides to the precharge gates
track $x_clk [expr {-$x_clk}] $y_clk_low
mirror m2 [expr {$x_clk - 0.2}] [expr {$y_clk4 - 0.15}] [expr {$x_preo + 0.2}] [expr {$y_clk4 + 0.15}]
foreach side {1 -1} {
    set x [expr {$side * $x_clk}]
    via2 $x $y_clk_low
    via2 $x $y_clk4
    spine $x $y_clk_low $y_clk4
}

# ==============================================================
# Supplies
# ==============================================================
# gnd rail at the bottom, vdda_i at the top; each row's outermost guard
# ring reaches a spine at both sides through metal2, and the PMOS jog goes
# on to the latch units' rings, which stand apart from the precharge's
set y_rail_vdd [expr {$y_out_top + 1.0}]
m3 -$x_edge [expr {$y_rail_gnd - 0.3}] $x_edge [expr {$y_rail_gnd + 0.3}]
m3 -$x_edge [expr {$y_rail_vdd - 0.3}] $x_edge [expr {$y_rail_vdd + 0.3}]
foreach {ring_x y} [list 0.965 $tail_mid [expr {2.5 * $pitch_long + 0.965}] $quad_mid 1.58 $latn_mid] {
    mirror m2 $x_gnd [expr {$y - 0.15}] [expr {-$ring_x}] [expr {$y + 0.15}]
    foreach side {1 -1} {
        via1 [expr {$side * $ring_x}] $y
        via2 [expr {$side * $x_gnd}] $y
    }
}
foreach side {1 -1} {
    spine [expr {$side * $x_gnd}] $y_rail_gnd $latn_mid
    via1 [expr {$side * $x_pring}] $p_mid
    via2 [expr {$side * $x_vdd}] $p_mid
    spine [expr {$side * $x_vdd}] $p_mid $y_rail_vdd
}
mirror m2 $x_vdd [expr {$p_mid - 0.15}] -1.58 [expr {$p_mid + 0.15}]
via1 -1.58 $p_mid
via1 1.58 $p_mid

# ==============================================================
# Ports
# ==============================================================
proc port_label {name layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}
port_label vdda_i metal3 -1.0 [expr {$y_rail_vdd - 0.3}] 1.0 [expr {$y_rail_vdd + 0.3}]
port_label gnd    metal3 -1.0 [expr {$y_rail_gnd - 0.3}] 1.0 [expr {$y_rail_gnd + 0.3}]
port_label clk    metal2 -0.6 [expr {$y_clk_low - 0.15}] 0.6 [expr {$y_clk_low + 0.15}]
port_label inp    metal2 -$x_edge [expr {$y_inp - 0.15}] [expr {0.6 - $x_edge}] [expr {$y_inp + 0.15}]
port_label inn    metal2 [expr {$x_edge - 0.6}] [expr {$y_inn - 0.15}] $x_edge [expr {$y_inn + 0.15}]
port_label outn   metal3 [expr {$latn_inner - 0.2}] [expr {$y_out_top - 0.6}] [expr {$latn_inner + 0.2}] [expr {$y_out_top + 0.25}]
port_label outp   metal3 [expr {-$latn_inner - 0.2}] [expr {$y_out_top - 0.6}] [expr {-$latn_inner + 0.2}] [expr {$y_out_top + 0.25}]

# ==============================================================
# Output
# ==============================================================
finish_cell strongarm "14 devices, mirrored about x = 0"
