# LOAD
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
report_parasitic_annotation
check_setup -verbose

# ROUTING
set drc_report $::env(REPORTS_DIR)/5_route_drc.rpt
if {![file exists $drc_report]} {
    error "no detailed routing DRC report at $drc_report"
}
set channel [open $drc_report]
set drc_markers [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel

set antenna_nets [check_antennas]

# A net with two or more pins and no wire is an open, which the DRC report does not list.
set open_nets 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr open_nets
    }
}
puts "drc_markers $drc_markers antenna_nets $antenna_nets open_nets $open_nets"

# TIMING
set figures [list "violations = [expr {$drc_markers + $antenna_nets + $open_nets}]"]
foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts "$corner setup_slack $setup hold_slack $hold"

    # An empty corner reports a slack of about 1e30, so it is refused here.
    foreach slack [list $setup $hold] {
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "no timed path at the $corner corner"
        }
    }
    lappend figures [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
}

set channel [open $::env(FIGURES_FILE) w]
puts $channel [join $figures \n]
close $channel
