# ----------------------------------------------------------------------------
# slack.tcl  Worst slack of the routed block at one corner
# ----------------------------------------------------------------------------
read_liberty $::env(SLACK_LIBERTY)
read_db      $::env(SLACK_ODB)
read_sdc     $::env(SLACK_SDC)
read_spef    $::env(SLACK_SPEF)
set_propagated_clock [all_clocks]

# unconstrained endpoints, missing clocks, loops
if { ![check_setup -verbose] } {
  error "the constraints leave part of the block untimed"
}

set check $::env(SLACK_CHECK)
report_checks -path_delay $check -group_path_count 3 -format full_clock_expanded
set slack [worst_slack -$check]
if { abs($slack) > 1e6 } {
  error "no timed path for the $check check"
}
puts [format "worst_slack_ns = %.4f" $slack]
