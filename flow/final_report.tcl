# ==============================================================
# final_report.tcl  Corner slacks, route checks and power of the counter
# ==============================================================
# The flow sources this at the end of its final report, after it has read
# the extracted parasitics, so the figures are those of its own timing.

# ------------------------------------------------------------
# Worst slack at each corner
# ------------------------------------------------------------
set slack_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {name delay} {setup max hold min} {
        set paths [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack -group_path_count 1]
        if {[llength $paths] == 0} {
            error "no $name path at corner $corner"
        }
        set worst [get_property [lindex $paths 0] slack]
        foreach path $paths {
            set worst [expr {min($worst, [get_property $path slack])}]
        }
        puts $slack_file [format "%-5s %-14s %10.4f" $corner ${name}_slack_ns $worst]
    }
}
close $slack_file

# ------------------------------------------------------------
# Antennas and unrouted nets
# ------------------------------------------------------------
set antenna_nets [check_antennas]

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}

set route_file [open $::env(REPORTS_DIR)/6_route_check.rpt w]
puts $route_file [format "%-14s %d" antenna_nets $antenna_nets]
puts $route_file [format "%-14s %d" unrouted_nets $unrouted]
close $route_file

# ------------------------------------------------------------
# Port paths and their edges
# ------------------------------------------------------------
set path_report $::env(REPORTS_DIR)/6_port_paths.rpt
file delete $path_report
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        foreach port {bs start mode[*]} {
            report_checks -corner $corner -path_delay $delay -from [get_ports $port] \
                -format full_clock_expanded >> $path_report
        }
        foreach port {en rst count[*] valid} {
            report_checks -corner $corner -path_delay $delay -to [get_ports $port] \
                -format full_clock_expanded >> $path_report
        }
    }
}
check_setup -verbose >> $path_report

# ------------------------------------------------------------
# Power while idle and through a reading
# ------------------------------------------------------------
# One OpenROAD a Liberty corner reads the routed design and its SPEF, since
# with both corners loaded here the fast corner's leakage is misread.
set power_sdc $::env(RESULTS_DIR)/6_power.sdc
write_sdc $power_sdc
foreach {corner lib} [list fast $::env(FAST_LIB_FILES) slow $::env(SLOW_LIB_FILES) \
                          typical $::env(TYPICAL_LIB_FILE)] {
    set ::env(POWER_ODB)    $::env(RESULTS_DIR)/6_final.odb
    set ::env(POWER_LIB)    $lib
    set ::env(POWER_SDC)    $power_sdc
    set ::env(POWER_SPEF)   $::env(RESULTS_DIR)/6_final.spef
    set ::env(POWER_REPORT) $::env(REPORTS_DIR)/6_power_$corner.rpt
    exec [info nameofexecutable] -no_init -no_splash -exit \
        [file join [file dirname [info script]] power_states.tcl] \
        >& $::env(REPORTS_DIR)/6_power_$corner.log
}
