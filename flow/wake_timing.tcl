# openroad -exit -no_init wake_timing.tcl, with TIMING_CORNER, TIMING_LIBERTY, TIMING_RESULTS and TIMING_REPORT set

foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_RESULTS TIMING_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "wake_timing: $name is not set"
        exit 1
    }
}
set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)

# one corner a session
read_liberty $::env(TIMING_LIBERTY)
read_db $results/6_final.odb
read_sdc [file join [file dirname [info script]] wake.sdc]
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_parasitic_annotation > $::env(TIMING_REPORT).paths
if {![check_setup -verbose >> $::env(TIMING_REPORT).paths]} {
    puts stderr "wake_timing: check_setup is not clean at $corner"
    exit 1
}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded >> $::env(TIMING_REPORT).paths
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $::env(TIMING_REPORT).paths

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        puts stderr "wake_timing: no timed path at $corner"
        exit 1
    }
}

set report [open $::env(TIMING_REPORT) w]
puts $report "corner = $corner"
puts $report [format "setup_slack_ns = %.4f" $setup]
puts $report [format "hold_slack_ns = %.4f" $hold]
close $report
