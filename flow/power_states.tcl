# ==============================================================
# power_states.tcl  Counter power while idle and through a reading
# ==============================================================
# final_report.tcl runs this in an OpenROAD of its own for each Liberty
# corner, because OpenSTA with several corners loaded misreads the leakage
# of every corner but the first one read.

read_db     $::env(POWER_ODB)
read_liberty $::env(POWER_LIB)
read_sdc    $::env(POWER_SDC)
read_spef   $::env(POWER_SPEF)
set_propagated_clock [all_clocks]

set period [get_property [get_clocks clk] period]
set report $::env(POWER_REPORT)
file delete $report

proc state_heading {report state} {
    set file [open $report a]
    puts $file "state $state"
    close $file
}

# ------------------------------------------------------------
# Gated clock trees
# ------------------------------------------------------------
# Every pin from a gate's GCLK through the clock buffers to the sinks,
# including the clock pins of the gates below it
proc clock_tree_pins {root} {
    set pins     [list $root]
    set frontier [list $root]
    while {[llength $frontier] > 0} {
        set next {}
        foreach driver $frontier {
            set net [get_nets -quiet -of_objects $driver]
            if {$net eq ""} {
                continue
            }
            foreach load [get_pins -of_objects $net -filter "direction == input"] {
                lappend pins $load
                set cell [get_cells -of_objects $load]
                if {[regexp {__(clkbuf|clkinv|clkdlybuf|buf|inv|dlygate)} [get_property $cell ref_name]]} {
                    foreach output [get_pins -of_objects $cell -filter "direction == output"] {
                        lappend pins $output
                        lappend next $output
                    }
                }
            }
        }
        set frontier $next
    }
    return $pins
}

set gates [dict create]
foreach cell [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*"] {
    if {![regexp {(busy|high|ones|count)_gate} [get_full_name $cell] -> name]} {
        error "clock gate [get_full_name $cell] belongs to no register group"
    }
    if {[dict exists $gates $name]} {
        error "two clock gates of the $name group"
    }
    dict set gates $name [clock_tree_pins [get_pins -of_objects $cell -filter "direction == output"]]
}
foreach name {busy high ones count} {
    if {![dict exists $gates $name]} {
        error "no clock gate of the $name group in the routed counter"
    }
}

# ------------------------------------------------------------
# Idle
# ------------------------------------------------------------
# clk runs at 847.5 kHz, start, mode and bs stay low and por_n high. OpenSTA
# propagates the clock through the gates whatever their enable, so every
# gated tree is set to no activity here, held low.
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports por_n -activity 0 -duty 1
foreach name {busy high ones count} {
    set_power_activity -pins [dict get $gates $name] -activity 0 -duty 0
}
state_heading $report idle
report_power -digits 6 >> $report

# ------------------------------------------------------------
# Reading
# ------------------------------------------------------------
# The busy tree runs with clk. bs toggles 0.5 a clock with a duty of 0.5,
# so the ones gate passes half the clocks. The high bits step once in 128
# clocks and the result once a 4096-clock reading with its 128-clock hold.
set_power_activity -input_ports bs -activity 0.5 -duty 0.5
set_power_activity -pins [dict get $gates busy]  -activity 2.0 -duty 0.5
set_power_activity -pins [dict get $gates ones]  -activity 1.0 -duty 0.25
set_power_activity -pins [dict get $gates high]  -activity [expr {2.0 / 128}]  -duty [expr {0.5 / 128}]
set_power_activity -pins [dict get $gates count] -activity [expr {2.0 / 4224}] -duty [expr {0.5 / 4224}]
state_heading $report reading
report_power -digits 6 >> $report
