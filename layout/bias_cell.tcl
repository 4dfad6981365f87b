# ==============================================================
# bias_cell.tcl  Magic layout of the current-mode bandgap bias cell
# ==============================================================
# Devices come from the kit's generators. Each row of devices has a wiring
# channel of metal2 tracks below it (drain, source, body and plate stubs)
# and one above it (gate and upper resistor stubs), reached by vertical
# metal1 stubs; vertical metal3 trunks at the left join a net's tracks.

source [file join [file dirname [info script]] draw.tcl]
start_cell bias_cell

# ==============================================================
# Stubs: {net x y side}, side "below" or "above" the row
# ==============================================================
set stubs {}
proc stub {net x y side} {
    global stubs
    lappend stubs [list $net $x $y $side]
}

# ==============================================================
# Device cells
# ==============================================================
# MOS: gate contact on top only, so that drain, source and body leave
# downwards and the gate upwards. The body ring gets metal1 on its left
# side, wired to vdda_i (PMOS) or gnd (NMOS, which also ties the substrate).
proc mos {type name w l drain gate source x y} {
    set device [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set b [generate $name $device $x $y w $w l $l nf 1 m 1 topc 1 botc 0 viagl 100]
    lassign $b x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    set gate_y [expr {$y2 - ($type eq "n" ? 0.72 : 0.78)}]
    set strip_y [expr {$y1 + ($type eq "n" ? 0.8 : 0.85)}]
    set strip_x [expr {$l / 2.0 + 0.145}]
    stub $gate   $xc $gate_y above
    stub $drain  [expr {$xc - $strip_x}] $strip_y below
    stub $source [expr {$xc + $strip_x}] $strip_y below
    stub [expr {$type eq "n" ? "gnd" : "vdda_i"}] [expr {$x1 + 0.265}] [expr {$y1 + 0.45}] below
    return $b
}

# Poly resistor, guard ring on the substrate
proc res {name w l top bottom x y} {
    set device [expr {$w < 1 ? "sky130_fd_pr__res_xhigh_po_0p35" : "sky130_fd_pr__res_xhigh_po_5p73"}]
    set b [generate $name $device $x $y w $w l $l]
    lassign $b x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    stub $top    $xc [expr {$y2 - 1.855}] above
    stub $bottom $xc [expr {$y1 + 1.855}] below
    return $b
}

# MIM unit: the bottom plate leaves through via2 at its right edge, the
# top plate through a metal4 strap and via3 below the plate, both 1.4 um
# clear of the cap as metal3 must be
proc mim {name w l top bottom x y} {
    set b [generate $name sky130_fd_pr__cap_mim_m3_1 $x [expr {$y + 2.6}] w $w l $l]
    lassign $b x1 y1 x2 y2
    set xb [expr {$x2 - 0.5}]
    set yb [expr {$y1 + 0.5}]
    via2 $xb $yb
    via1 $xb $yb
    stub $bottom $xb $yb below
    set xt [expr {$x1 + 1.0}]
    set yt [expr {$y1 - 2.0}]
    rect m4 [expr {$xt - 0.3}] [expr {$yt - 0.2}] [expr {$xt + 0.3}] [expr {$y1 + 2.0}]
    via3 $xt $yt
    via2 $xt $yt
    via1 $xt $yt
    stub $top $xt $yt below
    return [list $x1 [expr {$yt - 0.4}] $x2 $y2]
}

# Centre of each placed device, for the centroid table
proc record_centre {name b} {
    global device_centre
    lassign $b x1 y1 x2 y2
    set device_centre($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# pnp, base tied to the collector ring, so both are the substrate (gnd)
proc pnp_cell {name x y} {
    set b [generate $name sky130_fd_pr__pnp_05v5_W3p40L3p40 $x $y]
    lassign $b x1 y1
    rect li [expr {$x1 + 0.3}] [expr {$y1 + 3.2}] [expr {$x1 + 1.1}] [expr {$y1 + 3.5}]
    return $b
}

proc pnp {name emitter x y} {
    set b [pnp_cell $name $x $y]
    lassign $b x1 y1 x2 y2
    stub $emitter [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] below
    return $b
}

# 5 x 5 array: Q1 at the centre, the eight Q2 units around it, a ring of
# dummies with emitter, base and collector on the substrate
proc pnp_array {x y} {
    set pitch 6.44
    set q2 0
    for {set row 0} {$row < 5} {incr row} {
        for {set col 0} {$col < 5} {incr col} {
            set xs [expr {$x + $col * $pitch}]
            set ys [expr {$y + $row * $pitch}]
            set inner [expr {$row >= 1 && $row <= 3 && $col >= 1 && $col <= 3}]
            if {!$inner} {
                set b [pnp_cell qdummy_${row}_${col} $xs $ys]
                lassign $b x1 y1
                rect li [expr {$x1 + 1.2}] [expr {$y1 + 3.2}] [expr {$x1 + 1.7}] [expr {$y1 + 3.5}]
                continue
            }
            if {$row == 2 && $col == 2} { set name q1 } else { set name q2_[incr q2] }
            set b [pnp_cell $name $xs $ys]
            lassign $b x1 y1 x2 y2
            set centre($row,$col) [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
            record_centre $name $b
        }
    }

    # Q2 emitters on a metal2 ring through the eight centres
    lassign $centre(1,1) xa ya
    lassign $centre(3,3) xb yb
    foreach key [array names centre] {
        if {$key ne "2,2"} { via1 {*}$centre($key) }
    }
    rect m2 [expr {$xa - 0.15}] [expr {$ya - 0.15}] [expr {$xb + 0.15}] [expr {$ya + 0.15}]
    rect m2 [expr {$xa - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    rect m2 [expr {$xa - 0.15}] [expr {$ya - 0.15}] [expr {$xa + 0.15}] [expr {$yb + 0.15}]
    rect m2 [expr {$xb - 0.15}] [expr {$ya - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]

    # Q2 leaves down between columns 1 and 2, metal2 over the dummy row
    set xe [expr {$xa + $pitch / 2}]
    rect m2 [expr {$xe - 0.15}] [expr {$y + 0.8}] [expr {$xe + 0.15}] [expr {$ya + 0.15}]
    rect m2 [expr {$xa - 0.15}] [expr {$ya - 0.15}] [expr {$xe + 0.15}] [expr {$ya + 0.15}]
    via1 $xe [expr {$y + 0.8}]
    stub emitter2 $xe [expr {$y + 0.8}] below

    # Q1 leaves right on metal3 over its row, then down outside the array
    lassign $centre(2,2) xq yq
    via1 $xq $yq
    via2 $xq $yq
    set xo [expr {$x + 5 * $pitch + 1.0}]
    rect m3 [expr {$xq - 0.2}] [expr {$yq - 0.2}] [expr {$xo + 0.2}] [expr {$yq + 0.2}]
    via2 $xo $yq
    via1 $xo $yq
    stub x_ptat $xo $yq below
    return [list $x $y [expr {$xo + 0.4}] [expr {$y + 5 * $pitch}]]
}

# ==============================================================
# Rows, bottom to top
# ==============================================================
# One entry a device: kind, name, sizes, nets (MOS: drain gate source).
# The order in a row is the matching: units interdigitated, the halves
# of each amplifier pair and load about a common centre. In the PMOS
# mirror row every group (M1, M2, k, a, b, M4, Q) is centred on a dummy
# unit. A group of three has no mirror-image places about the dummy,
# so a sits at -3, +1, +2 and b at +3, -1, -2 units from the dummy.
set rows {
    {
        {mos n cfa1 60 20  gnd vdda_i gnd}
        {mos n cfa2 60 20  gnd vdda_i gnd}
        {mos n cfa3 60 20  gnd vdda_i gnd}
        {mos n cfa4 60 20  gnd vdda_i gnd}
        {mos n cfa5 60 20  gnd vdda_i gnd}
        {mos n cbn  40 20  gnd vbn    gnd}
    }
    {
        {mim ccp_a 28 28  xptat_stage1 xptat_miller}
        {mim ccp_b 28 28  xptat_stage1 xptat_miller}
        {mim ccp_c 28 28  xptat_stage1 xptat_miller}
        {mim ccp_d 28 28  xptat_stage1 xptat_miller}
        {mim ccm_a 22.6 22.6  vcm gnd}
        {mim ccm_b 22.6 22.6  vcm gnd}
    }
    {
        {mim ccc_a 25 25  xctat_stage1 xctat_miller}
        {mim ccc_b 25 25  xctat_stage1 xctat_miller}
        {mim ccc_c 25 25  xctat_stage1 xctat_miller}
        {mim ccc_d 25 25  xctat_stage1 xctat_miller}
        {mim chold_a 22.6 22.6  vhold gnd}
        {mim chold_b 22.6 22.6  vhold gnd}
        {mim cus   10 10  vdda_i start}
    }
    {
        {res rfa    5.73 6.3  vdda vdda_i}
        {res rbn1   0.35 7.4  vbndiode rbn1}
        {res rbn2   0.35 7.4  rbn2 rbn1}
        {res rbn3   0.35 7.4  rbn2 rbn3}
        {res rbn4   0.35 7.4  rbn4 rbn3}
        {res rbn5   0.35 7.4  rbn4 rbn5}
        {res rbn6   0.35 7.4  rbn6 rbn5}
        {res rbn7   0.35 7.4  rbn6 rbn7}
        {res rbn8   0.35 7.4  rbn8 rbn7}
        {res rbn9   0.35 7.4  rbn8 rbn9}
        {res rbn10  0.35 7.4  vbn rbn9}
        {res rzp1   0.35 7.4  xptat_miller xptat_zero1}
        {res rzp2   0.35 7.4  xptat_zero2 xptat_zero1}
        {res rzp3   0.35 7.4  xptat_zero2 vgp}
        {res rzc    0.35 7.4  xctat_miller vgc}
        {res rdum1  0.35 7.4  gnd gnd}
        {res rn1    0.35 7.4  force rn1}
        {res rn2    0.35 7.4  rn2 rn1}
        {res rpa    0.35 7.4  y_ptat rp_leg1}
        {res rn3    0.35 7.4  rn2 rn3}
        {res rn4    0.35 7.4  rn4 rn3}
        {res rpb    0.35 7.4  emitter2 rp_leg1}
        {res rn5    0.35 7.4  rn4 rn5}
        {res rn6    0.35 7.4  rn6 rn5}
        {res rn7    0.35 7.4  rn6 rn7}
        {res rpc    0.35 7.4  y_ptat rp_leg2}
        {res rn8    0.35 7.4  rn8 rn7}
        {res rn9    0.35 7.4  rn8 rn9}
        {res rpd    0.35 7.4  emitter2 rp_leg2}
        {res rn10   0.35 7.4  rn10 rn9}
        {res rn11   0.35 7.4  rn10 gnd}
        {res rdum2  0.35 7.4  gnd gnd}
    }
    {
        {pnp_array}
        {pnp q3  xctat_emitter3}
        {pnp qcm vcm}
    }
    {
        {mos n mnp_a1 10 3   xptat_load1  x_ptat  xptat_tail}
        {mos n mnp_b1 10 3   xptat_stage1 y_ptat  xptat_tail}
        {mos n mnp_b2 10 3   xptat_stage1 y_ptat  xptat_tail}
        {mos n mnp_a2 10 3   xptat_load1  x_ptat  xptat_tail}
        {mos n mtp_a  6 4    xptat_tail vbn gnd}
        {mos n msp_a  6 4    vgp vbn gnd}
        {mos n mnc_a1 4 2    xctat_load1  xctat_emitter3 xctat_tail}
        {mos n mnc_b1 4 2    xctat_stage1 force xctat_tail}
        {mos n mnc_b2 4 2    xctat_stage1 force xctat_tail}
        {mos n mnc_a2 4 2    xctat_load1  xctat_emitter3 xctat_tail}
        {mos n mtc    0.8 4  xctat_tail vbn gnd}
        {mos n msc_a  4 4    vgc vbn gnd}
        {mos n msc_b  2 4    vgc vbn gnd}
    }
    {
        {mos n mdk    16 1  sum vbc sinkd}
        {mos n mda    2 8   sinkd sum gnd}
        {mos n mra    2 8   sinkr sum gnd}
        {mos n mrb    2 8   sinkr sum gnd}
        {mos n mdb    2 8   sinkd sum gnd}
        {mos n mdc    2 8   sinkd sum gnd}
        {mos n mrc    2 8   sinkr sum gnd}
        {mos n mrd    2 8   sinkr sum gnd}
        {mos n mdd    2 8   sinkd sum gnd}
        {mos n mrk    16 1  iref vbc sinkr}
        {mos n mnd    4 4   vbndiode vbndiode gnd}
        {mos n mcd_a  1 20  vbc vbc vbcstack}
        {mos n mcd_b  1 20  vbcstack vbc gnd}
        {mos n mps    2.2 4 vcp vbn gnd}
        {mos n mhr    10 1  gatehold gatehold vcm}
        {mos n mha    10 1  vdda_i gatehold vhold}
        {mos n mhb    10 1  vdda_i gatehold vhold}
        {mos n mhc    10 1  vdda_i gatehold vhold}
        {mos n mhs    2 4   vhold vbn gnd}
        {mos n mus    2 8   start vbn gnd}
        {mos n mig    1 1   vgp start gnd}
        {mos n mic    1 1   vcp start gnd}
    }
    {
        {mos p mmp  1 4  gatehold vgp vdda_i}
        {mos p mnp  1 4  vbndiode vgp vdda_i}
        {mos p m4a  1 4  source4 vgc vdda_i}
        {mos p mqa  1 4  sourceq vgp vdda_i}
        {mos p m4b  1 4  source4 vgc vdda_i}
        {mos p mka  1 4  sourcek vgp vdda_i}
        {mos p m1a  1 4  source1 vgp vdda_i}
        {mos p m2a  1 4  source2 vgp vdda_i}
        {mos p mkb  1 4  sourcek vgp vdda_i}
        {mos p m2b  1 4  source2 vgp vdda_i}
        {mos p m1b  1 4  source1 vgp vdda_i}
        {mos p maa  1 4  sourcea vgp vdda_i}
        {mos p mba  1 4  sourceb vgc vdda_i}
        {mos p mbb  1 4  sourceb vgc vdda_i}
        {mos p mdum 1 4  vdda_i vdda_i vdda_i}
        {mos p mab  1 4  sourcea vgp vdda_i}
        {mos p mac  1 4  sourcea vgp vdda_i}
        {mos p mbc  1 4  sourceb vgc vdda_i}
        {mos p m1c  1 4  source1 vgp vdda_i}
        {mos p m2c  1 4  source2 vgp vdda_i}
        {mos p mkc  1 4  sourcek vgp vdda_i}
        {mos p m2d  1 4  source2 vgp vdda_i}
        {mos p m1d  1 4  source1 vgp vdda_i}
        {mos p mkd  1 4  sourcek vgp vdda_i}
        {mos p m4c  1 4  source4 vgc vdda_i}
        {mos p mqb  1 4  sourceq vgp vdda_i}
        {mos p m4d  1 4  source4 vgc vdda_i}
        {mos p mcp  1 8  sourcec vgp vdda_i}
    }
    {
        {mos p m1k_a  4 1   x_ptat vcp source1}
        {mos p m2k_a  4 1   y_ptat vcp source2}
        {mos p m2k_b  4 1   y_ptat vcp source2}
        {mos p m1k_b  4 1   x_ptat vcp source1}
        {mos p mqk  4 1     xctat_emitter3 vcp sourceq}
        {mos p m4k  8 1     force vcp source4}
        {mos p mak  6 1     sum vcp sourcea}
        {mos p mbk  6 1     sum vcp sourceb}
        {mos p mkk  8 1     iptat vcp sourcek}
        {mos p mck  2 1     vbc vcp sourcec}
        {mos p mpd_a 0.42 20 vcp vcp vcpstack}
        {mos p mpd_b 0.42 20 vcpstack vcp vdda_i}
        {mos p mua  0.42 20 pullup1 vbc pullup0}
        {mos p mub  0.42 20 pullup2 vbc pullup1}
        {mos p muc  0.42 20 start vbc pullup2}
    }
    {
        {mos p mlp_a1 4 8   xptat_load1  xptat_load1 vdda_i}
        {mos p mlp_b1 4 8   xptat_stage1 xptat_load1 vdda_i}
        {mos p mlp_b2 4 8   xptat_stage1 xptat_load1 vdda_i}
        {mos p mlp_a2 4 8   xptat_load1  xptat_load1 vdda_i}
        {mos p mop    16 8  vgp xptat_stage1 vdda_i}
        {mos p mlc_a1 2 4   xctat_load1  xctat_load1 vdda_i}
        {mos p mlc_b1 2 4   xctat_stage1 xctat_load1 vdda_i}
        {mos p mlc_b2 2 4   xctat_stage1 xctat_load1 vdda_i}
        {mos p mlc_a2 2 4   xctat_load1  xctat_load1 vdda_i}
        {mos p moc    24 4  vgc xctat_stage1 vdda_i}
        {mos p mbgp   5 10  vdda_i vgp vdda_i}
        {mos p mbgc   5 10  vdda_i vgc vdda_i}
        {mos p mbcp   5 10  vdda_i vcp vdda_i}
    }
    {
        {mos n mebn   0.42 4  en_b en gnd}
        {mos n mean   0.42 4  en_a en_b gnd}
        {mos n mobn   0.42 1  vbn en_b gnd}
        {mos n mobc   0.42 1  vbc en_b gnd}
        {mos n most   0.42 1  start en_b gnd}
    }
    {
        {mos p mebp   0.42 4  en_b en vdda_i}
        {mos p meap   0.42 4  en_a en_b vdda_i}
        {mos p mogp   0.42 1  vgp en_a vdda_i}
        {mos p mogc   0.42 1  vgc en_a vdda_i}
        {mos p mocp   0.42 1  vcp en_a vdda_i}
        {mos p mue    0.42 1  pullup0 en_b vdda_i}
    }
}

# ==============================================================
# Nets of each channel, from the table
# ==============================================================
proc sides {entry} {
    set kind [lindex $entry 0]
    switch $kind {
        mos {
            lassign $entry kind type name w l drain gate source
            set below [list $drain $source [expr {$type eq "n" ? "gnd" : "vdda_i"}]]
            return [list $below [list $gate]]
        }
        res       { return [list [list [lindex $entry 5]] [list [lindex $entry 4]]] }
        mim       { return [list [lrange $entry 4 5] {}] }
        pnp       { return [list [list [lindex $entry 2]] {}] }
        pnp_array { return [list {emitter2 x_ptat} {}] }
    }
}

proc unique {items} { return [lsort -unique $items] }

# ==============================================================
# Placement
# ==============================================================
set pitch   0.7
set margin  0.8
set nets    {}
foreach row $rows {
    foreach entry $row { foreach side [sides $entry] { lappend nets {*}$side } }
}
set nets [unique $nets]
set trunk_pitch 0.9
set x_start [expr {[llength $nets] * $trunk_pitch + 3.0}]

set y 0.0
set index 0
set x_end 0.0
set row_extent {}
foreach row $rows {
    set below {}
    set above {}
    foreach entry $row {
        lassign [sides $entry] b a
        lappend below {*}$b
        lappend above {*}$a
    }
    set below [unique $below]
    set above [unique $above]

    # channel below the row
    foreach net $below {
        set track($index,below,$net) [expr {$y + $margin + [lsearch $below $net] * $pitch}]
    }
    set y_row [expr {$y + 2 * $margin + [llength $below] * $pitch + 0.5}]

    # devices, left to right
    set x $x_start
    set top $y_row
    set bottom $y_row
    set current_row $index
    set first [llength $stubs]
    foreach entry $row {
        set kind [lindex $entry 0]
        switch $kind {
            mos       { set b [mos {*}[lrange $entry 1 end] $x $y_row] }
            res       { set b [res {*}[lrange $entry 1 end] $x $y_row] }
            mim       { set b [mim {*}[lrange $entry 1 end] $x $y_row] }
            pnp       { set b [pnp {*}[lrange $entry 1 end] $x $y_row] }
            pnp_array { set b [pnp_array $x $y_row] }
        }
        if {$kind ne "pnp_array"} {
            record_centre [lindex $entry [expr {$kind eq "mos" ? 2 : 1}]] $b
        }
        set gap [expr {$kind eq "mim" ? 1.6 : 0.6}]
        set x [expr {[lindex $b 2] + $gap}]
        set top [expr {max($top, [lindex $b 3])}]
        set bottom [expr {min($bottom, [lindex $b 1])}]
        set x_end [expr {max($x_end, [lindex $b 2])}]
    }
    # one well for a row of PMOS, whose bodies are all vdda_i
    if {[lindex $row 0 0] eq "mos" && [lindex $row 0 1] eq "p"} {
        rect nwell $x_start $bottom [expr {$x - $gap}] $top
    }
    for {set k $first} {$k < [llength $stubs]} {incr k} {
        lset stubs $k [linsert [lindex $stubs $k] end $index]
    }

    # channel above the row
    set y_above [expr {$top + $margin + 0.3}]
    foreach net $above {
        set track($index,above,$net) [expr {$y_above + [lsearch $above $net] * $pitch}]
    }
    set y [expr {$y_above + [llength $above] * $pitch + $margin}]
    incr index
}
set height $y
set width [expr {$x_end}]

# ==============================================================
# Stubs and tracks
# ==============================================================
foreach s $stubs {
    lassign $s net x ys side index
    set ty $track($index,$side,$net)
    rect m1 [expr {$x - 0.13}] [expr {min($ys, $ty) - 0.13}] [expr {$x + 0.13}] [expr {max($ys, $ty) + 0.13}]
    via1 $x $ty
    set key $index,$side,$net
    if {![info exists reach($key)] || $x > $reach($key)} { set reach($key) $x }
}

foreach key [array names track] {
    set net [lindex [split $key ,] 2]
    set ty $track($key)
    set xt [expr {1.0 + [lsearch $nets $net] * $trunk_pitch}]
    rect m2 [expr {$xt - 0.2}] [expr {$ty - 0.15}] [expr {$reach($key) + 0.16}] [expr {$ty + 0.15}]
    via2 $xt $ty
    lappend span($net) $ty
}

# ==============================================================
# Trunks and ports
# ==============================================================
set ports {vdda vdda_i gnd vcm vhold iptat iref en}
foreach net $nets {
    set xt [expr {1.0 + [lsearch $nets $net] * $trunk_pitch}]
    set low [expr {min([tcl::mathfunc::min {*}$span($net)], $height - 3.0)}]
    set high [expr {max([tcl::mathfunc::max {*}$span($net)], $low + 2.0)}]
    if {$net in $ports} { set high [expr {max($high, $height)}] }
    rect m3 [expr {$xt - 0.2}] [expr {$low - 0.2}] [expr {$xt + 0.2}] [expr {$high + 0.2}]
    if {$net in $ports} {
        box [grid [expr {$xt - 0.2}]]um [grid [expr {$high - 1.0}]]um [grid [expr {$xt + 0.2}]]um [grid [expr {$high + 0.2}]]um
        label $net c metal3
        port make
    }
}

# ==============================================================
# Centroids of the matched groups
# ==============================================================
# Each set lists its groups, the first being the reference. The offset is
# the distance of a group's centroid from the reference's.
set matched {
    {mirrors   m1 {m1a m1b m1c m1d}  m2 {m2a m2b m2c m2d}  k {mka mkb mkc mkd}
               a {maa mab mac}  b {mba mbb mbc}  m4 {m4a m4b m4c m4d}  q {mqa mqb}}
    {cascodes  m1k {m1k_a m1k_b}  m2k {m2k_a m2k_b}}
    {pnp       q1 {q1}  q2 {q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q2_7 q2_8}}
    {resistors rn {rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11}  rp {rpa rpb rpc rpd}}
    {ptat_pair a {mnp_a1 mnp_a2}  b {mnp_b1 mnp_b2}}
    {ptat_load a {mlp_a1 mlp_a2}  b {mlp_b1 mlp_b2}}
    {ctat_pair a {mnc_a1 mnc_a2}  b {mnc_b1 mnc_b2}}
    {ctat_load a {mlc_a1 mlc_a2}  b {mlc_b1 mlc_b2}}
    {sinks     d {mda mdb mdc mdd}  r {mra mrb mrc mrd}}
}

proc centroid {names} {
    global device_centre
    set sx 0.0
    set sy 0.0
    foreach name $names {
        lassign $device_centre($name) x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    return [list [expr {$sx / [llength $names]}] [expr {$sy / [llength $names]}]]
}

set groups 0
set worst 0.0
puts "bias_cell centroids: set group units x_um y_um offset_um"
foreach set_entry $matched {
    set set_name [lindex $set_entry 0]
    set reference {}
    foreach {group names} [lrange $set_entry 1 end] {
        lassign [centroid $names] xc yc
        if {$reference eq {}} { set reference [list $xc $yc] }
        set offset [expr {hypot($xc - [lindex $reference 0], $yc - [lindex $reference 1])}]
        set worst [expr {max($worst, $offset)}]
        puts [format "bias_cell centroid: %-9s %-3s %2d %9.3f %9.3f %7.3f" $set_name $group [llength $names] $xc $yc $offset]
        incr groups
    }
}
puts [format "bias_cell centroids: %d groups, largest offset %.3f um" $groups $worst]

# ==============================================================
# Output
# ==============================================================
finish_cell bias_cell [format "%d nets, %d stubs" [llength $nets] [llength $stubs]]
