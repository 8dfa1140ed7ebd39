# LOAD
read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

set report [open $::env(STA_REPORT) w]
puts $report "corner = $::env(STA_CORNER)"
puts $report "liberty = [file tail $::env(STA_LIB)]"

# CONSTRAINTS
# Every warning of check_setup (an unconstrained endpoint, a missing delay, a loop) is counted.
set setup_file [file rootname $::env(STA_REPORT)].check_setup
check_setup -verbose > $setup_file
set channel [open $setup_file]
set warnings 0
foreach line [split [read $channel] "\n"] {
    if {[string trim $line] ne ""} { incr warnings }
}
close $channel
puts $report "setup_warnings = $warnings"

# SLACK
# OpenSTA works in seconds.
puts $report "setup_slack_ns = [format %.4f [expr {1e9 * [sta::worst_slack_cmd max]}]]"
puts $report "hold_slack_ns = [format %.4f [expr {1e9 * [sta::worst_slack_cmd min]}]]"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# ROUTING
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ni {SIGNAL CLOCK}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts $report "unrouted_nets = $unrouted"
set antenna_nets [check_antennas]
puts $report "antenna_nets = $antenna_nets"
close $report
