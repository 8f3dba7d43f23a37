# one corner a session, so a corner's clock latency never mixes with the other's
foreach name {BENLIFT_RESULTS BENLIFT_LIBERTY BENLIFT_SDC BENLIFT_TIMING} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}
set results $::env(BENLIFT_RESULTS)
set report [file rootname $::env(BENLIFT_TIMING)].rpt

read_db $results/6_final.odb
read_liberty $::env(BENLIFT_LIBERTY)

set ::clock_tree_built 1
source $::env(BENLIFT_SDC)

# the SDC holds the same derates, set again here so that no edit of it can loosen the sign-off
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# a load set after the parasitics is timed wrongly until they are read again, so they come after the SDC
read_spef $results/6_final.spef

set setup_report [file rootname $report]_check_setup.rpt
check_setup -verbose > $setup_report
if {[file size $setup_report] > 0} {
  error "check_setup found unconstrained or unclocked timing (see $setup_report)"
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3 >> $report

# worst slack over every check of each kind, in ns
set out [open $::env(BENLIFT_TIMING) w]
foreach {kind side} {setup_ns max hold_ns min} {
  set slack [sta::worst_slack_cmd $side]
  if {abs($slack) > 1e-3} { error "no constrained $kind path" }
  puts $out [format "%s %.4f" $kind [expr {$slack * 1e9}]]
}
close $out
